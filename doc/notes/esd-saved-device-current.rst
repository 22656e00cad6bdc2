Le current frozen in the discharge benches
==========================================

The first hbm deck saved Le's current as the current of the resistor at its input,
@r.xdut.xle.r26[i]. Every discharge then read 0.088 A from start to end, in both polarities,
while ANT rose to 4.6 V.

Cause
-----

ngspice 45 keeps a vector saved with @ pointed at the circuit that was loaded first. Once
alterparam and reset rebuild the circuit, the vector holds one value for the whole run. A
small deck of the inductor card alone gave the same, and with reset alone the vector was
right.

Fix
---

The benches read the current in the inductor's winding, i(l.xdut.xle.l1), a branch current that
each new circuit saves afresh. The shunt path of the card through 357 fF and 3.67 kohm to its
substrate pin is left out, which is below 15 mA in the CDM bench and below 1 mA in HBM. The post
also checks that Le's current leads with the sign of the discharge.
