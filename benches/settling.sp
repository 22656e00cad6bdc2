* settling.sp    through-gain settling after pin edges, 2.44 GHz tone
* =============================================================================
.include ip/steerswitch.spice

.param tx_before=0 rx_before=0 tx_after=1 rx_after=0
.param tx_peak=0.632 ant_peak=0
.param t_edge=20n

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
* Tones through 50 ohm; 0 dBm available is 0.632 V open-circuit peak
* ----------------------------------------------------------------------------
vsrctx srctx 0 dc 0 sin(0 {tx_peak} 2.44G)
rsrctx srctx tx 50
vsrcant srcant 0 dc 0 sin(0 {ant_peak} 2.44G)
rsrcant srcant ant 50
rrx rx 0 50

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The TX path settles several times faster, so its two cases stop early at
* 50 ps steps. The RX path follows M2's drain and source through Rs and keeps
* its tail to 1.6 us at 40 ps, since at 50 ps its gain jumps 0.01 dB near
* 0.75 us at ss_cold. With Rs at 15 kohm the RX gain still moves 0.002 dB per
* 50 ns at 1.07 us at ss_hot, and 0.001 dB at 1.35 us, the post's limit. The
* post refuses any case still moving at its end.
.save v(ant) v(rx)

* KLU solves the matrix of the extracted core about a quarter faster than the
* default solver, with the same figures.
.option klu

.control
* power-down to TX
alterparam tx_before=0
alterparam rx_before=0
alterparam tx_after=1
alterparam rx_after=0
alterparam tx_peak=0.632
alterparam ant_peak=0
reset
tran 10p 0.42u 0 50p
wrdata settle_pd_tx.txt v(ant)
destroy all

* power-down to RX
alterparam tx_after=0
alterparam rx_after=1
alterparam tx_peak=0
alterparam ant_peak=0.632
reset
tran 10p 1.6u 0 40p
wrdata settle_pd_rx.txt v(rx)
destroy all

* TX to RX
alterparam tx_before=1
alterparam rx_before=0
reset
tran 10p 1.6u 0 40p
wrdata settle_tx_rx.txt v(rx)
destroy all

* RX to TX
alterparam tx_before=0
alterparam rx_before=1
alterparam tx_after=1
alterparam rx_after=0
alterparam tx_peak=0.632
alterparam ant_peak=0
reset
tran 10p 0.62u 0 50p
wrdata settle_rx_tx.txt v(ant)
destroy all

.endc
.end
