* compression.sp    TX-mode power sweep at 2.44 GHz, P1dB and device stress
* =============================================================================
.include ip/steerswitch.spice

.param source_peak=1

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins, TX mode
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 {vdd18}
vrxen rxen_in 0 0
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* PA at TX, 50 ohm loads at ANT and RX
* ----------------------------------------------------------------------------
vpa pa 0 dc 0 sin(0 {source_peak} 2.44G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

* KLU solves the matrix of the extracted core about a quarter faster than the
* default solver, with the same figures.
.option klu

* At the default reltol of 1e-3 the Newton residue on the bias nodes reads as
* microamperes of supply current and a p-well lifted 0.2 V under RF; 1e-4
* removes it at the same run time (doc/notes/tx-rf-supply-current.rst).
.options reltol=1e-4

.control
* Available power P gives an open-circuit peak of sqrt(8 * 50 ohm * P).
foreach power 12 14 16 18 20 21 22 24
  let peak = sqrt(0.4 * 10^($power / 10))
  alterparam source_peak = $&peak
  reset
  tran 5p 100n 50n 10p
  wrdata comp_{$power}.txt v(pa) v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.ant_core) v(xdut.tx_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) i(vdd33) v(xdut.pw1) v(xdut.pw2)
  destroy all
end
.endc
.end
