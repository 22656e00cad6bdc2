* powerup.sp    supply ramps in both orders, pin steps, VDD18 loss
* =============================================================================
.include ip/steerswitch.spice

* Timeline (s): the first supply ramps at 0.1u and the second at t_second, pins
* step at t_b, t_c, t_d and back at t_a2, VDD18 falls at t_drop, the run ends at
* t_end. Each state is held 6 us, so every node has settled in the last 1 us,
* where the static current is read.
.param first33=1
.param t_second=6u t_b=12u t_c=18u t_d=24u t_a2=30u t_drop=36u t_end=42u
.param a_tx=0 a_rx=0 b_tx=0 b_rx=1 c_tx=1 c_rx=0 d_tx=1 d_rx=1
.param start33={0.1u + (1-first33)*(t_second-0.1u)}
.param start18={0.1u + first33*(t_second-0.1u)}

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies; the pin drivers sit on the same 1.8 V rail as VDD18
* ----------------------------------------------------------------------------
vdd33 vdd33 0 pwl(0 0 {start33} 0 {start33+1u} {vdd})
vdd18 vdd18 0 pwl(0 0 {start18} 0 {start18+1u} {vdd18} {t_drop} {vdd18} {t_drop+1u} 0)
vpins vpins 0 pwl(0 0 {start18} 0 {start18+1u} {vdd18} {t_drop} {vdd18} {t_drop+1u} 0)

* ----------------------------------------------------------------------------
* Pins: state A, B, C, D, then A again
* ----------------------------------------------------------------------------
vtxen txen_in 0 pwl(0 {a_tx*vdd18} {t_b} {a_tx*vdd18} {t_b+1n} {b_tx*vdd18}
+ {t_c} {b_tx*vdd18} {t_c+1n} {c_tx*vdd18} {t_d} {c_tx*vdd18} {t_d+1n} {d_tx*vdd18}
+ {t_a2} {d_tx*vdd18} {t_a2+1n} {a_tx*vdd18})
vrxen rxen_in 0 pwl(0 {a_rx*vdd18} {t_b} {a_rx*vdd18} {t_b+1n} {b_rx*vdd18}
+ {t_c} {b_rx*vdd18} {t_c+1n} {c_rx*vdd18} {t_d} {c_rx*vdd18} {t_d+1n} {d_rx*vdd18}
+ {t_a2} {d_rx*vdd18} {t_a2+1n} {a_rx*vdd18})
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* RF ports terminated
* ----------------------------------------------------------------------------
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.save v(vdd33) v(vdd18) v(txen) v(rxen) v(xdut.vgtx) v(xdut.vgrx) v(xdut.vbrx) i(vdd33) i(vdd18)
+ v(ant) v(tx) v(rx)

* KLU solves the matrix of the extracted core about a quarter faster than the
* default solver, with the same figures.
.option klu

.control
* Four pin sequences cover all twelve pin changes:
* 00 01 10 11 00, 01 00 11 10 01, 10 00 01 11 10, 11 01 00 10 11
compose seq_a_tx values 0 0 1 1
compose seq_a_rx values 0 1 0 1
compose seq_b_tx values 0 0 0 0
compose seq_b_rx values 1 0 0 1
compose seq_c_tx values 1 1 0 0
compose seq_c_rx values 0 1 1 0
compose seq_d_tx values 1 1 1 1
compose seq_d_rx values 1 0 1 0

foreach order 1 0
  foreach run 0 1 2 3
    let value = seq_a_tx[$run]
    alterparam a_tx = $&value
    let value = seq_a_rx[$run]
    alterparam a_rx = $&value
    let value = seq_b_tx[$run]
    alterparam b_tx = $&value
    let value = seq_b_rx[$run]
    alterparam b_rx = $&value
    let value = seq_c_tx[$run]
    alterparam c_tx = $&value
    let value = seq_c_rx[$run]
    alterparam c_rx = $&value
    let value = seq_d_tx[$run]
    alterparam d_tx = $&value
    let value = seq_d_rx[$run]
    alterparam d_rx = $&value
    alterparam first33 = $order
    reset
    tran 1n 42u 0 10n
    wrdata powerup_{$order}_{$run}.txt v(vdd33) v(vdd18) v(txen) v(rxen) v(xdut.vgtx) v(xdut.vgrx) v(xdut.vbrx) i(vdd33) i(vdd18) v(ant) v(tx) v(rx)
    destroy all
  end
end
.endc
.end
