* interlock_trip.sp    replica trips against the switch gates they copy
* =============================================================================
.include ip/hv_driver.spice
.include ip/sw_core.spice
.include ip/well_junctions.spice

* TX falls at t_first, RX rises at t_second and falls again at t_third. RX is
* held for 1.2 us so that M2's drain and source have settled to 0 V.
.param t_first=20n t_second=300n t_third=1.5u
.csparam t_first={t_first}
.csparam t_third={t_third}
.csparam vdd_level={vdd}

* ----------------------------------------------------------------------------
* Supply and the level-shifted controls, 1 ns edges
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vtx  tx_in  0 pwl(0 {vdd} {t_first} {vdd} {t_first+1n} 0)
vtxn txn_in 0 pwl(0 0 {t_first} 0 {t_first+1n} {vdd})
vrx  rx_in  0 pwl(0 0 {t_second} 0 {t_second+1n} {vdd} {t_third} {vdd} {t_third+1n} 0)
xdrive_tx  tx_in  tx   vdd33 0 hv_driver
xdrive_txn txn_in tx_n vdd33 0 hv_driver
xdrive_rx  rx_in  rx   vdd33 0 hv_driver

* ----------------------------------------------------------------------------
* Interlock and its drivers, as in ctrl
* ----------------------------------------------------------------------------
xil tx tx_n rx vgtx vgrx vbrx tx_on rx_on rx_on_n vdd33 0 interlock
xdrive_gtx tx_on   vgtx vdd33 0 hv_driver
xdrive_grx rx_on   vgrx vdd33 0 hv_driver
xdrive_brx rx_on_n vbrx vdd33 0 hv_driver

* ----------------------------------------------------------------------------
* Runs to the core, estimated as in steerswitch
* ----------------------------------------------------------------------------
rw_vgtx vgtx vgtx_core 10
cw_vgtx vgtx_core 0 25f
rw_vgrx vgrx vgrx_core 10
cw_vgrx vgrx_core 0 25f
rw_vbrx vbrx vbrx_core 10
cw_vbrx vbrx_core 0 25f

* ----------------------------------------------------------------------------
* Switch core, ports through 50 ohm
* ----------------------------------------------------------------------------
xcore ant_port tx_port rx_port vgtx_core vgrx_core vbrx_core vdd33 0 pw1 dnw1 pw2 dnw2 sw_core
xwells pw1 dnw1 pw2 dnw2 0 well_junctions
rant ant_port 0 50
rtx  tx_port  0 50
rrx  rx_port  0 50

.save v(vgtx) v(vgrx) v(vbrx) v(xil.gtx_off) v(xil.grx_off) v(xil.brx_on)
+ v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.d2) v(xcore.s2) v(tx_port) v(ant_port)

.control
tran 0.05n 1.9u 0 0.1n

* A series switch is off once its gate is within 0.5 V of the lower of its
* drain and source, the rule of series_overlap. M3 is taken as on once its
* gate is within 0.5 V of VDD33, the same distance from the rail it moves to.
let half = vdd_level/2
let top = vdd_level - 0.5
let m1_drive = v(xcore.g1) - (v(tx_port) + v(ant_port) - abs(v(tx_port) - v(ant_port)))/2
let m2_drive = v(xcore.g2) - (v(xcore.d2) + v(xcore.s2) - abs(v(xcore.d2) - v(xcore.s2)))/2

* TX to power-down: VGTX falls
meas tran vgtx_fall_s when v(vgtx)=$&half fall=1 from=$&t_first
meas tran m1_off_s when m1_drive=0.5 fall=1 from=$&t_first
meas tran gtx_trip_s when v(xil.gtx_off)=$&half rise=1 from=$&t_first

* RX to power-down: VGRX falls and VBRX rises
meas tran vgrx_fall_s when v(vgrx)=$&half fall=1 from=$&t_third
meas tran m2_off_s when m2_drive=0.5 fall=1 from=$&t_third
meas tran grx_trip_s when v(xil.grx_off)=$&half rise=1 from=$&t_third
meas tran vbrx_rise_s when v(vbrx)=$&half rise=1 from=$&t_third
meas tran m3_on_s when v(xcore.g3)=$&top rise=1 from=$&t_third
meas tran brx_trip_s when v(xil.brx_on)=$&half rise=1 from=$&t_third

* Delays after the driver's edge
let m1_off_ns = (m1_off_s - vgtx_fall_s)*1e9
let gtx_trip_ns = (gtx_trip_s - vgtx_fall_s)*1e9
let m2_off_ns = (m2_off_s - vgrx_fall_s)*1e9
let grx_trip_ns = (grx_trip_s - vgrx_fall_s)*1e9
let m3_on_ns = (m3_on_s - vbrx_rise_s)*1e9
let brx_trip_ns = (brx_trip_s - vbrx_rise_s)*1e9
let gtx_ratio = gtx_trip_ns/m1_off_ns
let grx_ratio = grx_trip_ns/m2_off_ns
let brx_ratio = brx_trip_ns/m3_on_ns
let trip_ratio_min = min(gtx_ratio, min(grx_ratio, brx_ratio))
print m1_off_ns gtx_trip_ns m2_off_ns grx_trip_ns m3_on_ns brx_trip_ns
print gtx_ratio grx_ratio brx_ratio trip_ratio_min
.endc
.end
