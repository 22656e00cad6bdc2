* =============================================================================
* tank_ind.spice    lumped tank inductor across M1, Q of 10
* =============================================================================

* The inductor sits outside the drawn core, so it is the one ideal element of
* the IP. Ld resonates the 253 fF of M1 off at 2.44 GHz (tt). It is set 1 %
* below 1/(omega^2 Coff1) because the series resistor of a Q 10 coil lowers
* its parallel susceptance by 1/(1 + 1/Q^2).
.subckt tank_ind A B
.param ld = 12.5n
.param rs = {2*3.14159265*2.44e9*ld/10}
l1     A   mid {ld}
r1     mid B   {rs}
.ends tank_ind
