* =============================================================================
* tx_switch.spice    TX series switch, deep n-well, AC-floating bias
* =============================================================================

.subckt tx_switch TX ANT VGTX G PW DNW VDD33 VSS

* -----------------------------------------------------------------------------
* M1, 20 finger groups of 4 x 10 um
* -----------------------------------------------------------------------------
* 800 um total holds Ron1 near 3.5 ohm at ss_hot against the 4 ohm target,
* while Coff1 stays near 0.25 pF at tt. Each group is its own instance because the
* model puts a fixed 50 ohm body network on every instance, and 20 of them in
* parallel keep the junction path from loading the tank.
* Drain regions are the two inner diffusions (TX), source regions one inner
* and two outer (ANT), each 0.58 um long.
xm1_1  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_2  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_3  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_4  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_5  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_6  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_7  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_8  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_9  TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_10 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_11 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_12 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_13 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_14 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_15 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_16 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_17 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_18 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_19 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48
xm1_20 TX G ANT PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+       ad=11.6 pd=42.32 as=17.4 ps=63.48

* -----------------------------------------------------------------------------
* Bias resistors
* -----------------------------------------------------------------------------
* Rg1 20 kohm: gate tau near 31 ns at ss_hot against Cg1 of 1.4 pF
xrg1   VGTX G   VSS sky130_fd_pr__res_high_po w=0.69 l=41.4
* Rb1 and Rd1 40 kohm: p-well tau near 75 ns at ss_hot, far above the well
* reactance at 2.44 GHz
xrb1   PW   VSS VSS sky130_fd_pr__res_high_po w=0.69 l=84
xrd1   DNW  VDD33 VSS sky130_fd_pr__res_high_po w=0.69 l=84

* The well junctions sit in well_junctions, one level up, so that the drawn
* cell's extracted well capacitance is not counted twice.

.ends tx_switch
