* turnaround.sp    TX to RX with the PA at 18 dBm, and short mode pulses
* =============================================================================
.include ip/steerswitch.spice

.param t_edge=20n
.param tx_before=1 rx_before=0 tx_during=0 rx_during=1
.param width=1e6 pa_peak=5.024

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins: one pulse of width ns from t_edge, 1 ns edges
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 pwl(0 {tx_before*vdd18} {t_edge} {tx_before*vdd18} {t_edge+1n} {tx_during*vdd18}
+ {t_edge+width*1n} {tx_during*vdd18} {t_edge+width*1n+1n} {tx_before*vdd18})
vrxen rxen_in 0 pwl(0 {rx_before*vdd18} {t_edge} {rx_before*vdd18} {t_edge+1n} {rx_during*vdd18}
+ {t_edge+width*1n} {rx_during*vdd18} {t_edge+width*1n+1n} {rx_before*vdd18})
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* PA at TX, 18 dBm available is 5.02 V open-circuit peak; 50 ohm at ANT and RX
* ----------------------------------------------------------------------------
vpa pa 0 dc 0 sin(0 {pa_peak} 2.44G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The off TX device conducts on the 18 dBm swing, and at 50 ps steps the RX leak
* reads 0.07 dB high, so the PA run keeps 25 ps.
.save v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2)
+ v(xdut.xcore.s2)

* KLU solves the matrix of the extracted core about a quarter faster than the
* default solver, with the same figures.
.option klu

.control
* TX to RX with the PA still driving
tran 10p 0.4u 0 25p
wrdata turnaround_rx.txt v(rx)
destroy all

* TXEN pulses from RX, PA quiet
alterparam pa_peak=0
alterparam tx_before=0
alterparam rx_before=1
alterparam tx_during=1
alterparam rx_during=1
foreach width 60 80 95 105 120 150
  alterparam width=$width
  reset
  tran 0.1n 0.45u 0 0.25n
  wrdata pulse_tx_{$width}.txt v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.s2)
  destroy all
end

* RXEN pulses from TX, PA quiet
alterparam tx_before=1
alterparam rx_before=0
alterparam tx_during=0
alterparam rx_during=1
foreach width 110 125 140 160 200
  alterparam width=$width
  reset
  tran 0.1n 0.45u 0 0.25n
  wrdata pulse_rx_{$width}.txt v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.s2)
  destroy all
end
.endc
.end
