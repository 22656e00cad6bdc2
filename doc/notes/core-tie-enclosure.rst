Well tie wires short of their contact
=====================================

The first DRC of the drawn core gave "m1.4: mcon periphery must be enclosed by m1" (KLayout) and
"Metal1 overlap of local interconnect contact < 0.03um (met1.4)" (Magic) on the four well ties
(PW1, DNW1, PW2, DNW2). The tie wire was drawn from the resistor to the near edge of the ring's
contact instead of its far edge, so the met1 stopped across the mcon.

The tie wire now runs from the resistor to 0.06 um past the far side of the contact.
