* cdm.sp    charged-device discharge at ANT
* =============================================================================
.include ip/steerswitch.spice

* The kit's models are used as they are. Its diodes break down, its MOS
* junctions never do (diomod 1), and no model has snapback or oxide breakdown,
* so the post holds each device to its operating rating and counts a MOS
* junction reverse-biased past 12 V as out of rating.

.param charge_v=0 check_v=0
.param t_zap=0.2n
.param die_f=4p cdm_ohm=1 cdm_henry=1n

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Die charge and discharge path
* ----------------------------------------------------------------------------
* VSS is the die. 4 pF to the field plate stands for a die of a few square
* millimetres in a small package, the body that a wireless microcontroller
* carrying this IP would have. A die charged to +V pulls ANT below VSS when the
* pin touches ground, and the current out of ANT, i(lcdm), is positive. The
* charged capacitor is a step behind the uncharged one.
cdie  0     die_c {die_f}
vzap  die_c plate pwl(0 0 {t_zap} 0 {t_zap+1p} {charge_v})
rcdm  plate cdm_r {cdm_ohm}
lcdm  ant   cdm_r {cdm_henry}

* ----------------------------------------------------------------------------
* Same network into a short, the known answer
* ----------------------------------------------------------------------------
ccheck 0       check_c {die_f}
vcheck check_c check_p pwl(0 0 {t_zap} 0 {t_zap+1p} {check_v})
rcheck check_p check_r {cdm_ohm}
lcheck check_r short   {cdm_henry}
vshort 0      short   0

* ----------------------------------------------------------------------------
* PA and LNA
* ----------------------------------------------------------------------------
rtx tx 0 50
rrx rx 0 50

* ----------------------------------------------------------------------------
* Unpowered supplies and pins
* ----------------------------------------------------------------------------
cpad33 vdd33 0 10p
rpad33 vdd33 0 1meg
cpad18 vdd18 0 10p
rpad18 vdd18 0 1meg
vtxen txen_in 0 0
vrxen rxen_in 0 0
xbuftx txen_in 0 0 vdd18 vdd18 txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vdd18 vdd18 rxen sky130_fd_sc_hd__buf_1

.option klu

* The network into a short runs first, then the IP unpowered at +-250 and +-500 V.
.control
save v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) v(xdut.pw1) v(xdut.pw2) i(l.xdut.xle.l1) i(lcdm) i(vshort)
alterparam check_v = 250
reset
tran 2p 2n
wrdata cdm_short.txt i(vshort)
destroy all
alterparam check_v = 0
foreach case 250 -250 500 -500
  alterparam charge_v = $case
  reset
  tran 5p 15n 0 20p
  wrdata cdm_{$case}.txt v(ant) v(tx) v(rx) v(xdut.xcore.g1) v(xdut.tx_core) v(xdut.ant_core) v(xdut.xcore.g2) v(xdut.xcore.d2) v(xdut.xcore.cb2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.rx_core) v(xdut.pw1) v(xdut.pw2) i(l.xdut.xle.l1) i(lcdm)
  destroy all
end
.endc
.end
