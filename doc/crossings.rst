=======================================
steerswitch corner crossings
=======================================

1. Design state
===============

The crossings were run once on this revision, with the extracted switch core and the lumped tank
(11.75 nH), from crossings/crossings.toml. That file includes signoff/steerswitch.toml, so every
bench and row is the sign-off one, and it adds the crossing corners below. It lies outside
signoff/, so CI never runs it. Mismatch samples were left out. The benches are the shortest of
each block: sparams for the switch core, settling for the control chain and the bias time
constants, powerup for the supply sense, the level shifters and the interlock at start-up, and
junction for the well cards. Compression, function and turnaround were not run at the crossings.

2. Corners
==========

The crossings pair the process corners with the other end of the temperature, supply and
passive ranges than the sign-off corners use.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature (C)
     - VDD33 (V)
     - VDD18 (V)
     - res, cap
   * - ss_cold_typ
     - ss
     - -40
     - 3.0
     - 1.62
     - typical
   * - ff_hot_low_supply
     - ff
     - 85
     - 3.0
     - 1.62
     - typical
   * - ss_hot_passives_low
     - ss
     - 85
     - 3.0
     - 1.62
     - low
   * - ss_cold_passives_low
     - ss
     - -40
     - 3.0
     - 1.62
     - low
   * - ff_hot_passives_high
     - ff
     - 85
     - 3.6
     - 1.98
     - high
   * - ff_cold_passives_high
     - ff
     - -40
     - 3.6
     - 1.98
     - high

3. Results
==========

Every figure below was made by `make crossings`, which runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1`` for each bench
and crossing, two at a time, and writes build/crossings/summary.md. The Rows column gives the
verdicts that the run printed for the rows on that bench. The benches took 5 to 6 s (sparams),
135 to 154 s (settling), 58 to 63 s (powerup) and about 1 s (junction) a crossing.

Every binding row and project row carried by these benches is met at every crossing. The one
miss is the stretch row rx_isolation_stretch at ff_cold_passives_high, where RX-mode isolation
reads 28.8 dB at 2.44 GHz against the stretch figure of 30 dB. Fast devices with high capacitors
and cold move M1's off capacitance furthest from the tank's resonance. A stretch row gates
nothing, so this is recorded and not mended.

The S-parameter bench reads the band centre in both modes, and the band's worst RX isolation.

.. list-table:: sparams at 2.44 GHz
   :header-rows: 1

   * - Crossing
     - TX loss (dB)
     - RX loss (dB)
     - TX isolation (dB)
     - RX isolation (dB)
     - RX isolation, band (dB)
     - RX return loss (dB)
     - Rows
   * - ss_cold_typ
     - 0.583
     - 1.230
     - 34.3
     - 32.4
     - 31.1
     - 8.6
     - 5 met
   * - ff_hot_low_supply
     - 0.644
     - 1.307
     - 32.3
     - 32.7
     - 31.6
     - 8.8
     - 5 met
   * - ss_hot_passives_low
     - 0.693
     - 1.475
     - 31.4
     - 32.4
     - 31.2
     - 8.2
     - 5 met
   * - ss_cold_passives_low
     - 0.585
     - 1.293
     - 34.4
     - 32.5
     - 31.2
     - 8.4
     - 5 met
   * - ff_hot_passives_high
     - 0.610
     - 1.218
     - 33.1
     - 32.6
     - 31.4
     - 9.0
     - 5 met
   * - ff_cold_passives_high
     - 0.527
     - 1.063
     - 35.9
     - 28.8
     - 27.4
     - 9.3
     - 4 met, missed: rx_isolation_stretch

The settling bench reads the time to 0.1 dB after each mode change.

.. list-table:: settling to 0.1 dB
   :header-rows: 1

   * - Crossing
     - worst (us)
     - PD to TX (us)
     - PD to RX (us)
     - TX to RX (us)
     - RX to TX (us)
     - Rows
   * - ss_cold_typ
     - 0.292
     - 0.031
     - 0.204
     - 0.292
     - 0.097
     - 1 met
   * - ff_hot_low_supply
     - 0.373
     - 0.039
     - 0.256
     - 0.373
     - 0.127
     - 1 met
   * - ss_hot_passives_low
     - 0.301
     - 0.037
     - 0.213
     - 0.301
     - 0.103
     - 1 met
   * - ss_cold_passives_low
     - 0.235
     - 0.027
     - 0.160
     - 0.235
     - 0.083
     - 1 met
   * - ff_hot_passives_high
     - 0.422
     - 0.037
     - 0.276
     - 0.422
     - 0.145
     - 1 met
   * - ff_cold_passives_high
     - 0.329
     - 0.026
     - 0.202
     - 0.329
     - 0.119
     - 1 met

The powerup bench reads the control levels, the static current and the RF-port DC over both
supply orders and every pin state.

.. list-table:: powerup
   :header-rows: 1

   * - Crossing
     - level margin (V)
     - VDD18 absent margin (V)
     - static current (uA)
     - RF-port DC (mV)
     - Rows
   * - ss_cold_typ
     - 0.300
     - 0.300
     - 0.0014
     - 1.0e-05
     - 4 met
   * - ff_hot_low_supply
     - 0.300
     - 0.300
     - 0.0134
     - 9.7e-06
     - 4 met
   * - ss_hot_passives_low
     - 0.300
     - 0.300
     - 0.0056
     - 8.5e-06
     - 4 met
   * - ss_cold_passives_low
     - 0.300
     - 0.300
     - 0.0022
     - 5.1e-06
     - 4 met
   * - ff_hot_passives_high
     - 0.360
     - 0.360
     - 0.0431
     - 6.4e-06
     - 4 met
   * - ff_cold_passives_high
     - 0.359
     - 0.360
     - 0.0018
     - 4.1e-06
     - 4 met

The junction bench reads the larger mean current of M1's two deep n-well junction cards.

.. list-table:: junction
   :header-rows: 1

   * - Crossing
     - mean current (nA)
     - Rows
   * - ss_cold_typ
     - 0.118
     - 1 met
   * - ff_hot_low_supply
     - 0.354
     - 1 met
   * - ss_hot_passives_low
     - 0.324
     - 1 met
   * - ss_cold_passives_low
     - 0.058
     - 1 met
   * - ff_hot_passives_high
     - 0.401
     - 1 met
   * - ff_cold_passives_high
     - 0.139
     - 1 met
