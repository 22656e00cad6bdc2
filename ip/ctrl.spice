* =============================================================================
* ctrl.spice    Control chain, pins to switch controls
* =============================================================================
.include decode.spice
.include supply_sense.spice
.include level_shift.spice
.include interlock.spice
.include hv_driver.spice

.subckt ctrl TXEN RXEN VGTX VGRX VBRX VDD33 VDD18 VSS

* -----------------------------------------------------------------------------
* Decode, 1.8 V
* -----------------------------------------------------------------------------
xdecode TXEN RXEN tx18 tx18_n rx18 rx18_n VDD18 VSS decode

* -----------------------------------------------------------------------------
* VDD18 sense and level shift
* -----------------------------------------------------------------------------
xsense VDD18 clear VDD33 VSS supply_sense
xshift_tx tx18 tx18_n tx tx_n clear VDD33 VSS level_shift
xshift_rx rx18 rx18_n rx rx_n clear VDD33 VSS level_shift

* -----------------------------------------------------------------------------
* Interlock and drivers
* -----------------------------------------------------------------------------
xinterlock tx tx_n rx VGTX VGRX VBRX tx_on rx_on rx_on_n VDD33 VSS interlock
xdrive_gtx tx_on   VGTX VDD33 VSS hv_driver
xdrive_grx rx_on   VGRX VDD33 VSS hv_driver
xdrive_brx rx_on_n VBRX VDD33 VSS hv_driver

.ends ctrl
