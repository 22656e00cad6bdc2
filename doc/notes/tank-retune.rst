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

Ld is now 12.5 nH. A Q of 10 at the lower inductance gives a parallel resistance near 1.9 kohm,
below the plan's 2.1 kohm, so the isolation peak is lower than on the schematic. The
isolation at ss_hot is 30.1 dB at band centre after the change.
