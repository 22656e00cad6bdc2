* =============================================================================
* level_shift.spice    1.8 V to 3.3 V cross-coupled level shifter
* =============================================================================
* CLR pulls OUT low while VDD18 is absent. The decode outputs are both low then,
* so the pull-down on OUT_N is off and the latch rests in the cleared state
* without a fight once it has flipped.

.subckt level_shift IN IN_N OUT OUT_N CLR VDD33 VSS

* -----------------------------------------------------------------------------
* Pull-downs, 1.8 V gates
* -----------------------------------------------------------------------------
* 4 um: over ten times the load current at fs_cold (64 uA/um against 25 uA)
xn_out_n OUT_N IN   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xn_out   OUT   IN_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* -----------------------------------------------------------------------------
* Cross-coupled loads
* -----------------------------------------------------------------------------
* minimum width, 2 um long: weak so the pull-downs win with VDD18 at 1.62 V
xp_out   OUT   OUT_N VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_out_n OUT_N OUT   VDD33 VDD33 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* -----------------------------------------------------------------------------
* Clear
* -----------------------------------------------------------------------------
* gate at VDD33, so 1 um beats the load pfet many times over
xn_clear OUT CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

.ends level_shift
