* turnaround.sp    TX to RX with the PA still at 18 dBm
* =============================================================================
.include ip/steerswitch.spice

.param t_edge=20n

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins: TXEN RXEN from 10 to 01 at t_edge, 1 ns edges
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 pwl(0 {vdd18} {t_edge} {vdd18} {t_edge+1n} 0)
vrxen rxen_in 0 pwl(0 0 {t_edge} 0 {t_edge+1n} {vdd18})
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* PA at TX, 18 dBm available (5.02 V open-circuit peak); 50 ohm at ANT and RX
* ----------------------------------------------------------------------------
vpa pa 0 dc 0 sin(0 5.024 2.44G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.control
tran 10p 0.4u 0 25p
wrdata turnaround_rx.txt v(rx)
.endc
.end
