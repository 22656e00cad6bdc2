=======================================
steerswitch corner crossings
=======================================

1. Design state
===============

The crossings were run on revision 49a7163, the design as it lands: the extracted switch core
with Cbal as two MIMs in series, the extracted control blocks, Le at ANT and the lumped tank. The
runs come from crossings/crossings.toml, which includes signoff/steerswitch.toml, so every bench
and row is the sign-off one, and adds the crossing corners below. It lies outside signoff/, so
CI never runs it. Mismatch samples were left out. The benches are the shortest of each block:
sparams for the switch core and the antenna match, settling for the control chain and the bias
time constants, powerup for the supply sense, the level shifters and the interlock at start-up,
and junction for the well cards. Compression, function, turnaround and the discharge benches were
not run at the crossings.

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

Every figure below was made by `make crossings` at revision 49a7163, which runs
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1`` for each bench
and crossing, two at a time, and writes build/crossings/summary.md. The Rows column gives the
verdicts that the run printed for the rows on that bench. The benches took 8 to 9 s (sparams),
246 to 293 s (settling), 85 to 104 s (powerup) and about 2 s (junction) a crossing.

Every binding row of the specification is met at every crossing. Four rows are missed, and they
are listed here with their figures and not mended:

- tx_loss_goal at ss_hot_passives_low, 0.606 dB against 0.6 dB, band-worst TX-mode loss.
- rx_loss_goal at ss_hot_passives_low, 1.066 dB against 1.0 dB, band-worst RX-mode loss.
- rx_isolation_stretch at ff_cold_passives_high, 28.5 dB at 2.44 GHz against the stretch figure
  of 30 dB, RX-mode isolation.
- isolation_goal at ff_cold_passives_high, 27.1 dB against 30 dB, band-worst RX-mode isolation.

The loss goals are held at the five sign-off corners with less than 0.01 dB to spare at ss_hot.
ss_hot_passives_low differs from that corner only in its low resistors and capacitors, and its
cause was not studied further. Fast devices with high
capacitors and cold move M1's off capacitance furthest from the tank's resonance, which costs
RX-mode isolation, as it did before Le was added (28.8 dB then). The binding isolation row
tx_isolation holds at 35.1 dB there.

The S-parameter bench gives the figures of the antenna match in the first table.

.. list-table:: sparams, band-worst over 2.400 to 2.4835 GHz
   :header-rows: 1

   * - Crossing
     - TX loss (dB)
     - RX loss (dB)
     - isolation (dB)
     - through-port return loss (dB)
     - Rows
   * - ss_cold_typ
     - 0.479
     - 0.850
     - 30.7
     - 13.5
     - 9 met
   * - ff_hot_low_supply
     - 0.568
     - 0.949
     - 31.3
     - 13.7
     - 9 met
   * - ss_hot_passives_low
     - 0.606
     - 1.066
     - 30.5
     - 12.4
     - 7 met, missed: tx_loss_goal, rx_loss_goal
   * - ss_cold_passives_low
     - 0.484
     - 0.890
     - 30.8
     - 12.9
     - 9 met
   * - ff_hot_passives_high
     - 0.532
     - 0.878
     - 31.1
     - 14.2
     - 9 met
   * - ff_cold_passives_high
     - 0.436
     - 0.742
     - 27.1
     - 15.0
     - 7 met, missed: rx_isolation_stretch, isolation_goal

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
     - 0.391
     - 0.036
     - 0.302
     - 0.391
     - 0.101
     - 1 met
   * - ff_hot_low_supply
     - 0.496
     - 0.044
     - 0.375
     - 0.496
     - 0.132
     - 1 met
   * - ss_hot_passives_low
     - 0.400
     - 0.042
     - 0.312
     - 0.400
     - 0.107
     - 1 met
   * - ss_cold_passives_low
     - 0.313
     - 0.032
     - 0.237
     - 0.313
     - 0.088
     - 1 met
   * - ff_hot_passives_high
     - 0.555
     - 0.041
     - 0.406
     - 0.555
     - 0.150
     - 1 met
   * - ff_cold_passives_high
     - 0.430
     - 0.029
     - 0.299
     - 0.430
     - 0.123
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
     - 0.0018
     - 1.3e-06
     - 4 met
   * - ff_hot_low_supply
     - 0.300
     - 0.300
     - 0.0131
     - 1.7e-06
     - 4 met
   * - ss_hot_passives_low
     - 0.300
     - 0.300
     - 0.0064
     - 2.7e-06
     - 4 met
   * - ss_cold_passives_low
     - 0.300
     - 0.300
     - 0.0020
     - 1.5e-06
     - 4 met
   * - ff_hot_passives_high
     - 0.360
     - 0.360
     - 0.0430
     - 1.6e-06
     - 4 met
   * - ff_cold_passives_high
     - 0.360
     - 0.360
     - 0.0038
     - 2.0e-06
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
