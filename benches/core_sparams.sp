* =============================================================================
* core_sparams.sp    switch core alone, TX-mode S-parameters
* =============================================================================
.include ip/sw_core.spice

xdut ant tx rx vgtx vgrx vbrx vdd33 0 pw1 dnw1 pw2 dnw2 sw_core

* -----------------------------------------------------------------------------
* TX-mode controls and supply
* -----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vgtx  vgtx  0 {vdd}
vgrx  vgrx  0 0
vbrx  vbrx  0 {vdd}

* -----------------------------------------------------------------------------
* Ports, 50 ohm
* -----------------------------------------------------------------------------
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx  tx  0 dc 0 ac 1 portnum 2 z0 50
vrx  rx  0 dc 0 ac 1 portnum 3 z0 50

.control
sp lin 11 2.39G 2.49G
let tx_loss = -db(S_1_2)
let tx_isolation = -db(S_3_2)
let ant_return = -db(S_1_1)
let tx_return = -db(S_2_2)
meas sp tx_il_db find tx_loss at=2.44G
meas sp tx_iso_db find tx_isolation at=2.44G
meas sp ant_return_loss_db find ant_return at=2.44G
meas sp tx_return_loss_db find tx_return at=2.44G
.endc
.end
