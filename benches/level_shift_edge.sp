* level_shift_edge.sp    TX shifter edges from the decode into the interlock
* =============================================================================
.include ip/decode.spice
.include ip/level_shift.spice
.include ip/interlock.spice
.include ip/hv_driver.spice

.param t_rise=20n t_fall=70n t_set=120n t_off=170n t_clear=220n

xdut tx18 tx18_n tx tx_n clr vdd33 0 level_shift

* ----------------------------------------------------------------------------
* Supplies, TXEN pin through buf_1 and the decode, 1 ns edges
* ----------------------------------------------------------------------------
* VDD18 falls after t_off, so both inputs go low and the latch holds TX high
* until the clear.
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 pwl(0 {vdd18} {t_off} {vdd18} {t_off+20n} 0)
vpins vpins 0 {vdd18}
vtxen txen_in 0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd18} {t_fall} {vdd18} {t_fall+1n} 0
+ {t_set} 0 {t_set+1n} {vdd18})
vrxen rxen 0 0
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xdecode txen rxen tx18 tx18_n rx18 rx18_n vdd18 0 decode

* ----------------------------------------------------------------------------
* CLR low until t_clear, through a driver as the supply sense would give it
* ----------------------------------------------------------------------------
vclr clr_in 0 pwl(0 0 {t_clear} 0 {t_clear+1n} {vdd})
xclr clr_in clr vdd33 0 hv_driver

* ----------------------------------------------------------------------------
* Load: the interlock's TX and TX_N, the rest as TX is let through
* ----------------------------------------------------------------------------
vrx   rx   0 0
vgtx  vgtx 0 0
vgrx  vgrx 0 0
vbrx  vbrx 0 {vdd}
xinterlock tx tx_n rx vgtx vgrx vbrx tx_on rx_on rx_on_n vdd33 0 interlock

.save v(tx) v(tx_n) v(tx18) v(tx18_n) v(vdd18) v(vdd33)

.control
tran 10p 270n 0 10p
let half18 = 0.5*v(vdd18)[0]
let half33 = 0.5*v(vdd33)[0]
meas tran out_rise_s   trig v(tx18)   val=$&half18 rise=1 targ v(tx)   val=$&half33 rise=1
meas tran out_fall_s   trig v(tx18)   val=$&half18 fall=1 targ v(tx)   val=$&half33 fall=1
meas tran out_n_rise_s trig v(tx18_n) val=$&half18 rise=1 targ v(tx_n) val=$&half33 rise=1
meas tran out_n_fall_s trig v(tx18_n) val=$&half18 fall=1 targ v(tx_n) val=$&half33 fall=1
* held 5 ns before the clear, cleared 40 ns after it
meas tran held_out      find v(tx)   at=215n
meas tran cleared_out   find v(tx)   at=260n
meas tran cleared_out_n find v(tx_n) at=260n

let rise = max(out_rise_s, out_n_rise_s)*1e9
let fall = max(out_fall_s, out_n_fall_s)*1e9
let delay = max(rise, fall)
echo "rise_ns = $&rise"
echo "fall_ns = $&fall"
echo "delay_ns = $&delay"

let held = held_out/v(vdd33)[0]
let cleared = cleared_out/v(vdd33)[0]
let cleared_n = cleared_out_n/v(vdd33)[0]
echo "held_out_of_vdd33 = $&held"
echo "cleared_out_of_vdd33 = $&cleared"
echo "cleared_out_n_of_vdd33 = $&cleared_n"
.endc
.end
