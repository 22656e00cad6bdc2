* The cells of bench powerup
.subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS PW1 DNW1 PW2 DNW2
xm1 TX g1 ANT PW1 nfet w=40 l=0.5
.ends
