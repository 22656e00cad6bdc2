Supply current under RF is Newton residue
=========================================

In TX mode with RF at TX the compression bench read microamperes from VDD33 and p-wells above
0 V, after the junction cards had been split into a capacitance-free diode and a linear capacitor
(well-junction-charge.rst). `signoff sim signoff/steerswitch.toml compression --corner tt`, on the
extracted core, read the figures in the following table from its window of 20 carrier cycles
before 100 ns. Without RF every mode draws 0.004 uA.

=========  ============  ============  ============
Power      VDD33 (uA)    pw1 (V)       pw2 (V)
=========  ============  ============  ============
12 dBm     1.70          +0.110        +0.054
18 dBm     3.26          +0.213        +0.121
=========  ============  ============  ============

The current is a DC that stays, and it is made by the simulator, not by the circuit. At reltol
1e-4 it falls 19 to 650 times, and the wells stay within about 10 mV of their bias.

1. Transient or steady
======================

The netlist that signoff wrote for the run above was run by plain ngspice at one power and to
600 ns, once as written (reltol 1e-3) and once with `.options reltol=1e-4`. The following table
gives means over 50 whole carrier cycles at each time, extracted core, tt.

=========  ========  ========  =======  =======  =======  =======  =======
Power      reltol    Figure    50 ns    100 ns   200 ns   400 ns   600 ns
=========  ========  ========  =======  =======  =======  =======  =======
12 dBm     1e-3      VDD33 uA  0.63     1.70     2.77     3.32     3.42
12 dBm     1e-3      pw1 mV    79       114      136      142      143
12 dBm     1e-3      pw2 mV    47       54       56       57       56
12 dBm     1e-4      VDD33 uA  0.034    0.090    0.145    0.173    0.181
12 dBm     1e-4      pw1 mV    6.3      8.6      10.0     10.3     10.3
12 dBm     1e-4      pw2 mV    3.3      3.8      3.9      3.9      3.9
18 dBm     1e-3      VDD33 uA  0.99     3.35     5.62     6.79     7.20
18 dBm     1e-3      pw1 mV    158      216      233      234      235
18 dBm     1e-3      pw2 mV    106      125      133      137      138
18 dBm     1e-4      VDD33 uA  0.041    0.038    0.025    0.013    0.011
18 dBm     1e-4      pw1 mV    -0.6     0.1      0.4      0.5      0.5
18 dBm     1e-4      pw2 mV    1.5      2.2      2.4      2.4      2.4
=========  ========  ========  =======  =======  =======  =======  =======

At reltol 1e-3 the current rises with the bias networks' time constants (about 100 ns) and then
holds, so the bench window sees it half grown. A 3 us run of the probed netlist below, at reltol
1e-3, held 0.77 uA, +39.1 mV and +14.2 mV at 12 dBm and 0.24 uA, +10.6 mV and +4.5 mV at 18 dBm
without change from 0.5 to 3 us. What does decay, with the same time constant, is the charge of
d2 and s2 through Rs1 and Rs2 after the RF onset, which is the 0.04 uA left in the bench window at
18 dBm at reltol 1e-4.

2. Branches
===========

For the branch currents the same netlist was given a zero-volt source in series with each of the
nine bias resistors and in the supply of each of the three drivers. The following table gives the
mean currents from 1.0 to 2.9 us at reltol 1e-3 (positive into the named node, or out of the
p-well for Rb1 and Rb2, or out of VDD33 for the drivers).

===========================  ==========  ==========
Branch                       12 dBm nA   18 dBm nA
===========================  ==========  ==========
Rb1, out of pw1              975         265
Rb2, out of pw2              709         225
Rd1 and Rd2, into dnw1/dnw2  0.01        0.01
Rg1, into g1                 121         56
Rg2, into g2                 58          37
Rg3, into g3                 -2.3        -2.5
Rs1, into d2                 454         150
Rs2, into s2                 198         38
VGTX driver                  121         56
VGRX driver                  0.01        0.01
VBRX driver                  649         185
VDD33                        771         242
===========================  ==========  ==========

The DC enters the gates of M1 and M2 and the drain and source of M2, and it leaves through the
p-wells. For M2 the sums close (454 + 198 + 58 nA in, 709 nA out of pw2). M1's p-well takes
121 nA from its gate and the rest from TX and ANT. The deep n-wells carry none.

3. Physics or numerics
======================

Neither path exists in the model. The nfet_g5v0d10v5 card has no gate tunnelling (igcmod and
igbmod are 0), so a gate's current is dQg/dt, whose mean over a periodic steady state is zero.
The model's own junction, GIDL and impact-ionisation currents (ibd, ibs, igidl, igisl and isub of
M1's fingers X0 and X10 and M2's fingers X1 and X5) stay below 0.01 nA a finger at 18 dBm. The
junctions are not forward-biased either. At reltol 1e-4 pw1 follows 87 % of the TX swing, the
largest forward bias on M1's source and drain junctions is 0.18 V at 12 dBm and 0.33 V at 18 dBm,
and M2's stay reverse-biased by at least 2.6 V and 1.9 V.

The figure follows the solver's settings and bookkeeping instead of the circuit. The following
table gives the bench-window figures of the unprobed netlist at 12 dBm, with the ngspice run time
of that one power (100 ns).

======================================  ==========  =========  =========  ========
Run                                     VDD33 uA    pw1 V      pw2 V      Time s
======================================  ==========  =========  =========  ========
as written (trap, reltol 1e-3, 10 ps)   1.70        0.110      0.054      20.2
method gear                             1.28        0.088      0.042      18.7
maximum step 5 ps                       1.94        0.077      0.047      34.9
step and maximum step 2 ps              2.08        -0.006     0.026      79.9
reltol 1e-4                             0.095       0.0083     0.0036     22.6
reltol 1e-4, method gear                0.088       0.0075     0.0033     22.8
zero-volt probes added                  0.385       0.034      0.015      26.4
capacitor of the cards in temper        0.033       0.0019     0.0005     21.8
======================================  ==========  =========  =========  ========

In the steady state of the probed netlist (500 to 600 ns, 12 dBm) the current was 0.76 uA as
written, 0.80 uA with a 5 ps step, 0.92 uA with gear, 0.012 uA with a 20 ps step (which instead
drives 183 nA from g2 into pw2) and 0.003 uA at reltol 3e-4 or 1e-4. The probes change no element,
yet they cut the current 4 to 5 times. The earlier card that wrote its capacitor as an expression
in temper has the same capacitance at 27 C, and ngspice builds it from a behavioural source with
a branch of its own on each well, which explains its 0.033 uA. A physical current moves with none
of these.

The likely mechanism is the Newton test on node voltages, which scales with each node's own
voltage, so the nodes that sit at 3.3 V (g1, d2, s2) converge only to about 3.3 mV at reltol 1e-3
while the MOS charges are taken at the last iterate. An extra branch current is tested against a
current that passes through zero twice a cycle, which forces more iterations. The ngspice source
was not traced.

4. Effect
=========

In the model no DC flows under RF up to the 21 dBm absolute maximum beyond leakage and this
residue. The static-current row, which is taken without RF, stands, and the p-wells keep their
full reverse-bias margin. In simulation the residue lifts
pw1 and widens M1's forward excursion at the negative peak (0.54 V against 0.33 V at 18 dBm after
600 ns). The full compression deck was rerun at reltol 1e-4 (tt, extracted core) and compared with
the signoff run in the following table.

=======================  ============  ============
Figure                   reltol 1e-3   reltol 1e-4
=======================  ============  ============
idd33_12dbm_ua           1.70          0.095
pw1_12dbm_v              0.110         0.008
pw2_12dbm_v              0.054         0.004
idd33_18dbm_ua           3.26          0.040
pw1_18dbm_v              0.213         0.0001
pw2_18dbm_v              0.121         0.002
gate_stress_18dbm_v      4.480         4.474
vds_stress_18dbm_v       2.241         2.226
gate_stress_21dbm_v      4.967         4.955
gain_12dbm_db            -0.6044       -0.6053
gain_drop_24dbm_db       0.0167        0.0157
window_drift_db          0.00018       0.00002
p1db_dbm                 24 or more    24 or more
run time (8 powers)      179 s         179 s
=======================  ============  ============

Only the supply and well figures move. Stress moves under 0.7 % and gain under 0.001 dB. At
ff_hot (3.6 V, 85 C) the deck read 1.86 and 4.19 uA at 12 and 18 dBm as written and 0.155 and
0.113 uA at reltol 1e-4, against 0.043 uA without RF at that corner. Its stress and gain figures
moved as little as at tt (gate_stress_21dbm_v 5.270 V against 5.257 V).

Above the 21 dBm absolute maximum the junctions do rectify. At 24 dBm and reltol 1e-4 M1's
junctions reach 0.56 V of forward bias at the negative peaks, pw1 self-biases to -92 mV and
2.3 uA flows from VSS through Rb1 into the p-well and out to TX and ANT, none of it from VDD33
(0.016 uA). At 21 dBm pw1 sits at -1.5 mV. This only deepens the reverse bias.

TX and ANT also carry a DC of opposite sign at either reltol (about 0.25 mV at 12 dBm, 1.05 mV at
18 dBm and 4.6 mV at 24 dBm), which is a current of 21 uA at 18 dBm through both 50 ohm
terminations. It grows as the square of the amplitude, as an even-order product of M1's channel
would, and it was not examined further.

5. Remedy
=========

A bench that reads DC under RF must run at reltol 1e-4, which costs nothing at tt in the
compression deck. The option can be set once as `.options reltol=1e-4` in the deck, because it
survives the `reset` of the deck's power loop (checked against setting it after each reset, same
figures). A residue remains at 1e-4, and tighter settings buy little for their time, as the
following table of the unprobed netlist at 12 dBm after 600 ns shows.

========  ==========  =========  =========  ===============
reltol    VDD33 uA    pw1 mV     pw2 mV     Time for 600 ns
========  ==========  =========  =========  ===============
1e-3      3.42        143        56         105 s
1e-4      0.181       10.3       3.9        116 s
3e-5      0.026       1.5        0.46       151 s
1e-5      0.050       2.4        0.92       216 s
========  ==========  =========  =========  ===============

The compression deck already takes about 3 minutes at tt, so 1e-4 is the setting to use. Nothing
in ip/ changes, and no element may be added to the IP to tighten the solver, because the probes
and the behavioural capacitor that do so are ideal elements.

6. Runs
=======

All figures are from the extracted core, at tt unless ff_hot is named. The stock figures come from
`signoff sim signoff/steerswitch.toml compression --corner tt` (and `--corner ff_hot`), read by
`python -m steerswitch.post compression` on the run folder. The other runs are copies under build/
of that run's run.sp and cells.spice, each changed only as its row says and run by
`ngspice -b run.sp` beside the run's .spiceinit. The probed netlist adds zero-volt sources in
series with the bias resistors X27, X73, X268, X46, X132, X238, X237, X145 and X184 of the
extracted sw_core and in the VDD33 pin of each hv_driver. Means are taken with
steerswitch.tone.window_mean over whole carrier cycles.
