Split Cbal in its first DRC
===========================

The first drawing of the split Cbal passed LVS but failed DRC in its own configuration
(`signoff run signoff/sw_core.toml --only drc,lvs` on the uncommitted tree that became revision
49a7163). Magic gave 34 of "MiM cap spacing to
unrelated metal3 < 1.34um (capm.11)", because the gate half's capm sat 1.3 um from the D plate's
met3, and its own g2 plate sat 1.3 um from the nearest C1 capm. KLayout gave 2 of "via.1a_b:
maximum length of via 0.15um" at the tie's head, where the via stack was centred on the mean of
two snapped edges, so its via1 came out 0.155 um long after snapping.

The gate half now starts 1.5 um right of the D plate and its plate 1.5 um from C1, and the tie's
via positions are snapped before the cuts are drawn. DRC and LVS then passed.
