* =============================================================================
* rx_shunt.spice    RX shunt switch to ground
* =============================================================================

.subckt rx_shunt RX VBRX G VSS

* -----------------------------------------------------------------------------
* M3, 8 groups of 6 x 5 um fingers
* -----------------------------------------------------------------------------
* 240 um total gives Ron3 of about 12 ohm at ss_hot and TX isolation near
* 35 dB there. Each group more buys about 0.8 dB of isolation and costs about
* 0.02 dB of RX loss through its off capacitance at RX.
* Every group puts RX on its three shared strips, the smaller junction, to
* keep the off capacitance that loads RX low.
xm3_1  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_2  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_3  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_4  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_5  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_6  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_7  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88
xm3_8  RX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=8.7 as=9.7 pd=33.48 ps=43.88

* gate at 20 kohm, a time constant near 9 ns
xrg3 VBRX G VSS sky130_fd_pr__res_high_po w=0.69 l=41.3

.ends rx_shunt
