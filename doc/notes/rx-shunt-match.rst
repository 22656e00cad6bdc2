RX-mode match loaded by the RX shunt
====================================

In RX mode the blocking capacitors put about 15 ohm of series reactance in the path, and the
off capacitance of M3 and the port wiring load RX and ANT in the same direction. With 18 groups
of M3 the sparams bench on the schematic read an RX-port return loss of 10 dB at tt and an RX
loss of 1.154 dB at ss_hot, so little margin stayed for the wiring capacitance that the
extracted core will add. Adding 90 fF at each plate of C1 and C2 (about what a 6-unit
cap_mim_m3_1 bottom plate in met3 has to substrate) raised it by about 0.19 dB at ss_hot.

M3 now has 8 groups of 6 by 5 um fingers. The table gives the sparams figures at ss_hot on the
schematic as the group count was swept.

.. list-table:: M3 group count at ss_hot, schematic
   :header-rows: 1

   * - Groups
     - RX loss, dB
     - TX isolation, dB
   * - 18
     - 1.154
     - 40.8
   * - 12
     - 1.030
     - 37.7
   * - 10
     - 0.992
     - 36.4
   * - 8
     - 0.955
     - 34.8
   * - 6
     - 0.921
     - 32.8

Which plate of C2 faces RX moved the RX loss by less than 0.005 dB in the same runs, so the
orientation was kept.
