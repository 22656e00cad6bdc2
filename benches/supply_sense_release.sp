* supply_sense_release.sp    VDD18 level at which the clear releases
* =============================================================================
.include ip/level_shift.spice

* Timeline (s): VDD33 ramps in the first 1u, VDD18 ramps up from t_up to its
* corner level in t_ramp, holds, and ramps back to 0 from t_down. The run
* ends 2u after that. The control lines repeat these times as numbers, because
* .control does not read .param, so change both together.
.param t_up=2u t_ramp=10u t_down=16u

xdut vdd18 clear vdd33 0 supply_sense

* ----------------------------------------------------------------------------
* Supplies, VDD18 through a 1 ohm source resistance
* ----------------------------------------------------------------------------
vdd33 vdd33 0 pwl(0 0 1u {vdd})
vsource18 source18 0 pwl(0 0 {t_up} 0 {t_up+t_ramp} {vdd18} {t_down} {vdd18} {t_down+t_ramp} 0)
rsource18 source18 vdd18 1

* ----------------------------------------------------------------------------
* Load: both level shifters' clear inputs, their inputs in the power-down state
* ----------------------------------------------------------------------------
xbuf_in    0 0 0 vdd18 vdd18 in_low    sky130_fd_sc_hd__buf_1
xbuf_in_n  0 0 0 vdd18 vdd18 in_n_low  sky130_fd_sc_hd__buf_1
xshift_tx in_low in_n_low tx tx_n clear vdd33 0 level_shift
xshift_rx in_low in_n_low rx rx_n clear vdd33 0 level_shift

.save v(vdd18) v(vdd33) v(clear)

.control
tran 5n 28u 0 10n
let half = v(vdd33)[length(v(vdd33)) - 1] / 2
meas tran clear_absent_v find v(clear) at=1.9u
meas tran t_release when v(clear)=$&half fall=1
meas tran t_assert when v(clear)=$&half rise=1 from=15u
meas tran vdd18_release_v find v(vdd18) at=t_release
meas tran vdd18_assert_v find v(vdd18) at=t_assert
.endc
.end
