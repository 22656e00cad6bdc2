Model channel without compression
=================================

The model bench compares the gain drop from 12 dBm of the model and of the whole IP on
transistors at 18 and 24 dBm (`signoff sim signoff/steerswitch.toml model --corner tt`). The
channel form went through three faults before the two agreed.

The following table gives the gain drop at tt in dB for each form.

====================================================  ========  ========
Channel form                                          18 dBm    24 dBm
====================================================  ========  ========
G(Vg - min(Vd, Vs)) times Vds                         -0.0004   -0.0017
forward less reverse charge, body term divided out    0.0029    -0.0001
as above, capacitance blend flat in strong inversion  0.0002    0.0021
as above with velocity saturation (as built)          0.0045    0.0161
transistors                                           0.0044    0.0157
====================================================  ========  ========

A conductance controlled from the lower of drain and source rises with the swing, because the
lower terminal is always the one the gate sees, so the model's gain rose with power. The
forward less reverse charge form is symmetric and linear near zero drain-source voltage. Its body
term steepened both charges, so the conductance came out 1 + kb (1.31) times too high and the
TX loss read 0.543 dB against 0.600 dB until 1 + kb divided it out. The blend of the capacitances
is in model-capacitance-blend.rst.

None of these forms compressed. The node waveforms of the model matched the core sweep closely
(p-well to drain junction 0.59 V against 0.57 V at 24 dBm, the M2 drain diode and channel
opening near 26 and 28 dBm), and an extracted core without its RX branch compressed as much as
with it, so the loss came from M1's channel itself. The drain-source swing of M1 reaches 0.26 V
at 24 dBm, where velocity saturation in a 0.5 um channel lowers its conductance. The model
divides the channel current by 1 + |Vds| / vc, with vc from a DC block run at 0.3 V (3.26 V for
M1 at tt).
