* hbm.sp    JS-001 human-body-model discharge into ANT
* =============================================================================
.include ip/steerswitch.spice

* The kit's models are used as they are. Its diodes break down, its MOS
* junctions never do (diomod 1), and no model has snapback or oxide breakdown,
* so the post holds each device to its operating rating and counts a MOS
* junction reverse-biased past 12 V as out of rating.

.param zap_v=0 check_v=0 powered=0
.param t_zap=2n

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* JS-001 network
* ----------------------------------------------------------------------------
* The charged 100 pF is written as a step behind the uncharged capacitor, which
* is the same circuit once the relay closes and needs no initial condition.
* 5 uH in series and 1 pF of stray capacitance at the resistor give a 5.3 ns
* rise, 1.34 A and a 143 ns decay into a short at 2 kV, near the middle of each
* window of the standard. The usual 7.5 uH alone rises in 11 ns.
vzap  zap   0     pwl(0 0 {t_zap} 0 {t_zap+100p} {zap_v})
chbm  zap   hbm_c 100p
rhbm  hbm_c hbm_r 1.5k
cshbm hbm_r 0     1p
lhbm  hbm_r ant   5u

* ----------------------------------------------------------------------------
* Same network into a short
* ----------------------------------------------------------------------------
vcheck  check   0       pwl(0 0 {t_zap} 0 {t_zap+100p} {check_v})
ccheck  check   check_c 100p
rcheck  check_c check_r 1.5k
cscheck check_r 0       1p
lcheck  check_r short   5u
vshort  short   0       0

* ----------------------------------------------------------------------------
* PA and LNA
* ----------------------------------------------------------------------------
rtx tx 0 50
rrx rx 0 50

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* Unpowered, each supply rests on 10 pF of pad and local decoupling with 1 Mohm
* to VSS, and the 1 Tohm feed leaves it undriven. 10 pF is the small end of what
* the rest of the die puts on a rail, so the rails rise the most. Powered, the
* sources drive the rails through 0.1 ohm and TXEN is high.
vsup33 sup33 0     {powered*vdd}
rsup33 sup33 vdd33 {1e12 - powered*(1e12 - 0.1)}
cpad33 vdd33 0     10p
rpad33 vdd33 0     1meg
vsup18 sup18 0     {powered*vdd18}
rsup18 sup18 vdd18 {1e12 - powered*(1e12 - 0.1)}
cpad18 vdd18 0     10p
rpad18 vdd18 0     1meg
vtxen txen_in 0 {powered*vdd18}
vrxen rxen_in 0 0
xbuftx txen_in 0 0 vdd18 vdd18 txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vdd18 vdd18 rxen sky130_fd_sc_hd__buf_1

* KLU, as in the other transient benches of the whole IP
.option klu

.control
* Le's current is read in its winding, because a device current saved with @
* stays at its first value once alterparam and reset rebuild the circuit.
save v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) v(xdut.pw1) v(xdut.pw2) i(l.xdut.xle.l1) i(lhbm) i(vshort)

* Network into a short at 2 kV
alterparam check_v = 2000
reset
tran 0.5n 300n
wrdata hbm_short.txt i(vshort)
destroy all
alterparam check_v = 0

* Unpowered at 2 and 4 kV, then powered in TX mode at 2 kV
foreach case 2000 -2000 4000 -4000
  alterparam zap_v = $case
  reset
  tran 0.5n 300n
  wrdata hbm_off_{$case}.txt v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) v(xdut.pw1) v(xdut.pw2) i(l.xdut.xle.l1) i(lhbm)
  destroy all
end
alterparam powered = 1
foreach case 2000 -2000
  alterparam zap_v = $case
  reset
  tran 0.5n 300n
  wrdata hbm_tx_{$case}.txt v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) v(xdut.pw1) v(xdut.pw2) i(l.xdut.xle.l1) i(lhbm)
  destroy all
end
.endc
.end
