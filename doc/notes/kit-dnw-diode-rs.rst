Deep n-well diodes stall every transient
========================================

The first transient runs of the whole switch stalled. The power-up bench failed at tt with
"timestep too small" on the p-well of M2 137 ns into the supply ramp, and a 50 ns compression run
at 12 dBm had not finished after 5 minutes. The TX switch alone took 38,000 time points for 50 ns.

The cause is the kit's card for the p-well to deep n-well junction (and the substrate to deep
n-well one). Its series resistance of 900e-12 ohm is divided by the area in um^2, which leaves
about 5e-13 ohm in the diode. A lone pw2dn diode of 1809 um^2 biased from 3.3 V through 40 kohm
gives a singular matrix at tt in ngspice 45, and a copy of the card converges to an operating
point of 8.1 kV. The same copy with the series resistance removed gives 0 V and 3.3 V, as
expected. Adding minr = 0.001, as the kit's pw2nd_05v5_defet card has, does not help.

The junctions are now ip/pw2dn_junction.spice and ip/ps2dn_junction.spice. Each carries the kit's
parameters and corner variables unchanged, without the series resistance. With them the
compression bench runs eight transients in 59 s at tt. The p-well offset at hot corners that
tx-hot-pwell-offset.rst reports came from the same card.
The cards were later split into a capacitance-free diode and a linear capacitor
(well-junction-charge.rst).
