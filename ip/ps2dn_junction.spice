* =============================================================================
* ps2dn_junction.spice    substrate to deep n-well junction
* =============================================================================
* The kit's card is split in two. The diode keeps the kit's DC terms without
* the series resistance, which stalls ngspice (doc/notes/kit-dnw-diode-rs.rst).
* The depletion capacitance is a linear capacitor evaluated with the kit's
* cj, mj, pb, cjsw, mjsw, php and tlevc 1 temperature terms at the well bias
* vreverse, because ngspice 45 pumps DC through any diode junction charge under
* a large RF swing (doc/notes/well-junction-charge.rst). cap_scale sets the
* share of that capacitance the card carries.

.subckt ps2dn_junction A C area=1 perim=1 cap_scale=1 vreverse=3.3

* Depletion capacitance at vreverse, with the kit's tlevc 1 terms about 27 C.
* The capacitor carries them as tc1 and tc2, fitted exactly at -40, 27 and
* 85 C, because an expression in temper turns it into a behavioural element.
.func cap_at(dt) {area*sw_dnw_sub_cj*1e-12*(1+0.0016157*dt)*(1+vreverse/(0.5348-0.0025003*dt))**(-0.49)
+   + perim*8.1664e-16*sw_func_dnw_sub_cj*(1+0.0008*dt)*(1+vreverse/(0.5348-0.001675*dt))**(-0.20024)}
.param rise_hot  = {cap_at(58)/cap_at(0) - 1}
.param rise_cold = {cap_at(-67)/cap_at(0) - 1}
.param tc_second = {(rise_hot/58 + rise_cold/67)/125}
.param tc_first  = {rise_hot/58 - tc_second*58}
c1 A C {cap_scale*cap_at(0)} tc1={tc_first} tc2={tc_second}

* DC terms
d1 A C ps2dn_card area={area} pj={perim}
.model ps2dn_card d
+ level = 3
+ tlevc = 1
+ area  = 1e12
+ js    = 6.1049e-017
+ jsw   = 8.1115e-016
+ n     = 1.0791
+ ik    = {2.08e-009/1e-12}
+ ikr   = {0/1e-12}
+ bv    = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv   = 0.00106
+ trs   = 0
+ eg    = 1.17
+ xti   = 1.0
+ tref  = 30
+ tcv   = 0
+ gap1  = 0.000473
+ gap2  = 1110
+ ttt1  = 0
+ ttt2  = 0
+ tm1   = 0
+ tm2   = 0
+ lm    = 0
+ lp    = 0
+ wm    = 0
+ wp    = 0
+ xm    = 0
+ xoi   = 10000
+ xom   = 10000
+ xp    = 0
+ xw    = 0
.ends ps2dn_junction
