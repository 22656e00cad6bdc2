RX bias time constant above its target at ss_hot
================================================

Rs1 and Rs2 are sized so that together they stay at or above 5 kohm at res low (10.1 kohm each
at ff_hot), and each blocking capacitor is 8.7 pF at cap low. The kit spreads res_high_po by
1.29 from ff_hot to ss_hot and cap_mim_m3_1 by 1.27 from cap low to cap high, so the two floors
together set the time constant of the drain and source bias near 145 ns at ss_hot before any
junction capacitance is added.

The drain of M2 falls to 36.8 % of VDD33 after 120 ns at tt, 95 ns at ff_hot, 145 ns at ss_cold
and 154 ns at ss_hot (``rx_dev_taus`` and ``rx_dev_taus_fine``), against the 140 ns target at
ss. The RX-mode gain is within 0.1 dB of its value at 700 ns after 201 ns at tt and 284 ns at
ss_hot (``rx_dev_settle``), while it still creeps by about 0.01 dB between 600 and 700 ns at
ss_hot. Neither floor was lowered. The miss at ss is open, and the settling row at ss_hot and
ss_cold is the check that decides it.
