* =============================================================================
* steerswitch.spice    2.4 GHz SPDT T/R switch, top level
* =============================================================================
* The core is drawn and extracted. The runs from its ports to the pads and from
* the control chain to the core are not drawn, so they stay estimates. RF: about
* 150 um of 10 um wide met3/met4 to each pad. Controls: about 300 um of 1 um met2.
.include sw_core.spice
.include well_junctions.spice
.include tank_ind.spice
.include ctrl.spice

.subckt steerswitch ANT TX RX TXEN RXEN VDD33 VDD18 VSS

* ----------------------------------------------------------------------------
* Core, wells and tank
* ----------------------------------------------------------------------------
xcore ant_core tx_core rx_core vgtx_core vgrx_core vbrx_core VDD33 VSS pw1 dnw1 pw2 dnw2 sw_core
xwells pw1 dnw1 pw2 dnw2 VSS well_junctions
xtank tx_core ant_core tank_ind

* ----------------------------------------------------------------------------
* Control chain
* ----------------------------------------------------------------------------
xctrl TXEN RXEN vgtx vgrx vbrx VDD33 VDD18 VSS ctrl

* ----------------------------------------------------------------------------
* Pad-side RF runs, estimated
* ----------------------------------------------------------------------------
rw_ant ANT ant_core 0.3
cw_ant ant_core VSS 40f
rw_tx  TX  tx_core  0.3
cw_tx  tx_core  VSS 40f
rw_rx  RX  rx_core  0.3
cw_rx  rx_core  VSS 40f

* ----------------------------------------------------------------------------
* Control runs to the core, estimated
* ----------------------------------------------------------------------------
rw_vgtx vgtx vgtx_core 10
cw_vgtx vgtx_core VSS 25f
rw_vgrx vgrx vgrx_core 10
cw_vgrx vgrx_core VSS 25f
rw_vbrx vbrx vbrx_core 10
cw_vbrx vbrx_core VSS 25f

.ends steerswitch
