Supply sense pfets lost to body effect
======================================

The first supply sense fed its VDD18 inverter through two diode-connected pfets
whose n-wells were all tied to VDD33. The testbench ``ctrl_dev_ramp`` at tt
showed ABSENT stuck near 1.3 V with VDD18 absent, because the stacked pfets had
their threshold raised by about 2 V of source-to-well bias. After VDD18 was
removed in TX or RX the sense latch did not flip, the level shifters were not
cleared, and VDD33 drew 0.5 uA.

Each pfet of the detector now has its own n-well tied to its source.
