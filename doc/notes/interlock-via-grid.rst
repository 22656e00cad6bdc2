Via off the grid at a resistor head
===================================

The same first DRC also gave one "via.1a_a : min. width of via outside of moduleCut : 0.15um"
in KLayout and three "Via1 width < 0.26um (via.1a + 2 * via.4a)" in Magic, at the left head of
the M1 replica resistor (x = -145.89 um). The via was centred on the midpoint of the head's
met1, which lay between grid points, so its two edges snapped apart by 0.145 um.

Every centre that the script computes as a midpoint is now snapped to the 5 nm grid before a
cut is drawn on it.
