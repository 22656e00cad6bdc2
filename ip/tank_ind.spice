* =============================================================================
* tank_ind.spice    lumped tank inductor across M1, Q of 10
* =============================================================================

* The inductor sits outside the drawn core, so it is the one ideal element of
* the IP. Ld resonates the off capacitance of the extracted M1 with its buses,
* about 0.36 pF at tt against 0.25 pF on the schematic, because the TX and ANT
* strips couple 65 fF across the array. 11.75 nH gives the highest worst-corner
* RX-mode isolation over the five corners (doc/notes/tank-retune.rst).
.subckt tank_ind A B
.param ld = 11.75n
.param rs = {2*3.14159265*2.44e9*ld/10}
l1     A   mid {ld}
r1     mid B   {rs}
.ends tank_ind
