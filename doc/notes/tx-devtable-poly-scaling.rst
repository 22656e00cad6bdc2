Device table bias resistors load the finger group
=================================================

The first device table gave the M1 finger group its share of the bias
network as res_high_po resistors 20 times longer than in tx_switch. The poly
capacitance of those resistors grew 20 times as well and held the gate and
p-well of the group near ground. The testbench ``tx_dev_table`` at tt then
read Coff at 0.145 fF/um against 0.318 fF/um for the whole switch in
``tx_dev_ac``, and a tank inductor chosen from the table (36.7 nH) left the
RX-mode isolation at 13.9 dB at tt.

The table now uses plain resistors of 20 times the switch value, without
their poly capacitance. Coff per um then agrees with the whole switch within
0.5 % at tt, and Ld is taken from the whole switch (253 fF, 16.65 nH).
