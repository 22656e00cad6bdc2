* Small extracted-style core for the netlist reader tests
.subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS PW1 DNW1 PW2 DNW2
Cw0 ANT TX 6.5e-14
Cw1 TX ANT 1.0e-15
Cw2 ANT VSS 4.6e-14
Cw3 VDD33 VSS 8.2e-15
Cw4 d2 g2 4.3f
X0 TX g1 ANT PW1 sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=10.58 as=5.8 ps=21.16 w=10
+ l=0.5
X1 VBRX d2 VSS sky130_fd_pr__res_high_po_0p69 l=22.8
X2 ANT d2 sky130_fd_pr__cap_mim_m3_1 l=28.5 w=28.5
.ends sw_core
.subckt other A B
R1 A B 1k
.ends other
.subckt leaf_switch D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
Cw0 D inner 1f
.ends leaf_switch
.subckt schematic_core ANT TX g1 PW1
xtx TX g1 ANT PW1 leaf_switch
xtwo ANT g1 TX PW1 leaf_switch
.ends schematic_core
