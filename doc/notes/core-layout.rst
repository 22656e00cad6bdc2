=================
Drawn switch core
=================

sw_core is drawn as one cell by scripts/draw_core.py (gdstk), which `make layout` runs into
build/layout. The script writes sw_core.gds, straps.txt (strap table, well figures), wells.txt
and a picture, which `make layout-update` copies to doc/sw_core_layout.png. The figures below
come from the layout at the commit that adds this note, from `signoff run signoff/sw_core.toml`
(DRC, LVS, extraction and core_sparams on the extracted core) and from `scripts/well_chain.py`.

1. Floorplan
============

The arrays are stacked along the RF path, from the top edge down: TX bus, M1, ANT bus, C1, D bus,
M2, S bus, C2, RX bus, M3 and the VSS bus. Every array has its fingers vertical, so each finger
carries its share of the current straight from one bus to the other, and TX and ANT (D and S, RX
and VSS) sit on opposite sides of their array. M2 and its neighbours are mirrored about M2's centre
line, so C1 and C2 are equal in shape and surroundings and Rs1 and Rs2 are equal horizontal
resistors on the left ends of the D and S buses. M2's groups alternate drain and source strips as
in the schematic. Cbal is two MIMs in series about cb2. Its drain half sits on the right end of
the D bus, and its gate half on a plate of its own to the right of the D bus, strapped to the
right end of M2's gate bars. Their top plates join on met4 (cb2, labelled), and a vertical
res_high_po of 0.35 um to the right of the gate half ties cb2 to the D bus. The other bias resistors are straight res_high_po of 0.69 um with the
schematic's lengths, on the left of their arrays, with three vertical rails (VSS, VDD33, VBRX) on
the far left.

The ports are labelled on metal in the top cell as listed in the following table.

=======  =====  ==================================================
Port     Layer  Place
=======  =====  ==================================================
TX       met2   TX bus, top centre
ANT      met2   ANT bus, right end
RX       met2   RX bus, right end
VSS      met2   VSS bus, bottom centre
VDD33    met2   VDD33 rail, left
VBRX     met2   VBRX rail, left
VGTX     met1   left end of Rg1's wire
VGRX     met1   left end of Rg2's wire
PW1      met1   tie from M1's p+ ring to Rb1
DNW1     met1   tie from M1's n+ ring to Rd1
PW2      met1   tie from M2's p+ ring to Rb2
DNW2     met1   tie from M2's n+ ring to Rd2
=======  =====  ==================================================

The inner nets g1, g2, g3 (gate bars), d2 and s2 (D and S buses) carry text labels, so the
extracted netlist keeps the schematic's names for probes.

The cell measures 261.3 x 144.4 um (sw_core.area_um2 = 37,734 um2 at revision 49a7163) against
the goal of 150,000 um2. Before Cbal was split it measured 251.4 x 144.4 um (36,343 um2), with an
extracted wiring capacitance of sw_core.wiring_fF = 2,704 fF.

2. Devices and bodies
=====================

Each finger group is one diffusion with its strips 0.58 um long (0.39 um at the ends of M2 and M3
groups), as the schematic's ad, as, pd and ps assume. The groups of a row are 0.8 um apart and a
contacted p+ ring runs 0.75 um above and below the diffusion and 0.9 um beside it. Every gap is
under the 1.1 um that Magic's p-well bridges, so each deep n-well holds one body net. The script
rebuilds the p-well as Magic does (tap and diffusion grown 0.13 um, closed by 0.42 um) and stops
when a well splits. Each row has poly gate bars at both ends, strapped in met1 and joined by met1
links at both ends of the row.

Over the fingers the strips are met1 only. Each strip steps up to met2 only in its last 1 um
toward its own bus, because met2 stacked along the whole finger added about 40 fF from TX to
ANT (core-strip-coupling.rst).

3. Straps
=========

Extraction is capacitance only, so the resistance of the RF straps is given here and not
simulated. The following table is printed by scripts/draw_core.py from the drawn geometry and the
kit's sheet resistances in Magic's extraction rules (met1 and met2 0.125, met3 and met4
0.047 ohm/sq; stacked layers are taken in parallel, vias are left out). W is the effective width,
with parallel strips added and a conductor fed evenly along its length counted three times wide.

================================================  ==============  =====  =====  =======  ======
Strap                                             Layers          L um   W um   Squares  Ohm
================================================  ==============  =====  =====  =======  ======
TX bus, port to M1 end (one half)                 met2+met3+met4   60.1   18.0    3.339  0.0660
ANT bus, M1 to C1, across                         met2+met3+met4    6.0  113.2    0.053  0.0010
ANT bus, M1 end to outer C1 unit                  met2+met3+met4   18.4   18.0    1.022  0.0202
C1 top plate neck, each unit                      met4              1.6   28.2    0.057  0.0027
D bus, C1 to M2 drains, across                    met2+met3         7.0  148.8    0.047  0.0016
S bus, M2 sources to C2, across                   met2+met3         7.0  148.8    0.047  0.0016
C2 top plate neck, each unit                      met4              1.6   28.2    0.057  0.0027
RX bus, C2 to M3 drains, across                   met2+met3+met4    7.0   59.0    0.119  0.0023
RX bus, outer C2 unit to M3 end                   met2+met3+met4   45.5   21.0    2.166  0.0428
VSS bus, port to M3 end (one half)                met2+met3+met4   32.5   30.0    1.084  0.0214
M1 TX strips over fingers, 40 in parallel         met1             10.0   31.2    0.321  0.0401
M1 TX strips to bus, 40 in parallel               met2              5.0   32.0    0.157  0.0197
M1 ANT strips over fingers, 60 in parallel        met1             10.0   46.8    0.214  0.0267
M2 D or S strips over fingers, 70 in parallel     met1              5.0   54.6    0.092  0.0114
M2 D or S strips to bus, 70 in parallel           met2              5.0   56.0    0.090  0.0113
M3 RX strips over fingers, 24 in parallel         met1              5.0   18.7    0.267  0.0334
M3 VSS strips over fingers, 32 in parallel        met1              5.0   25.0    0.200  0.0250
================================================  ==============  =====  =====  =======  ======

The largest internal terms are on the TX side of M1 (about 0.13 ohm in all, against Ron1 near
3.5 ohm) and between C2 and M3 (about 0.08 ohm with M3's strips and its ground return). The runs
from the ports to the pads are not part of the cell and stay lumped estimates in steerswitch.spice.

4. Wells
========

4.1 Drawn areas
---------------

The drawn wells are listed in the following table. The p-well is the hole of the n-well ring,
which is what the junction cards describe. Magic's own p-well (grown from tap and diffusion) is
slightly smaller, 1,429.5 um2 and 256.4 um for M1, 1,111.6 um2 and 317.6 um for M2.

=====  ==================  ==================  ===================  ===================
Array  P-well (um2)        P-well perim (um)   Deep n-well (um2)    Deep n-well perim
=====  ==================  ==================  ===================  ===================
M1     1,473.2             257.7               1,788.2              267.3
M2     1,165.7             318.9               1,554.1              328.5
=====  ==================  ==================  ===================  ===================

The p-well holes are 116.18 x 12.68 um (M1) and 151.78 x 7.68 um (M2), the deep n-wells
118.58 x 15.08 um and 154.18 x 10.08 um, and the n-well ring adds 0.4 um outside the deep n-well
on every side. The areas in well_junctions.spice (M1 1809 um2, 188 um and 2304 um2, 208 um; M2
1520 um2, 156 um and 1763 um2, 168 um) were estimated before the drawing. Both rows are long and
thin, so the drawn perimeters are much larger.

4.2 Well chain against the junction cards
-----------------------------------------

Magic extracts each well as fixed capacitors (120 aF/um2 from p-well to deep n-well and from deep
n-well to substrate, no sidewall term). The following table compares them, read from
build/extracted/sw_core.spice, with the junction cards ip/pw2dn_junction.spice and
ip/ps2dn_junction.spice (the kit's parameters) at the drawn areas and perimeters. The card values
are small-signal capacitances from an ngspice AC run at 1 MHz at tt, with the p-well and substrate
at 0 V and the deep n-well at 0 V or 3.3 V (`scripts/well_chain.py`, after `signoff extract
signoff/sw_core.toml sw_core`). The chain is the p-well to deep n-well capacitance in series
with the deep n-well to substrate one.

=====  ============================  ===========  ============  ========
Array  Source                        pw-dnw (fF)  dnw-sub (fF)  Chain
=====  ============================  ===========  ============  ========
M1     Magic, extracted              186.7        235.8         104.2
M1     cards, deep n-well at 0 V     659.8        356.8         231.6
M1     cards, deep n-well at 3.3 V   357.3        199.9         128.2
M2     Magic, extracted              152.1        212.5          88.6
M2     cards, deep n-well at 0 V     565.1        388.6         230.3
M2     cards, deep n-well at 3.3 V   309.9        226.7         130.9
=====  ============================  ===========  ============  ========

At bias, Magic's chain is 19 % below the cards' for M1 and 32 % below for M2. The p-well to deep
n-well term is the one that differs most (186.7 against 357.3 fF for M1), because the cards carry
a sidewall term of about 0.37 fF/um and these wells have much perimeter. Magic's deep n-well to
substrate term is within 18 % of the cards' at bias (above for M1, below for M2). The level above
the cell should therefore add the difference between the cards and Magic's capacitors besides
the junctions' DC terms, or the extracted core sees a well chain up to a third too small.

5. Extracted core
=================

The core_sparams bench drives the core alone in TX mode (VGTX and VBRX at VDD33, VGRX at 0 V,
through the core's own bias resistors), with 50 ohm ports and no tank and no well junctions. The
following table gives its figures on the extracted core (signoff run) and on the schematic
(`signoff sim signoff/sw_core.toml core_sparams --corner C --schematic`).

==========  ==============  ==============  ===============  ===============
Corner      TX loss (dB)    TX to RX iso    ANT return loss  TX return loss
            extr. / schem.  (dB) extr. /    (dB) extr. /     (dB) extr. /
                            schem.          schem.           schem.
==========  ==============  ==============  ===============  ===============
tt          0.474 / 0.293   33.2 / 35.7     13.6 / 24.0      14.2 / 24.7
ss_hot      0.561 / 0.369   30.8 / 33.2     13.4 / 23.0      14.2 / 23.9
ff_hot      0.490 / 0.315   33.0 / 35.6     13.8 / 24.3      14.5 / 25.1
==========  ==============  ==============  ===============  ===============

The row core_tx_insertion_loss (at most 1.8 dB) is met at every corner, worst 0.561 dB at ss_hot.
The extracted loss is higher because the extracted core carries shunt capacitance that the
schematic core has not, chiefly the well chains of M1 and M2 (section 4.2, placed one level up in
the schematic), the bottom plates of C1 and C2 (104 and 105 fF to VSS) and the RX bus (80 fF).

Magic also reports the met4 to met3 overlap inside each MIM unit (about 75 fF a unit, 451 fF
across C1 and again across C2) beside the cap_mim_m3_1 device. Over the unit the MIM's top plate
lies between met3 and met4, so this term looks counted twice, and C1 and C2 read about 4.6 % high
in the extracted core.
