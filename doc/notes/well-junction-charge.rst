Deep n-well junction cards pump DC under RF
============================================

In TX mode at tt with 12 dBm at TX, a 400 ns run of the whole switch read a mean VDD33 current
of 8.45 uA between 300 and 400 ns, M1's p-well at +0.226 V and its deep n-well at 3.108 V (M2's
p-well at +0.057 V). The current flows from the deep n-well into the p-well, which is the reverse
direction of a junction biased 3 V off, so it cannot be leakage. The compression bench, which
reads its last 20 cycles before 100 ns, showed 6.42 uA at 12 dBm and 1.26 uA at 18 dBm.

Cause
-----

The current comes from ngspice 45's transient treatment of the diode's depletion charge, and not
from the form of the card. A single pw2dn card with M1's area and perimeter, biased at 3.3 V
through 40 kohm and driven through 1 pF by a 4 V sine at 2.44 GHz, settled at a mean current of
41.43 nA. The following variants were run on that bench.

.. list-table:: Mean current of one pw2dn card, 5 ps step unless stated
   :header-rows: 1

   * - Variant
     - Mean current
   * - kit values, level 3, tlevc 1
     - 41.4 nA
   * - level 1 standard diode, same cj, mj, pb, cjsw, mjsw, php, area and perimeter
     - 41.4 nA
   * - tlevc 0
     - 41.4 nA
   * - no sidewall capacitance (cjsw 0)
     - 32.6 nA
   * - whole circuit moved 3.3 V down, so that the deep n-well sits near 0 V
     - 41.4 nA
   * - mj and mjsw 0.01, nearly linear charge
     - 7.2 uA
   * - 1 ps step
     - 861 nA
   * - reltol 1e-4
     - 2.5 nA
   * - vntol 1e-9, abstol 1e-15, chgtol 1e-18 or trtol 1
     - 41.4 nA
   * - method gear
     - 70.5 nA
   * - bypass 1
     - 250 nA
   * - linear 0.75 pF capacitor in place of the diode
     - 0.01 nA

The level 3 form, tlevc, the area scaling and the sidewall terms do not matter. A standard diode
with area and sidewall terms leaks the same to four digits. The leak grows as the step shrinks
and as the charge becomes more linear, and only reltol moves it, so it is a residue of the
Newton iteration on the diode's charge, which ngspice stores at the linearisation point of the
last iteration rather than at the accepted solution. The exact mechanism was not traced further in
the ngspice source. Any diode junction charge on a node that is held only by 40 kohm is exposed
to it, and the switch has four such cards on two wells.

Fix
---

Each card is split. The diode keeps the kit's DC terms (js, jsw, n, ik, bv, ibv, eg, xti) and has
no capacitance. The depletion capacitance is a linear capacitor whose value is the kit's
expression at the well bias, with the kit's cj, mj, pb, cjsw, mjsw, php and the tlevc 1
temperature terms (cta, ctp, tpb, tphp). Every well is reverse-biased by VDD33 in every mode, so
the bias is a card parameter, vreverse, at the nominal 3.3 V. A second parameter, cap_scale
(default 1), scales the capacitor, so that the level above the extracted core can keep only the DC
terms. A linear capacitor conserves charge exactly in ngspice.

The temperature terms are carried by the capacitor's own tc1 and tc2, fitted to the kit's
expression exactly at -40, 27 and 85 C (within 0.07 % at 0 and 50 C). A first version wrote the
value as an expression in temper, which ngspice turns into a behavioural capacitor (an E source,
a C and a B source). The power-up bench then stopped at 0.16 ns with "timestep too small" on that
E source, and the compression deck ran 10 % slower.

The card's capacitance was compared by AC analysis at 2.44 GHz with the previous card, which holds
the kit's values line for line apart from the series resistance.

.. list-table:: Card against the kit's junction, M1's wells, 27 C
   :header-rows: 1

   * - Junction
     - Reverse bias
     - Kit
     - Card
   * - pw2dn, 1809 um2, 188 um
     - 0 V
     - 762.1 fF
     - 408.4 fF
   * - pw2dn
     - 3.0 V
     - 419.3 fF
     - 408.4 fF
   * - pw2dn
     - 3.3 V
     - 408.4 fF
     - 408.4 fF
   * - pw2dn
     - 3.6 V
     - 398.6 fF
     - 408.4 fF
   * - ps2dn, 2304 um2, 208 um
     - 0 V
     - 348.3 fF
     - 182.4 fF
   * - ps2dn
     - 3.3 V
     - 182.4 fF
     - 182.4 fF

At 3.3 V the card equals the kit at -40, 27 and 85 C (392.1, 408.4 and 410.9 fF for pw2dn). At
the supply limits of 3.0 and 3.6 V the kit is 2.7 % above and 2.4 % below the card. At 0 V the
kit's capacitance is 1.9 times the card's, which only matters while VDD33 ramps, and the wells
settle through 40 kohm within tens of nanoseconds of a 1 us ramp.

Result
------

The junction bench (benches/junction.sp, 2.5 V sine through 1 pF, 2 ps step) reads the cards'
mean current. With the previous cards it read 78 nA at tt and 46 to 193 nA over the five corners.
With the split cards it reads 0.03 to 0.41 nA, held under 10 nA by the project row
well_junction_dc.

The whole switch is not clean yet. With the first version of the split cards (the behavioural
capacitor) the compression bench at tt read 0.033 uA at 12 dBm and 0.046 uA at 18 dBm from VDD33,
with M1's p-well at 1.0 and 0.6 mV, and a 400 ns run at 12 dBm read 0.019 uA with both deep
n-wells at 3.300 V. With the committed cards (plain capacitors with tc1 and tc2, the same values
at 27 C) the compression bench at tt reads 1.54 uA at 12 dBm and 4.76 uA at 18 dBm, with M1's
p-well at +0.159 and +0.235 V and M2's at +0.064 and +0.148 V (previous cards: 6.42 and 1.26 uA,
+0.169 and +0.026 V). The cards now hold no charge of their own. The remaining DC was later traced to
Newton residue at ngspice's default reltol, not to a circuit current, and the compression deck
now runs at reltol 1e-4 (doc/notes/tx-rf-supply-current.rst). The compression deck takes 74 s at tt with the committed cards (84 s before). All figures
are schematic, from `signoff sim` runs at this revision.
