* hv_driver_edge.sp    VGTX driver edges into Rg1, M1 and the replica
* =============================================================================
* The driver sits in its own loop as in ctrl: the interlock's TX_ON drives it,
* and VGTX feeds back into the M1 replica. The other replicas rest at TX mode.
.include ip/interlock.spice
.include ip/tx_switch.spice
.include ip/pw2dn_junction.spice
.include ip/ps2dn_junction.spice

.param t_rise=20n t_fall=220n

xdut tx_on vgtx vdd33 0 hv_driver

* ----------------------------------------------------------------------------
* Supply, shifted TX with 1 ns edges, RX-side controls at TX mode
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vtx   tx   0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
vtx_n tx_n 0 pwl(0 {vdd} {t_rise} {vdd} {t_rise+1n} 0 {t_fall} 0 {t_fall+1n} {vdd})
vrx   rx   0 0
vgrx  vgrx 0 0
vbrx  vbrx 0 {vdd}
xinterlock tx tx_n rx vgtx vgrx vbrx tx_on rx_on rx_on_n vdd33 0 interlock

* ----------------------------------------------------------------------------
* Load: control run to the core, Rg1 and M1 with its wells, ports in 50 ohm
* ----------------------------------------------------------------------------
rw_vgtx vgtx vgtx_core 10
cw_vgtx vgtx_core 0 25f
xm1 m1_tx m1_ant vgtx_core g1 pw1 dnw1 vdd33 0 tx_switch
xdpw1 pw1 dnw1 pw2dn_junction area=1473.2 perim=257.7
xdps1 0 dnw1 ps2dn_junction area=1788.2 perim=267.3
rtx  m1_tx  0 50
rant m1_ant 0 50

.control
tran 0.02n 400n 0 0.02n
let low = 0.1*v(vdd33)[0]
let high = 0.9*v(vdd33)[0]
let half = 0.5*v(vdd33)[0]
meas tran rise_s trig v(vgtx) val=$&low rise=1 targ v(vgtx) val=$&high rise=1
meas tran fall_s trig v(vgtx) val=$&high fall=1 targ v(vgtx) val=$&low fall=1
meas tran delay_rise_s trig v(tx) val=$&half rise=1 targ v(vgtx) val=$&half rise=1
meas tran delay_fall_s trig v(tx) val=$&half fall=1 targ v(vgtx) val=$&half fall=1
meas tran vgtx_on find v(vgtx) at=200n
meas tran vgtx_off find v(vgtx) at=399n
let rise = rise_s*1e9
let fall = fall_s*1e9
let edge = max(rise, fall)
let delay_rise = delay_rise_s*1e9
let delay_fall = delay_fall_s*1e9
echo "vgtx_rise_ns = $&rise"
echo "vgtx_fall_ns = $&fall"
echo "vgtx_edge_ns = $&edge"
echo "vgtx_delay_rise_ns = $&delay_rise"
echo "vgtx_delay_fall_ns = $&delay_fall"
let on_drop = v(vdd33)[0] - vgtx_on
echo "vgtx_on_drop_v = $&on_drop"
echo "vgtx_off_v = $&vgtx_off"
.endc
.end
