CDM discharge at ANT out of rating
==================================

The cdm bench (4 pF die, 1 ohm and 1 nH at ANT, unpowered IP, extracted core) puts every device
out of rating at 250 V of either sign and at every corner. At tt, a die charged to -250 V drives
ANT to 43 V, M1's |Vgs| to 13.7 V, C1 to 14.6 V and M1's junction to 21.6 V of reverse bias, and
the least headroom to the ratings is -9.6 V (-10.2 V at fs_cold). The discharge carries 13 A
against 15 A into a short, and Le carries 1.1 A of it.

Cause
-----

Le's 6.7 nH cannot follow a discharge that rises in about 60 ps, so the die's charge flows into
the capacitance that ANT sees through M1's junctions, C1 and the tank, and rings with the 1 nH of
the path. The gates rest on their 20 kohm resistors and follow their drains and sources only
through their own capacitance. HBM rises about 80 times slower, and the same Le holds it within
rating with 2.1 V of headroom at the worst corner (ff_hot).

Study
-----

The secondary clamp of two diode strings was tried on the bench (doc/records/esd_clamp.md,
`make esd_clamp`). Even the shortest string that the 21 dBm swing allows, eight diodes each way,
leaves the 250 V case out of rating, and no string length keeps its first diode below 0.45 V at
21 dBm. That study set the diode cards' series resistance to zero and read the forward voltage
before the string nodes had settled, so it shows only the one string size it ran.
doc/notes/esd-cdm-path.rst gives why no clamp fits at ANT within the loss aims, and the CDM path
that the chip's ANT pad must provide.

The figures come from `signoff sim signoff/steerswitch.toml cdm --corner C -j 1` at each corner,
revision 6b86912.
