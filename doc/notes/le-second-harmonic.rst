Second harmonic raised by Le
============================

1. Failure
----------

With Le at ANT the compression bench reads H2 at ANT of -59.75 dBc at ss_hot with 18 dBm at
TX, against the harmonics row's -60 dBc. Before Le the worst corner read -65.2 dBc (sign-off run
of revision 2b5bd70). H3 stays near -71 dBc. The other corners read -61.5 dBc (ss_cold) to
-63.0 dBc (ff_hot). All figures in this note come from `signoff sim signoff/steerswitch.toml
compression --corner ss_hot` on the extracted core, with each variant applied to a copy of the
working tree. The variants of section 2 were run on the core of revision ef3df7b (before the
retune) and on the retuned core of revision 3696208, whose circuits are those of 1904c37, and
those of section 3 on the retuned core.

2. Cause
--------

M1 conducts in TX mode with its gate and p-well floating behind Rg1 and Rb1, so both should
follow the channel. On the schematic core they do (gate 0.99, p-well 0.99 of the channel
swing) and H2 reads -78.6 dBc. On the extracted core the deep n-well of M1 has Magic's 236 fF to
the substrate, so the p-well follows only 0.89 of the channel and the gate 0.98. The threshold
then moves with the swing, M1's on-resistance is modulated at the carrier, and the channel acts as
a second-harmonic source in series between TX and ANT. Its voltage divides between the two sides.
The first table shows the harmonic's amplitude at each end of M1 at ss_hot.

===========================  ============  ============
Case                         H2 at TX, mV  H2 at ANT, mV
===========================  ============  ============
no Le                        4.23          1.27
Le at ANT                    3.48          2.39
===========================  ============  ============

An ideal 6.72 nH with 3.53 ohm in its place reads the same (-59.4 dBc), as does Le behind a
100 pF blocking capacitor (-59.7 dBc), while a 1 uH choke that carries only DC reads -65.1 dBc.
The change therefore comes from the shunt inductance at the fundamental and its harmonic, which
moves more of the series source's harmonic to the ANT side, and not from the DC path.

3. Attempts
-----------

Each attempt aims to make M1's body and gate follow the channel more closely or to lower the
modulated resistance. The second table gives H2 at ss_hot and what each attempt costs on the
sparams bench (band-worst, ss_hot for losses, the smaller of both isolations over the corners run).

=================================================  ========  ========  ========  ===========
Attempt                                            H2 (dBc)  TX loss   RX loss   Isolation
                                                             (dB)      (dB)      (dB)
=================================================  ========  ========  ========  ===========
as built                                           -59.75    0.598     0.987     30.17
1 pF MIM from M1's deep n-well to ANT              -63.40    0.610     1.114     24.35
0.5 pF MIM from M1's p-well to ANT                 -61.00    0.597     1.069     22.66
M1 at 22 groups, Ld 11.0 nH                        -60.39    0.571     1.006     28.55
=================================================  ========  ========  ========  ===========

Every attempt that brings H2 under -60 dBc adds capacitance across M1 in RX mode or needs a
smaller Ld, and loses the 30 dB isolation and the 1.0 dB RX loss that the retune around Le was
for (doc/notes/antenna-match-retune.rst). The first two attempts were run at tt and ss_hot
only on the sparams bench, the third at the five corners.

4. Outcome
----------

The core stays as built, and the harmonics row stays in signoff/pending at -59.75 dBc (ss_hot).
At 18 dBm from the PA, ANT carries about 17.4 dBm, so H2 at ANT is about -42.4 dBm, still below
the -41 dBm that the row protects.
