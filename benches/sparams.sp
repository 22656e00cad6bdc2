* sparams.sp    three-port S-parameters, TX and RX modes
* =============================================================================
.include ip/steerswitch.spice

.param txen_level=1
.param rxen_level=0

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
vdd33 vdd33 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpins vpins 0 {vdd18}
vtxen txen_in 0 {txen_level*vdd18}
vrxen rxen_in 0 {rxen_level*vdd18}
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Ports, 50 ohm
* ----------------------------------------------------------------------------
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx  tx  0 dc 0 ac 1 portnum 2 z0 50
vrx  rx  0 dc 0 ac 1 portnum 3 z0 50

.control
* TX mode
sp lin 168 2.4G 2.4835G
wrdata sp_tx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* RX mode
alterparam txen_level=0
alterparam rxen_level=1
reset
sp lin 168 2.4G 2.4835G
wrdata sp_rx.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
