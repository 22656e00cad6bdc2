* function.sp    pin sequence 00 01 11 10 00 with two tones
* =============================================================================
.include ip/steerswitch.spice

.param segment=500n
.param tone_peak=0.632

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins: TXEN RXEN = 00, 01, 11, 10, 00, 1 ns edges
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 pwl(0 0 {2*segment} 0 {2*segment+1n} {vdd18} {4*segment} {vdd18} {4*segment+1n} 0)
vrxen rxen_in 0 pwl(0 0 {segment} 0 {segment+1n} {vdd18} {3*segment} {vdd18} {3*segment+1n} 0)
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Tones: 2.44 GHz at TX, 2.40 GHz at ANT, 0 dBm each, through 50 ohm
* ----------------------------------------------------------------------------
* Both tones hold whole cycles in 25 ns (61 and 60), so one window separates them.
vsrctx srctx 0 dc 0 sin(0 {tone_peak} 2.44G)
rsrctx srctx tx 50
vsrcant srcant 0 dc 0 sin(0 {tone_peak} 2.40G)
rsrcant srcant ant 50
rrx rx 0 50

* ----------------------------------------------------------------------------
* Analysis, 40 ps steps
* ----------------------------------------------------------------------------
* The blocked paths read about 2 dB less isolation at 40 ps than at 20 ps, which
* they can spare. The RX path, which sets the margin, reads 0.03 dB more loss,
* and 0.05 dB at 50 ps, so the step stops at ten points a cycle.
.save v(ant) v(rx) v(txen) v(rxen)

* KLU solves the matrix of the extracted core about a quarter faster than the
* default solver, with the same figures.
.option klu

.control
tran 10p 2.5u 0 40p
wrdata function.txt v(ant) v(rx) v(txen) v(rxen)
.endc
.end
