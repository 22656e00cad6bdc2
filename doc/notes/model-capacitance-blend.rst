Model capacitance blend rectifying the gate ripple
==================================================

Each device branch of the model moves between its off and its on capacitance with a state s.
At first s was the channel conductance over its value at the rail, limited to 1 by a smooth
minimum. At 18 dBm in TX mode the model's M1 gate sat 80 mV below its 3.3 V bias and its p-well
116 mV below 0 V over 60 to 100 ns, against 3 mV on transistors (a deck written from the model
bench's model_tran.sp). With the on capacitances set equal to the off ones the offsets fell to
6 mV, so the blend was the cause.

At the rail s sat on the corner of the limit. The RF ripple on the gate of the on switch
(about +-0.3 V of overdrive at 18 dBm) pulled s down on one half-cycle and not on the other, so
each branch charge followed the swing unevenly and the gate and p-well took a kick that their
bias resistors had not removed by the end of the run.

The blend is now s = 1 - exp(-x / 0.1 V), with x the smooth overdrive at the channel's midpoint,
so the capacitances are flat in strong inversion as a real gate's are. The model's p-well mean at
18 dBm is now within 2 mV of the transistors'.
