* =============================================================================
* interlock.spice    Break-before-make gating with replica gate delays
* =============================================================================
* Each replica is a res_high_po into an nfet_g5v0d10v5 gate, driven from the
* control it copies, so its delay follows Rg*Cg of the switch over corners with
* a margin of about two in time. A diode-connected nfet across each resistor
* charges the replica within a few ns on the edge where its switch turns on,
* so a pin pulse shorter than the switch's own edge still leaves the replica
* reporting the switch on. The resistor alone sets the slow edge.

.subckt interlock TX TX_N RX VGTX VGRX VBRX TX_ON RX_ON RX_ON_N VDD33 VSS

* -----------------------------------------------------------------------------
* Replica of M1 gate, falling
* -----------------------------------------------------------------------------
* 140 um of res_high_po into 200 um2 of gate: after TX falls, M2's gate
* rises past 0.5 V 2.0 to 2.3 times as late as M1 leaves conduction
xr_gtx   VGTX dgtx VSS sky130_fd_pr__res_high_po w=0.35 l=140
xc_gtx   VSS  dgtx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xf_gtx   VGTX VGTX dgtx VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* strong nfet, weak pfet: trips low, near the switch threshold
xn_gtx   gtx_off dgtx VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xp_gtx   gtx_off dgtx VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.21 as=0.21 pd=1.84 ps=1.84

* -----------------------------------------------------------------------------
* Replica of M2 gate, falling
* -----------------------------------------------------------------------------
* 100 um: M2 and M3 gates are faster than M1 gate
xr_grx   VGRX dgrx VSS sky130_fd_pr__res_high_po w=0.35 l=100
xc_grx   VSS  dgrx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xf_grx   VGRX VGRX dgrx VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_grx   grx_off dgrx VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=1    as=1    pd=5    ps=5
xp_grx   grx_off dgrx VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.21 as=0.21 pd=1.84 ps=1.84

* -----------------------------------------------------------------------------
* Replica of M3 gate, rising
* -----------------------------------------------------------------------------
xr_brx   VBRX dbrx VSS sky130_fd_pr__res_high_po w=0.35 l=100
xc_brx   VSS  dbrx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
* M3's replica reports M3 on, so its fast edge is the falling one
xf_brx   dbrx dbrx VBRX VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* weak nfet, strong pfet: trips high, with M3 well on
xn_brx   brx_off dbrx VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_brx   brx_off dbrx VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=2    as=2    pd=9    ps=9
xn_brx_on brx_on brx_off VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_brx_on brx_on brx_off VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1   as=1   pd=5 ps=5

* -----------------------------------------------------------------------------
* RX enable: RX, not TX, M1 off
* -----------------------------------------------------------------------------
* series nfets at twice the width of one
xn_rx1 RX_ON_N RX      rx_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_rx2 rx_s1   TX_N    rx_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_rx3 rx_s2   gtx_off VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_rx1 RX_ON_N RX      VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_rx2 RX_ON_N TX_N    VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_rx3 RX_ON_N gtx_off VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn_rx_on RX_ON RX_ON_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_rx_on RX_ON RX_ON_N VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1   as=1   pd=5 ps=5

* -----------------------------------------------------------------------------
* TX enable: TX, M2 off, M3 on
* -----------------------------------------------------------------------------
xn_tx1 tx_on_n TX      tx_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_tx2 tx_s1   grx_off tx_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xn_tx3 tx_s2   brx_on  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_tx1 tx_on_n TX      VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_tx2 tx_on_n grx_off VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_tx3 tx_on_n brx_on  VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xn_tx_on TX_ON tx_on_n VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xp_tx_on TX_ON tx_on_n VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1   as=1   pd=5 ps=5

.ends interlock
