RX match on the extracted core
==============================

1. Failure
----------

On the extracted core the sparams bench reads an RX loss of 1.383 dB at ss_hot and 1.264 dB at
tt, against the plan's 1.20 dB at the worst corner (the specification's limit of 2.2 dB is
met). In RX mode ANT looks like 35.2 - j30.6 ohm at ss_hot and 35.6 - j30.7 ohm at tt, so the
return loss at ANT is 8.5 dB and the mismatch at ANT is the largest share of the loss. C1 and
C2 give about -j13 ohm in series. The rest of the reactance comes from the shunt capacitance at
d2, s2 and RX, and from the well chain of M2.

2. Budget
---------

model/budget.py builds the core at 2.44 GHz as a nodal network. Every device group of the
extracted netlist enters as its admittance matrix in each mode (model/arrays.py, run through
model/budget.toml at each corner), and every capacitor that Magic extracts enters between its
own nets. The well cards of well_junctions.spice at their drawn areas and cap_scale, the tank of
tank_ind.spice and the pad-side runs of steerswitch.spice are added from their files. The
mismatch share is the reflection at the driven port, and the remaining loss is split by the power
that each element absorbs. Its totals agree with the sparams bench on the extracted core within
0.002 dB at every corner (`make budget`).

The RX-mode shares at ss_hot are given in the following table (`make budget`, extracted core).

=============================  ========
Share                          dB
=============================  ========
Ron2 and Cbal                  0.446
tank and M1                    0.157
Rs1, Rs2, M3 off               0.037
M2 gate and wells              0.020
port wiring                    0.064
mismatch at ANT                0.660
total                          1.385
of it, extracted wiring        0.577
=============================  ========

The budget also takes out one extracted capacitor at a time. At ss_hot the largest gains are
0.138 dB for M2's deep n-well to substrate (212 fF, which closes M2's well chain to ground),
0.131 and 0.127 dB for the bottom plates of C2 and C1 (105 and 104 fF), 0.100 dB for the RX bus
(80 fF) and 0.057 dB for the ANT bus (46 fF). Each of these is set by an area that the circuit
needs.

3. Trades
---------

Each candidate was drawn by changing the constants of scripts/draw_core.py and the schematic
together, and simulated with `signoff sim signoff/steerswitch.toml sparams --corner tt,ss_hot`
on its extracted core. The prediction is `model/budget.py --trades`, which scales the device
groups, the plate terms and M3's gate wiring of the drawn core. The following table gives both at
ss_hot, where the loss is worst. The bias time constant is (Rs/2) times the capacitance at d2
and s2 with the extracted wiring.

=======================  ==============  ==============  ==============  =========
Candidate                RX loss (dB)    TX isolation    TX loss (dB)    D, S tau
                         pred. / sim.    (dB) pred. /    pred. / sim.    (ns)
                                         sim.
=======================  ==============  ==============  ==============  =========
as drawn                 1.385 / 1.383   31.19 / 31.19   0.692 / 0.692   152
M3 6 groups              1.335 / 1.327   29.25 / 29.25   0.697 / 0.697   152
M3 5 groups              1.311 / 1.300   28.09 / 28.09   0.700 / 0.700   152
M3 4 groups              1.287 / 1.273   26.76 / 26.76   0.705 / 0.704   152
C1, C2 8 units           1.377 / 1.428   31.12 / 31.17   0.725 / 0.742   203
Rs1, Rs2 x1.5 (34.8 um)  1.374 / 1.375   31.18 / 31.18   0.687 / 0.688   228
=======================  ==============  ==============  ==============  =========

At tt the same runs read an RX loss of 1.264, 1.213, 1.188, 1.163, 1.297 and 1.254 dB and a TX
isolation of 33.58, 31.52, 30.28, 28.82, 33.55 and 33.58 dB. The budget misses the wider
capacitors by 0.05 dB because the longer cap rows also lengthen the ANT and RX buses (18 fF
more at each), which its plate scaling leaves out.

Turning C1 or C2 so that its bottom plate faces the port moves the RX loss by less than 0.004 dB
in the budget, because only the -j6.6 ohm of one capacitor separates the two plates. It was not
drawn. Ld below 12.5 nH makes the tank slightly inductive at ANT. The budget puts the gain at
0.012 to 0.014 dB at every corner for 12.0 nH and about twice that for 11.5 nH. At 12.0 nH it
also predicts a worst-corner RX isolation of 31.6 dB at ss_hot, against 30.05 dB at 12.5 nH,
because the sweep in doc/notes/tank-retune.rst was taken at tt only. This was not simulated.

4. Outcome
----------

No candidate reaches 1.20 dB at ss_hot. Fewer M3 groups buy about 0.027 dB each and cost 1.0 to
1.3 dB of TX isolation each, so 1.20 dB is out of reach before the isolation falls below the
25 dB limit. At 4 groups the loss is still 1.273 dB with only 1.8 dB of isolation margin. Larger
capacitors make the loss worse, and a larger Rs buys 0.008 dB for 50 % more bias time constant.
The sizes therefore stay as drawn (M3 8 groups, C1 and C2 6 units, Rs 22.8 um), and the plan's
RX loss target of 1.20 dB stays unmet at ss_hot, at 1.383 dB. The plan's TX isolation target of
32 dB is also unmet there, at 31.2 dB, so it was not traded further away.

The figures above were run with the tank at 12.5 nH. With Ld at 11.75 nH (tank-retune.rst) the
sign-off run reads an RX loss of 1.362 dB at ss_hot and 1.246 dB at tt on the extracted core,
still above the plan's 1.20 dB.
