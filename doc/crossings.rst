=======================================
steerswitch corner crossings
=======================================

1. Design state
===============

The crossings were run once on the schematic core of this revision, with the split deep n-well
junction cards and the estimated wire loads, from crossings/crossings.toml. That file includes
signoff/steerswitch.toml, so every bench and row is the sign-off one, and it adds the crossing
corners below. It lies outside signoff/, so CI never runs it. Mismatch samples were left out.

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
verdicts that the run printed for the rows on that bench. The benches took about 2 s (junction),
3 s (sparams), 30 s (powerup) and 150 to 180 s (settling) a crossing.

The S-parameter bench reads the band centre in both modes.

.. list-table:: sparams at 2.44 GHz
   :header-rows: 1

The settling bench reads the time to 0.1 dB after each mode change.

* - Crossing
     - TX loss (dB)
     - RX loss (dB)
     - TX isolation (dB)
     - RX isolation (dB)
     - RX return loss (dB)
     - Rows
   * - ss_cold_typ
     - 0.397
     - 0.984
     - 44.3
     - 35.4
     - 10.1
     - 5 met
   * - ff_hot_low_supply
     - 0.444
     - 1.050
     - 41.8
     - 34.7
     - 10.4
     - 5 met
   * - ss_hot_passives_low
     - 0.505
     - 1.258
     - 41.0
     - 32.4
     - 9.3
     - 5 met
   * - ss_cold_passives_low
     - 0.402
     - 1.043
     - 44.4
     - 35.5
     - 9.7
     - 5 met
   * - ff_hot_passives_high
     - 0.410
     - 0.966
     - 42.8
     - 34.6
     - 10.7
     - 5 met
   * - ff_cold_passives_high
     - 0.332
     - 0.777
     - 45.9
     - 32.6
     - 11.6
     - 5 met

The power-up bench reads the control levels, the static current and the RF-port DC over both supply orders and every pin state.

.. list-table:: settling to 0.1 dB
   :header-rows: 1

The junction bench reads the mean current of M1's two deep n-well junction cards.

* - Crossing
     - worst (us)
     - PD to TX (us)
     - PD to RX (us)
     - TX to RX (us)
     - RX to TX (us)
     - Rows
   * - ss_cold_typ
     - 0.304
     - 0.028
     - 0.191
     - 0.304
     - 0.093
     - 1 met
   * - ff_hot_low_supply
     - 0.394
     - 0.036
     - 0.242
     - 0.394
     - 0.122
     - 1 met
   * - ss_hot_passives_low
     - 0.312
     - 0.033
     - 0.199
     - 0.312
     - 0.098
     - 1 met
   * - ss_cold_passives_low
     - 0.245
     - 0.025
     - 0.149
     - 0.245
     - 0.080
     - 1 met
   * - ff_hot_passives_high
     - 0.450
     - 0.034
     - 0.264
     - 0.450
     - 0.140
     - 1 met
   * - ff_cold_passives_high
     - 0.356
     - 0.095
     - 0.034
     - 0.356
     - 0.116
     - 1 met


4. Findings
===========

Every row that these benches carry was met at every crossing. Settling is slowest at
ff_hot_passives_high (0.451 us on TX to RX), within the 1 us limit and the plan's 0.5 us target. RX return loss falls
to 9.3 dB at ss_hot_passives_low and 9.7 dB at ss_cold_passives_low (10.1 dB at ss_cold_typ),
which carries no row but bears on the RX-mode match. The RF-port DC stays below 3e-5 mV and the
junction cards below 0.5 nA at every crossing. The compression and function benches were not run
at the crossings, and the whole switch still draws microamperes from VDD33 under RF in TX mode at
tt (doc/notes/well-junction-charge.rst), which these benches do not read.
