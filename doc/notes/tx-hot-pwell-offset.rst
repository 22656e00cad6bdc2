P-well offset of the finger group at 85 C
=========================================

At ss_hot the testbench ``tx_dev_table`` finds the p-well of the single M1
finger group 0.38 V above VSS at its operating point, with 800 kohm (its share
of Rb1) to ground. The junctions of the group then conduct, and the
off-state Q drops from 295 at tt to 34 at ss_hot. ff_hot shows the same trend.
The offset disappears when the ps2dn diode of the group is removed, yet
neither well diode alone leaks more than picoamperes at the same bias, so the
source of the current has not been found.

The whole switch does not show the loss. ``tx_dev_ac`` at ss_hot reads a Q of
210 for M1 off and a tank Rp of 2.45 kohm. Until the cause is known, the tank
rows of the budget at the hot corners are pessimistic and the Q of the whole
switch is the figure to use.

The cause was the kit's deep n-well diode card (kit-dnw-diode-rs.rst). With the project's junction
cards the devtable bench at ss_hot reads an off-state Q of 804 (it was 34), and the budget's tank
rows at the hot corners follow the whole switch.
