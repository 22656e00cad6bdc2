<!-- Written by scripts/datasheet.py from /tmp/ci/main/build/signoff/steerswitch; do not edit. -->
# steerswitch characteristics

The figures below come from the sign-off run that .ci/run made on a clean clone of revision 2b5bd70 (verdict PASS), read by the script at revision 1bc360f. Min and max are taken over the corners or samples named under over, and typ is the value at tt. The source is the switch core that each run simulated, as its cell netlist gives it. H2 is read to about 0.3 dB and H3 to about 2 dB, because the third harmonic moves with the simulator's reltol (doc/notes/harmonic-reltol.rst).

| characteristic | figure | limit | min | typ (tt) | max | unit | over | source |
|---|---|---|---|---|---|---|---|---|
| TX-mode insertion loss, TX to ANT, at 2.44 GHz | tx_insertion_loss | ≤ 1.8 | 0.5641 | 0.6003 | 0.6921 | dB | 5 corners | extracted |
| RX-mode insertion loss, ANT to RX, at 2.44 GHz | rx_insertion_loss | ≤ 2.2 | 1.181 | 1.246 | 1.362 | dB | 5 corners | extracted |
| TX-to-RX isolation in TX mode, at 2.44 GHz | tx_isolation | ≥ 25 | 31.19 | 33.58 | 35.01 | dB | 5 corners | extracted |
| TX-mode input 1 dB compression point, TX to ANT, 2.44 GHz | tx_p1db | ≥ 21 | ≥ 24.00 | ≥ 24.00 | ≥ 24.00 | dBm | 5 corners | extracted |
| through gain within 0.1 dB of its final value after waking to either mode or a TX/RX turnaround | settling | ≤ 1 | 0.2730 | 0.3214 | 0.4501 | µs | 5 corners | extracted |
| static current from both supplies together, in every mode | static_current | ≤ 1 | 0.003613 | 0.003613 | 0.003613 | µA | tt | extracted |
| Verilog-A model against transistors on TX-mode insertion loss, 2.400 to 2.4835 GHz | model_agreement | ≤ 0.3 | 0.002014 | 0.002913 | 0.004142 | dB | 5 corners | model against extracted |
| each pin state routes RF as its mode says, from real control edges | function_tt | ≥ 0 | 1.725 | 1.725 | 1.725 | dB | tt | extracted |
| each pin state routes RF as its mode says, from real control edges | function | ≥ 0 | 1.592 | 1.725 | 1.781 | dB | 5 corners | extracted |
| switch controls at their rails after power-up and after each pin change, every pin state, both supply orders | startup | ≥ 0 | 0.2998 | 0.3298 | 0.3599 | V | 5 corners | extracted |
| as startup, over fixed-seed mismatch of the cross-coupled level shifters | startup_mismatch | ≥ 0 | 0.3295 |  | 0.3299 | V | 10 mismatch samples at tt | extracted |
| self-checking bench against the reference model, every input sequence | logic_bench | ≤ 0 | 0 | 0 | 0 |  | tt | RTL and gate level |
| outputs known from power-up in Icarus | logic_reset | ≤ 0 | 0 | 0 | 0 |  | tt | RTL and gate level |
| routing violations after detailed route | logic_routed | ≤ 0 | 0 | 0 | 0 |  | tt | routed decode |
| worst setup slack at slow and fast, 5 % derate | logic_setup_slack | ≥ 0 | 0.5118 | 0.5118 | 0.5118 | ns | tt | routed decode |
| worst hold slack at slow and fast, 5 % derate | logic_hold_slack | ≥ 0 | 0.03470 | 0.03470 | 0.03470 | ns | tt | routed decode |
| TX-to-RX isolation in TX mode | tx_isolation_stretch | ≥ 30 (stretch) | 31.19 | 33.58 | 35.01 | dB | 5 corners | extracted |
| TX-to-RX isolation in RX mode | rx_isolation_stretch | ≥ 30 (stretch) | 32.14 | 32.14 | 32.81 | dB | 5 corners | extracted |
| TX-mode input 1 dB compression point | tx_p1db_stretch | ≥ 24 (stretch) | ≥ 24.00 | ≥ 24.00 | ≥ 24.00 | dBm | 5 corners | extracted |
| peak gate-source and gate-drain voltage of M1 to M3 at 18 dBm in TX mode | rated_gate_stress | ≤ 5.5 | 4.149 | 4.474 | 4.779 | V | 5 corners | extracted |
| peak drain-source voltage of M1 to M3 at 18 dBm in TX mode | rated_drain_stress | ≤ 10.5 | 2.209 | 2.226 | 2.241 | V | 5 corners | extracted |
| VGTX, VGRX, VBRX within 0.1 VDD33 of power-down while VDD18 is absent | vdd18_absent_powerdown | ≥ 0 | 0.3000 | 0.3300 | 0.3600 | V | 5 corners | extracted |
| peak power at RX during TX to RX with 18 dBm at TX, above its settled value | turnaround_overshoot | ≤ 1 | 0.01332 | 0.01581 | 0.08568 | dB | 5 corners | extracted |
| larger mean current of the p-well and substrate deep n-well junction cards under a 2.5 V sine | well_junction_dc | ≤ 10 | 0.1171 | 0.1171 | 0.4129 | nA | 5 corners | well junction cards alone |
| magnitude of the mean VDD33 current in TX mode with 18 dBm at TX | rf_supply_current | ≤ 1 | 0.02381 | 0.04080 | 0.1138 | µA | 5 corners | extracted |
| largest settled DC on ANT, TX and RX over every pin state and supply order | rf_port_dc | ≤ 1 | 3.24e-06 | 6.95e-06 | 6.95e-06 | mV | 5 corners | extracted |
| time M1 and M2 conduct together after TXEN pulses from RX and RXEN pulses from TX, 60 to 200 ns | series_overlap | ≤ 0 | 0 | 0 | 0 | ns | 5 corners | extracted |
| as series_overlap, over 10 fixed-seed mismatch samples at tt | series_overlap_mismatch | ≤ 0 | 0 |  | 0 | ns | 10 mismatch samples at tt | extracted |
| TX-mode insertion loss, worst over 2.400 to 2.4835 GHz | sparams.tx_il_band_worst_db |  | 0.5744 | 0.6102 | 0.7028 | dB | 5 corners | extracted |
| RX-mode insertion loss, worst over the band | sparams.rx_il_band_worst_db |  | 1.201 | 1.266 | 1.386 | dB | 5 corners | extracted |
| TX-to-RX isolation in TX mode, worst over the band | sparams.tx_iso_band_worst_db |  | 31.05 | 33.44 | 34.87 | dB | 5 corners | extracted |
| TX-to-RX isolation in RX mode, worst over the band | sparams.rx_iso_band_worst_db |  | 30.73 | 30.73 | 32.26 | dB | 5 corners | extracted |
| TX-mode return loss at ANT, worst over the band | sparams.tx_mode_ant_return_loss_band_worst_db |  | 11.90 | 12.16 | 12.34 | dB | 5 corners | extracted |
| TX-mode return loss at TX, worst over the band | sparams.tx_mode_tx_return_loss_band_worst_db |  | 12.44 | 12.70 | 12.94 | dB | 5 corners | extracted |
| TX-mode return loss at RX, worst over the band | sparams.tx_mode_rx_return_loss_band_worst_db |  | 2.530 | 3.185 | 4.259 | dB | 5 corners | extracted |
| RX-mode return loss at ANT, worst over the band | sparams.rx_mode_ant_return_loss_band_worst_db |  | 8.276 | 8.583 | 8.689 | dB | 5 corners | extracted |
| RX-mode return loss at TX, worst over the band | sparams.rx_mode_tx_return_loss_band_worst_db |  | 0.4662 | 0.4693 | 0.4693 | dB | 5 corners | extracted |
| RX-mode return loss at RX, worst over the band | sparams.rx_mode_rx_return_loss_band_worst_db |  | 8.073 | 8.350 | 8.477 | dB | 5 corners | extracted |
| Resistance at RX seen by the LNA, RX mode, 2.44 GHz | sparams.rx_mode_rx_resistance_ohm |  | 33.24 | 34.53 | 34.53 | ohm | 5 corners | extracted |
| Reactance at RX seen by the LNA, RX mode, 2.44 GHz | sparams.rx_mode_rx_reactance_ohm |  | -31.07 | -30.05 | -29.24 | ohm | 5 corners | extracted |
| Resistance at RX seen by the LNA, TX mode, 2.44 GHz | sparams.tx_mode_rx_resistance_ohm |  | 7.234 | 9.070 | 12.04 | ohm | 5 corners | extracted |
| Reactance at RX seen by the LNA, TX mode, 2.44 GHz | sparams.tx_mode_rx_reactance_ohm |  | -1.456 | -0.7763 | -0.4972 | ohm | 5 corners | extracted |
| TX-mode gain drop at 24 dBm against 12 dBm | compression.gain_drop_24dbm_db |  | 0.009774 | 0.01572 | 0.03313 | dB | 5 corners | extracted |
| Second harmonic at ANT, 18 dBm at TX | compression.h2_18dbm_dbc |  | -68.64 | -67.09 | -65.25 | dBc | 5 corners | extracted |
| Third harmonic at ANT, 18 dBm at TX | compression.h3_18dbm_dbc |  | -74.68 | -72.33 | -68.60 | dBc | 5 corners | extracted |
| Floor of the harmonic reading at 18 dBm, resampling and bins between harmonics | compression.harmonic_floor_18dbm_dbc |  | -131.5 | -130.1 | -126.0 | dBc | 5 corners | extracted |
| Settling to 0.1 dB, power-down to TX | settling.pd_tx_settle_us |  | 0.02590 | 0.03205 | 0.04721 | µs | 5 corners | extracted |
| Settling to 0.1 dB, power-down to RX | settling.pd_rx_settle_us |  | 0.1747 | 0.2140 | 0.3341 | µs | 5 corners | extracted |
| Settling to 0.1 dB, TX to RX | settling.tx_rx_settle_us |  | 0.2730 | 0.3214 | 0.4501 | µs | 5 corners | extracted |
| Settling to 0.1 dB, RX to TX | settling.rx_tx_settle_us |  | 0.09680 | 0.1116 | 0.1353 | µs | 5 corners | extracted |
| Static current, both supplies, power-down | powerup.idd_pd_ua |  | 0.002842 | 0.002842 | 0.04090 | µA | 5 corners | extracted |
| Static current, both supplies, RX mode | powerup.idd_rx_ua |  | 0.000536 | 0.001024 | 0.04000 | µA | 5 corners | extracted |
| Static current, both supplies, TX mode | powerup.idd_tx_ua |  | 0.003216 | 0.003613 | 0.04276 | µA | 5 corners | extracted |
| Static current, VDD33 up and VDD18 absent | powerup.idd_vdd18_absent_ua |  | 0.000882 | 0.001820 | 0.007889 | µA | 5 corners | extracted |
| Smallest static current reading, whose sign shows the reading's floor | powerup.idd_least_ua |  | -0.001347 | -0.001347 | 0.005527 | µA | 5 corners | extracted |
| DC at ANT with 18 dBm at TX, TX mode | compression.ant_dc_18dbm_mv |  | -1.649 | -1.037 | -0.6722 | mV | 5 corners | extracted |
| DC at TX with 18 dBm at TX, TX mode | compression.tx_dc_18dbm_mv |  | 0.6735 | 1.038 | 1.658 | mV | 5 corners | extracted |
| Peak gate-source or gate-drain voltage at 21 dBm | compression.gate_stress_21dbm_v |  | 4.623 | 4.955 | 5.266 | V | 5 corners | extracted |
| Power at RX in RX mode with 18 dBm still at TX | turnaround.pa_rx_final_dbm |  | 4.559 | 5.647 | 5.669 | dBm | 5 corners | extracted |
| Model against transistors, RX-mode insertion loss over the band | model.rx_il_err_db |  | 0.02376 | 0.02411 | 0.03051 | dB | 5 corners | model against extracted |
| Model against transistors, TX-mode isolation over the band | model.tx_iso_err_db |  | 0.005259 | 0.007574 | 0.01612 | dB | 5 corners | model against extracted |
| Model against transistors, RX-mode isolation over the band | model.rx_iso_err_db |  | 0.1205 | 0.1402 | 0.2126 | dB | 5 corners | model against extracted |
| Model, TX-mode gain drop at 18 dBm against 12 dBm | model.gain_drop_18dbm_model_db |  | 0.003143 | 0.004485 | 0.007615 | dB | 5 corners | model |
| Model, TX-mode gain drop at 24 dBm against 12 dBm | model.gain_drop_24dbm_model_db |  | 0.009961 | 0.01613 | 0.03156 | dB | 5 corners | model |
| Model, settling to 0.1 dB, worst mode change | model.model_settle_us |  | 0.2861 | 0.3275 | 0.4493 | µs | 5 corners | model |
| Model, time both series switches conduct on short pin pulses | model.model_both_on_ns |  | 0 | 0 | 0 | ns | 5 corners | model |
