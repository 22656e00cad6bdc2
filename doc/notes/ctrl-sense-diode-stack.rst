Two diodes starve the supply sense at ss_cold
=============================================

With two diode-connected pfets (each 0.42 um by 4 um, later 1 um by 1 um)
above the VDD18 inverter, the testbench ``ctrl_dev_ramp`` at ss_cold (VDD33 at
3.0 V, -40 C) showed each diode dropping about 1 V at leakage current. ABSENT
rose to only 0.7 V after VDD18 was removed, the sense latch held, and VGTX or
VGRX stayed at VDD33.

The stack now has one square diode (1 um by 1 um), and the absent-side latch
pull-down was widened to 8 um with its loads lengthened to 4 um. With VDD18
present the two pfets still sit below threshold, and the VDD33 current with
VDD18 present is about 30 nA at fs_cold and 3 nA at tt.
