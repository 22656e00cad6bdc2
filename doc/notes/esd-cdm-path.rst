CDM path left to the chip's ANT pad
===================================

1. Failure
----------

The cdm bench (4 pF die, 1 ohm and 1 nH at ANT, unpowered IP, extracted core) leaves every device
out of rating at 250 V of either sign at every corner. In the CI run of revision a45dab4 the
least headroom is -9.6 V (ss_cold) to -10.4 V (fs_cold) at 250 V and -36.9 to -39.6 V at 500 V,
and ANT reaches 42.4 to 43.9 V against VSS. No clamp is drawn in the IP, because no stack of the
kit's diodes that stays off at 21 dBm holds ANT down without costing far more capacitance at ANT
than the loss aims leave. The discharge path must come from the chip's ANT pad, outside the IP.

2. Network current
------------------

The row's network gives 15 A into a short, a large current for a 4 pF die. To see how far the
stress depends on it, the bench was run at tt with 25, 50 and 100 ohm in place of the 1 ohm. The
table gives the current into a short, the larger peak of the discharge into the IP over both
polarities, the least headroom at 250 V (cdm.margin_250v_v), the larger ANT peak of the two
250 V polarities, Le's peak current and the least headroom at 500 V.

=========  ========  ==========  ========  =======  =======  ========
Network    Short     Discharge   Headroom  ANT      Le       Headroom
(ohm)      (A)       (A)         250 V     (V)      (A)      500 V
                                 (V)                         (V)
=========  ========  ==========  ========  =======  =======  ========
1          15.06     13.52       -9.71     43.0     1.13     -37.2
25         6.75      6.19        -4.92     32.6     1.12     -9.07
50         4.17      3.85        -4.47     30.1     1.26     -5.71
100        2.33      2.16        -3.90     27.6     1.18     -5.00
=========  ========  ==========  ========  =======  =======  ========

Every run passed the bench's own check of the network into a short, whose first peak agrees with
the RLC solution within 0.03 %. A sixfold drop in current leaves the IP 3.9 V out of rating.
Le carries about 1.1 to 1.3 A in every case, so the rest of the charge crosses from VSS to ANT
through the capacitance of M1's junctions, C1 and the tank. Only a path of far lower inductance
than Le's 6.7 nH would hold the case at any current that a tester delivers. The row keeps its
1 ohm network.

3. Room at ANT
--------------

scripts/ant_capacitance.py adds an ideal capacitor from ANT to ground to the Touchstone files of a
sign-off run and reads the figures of steerswitch.sparams. At ss_hot, the corner with the largest
band-worst RX loss, the aims are reached with the capacitance given in the following table.

=================================  ======  ===========
Aim                                Limit   Reached at
=================================  ======  ===========
RX-mode loss, band (rx_loss_goal)  1.0 dB  25.3 fF
TX-mode loss, band (tx_loss_goal)  0.6 dB  41.9 fF
Through-port return loss           10 dB   353.5 fF
=================================  ======  ===========

The figures at ss_hot with some added capacitances are given in the following table. 92 fF is the
capacitance of the study's strings of eight 10 um diodes each way (doc/records/esd_clamp.md).

=======  =======  =======  ===========
Added    TX loss  RX loss  Return loss
(fF)     (dB)     (dB)     (dB)
=======  =======  =======  ===========
0        0.5976   0.9874   13.56
25       0.5984   0.9998   13.25
30       0.5987   1.0024   13.19
41       0.5999   1.0082   13.06
92       0.6089   1.0375   12.47
500      0.8028   1.3960   8.92
=======  =======  =======  ===========

Both loss aims are reached first at ss_hot. The return-loss aim is reached first at ff_hot, with
328.2 fF. The room at ANT under the loss aims was therefore about 25 fF. The specification's own
limits (1.8 dB TX loss and 2.2 dB RX loss) still hold with 500 fF at tt and ss_hot.

Splitting Cbal into two MIMs (doc/notes/cbal-absmax-stress.rst) added wiring at the RX switch and
took the band-worst RX loss at ss_hot to 0.9933 dB. On the CI run of revision 17af3d7 the same
script reaches the RX-loss aim at 13.3 fF and the TX-loss aim at 35.4 fF (ss_hot), and the
return-loss aim at 318.8 fF (ff_hot). The room at ANT is now about 13 fF.

4. Stack size
-------------

This section is a hand calculation from the kit's diode cards. It was not simulated.

- ANT swings +-3.55 V at 21 dBm. With each stage held below 0.45 V forward, a stack needs at
  least 3.55 / 0.45 = 7.9, so eight stages each way. The swing does not divide evenly along a
  real string (doc/records/esd_clamp.md), so eight is a lower bound.
- The cards give rs = 981 (sky130_fd_pr__diode_pw2nd_11v0) and 600 (pd2nw_11v0), read as
  ohm um^2 over the drawn area A, and a zero-bias area capacitance cj of 0.851 and
  0.775 fF/um^2. A string of N equal stages has N rs / A of series resistance and cj A / N of
  capacitance, without its sidewall and well junctions.
- With the strings in place the study read ANT at 10.2 to 10.4 V and still -0.17 to -0.42 V of
  headroom at 250 V, so ANT must stay below about 10 V. Taking 0.8 V across each stage at
  amperes, 10 - 8 x 0.8 = 3.6 V is left for the series resistance, so A = N rs I / 3.6 V and the
  string's capacitance is cj rs I / 3.6 V whatever N is.
- That gives 0.232 pF/A for the pw2nd string and 0.129 pF/A for the pd2nw string, 0.361 pF/A
  for both, since both sit at ANT. Sized for the larger discharge of section 2, both strings
  add 0.78 pF at 2.16 A (100 ohm) and 4.9 pF at 13.5 A (1 ohm).

That is 30 to 190 times the 25 fF of room of revision a45dab4, and 60 to 370 times the 13 fF
left after the split of Cbal. With 0.7 V a stage the strings need 0.64 to 4.0 pF,
which changes nothing. A stack of the kit's plain diodes inside the IP therefore cannot hold the
charged-device case within the loss aims, and none is drawn.

5. What the pad must provide
----------------------------

The chip's ANT pad must carry a charged-device discharge to VSS by a path that does not pass
through the IP, and hold ANT within about 10 V of VSS while it does. The path must stay off on the
+-3.55 V swing at 21 dBm. The capacitance that it and the pad add at ANT costs loss as
doc/datasheet/ant_capacitance.png gives it: up to 13 fF keeps both loss aims at every corner, and
more is paid in loss against the specification's limits. This note does not show that such a
path exists in the kit. cdm_device_stress stays in signoff/pending, and 250 V and 500 V CDM stay
printed by the cdm bench.

6. Runs
-------

The runs and readings behind the figures are listed in the following table.

.. list-table:: Runs
   :header-rows: 1

   * - Run or reading
     - Figures
   * - CI run of a45dab4 on a clean clone, spec/cdm and spec/sparams (read)
     - headroom and ANT over the corners (section 1), zero-capacitance figures
   * - ``signoff sim signoff/steerswitch.toml cdm --corner tt --samples 0 -j 1`` on a clean
       checkout of a45dab4 with the CI run's layouts and model
     - 1 ohm row of section 2, the same post.log as the CI run's at tt
   * - the same with ``--at cdm_ohm=25,50,100``
     - 25, 50 and 100 ohm rows of section 2
   * - ``scripts/ant_capacitance.py`` on the CI run of a45dab4, with ``--at 25 --at 30 --at 41
       --at 92 --at 500``
     - section 3
   * - ``scripts/ant_capacitance.py`` on the CI run of 17af3d7 (``make datasheet``)
     - the room after the split of Cbal (section 3)
   * - the kit's diode cards in libs.ref/sky130_fd_pr/spice (read)
     - rs and cj of section 4
   * - doc/records/esd_clamp.md, revision 51c3990 (read)
     - ANT and headroom with the strings in place
