Model channel linearised wrongly by a shared function
=====================================================

The first symmetric channel of model/steerswitch.va was one analog function with two local
variables (the forward and reverse charges), called for M1, M2 and M3. The model bench
(`signoff sim signoff/steerswitch.toml model --corner tt`) then read 1.177 dB of RX-mode loss
against 1.246 dB on transistors, while the operating point was right (M2 at 0.2808 S, 3.56 ohm).

An RX-mode `.sp` run of the model deck at 2.44 GHz isolated it. With M2's channel written as
its conductance times its drain-source voltage the loss was 1.2422 dB. With the function it was
1.1772 dB, which the conductance form gave only with the channel slope raised 1.3 times. The
function alone in a small module gave the right AC conductance (0.2807 S), and the full model
gave it too as soon as either the M1 or the M3 call was removed. The small-signal derivative
that OpenVAF-reloaded generated was wrong once the function was called for three devices.

The charges are now module variables of each device (x1a, x1b, x2a, ...) and the current is a
macro, `CHANNEL`. The RX-mode loss reads 1.2422 dB again. The model keeps no function with
local variables.
