* =============================================================================
* hv_driver.spice    3.3 V buffer for the switch controls
* =============================================================================

.subckt hv_driver A Y VDD33 VSS

* -----------------------------------------------------------------------------
* First stage
* -----------------------------------------------------------------------------
* a quarter of the output stage
xn_first mid A VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xp_first mid A VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
* a few hundred ohm each way, far below the 5 kohm of Rs1 and Rs2 in parallel
xn_out Y mid VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5 ad=4  as=4  pd=17 ps=17
xp_out Y mid VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

.ends hv_driver
