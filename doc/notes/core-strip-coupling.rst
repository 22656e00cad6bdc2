Finger strips coupling TX to ANT
================================

The first extraction of the drawn core gave 106 fF from TX to ANT and 91 fF from d2 to s2, in
parallel with the off capacitance of M1 (about 0.25 pF at tt) and of M2. The finger strips of
both nets were met1 and met2 stacked over the whole 10 um (5 um) of every finger, 0.74 um apart,
so each pair of neighbouring strips coupled on both layers.

Each strip now stays on met1 over its finger and steps up to met2 only over its last 1 um, on the
side of its own bus. The met1 strips were also narrowed from 0.34 to 0.26 um. The extracted
coupling fell to 64.5 fF from TX to ANT and 56.3 fF from d2 to s2. The strip resistance that this
adds is in the strap table of core-layout.rst (0.04 ohm for M1's TX strips).

The RF buses were first 10 um (TX, ANT) and 12 um (RX) wide. At 6 and 7 um, TX to VSS fell from
44 to 32 fF, ANT to VSS from 60 to 46 fF and RX to VSS from 97 to 80 fF, and the extracted TX loss
at tt from 0.524 to 0.474 dB. The straps stay under 0.07 ohm.
