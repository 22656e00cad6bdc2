Kit clamp diodes stall the transient
====================================

The clamp study put strings of the kit's sky130_fd_pr__diode_pw2nd_11v0 and pd2nw_11v0 at ANT.
With the combined library's cards, the CDM network into the two strings alone stopped with
"Timestep too small" on the first p-well of the negative string at 1.07 ns. With only the series
resistance removed, the strings driven at 21 dBm through 50 ohm stopped the same way at 1.5 ns.

Cause
-----

The library scales each card's series resistance (981e-12 and 600e-12) by the area in um^2,
which leaves about 1e-11 ohm behind an internal node, the fault that the core's well cards had
(kit-dnw-diode-rs.rst). The pw2nd card's sidewall capacitance, with a grading of 0.038 and a
built-in voltage of 0.29 V, stalls a floating string node once it is forward-biased. Removing
either string, the well cards or the sidewall term let the run finish. Solver options (gear,
reltol, gmin, abstol, trtol, chgtol, maxord) only moved the stall in time, and an rshunt of
1e12 ohm let one run finish where 1e10 ohm did not.

Fix
---

The study writes copies of the three kit cards with the series resistance set to 0 and, for
pw2nd, the sidewall capacitance (3.4 fF of 88 fF per 10 um diode) set to 0. Each run is cut off
after 4 minutes, because an HBM run with the clamp stalled for 16 minutes without an error. A
clamp drawn with the kit's plain diodes would bring these cards into every sign-off bench, which
is a further reason that none is drawn.
