* =============================================================================
* sw_core.spice    switch core, three switches as drawn
* =============================================================================
.include pw2dn_junction.spice
.include ps2dn_junction.spice
.include tx_switch.spice
.include rx_switch.spice
.include rx_shunt.spice

.subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS
xtx TX  ANT VGTX VDD33 VSS      tx_switch
xrx ANT RX  VGRX VBRX  VDD33 VSS rx_switch
xsh RX  VBRX VSS                rx_shunt
.ends sw_core
