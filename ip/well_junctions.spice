* =============================================================================
* well_junctions.spice    deep n-well junctions of M1 and M2
* =============================================================================
* The extracted core already holds Magic's fixed well capacitors (M1: 187 fF
* p-well to deep n-well, 236 fF deep n-well to substrate; M2: 167 fF and
* 233 fF), and no junction device. The p-well cards here add the share that
* brings each series chain to the kit's value at 3.3 V reverse (M1 128 fF,
* M2 143 fF), and the substrate cards carry DC terms only, so nothing is
* counted twice (doc/notes/core-layout.rst). Areas are the drawn ones.
.include pw2dn_junction.spice
.include ps2dn_junction.spice

.subckt well_junctions PW1 DNW1 PW2 DNW2 VSS

* -----------------------------------------------------------------------------
* M1 wells
* -----------------------------------------------------------------------------
* 94 fF of the card's 357 fF
xdpw1 PW1 DNW1 pw2dn_junction area=1473.2 perim=257.7 cap_scale=0.263
xdps1 VSS DNW1 ps2dn_junction area=1788.2 perim=267.3 cap_scale=0

* -----------------------------------------------------------------------------
* M2 wells
* -----------------------------------------------------------------------------
* 205 fF of the card's 340 fF
xdpw2 PW2 DNW2 pw2dn_junction area=1280.6 perim=348.8 cap_scale=0.604
xdps2 VSS DNW2 ps2dn_junction area=1704.9 perim=358.4 cap_scale=0

.ends well_junctions
