* =============================================================================
* supply_sense.spice    VDD18 presence detector in the VDD33 domain
* =============================================================================

.subckt supply_sense VDD18 CLR VDD33 VSS

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
* The inverter on VDD18 is fed through a diode-connected pfet. With VDD18
* present the two pfets share VDD33 - VDD18 and sit below threshold, so the
* detector draws only subthreshold current. With VDD18 absent the nfet is off
* and ABSENT follows VDD33 less one small drop. A second diode left ABSENT
* under 0.7 V at ss_cold (ctrl-sense-diode-stack). Each pfet has its own n-well
* tied to its source to avoid body effect (ctrl-sense-body-effect).
* square diode: small drop at leakage current
xp_diode local local VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* minimum width, 4 um long: sets the settled subthreshold current
xp_sense  ABSENT VDD18 local local sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* 1 um: holds ABSENT near ground against the starved pfet stack
xn_sense  ABSENT VDD18 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------
xn_present CLR   VDD18  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* 8 um: ABSENT is only a diode drop above 1 V at ss_cold
xn_absent  CLR_N ABSENT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* minimum width, 4 um long: weaker than the shifter loads, speed is not needed
xp_clr     CLR   CLR_N  VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_clr_n   CLR_N CLR    VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends supply_sense
