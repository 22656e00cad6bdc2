* =============================================================================
* rx_switch.spice    RX series switch, deep n-well, biased drain and source
* =============================================================================

.subckt rx_switch ANT RX VGRX VBRX G D S CB PW DNW VDD33 VSS

* -----------------------------------------------------------------------------
* M2, 22 groups of 6 x 5 um fingers
* -----------------------------------------------------------------------------
* 660 um total gives Ron2 of about 4.4 ohm at ss_hot. Two groups more than the
* 6 ohm target needs buy back the RX loss that Le's own loss costs, and hold
* TX isolation over the band at 30.2 dB (doc/notes/antenna-match-retune.rst).
* Groups alternate orientation, as drawn mirrored, so d and s carry equal
* junction area. Shared strips are 0.58 um long and end strips 0.39 um.
xm2_1  D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_2  S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_3  D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_4  S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_5  D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_6  S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_7  D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_8  S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_9  D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_10 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_11 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_12 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_13 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_14 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_15 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_16 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_17 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_18 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_19 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_20 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_21 D G S PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm2_22 S G D PW sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88

* -----------------------------------------------------------------------------
* Blocking capacitors
* -----------------------------------------------------------------------------
* 6 units of 28.5 um square give 8.7 pF at cap low, just above the 8.6 pF floor.
* Any more capacitance lengthens the bias time constant, already at its limit.
xc1_1 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_2 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_3 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_4 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_5 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc1_6 ANT D sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_1 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_2 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_3 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_4 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_5 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2_6 RX  S sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* -----------------------------------------------------------------------------
* Gate balance capacitor
* -----------------------------------------------------------------------------
* Gate-to-well capacitance holds the gate share of the drain swing near 0.46 in
* TX mode. About 45 fF from g to d lifts it to 0.5, so |Vgs| and |Vgd| split
* the 2*VBRX + V sum evenly and both stay under 5.5 V at 21 dBm and 3.6 V.
* One MIM there would carry the whole 5.3 V of Vgd against its 5.0 V rating, so
* Cbal is two in series about CB. CB ties to D, which leaves the gate half
* holding VBRX; it is twice the drain half and so takes a third of the swing,
* 4.2 V at most, and the drain half 1.1 V.
xcbal_g CB G sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcbal_d CB D sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
* 50 kohm puts 10 ns on CB. Its loss across the drain half costs under a
* thousandth of a dB in either mode, where 10 kohm cost 0.002 dB of TX loss and
* 0.005 dB of RX loss at ss_hot.
xrcb  CB  D     VSS sky130_fd_pr__res_high_po w=0.35 l=50

* -----------------------------------------------------------------------------
* Bias resistors
* -----------------------------------------------------------------------------
* Rs1 and Rs2 are 15 kohm each at res low. Half again the 5 kohm floor takes
* 0.009 dB off the RX loss and 0.004 dB off the TX loss, and stretches the bias
* time constant to about 230 ns at ss_hot, so RX settles near 0.58 us.
xrs1 D   VBRX  VSS sky130_fd_pr__res_high_po w=0.69 l=34.2
xrs2 S   VBRX  VSS sky130_fd_pr__res_high_po w=0.69 l=34.2

* gate, p-well and deep n-well at 20 kohm, a gate time constant near 12 ns
xrg2 VGRX G    VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrb2 PW   VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=41.3
xrd2 DNW  VDD33 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3

* The well junctions sit in well_junctions, one level up.

.ends rx_switch
