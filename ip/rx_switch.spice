* =============================================================================
* rx_switch.spice    RX series switch, deep n-well, biased drain and source
* =============================================================================

.subckt rx_switch ANT RX VGRX VBRX VDD33 VSS

* -----------------------------------------------------------------------------
* M2, 20 groups of 6 x 5 um fingers
* -----------------------------------------------------------------------------
* 600 um total gives Ron2 of 4.9 ohm at ss_hot, inside the 6 ohm target.
* Groups alternate orientation, as drawn mirrored, so d and s carry equal
* junction area. Shared strips are 0.58 um long and end strips 0.39 um.
xm2_1  d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_2  s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_3  d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_4  s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_5  d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_6  s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_7  d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_8  s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_9  d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_10 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_11 d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_12 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_13 d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_14 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_15 d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_16 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_17 d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_18 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_19 d g s pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_20 s g d pw sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88

* -----------------------------------------------------------------------------
* Blocking capacitors
* -----------------------------------------------------------------------------
* 6 units of 28.5 um square give 8.7 pF at cap low, just above the 8.6 pF floor.
* Any more capacitance lengthens the bias time constant, already at its limit.
xc1_1 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_2 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_3 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_4 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_5 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_6 ANT d sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_1 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_2 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_3 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_4 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_5 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_6 RX  s sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* -----------------------------------------------------------------------------
* Gate balance capacitor
* -----------------------------------------------------------------------------
* Gate-to-well capacitance holds the gate share of the drain swing near 0.46 in
* TX mode. About 45 fF from g to d lifts it to 0.5, so |Vgs| and |Vgd| split
* the 2*VBRX + V sum evenly and both stay under 5.5 V at 21 dBm and 3.6 V.
xcbal g d sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* -----------------------------------------------------------------------------
* Bias resistors
* -----------------------------------------------------------------------------
* Rs1 and Rs2 are 10.1 kohm each at res low, so in parallel they hold 5 kohm.
xrs1 d   VBRX  VSS sky130_fd_pr__res_high_po w=0.69 l=22.8
xrs2 s   VBRX  VSS sky130_fd_pr__res_high_po w=0.69 l=22.8

* gate, p-well and deep n-well at 20 kohm, a gate time constant near 12 ns
xrg2 VGRX g    VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrb2 pw   VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrd2 dnw  VDD33 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3

* -----------------------------------------------------------------------------
* Well diodes
* -----------------------------------------------------------------------------
* p-well 38 x 40 um around a 4 x 5 array of groups, deep n-well 1.5 um larger each side
xdpw pw  dnw pw2dn_junction area=1520 perim=156
xdps VSS dnw ps2dn_junction area=1763 perim=168

.ends rx_switch
