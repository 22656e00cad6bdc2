* =============================================================================
* sw_core.spice    switch core, three switches as drawn
* =============================================================================
* The p-well and deep n-well nets of M1 and M2 are ports because the layout
* extracts the wells as fixed capacitors and no junction device. Their junctions
* are added one level up, in well_junctions.
.include tx_switch.spice
.include rx_switch.spice
.include rx_shunt.spice

.subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS PW1 DNW1 PW2 DNW2
xtx TX  ANT VGTX g1 PW1 DNW1 VDD33 VSS              tx_switch
xrx ANT RX  VGRX VBRX g2 d2 s2 cb2 PW2 DNW2 VDD33 VSS rx_switch
xsh RX  VBRX g3 VSS                                 rx_shunt
.ends sw_core
