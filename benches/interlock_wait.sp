* interlock_wait.sp    break-before-make waits on whole turnaround edges
* =============================================================================
.include ip/steerswitch.spice

.param t_edge=20n
.param tx_before=1 rx_before=0 tx_after=0 rx_after=1

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins, 1 ns edges at t_edge
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 pwl(0 {tx_before*vdd18} {t_edge} {tx_before*vdd18} {t_edge+1n} {tx_after*vdd18})
vrxen rxen_in 0 pwl(0 {rx_before*vdd18} {t_edge} {rx_before*vdd18} {t_edge+1n} {rx_after*vdd18})
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Ports quiet, 50 ohm
* ----------------------------------------------------------------------------
rtx  tx  0 50
rant ant 0 50
rrx  rx  0 50

.control
* TX to RX
tran 0.1n 0.3u 0 0.25n
wrdata wait_tx_rx.txt v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.s2)
destroy all

* RX to TX
alterparam tx_before=0
alterparam rx_before=1
alterparam tx_after=1
alterparam rx_after=0
reset
tran 0.1n 0.3u 0 0.25n
wrdata wait_rx_tx.txt v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.s2)
destroy all
.endc
.end
