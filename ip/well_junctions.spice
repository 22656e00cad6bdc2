* =============================================================================
* well_junctions.spice    deep n-well junctions of M1 and M2
* =============================================================================
.include pw2dn_junction.spice
.include ps2dn_junction.spice

.subckt well_junctions PW1 DNW1 PW2 DNW2 VSS

* -----------------------------------------------------------------------------
* M1 wells
* -----------------------------------------------------------------------------
* Two rows of ten groups at 6.5 um x 12 um pitch, p-well 67 x 27 um,
* deep n-well 72 x 32 um including the n-well ring
xdpw1 PW1 DNW1 pw2dn_junction area=1809 perim=188
xdps1 VSS DNW1 ps2dn_junction area=2304 perim=208

* -----------------------------------------------------------------------------
* M2 wells
* -----------------------------------------------------------------------------
* p-well 38 x 40 um around a 4 x 5 array of groups, deep n-well 1.5 um larger each side
xdpw2 PW2 DNW2 pw2dn_junction area=1520 perim=156
xdps2 VSS DNW2 ps2dn_junction area=1763 perim=168

.ends well_junctions
