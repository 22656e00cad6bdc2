Tank detuned by the drawn core
==============================

With the whole IP on the extracted core and the tank at the schematic's 16.65 nH, the sparams
bench read an RX-mode isolation of 24.4 dB at tt, against 35.4 dB on the schematic, and RX loss
rose to 1.36 dB. The tank resonated near 2.1 GHz. The extracted core couples 65 fF from TX to ANT
along M1's strips and buses, and adds gate and well wiring, so M1's off capacitance grew from
about 0.25 pF to about 0.34 pF.

Ld was swept on the extracted core at tt, with the other figures of the bench unchanged to within
0.001 dB in TX mode. The table gives the RX-mode figures at 2.44 GHz.

.. list-table:: Ld sweep, extracted core, tt, sparams bench
   :header-rows: 1

   * - Ld, nH
     - RX isolation, dB
     - RX loss, dB
   * - 16.65
     - 24.4
     - 1.359
   * - 15.0
     - 27.1
     - 1.323
   * - 14.0
     - 29.5
     - 1.300
   * - 13.0
     - 32.3
     - 1.276
   * - 12.5
     - 33.2
     - 1.264
   * - 12.0
     - 32.8
     - 1.252
   * - 11.0
     - 29.1
     - 1.229

The tt sweep peaks near 12.5 nH, but the worst corner is what counts, so 12.5, 12.0 and
11.75 nH were run at all five corners. The table gives the lowest figure over the corners.

.. list-table:: Ld at the worst corner, extracted core, sparams bench
   :header-rows: 1

   * - Ld, nH
     - RX isolation at 2.44 GHz, dB
     - RX isolation over the band, dB
     - RX loss, dB
   * - 12.5
     - 30.1 (ss_hot)
     - 28.6 (ss_hot)
     - 1.383 (ss_hot)
   * - 12.0
     - 31.6 (ss_hot)
     - 30.3 (ss_hot)
     - 1.369 (ss_hot)
   * - 11.75
     - 32.1 (tt)
     - 30.7 (tt)
     - 1.362 (ss_hot)

Ld is now 11.75 nH, which resonates about 0.36 pF. A Q of 10 at this inductance gives a parallel
resistance near 1.8 kohm, below the plan's 2.1 kohm, so the isolation peak is lower than on the
schematic. The figures come from `signoff sim signoff/steerswitch.toml sparams --corner C` on
the revision that sets 11.75 nH.
