* core_compression.sp    extracted core alone, TX-mode sweep to 30 dBm
* =============================================================================
.include ip/sw_core.spice
.include ip/well_junctions.spice
.include ip/tank_ind.spice

.param source_peak=1

xcore ant tx rx vgtx vgrx vbrx vdd33 0 pw1 dnw1 pw2 dnw2 sw_core
xwells pw1 dnw1 pw2 dnw2 0 well_junctions
xtank tx ant tank_ind

* -----------------------------------------------------------------------------
* TX-mode controls at their rails
* -----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vgtx  vgtx  0 {vdd}
vgrx  vgrx  0 0
vbrx  vbrx  0 {vdd}

* -----------------------------------------------------------------------------
* PA at TX, 50 ohm loads at ANT and RX
* -----------------------------------------------------------------------------
vpa pa 0 dc 0 sin(0 {source_peak} 2.44G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.option klu
.options reltol=1e-4
.save v(pa) v(ant) v(tx) v(pw1) v(xcore.g1) v(xcore.d2) v(pw2) v(xcore.g2) v(xcore.s2)

.control
foreach power 12 14 16 18 20 22 24 26 28 30
  let peak = sqrt(0.4 * 10^($power / 10))
  alterparam source_peak = $&peak
  reset
  tran 5p 100n 50n 10p
  wrdata core_{$power}.txt v(pa) v(ant) v(tx) v(pw1) v(xcore.g1) v(xcore.d2) v(pw2) v(xcore.g2) v(xcore.s2)
  destroy all
end
.endc
.end
