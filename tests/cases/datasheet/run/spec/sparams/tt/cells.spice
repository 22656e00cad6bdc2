* The cells of bench sparams
* sw_core, extracted by Magic
.subckt sw_core ANT TX RX VGTX VGRX VBRX VDD33 VSS PW1 DNW1 PW2 DNW2
X0 TX g1 ANT PW1 nfet w=10 l=0.5
.ends
