Third harmonic that moves with reltol
=====================================

The compression bench reads the second and third harmonic at ANT at 18 dBm from the FFT of its
own waveform, over the last 20 cycles resampled at 64 points a cycle. Its floor figure
(harmonic_floor_18dbm_dbc) is the larger of the source's own harmonics through the same resampling
and the largest bin between the harmonics. It read -130 dBc at tt and -126 dBc at ss_hot, far
below both harmonics.

The 12 and 18 dBm cases of the tt deck were then run again outside the bench, with ngspice on one
thread on copies of the deck that had a smaller maximum step or a tighter reltol. The table below
gives the 18 dBm harmonics in dBc on the extracted core.

.. list-table:: Harmonics at ANT at 18 dBm, tt
   :header-rows: 1

   * - Maximum step, reltol
     - H2
     - H3
   * - 10 ps, 1e-4 (the bench)
     - -67.09
     - -72.33
   * - 5 ps, 1e-4
     - -66.79
     - -72.68
   * - 2 ps, 1e-4
     - -66.84
     - -72.68
   * - 10 ps, 1e-5
     - -66.92
     - -70.40
   * - 10 ps, 1e-6
     - -67.02
     - -71.63

H2 holds within 0.3 dB and does not depend on the step. H3 moves by up to 1.9 dB with reltol and
not in one direction, and at 12 dBm by 3.6 dB (-80.1, -76.5 and -78.5 dBc). The Newton residue
left at each step repeats every cycle, so it lands on the harmonics and never between them, and
the floor figure cannot see it. The spread puts that residue near -84 dBc at 18 dBm, about 12 dB
under the H3 reading.

The deck is unchanged, because a tighter reltol moves the other compression figures and the
1e-6 run took about three times as long. H2 is given to 0.3 dB and H3 to about 2 dB.
