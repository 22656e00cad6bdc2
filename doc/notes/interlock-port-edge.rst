Port stubs against a neighbour's rails
======================================

The interlock was placed in test cells against hv_driver, supply_sense and level_shift on
each of its sides, and against mirrored and stacked copies of itself, and each cell was run
through ``signoff run --only drc``. Beside supply_sense it failed with one "m2.2 : min. m2
spacing : 0.14um" in KLayout and eleven "Metal2 spacing < 0.14um (met2.2)" in Magic, at
x = 66.2 um, the interlock's right edge. The port stubs on that edge ended 0.1 um inside the
boundary, and supply_sense runs its met2 rails out to its own boundary, so 0.1 um of space
lay between them.

Every met1, met2 and met3 shape of the interlock now stays 0.2 um inside its boundary, as in
hv_driver, and the drawing script checks it with the well, tap and marker margins. All four
test cells are then clean in KLayout and Magic.
