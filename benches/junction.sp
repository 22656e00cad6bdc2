* junction.sp    deep n-well junction cards under a large RF swing
* =============================================================================
.include ip/pw2dn_junction.spice
.include ip/ps2dn_junction.spice

* ----------------------------------------------------------------------------
* M1's p-well to deep n-well, RF on the p-well
* ----------------------------------------------------------------------------
* The deep n-well sits on the supply, so the whole swing lands on the junction.
* The p-well returns to ground through Rb and a 0 V source that reads its current.
vdd_pw   dnw_pw 0 {vdd}
xrb_pw   pw pw_return 0 sky130_fd_pr__res_high_po w=0.69 l=84
vret_pw  pw_return 0 0
xj_pw    pw dnw_pw pw2dn_junction area=1809 perim=188
cc_pw    rf_pw pw 1p
vrf_pw   rf_pw 0 dc 0 sin(0 2.5 2.44G)

* ----------------------------------------------------------------------------
* M1's substrate to deep n-well, RF on the deep n-well
* ----------------------------------------------------------------------------
vdd_ps   vdd_ps 0 {vdd}
xrd_ps   dnw_ps vdd_ps 0 sky130_fd_pr__res_high_po w=0.69 l=84
xj_ps    0 dnw_ps ps2dn_junction area=2304 perim=208
cc_ps    rf_ps dnw_ps 1p
vrf_ps   rf_ps 0 dc 0 sin(0 2.5 2.44G)

.control
save i(vret_pw) i(vdd_ps) v(pw) v(dnw_ps)
* 300 ns settle the bias nodes (tau near 60 ns); 244 whole cycles are averaged.
tran 2p 400n 0 2p
meas tran pw_return avg i(vret_pw) from=300n to=400n
meas tran ps_supply avg i(vdd_ps) from=300n to=400n
meas tran pw_high max v(pw) from=300n to=400n
meas tran ps_low min v(dnw_ps) from=300n to=400n
let pw2dn_mean_na = pw_return*1e9
let ps2dn_mean_na = -ps_supply*1e9
let mean_current_na = max(abs(pw2dn_mean_na), abs(ps2dn_mean_na))
print pw2dn_mean_na ps2dn_mean_na mean_current_na
.endc
.end
