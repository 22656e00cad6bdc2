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

* ----------------------------------------------------------------------------
* Antenna ESD path and shunt match
* ----------------------------------------------------------------------------
* Le carries a discharge at the pad to VSS and cancels the capacitive
* susceptance that ANT shows in both modes: 6.7 nH, Q 13 at 2.44 GHz, 3.55 ohm
* at DC. The kit's card has no temperature term, so rle_hot adds the top
* metal's rise above 27 C (about 0.31 %/K, 4.2 ohm at 85 C); below 27 C the
* card's own resistance is kept, which overstates the cold loss slightly.
xle   ANT    le_rise le_ct VSS sky130_fd_pr__ind_05_125
rle_hot le_rise VSS r={1m + 3.53*3.1m*max(temper - 27, 0)}

.ends steerswitch
