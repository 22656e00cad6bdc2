Core retuned around Le
======================

1. Failure
----------

With Le (sky130_fd_pr__ind_05_125) from ANT to VSS and the core as it was, the sparams bench read
a band-worst RX-mode loss of 1.030 dB at ss_hot against the aim of 1.0 dB, and a band-worst
TX-mode loss of 0.598 dB against 0.6 dB. Le cancels the capacitive susceptance at ANT, so the
mismatch at ANT in RX mode fell from 0.63 to 0.08 dB, but the inductor is itself a shunt loss
of Rp = Q·ωL, about 1.24 kohm at 85 C. The budget (`make budget`, extracted core, ss_hot) puts
its share at 0.163 dB in TX mode and 0.228 dB in RX mode, the second largest share after Ron2
(0.435 dB).

2. Attempts
-----------

Each candidate was drawn by changing the constants of scripts/draw_core.py (or Ld in
ip/tank_ind.spice) on revision ef3df7b, and run with `signoff sim signoff/steerswitch.toml
sparams` at the five corners on its extracted core. The table gives the band-worst figures over
2.400 to 2.4835 GHz at the worst corner, which is ss_hot for both losses and TX isolation and tt
for RX isolation.

=====================================  =======  =======  ========  ========
Candidate                              TX loss  RX loss  TX iso.   RX iso.
                                       (dB)     (dB)     (dB)      (dB)
=====================================  =======  =======  ========  ========
as drawn (M2 20, M3 8, C 6, Rs 22.8)   0.598    1.030    30.94     30.42
C1 and C2 at 5 units                   0.598    1.039    31.00     30.44
C1 and C2 at 4 units                   0.595    1.180    33.10     30.57
C1 and C2 at 7 units                   0.599    1.033    30.90     30.42
C1 and C2 at 8 units                   0.601    1.046    30.87     30.42
Ld 11.25 nH                            0.598    1.026    30.94     28.35
Ld 11.5 nH                             0.598    1.028    30.94     29.40
Ld 12.0 nH                             0.598    1.032    30.94     29.80
M2 22                                  0.602    0.995    30.17     30.40
M2 24, M3 10                           0.603    1.000    31.05     30.40
M2 22, Rs 34.2 um                      0.598    0.986    30.16     30.39
M2 22, M3 9, Rs 34.2 um                0.595    1.002    30.99     30.40
M2 22, Rs 45.6 um                      0.595    0.982    30.16     30.38
M1 22, M2 22, Rs 34.2 um, Ld 11.0 nH   0.571    1.006    30.13     28.55
M1 22, M2 22, Rs 34.2 um, Ld 10.75 nH  0.571    1.004    30.13     29.48
=====================================  =======  =======  ========  ========

The blocking capacitors sit at their optimum, because fewer units add series reactance and more
add bottom plate and bus capacitance. Ld moves the RX loss by a few thousandths of a dB and only
trades RX isolation between corners. A larger M2 lowers Ron2 but loads ANT in TX mode through its
off capacitance and lowers TX isolation. A larger Rs takes load off M2's drain and source in both
modes. A larger M1 buys TX loss but needs a smaller Ld, whose lower parallel resistance costs RX
loss and RX isolation.

3. Fix
------

M2 has 22 groups (660 um) and Rs1 and Rs2 are 34.2 um long (15 kohm at res low). The well cards
of M2 take the new drawn areas, and the share of the p-well card that brings M2's well chain to
the kit's value at 3.3 V is 0.604 (`scripts/well_chain.py`). Every aim is met, with little
margin on TX loss (0.598 dB) and TX isolation (30.17 dB). The cost is the bias time constant of
M2's drain and source: settling at ss_hot rises from 0.45 to 0.60 us, inside its 1 us limit, and
the RX gain still moved 0.002 dB per 50 ns at 1.07 us, so the settling bench's RX cases now run
to 1.6 us. Rs of 45.6 um would buy another 0.004 dB of RX loss for a still longer tail.

4. Rows seen failing
--------------------

The rows that hold the new aims were each seen to fail once in a copy of the working tree at
revision 3696208. With the slip of fault le_on_tx_port (Le tied to TX) the sparams bench read a
through-port return loss of 8.18 dB, a band-worst TX loss of 0.644 dB and RX loss of 1.358 dB at
ss_hot, so return_loss, tx_loss_goal and rx_loss_goal failed. isolation_goal failed at 30.17 dB
at ss_hot with its limit tightened to 31 dB for that run alone.
