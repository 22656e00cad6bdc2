<!-- Written by scripts/datasheet.py from /tmp/ci16/main/build/signoff/steerswitch; do not edit. -->
# steerswitch characteristics

The figures below come from the sign-off run in /tmp/ci16/main/build/signoff/steerswitch (verdict OPEN), read by the script at revision 17af3d7+changes. Min and max are taken over the corners or samples named under over, and typ is the value at tt. The source is the switch core that each run simulated, as its cell netlist gives it. H2 is read to about 0.3 dB and H3 to about 2 dB, because the third harmonic moves with the simulator's reltol (doc/notes/harmonic-reltol.rst).

| characteristic | figure | limit | min | typ (tt) | max | unit | over | source |
|---|---|---|---|---|---|---|---|---|
| TX-mode insertion loss, TX to ANT, at 2.44 GHz | tx_insertion_loss | ≤ 1.8 | 0.4547 | 0.5020 | 0.5963 | dB | 5 corners | extracted |
| RX-mode insertion loss, ANT to RX, at 2.44 GHz | rx_insertion_loss | ≤ 2.2 | 0.8114 | 0.8667 | 0.9825 | dB | 5 corners | extracted |
| TX-to-RX isolation in TX mode, at 2.44 GHz | tx_isolation | ≥ 25 | 30.38 | 32.77 | 34.19 | dB | 5 corners | extracted |
| TX-mode input 1 dB compression point, TX to ANT, 2.44 GHz | tx_p1db | ≥ 21 | ≥ 24.00 | ≥ 24.00 | ≥ 24.00 | dBm | 5 corners | extracted |
| through gain within 0.1 dB of its final value after waking to either mode or a TX/RX turnaround | settling | ≤ 1 | 0.3603 | 0.4247 | 0.6099 | µs | 5 corners | extracted |
| static current from both supplies together, in every mode | static_current | ≤ 1 | 0.003061 | 0.003061 | 0.003061 | µA | tt | extracted |
| Verilog-A model against transistors on TX-mode insertion loss, 2.400 to 2.4835 GHz | model_agreement | ≤ 0.3 | 0.000746 | 0.001163 | 0.001180 | dB | 5 corners | model against extracted |
| each pin state routes RF as its mode says, from real control edges | function_tt | ≥ 0 | 2.091 | 2.091 | 2.091 | dB | tt | extracted |
| each pin state routes RF as its mode says, from real control edges | function | ≥ 0 | 1.903 | 2.091 | 2.144 | dB | 5 corners | extracted |
| switch controls at their rails after power-up and after each pin change, every pin state, both supply orders | startup | ≥ 0 | 0.2999 | 0.3299 | 0.3599 | V | 5 corners | extracted |
| as startup, over fixed-seed mismatch of the cross-coupled level shifters | startup_mismatch | ≥ 0 | 0.3299 |  | 0.3300 | V | 10 mismatch samples at tt | extracted |
| self-checking bench against the reference model, every input sequence | logic_bench | ≤ 0 | 0 | 0 | 0 |  | tt | RTL and gate level |
| outputs known from power-up in Icarus | logic_reset | ≤ 0 | 0 | 0 | 0 |  | tt | RTL and gate level |
| routing violations after detailed route | logic_routed | ≤ 0 | 0 | 0 | 0 |  | tt | routed decode |
| worst setup slack at slow and fast, 5 % derate | logic_setup_slack | ≥ 0 | 0.5118 | 0.5118 | 0.5118 | ns | tt | routed decode |
| worst hold slack at slow and fast, 5 % derate | logic_hold_slack | ≥ 0 | 0.03470 | 0.03470 | 0.03470 | ns | tt | routed decode |
| TX-to-RX isolation in TX mode | tx_isolation_stretch | ≥ 30 (stretch) | 30.38 | 32.77 | 34.19 | dB | 5 corners | extracted |
| TX-to-RX isolation in RX mode | rx_isolation_stretch | ≥ 30 (stretch) | 31.80 | 31.80 | 32.48 | dB | 5 corners | extracted |
| TX-mode input 1 dB compression point | tx_p1db_stretch | ≥ 24 (stretch) | ≥ 24.00 | ≥ 24.00 | ≥ 24.00 | dBm | 5 corners | extracted |
| peak gate-source and gate-drain voltage of M1 to M3 at 18 dBm in TX mode | rated_gate_stress | ≤ 5.5 | 4.178 | 4.498 | 4.805 | V | 5 corners | extracted |
| peak drain-source voltage of M1 to M3 at 18 dBm in TX mode | rated_drain_stress | ≤ 10.5 | 2.219 | 2.241 | 2.259 | V | 5 corners | extracted |
| least headroom of gate, drain-source, MIM and junction stress to their ratings, 21 dBm at TX in TX mode | absmax_device_stress | ≥ 0 | 0.1989 | 0.5094 | 0.8388 | V | 5 corners | extracted |
| VGTX, VGRX, VBRX within 0.1 VDD33 of power-down while VDD18 is absent | vdd18_absent_powerdown | ≥ 0 | 0.3000 | 0.3300 | 0.3600 | V | 5 corners | extracted |
| peak power at RX during TX to RX with 18 dBm at TX, above its settled value | turnaround_overshoot | ≤ 1 | 0.02404 | 0.04724 | 0.3020 | dB | 5 corners | extracted |
| larger mean current of the p-well and substrate deep n-well junction cards under a 2.5 V sine | well_junction_dc | ≤ 10 | 0.1171 | 0.1171 | 0.4129 | nA | 5 corners | well junction cards alone |
| magnitude of the mean VDD33 current in TX mode with 18 dBm at TX | rf_supply_current | ≤ 1 | 0.001358 | 0.001358 | 0.09279 | µA | 5 corners | extracted |
| largest settled DC on ANT, TX and RX over every pin state and supply order | rf_port_dc | ≤ 1 | 8.51e-07 | 1.63e-06 | 1.95e-06 | mV | 5 corners | extracted |
| time M1 and M2 conduct together after TXEN pulses from RX and RXEN pulses from TX, 60 to 200 ns | series_overlap | ≤ 0 | 0 | 0 | 0 | ns | 5 corners | extracted |
| as series_overlap, over 10 fixed-seed mismatch samples at tt | series_overlap_mismatch | ≤ 0 | 0 |  | 0 | ns | 10 mismatch samples at tt | extracted |
| smallest return loss of ANT and TX in TX mode and of ANT and RX in RX mode, over the band | return_loss | ≥ 10 | 13.10 | 13.69 | 14.05 | dB | 5 corners | extracted |
| TX-mode insertion loss, worst over the band, with Le at ANT | tx_loss_goal | ≤ 0.6 | 0.4558 | 0.5037 | 0.5979 | dB | 5 corners | extracted |
| RX-mode insertion loss, worst over the band, with Le at ANT | rx_loss_goal | ≤ 1 | 0.8196 | 0.8743 | 0.9933 | dB | 5 corners | extracted |
| smaller of the TX-to-RX isolations in TX and RX mode, worst over the band | isolation_goal | ≥ 30 | 30.23 | 30.39 | 31.86 | dB | 5 corners | extracted |
| larger of H2 and H3 at ANT with 18 dBm at TX in TX mode | harmonics | ≤ -60 | -63.02 | -62.19 | -59.73 | dBc | 5 corners | extracted |
| least headroom of gate, drain-source, MIM and junction stress to their ratings, +-2 kV HBM at ANT, unpowered | hbm_device_stress | ≥ 0 | 2.065 | 2.618 | 2.685 | V | 5 corners | extracted |
| least headroom of gate, drain-source, MIM and junction stress to their ratings, 250 V CDM at ANT, unpowered | cdm_device_stress | ≥ 0 | -10.26 | -9.738 | -9.545 | V | 5 corners | extracted |
| Verilog-A model against transistors on RX-mode insertion loss, 2.400 to 2.4835 GHz | model_rx_loss | ≤ 0.3 | 0.001396 | 0.001396 | 0.002364 | dB | 5 corners | model against extracted |
| Verilog-A model against transistors on either TX-to-RX isolation, 2.400 to 2.4835 GHz | model_isolation | ≤ 1 | 0.08513 | 0.08513 | 0.1665 | dB | 5 corners | model against extracted |
| TX-mode insertion loss, worst over 2.400 to 2.4835 GHz | sparams.tx_il_band_worst_db |  | 0.4558 | 0.5037 | 0.5979 | dB | 5 corners | extracted |
| RX-mode insertion loss, worst over the band | sparams.rx_il_band_worst_db |  | 0.8196 | 0.8743 | 0.9933 | dB | 5 corners | extracted |
| TX-to-RX isolation in TX mode, worst over the band | sparams.tx_iso_band_worst_db |  | 30.23 | 32.62 | 34.03 | dB | 5 corners | extracted |
| TX-to-RX isolation in RX mode, worst over the band | sparams.rx_iso_band_worst_db |  | 30.39 | 30.39 | 31.86 | dB | 5 corners | extracted |
| TX-mode return loss at ANT, worst over the band | sparams.tx_mode_ant_return_loss_band_worst_db |  | 30.49 | 32.80 | 35.73 | dB | 5 corners | extracted |
| TX-mode return loss at TX, worst over the band | sparams.tx_mode_tx_return_loss_band_worst_db |  | 26.92 | 28.92 | 30.21 | dB | 5 corners | extracted |
| TX-mode return loss at RX, worst over the band | sparams.tx_mode_rx_return_loss_band_worst_db |  | 2.529 | 3.182 | 4.252 | dB | 5 corners | extracted |
| RX-mode return loss at ANT, worst over the band | sparams.rx_mode_ant_return_loss_band_worst_db |  | 15.46 | 16.22 | 16.52 | dB | 5 corners | extracted |
| RX-mode return loss at TX, worst over the band | sparams.rx_mode_tx_return_loss_band_worst_db |  | 0.4682 | 0.4694 | 0.4722 | dB | 5 corners | extracted |
| RX-mode return loss at RX, worst over the band | sparams.rx_mode_rx_return_loss_band_worst_db |  | 13.10 | 13.69 | 14.05 | dB | 5 corners | extracted |
| Resistance at RX seen by the LNA, RX mode, 2.44 GHz | sparams.rx_mode_rx_resistance_ohm |  | 41.02 | 41.94 | 42.68 | ohm | 5 corners | extracted |
| Reactance at RX seen by the LNA, RX mode, 2.44 GHz | sparams.rx_mode_rx_reactance_ohm |  | -17.72 | -16.55 | -15.78 | ohm | 5 corners | extracted |
| Resistance at RX seen by the LNA, TX mode, 2.44 GHz | sparams.tx_mode_rx_resistance_ohm |  | 7.230 | 9.062 | 12.02 | ohm | 5 corners | extracted |
| Reactance at RX seen by the LNA, TX mode, 2.44 GHz | sparams.tx_mode_rx_reactance_ohm |  | -1.513 | -0.8071 | -0.5173 | ohm | 5 corners | extracted |
| TX-mode gain drop at 24 dBm against 12 dBm | compression.gain_drop_24dbm_db |  | 0.008921 | 0.01559 | 0.03368 | dB | 5 corners | extracted |
| Second harmonic at ANT, 18 dBm at TX | compression.h2_18dbm_dbc |  | -63.02 | -62.19 | -59.73 | dBc | 5 corners | extracted |
| Third harmonic at ANT, 18 dBm at TX | compression.h3_18dbm_dbc |  | -77.33 | -74.93 | -71.03 | dBc | 5 corners | extracted |
| Floor of the harmonic reading at 18 dBm, resampling and bins between harmonics | compression.harmonic_floor_18dbm_dbc |  | -125.2 | -124.7 | -118.0 | dBc | 5 corners | extracted |
| Settling to 0.1 dB, power-down to TX | settling.pd_tx_settle_us |  | 0.02877 | 0.03574 | 0.05254 | µs | 5 corners | extracted |
| Settling to 0.1 dB, power-down to RX | settling.pd_rx_settle_us |  | 0.2566 | 0.3152 | 0.4919 | µs | 5 corners | extracted |
| Settling to 0.1 dB, TX to RX | settling.tx_rx_settle_us |  | 0.3603 | 0.4247 | 0.6099 | µs | 5 corners | extracted |
| Settling to 0.1 dB, RX to TX | settling.rx_tx_settle_us |  | 0.1005 | 0.1157 | 0.1407 | µs | 5 corners | extracted |
| Static current, both supplies, power-down | powerup.idd_pd_ua |  | 0.001667 | 0.002394 | 0.04226 | µA | 5 corners | extracted |
| Static current, both supplies, RX mode | powerup.idd_rx_ua |  | 0.001110 | 0.002063 | 0.04095 | µA | 5 corners | extracted |
| Static current, both supplies, TX mode | powerup.idd_tx_ua |  | 0.002352 | 0.003061 | 0.04214 | µA | 5 corners | extracted |
| Static current, VDD33 up and VDD18 absent | powerup.idd_vdd18_absent_ua |  | 0.001063 | 0.002458 | 0.01002 | µA | 5 corners | extracted |
| Smallest static current reading, whose sign shows the reading's floor | powerup.idd_least_ua |  | -0.001043 | 0.000403 | 0.006235 | µA | 5 corners | extracted |
| DC at ANT with 18 dBm at TX, TX mode | compression.ant_dc_18dbm_mv |  | -0.2452 | -0.1350 | -0.08839 | mV | 5 corners | extracted |
| DC at TX with 18 dBm at TX, TX mode | compression.tx_dc_18dbm_mv |  | 1.326 | 2.032 | 3.181 | mV | 5 corners | extracted |
| Peak gate-source or gate-drain voltage at 21 dBm | compression.gate_stress_21dbm_v |  | 4.661 | 4.991 | 5.301 | V | 5 corners | extracted |
| Power at RX in RX mode with 18 dBm still at TX | turnaround.pa_rx_final_dbm |  | 3.933 | 5.491 | 5.602 | dBm | 5 corners | extracted |
| Model against transistors, RX-mode insertion loss over the band | model.rx_il_err_db |  | 0.001396 | 0.001396 | 0.002364 | dB | 5 corners | model against extracted |
| Model against transistors, TX-mode isolation over the band | model.tx_iso_err_db |  | 0.05219 | 0.06140 | 0.07367 | dB | 5 corners | model against extracted |
| Model against transistors, RX-mode isolation over the band | model.rx_iso_err_db |  | 0.08513 | 0.08513 | 0.1665 | dB | 5 corners | model against extracted |
| Model, TX-mode gain drop at 18 dBm against 12 dBm | model.gain_drop_18dbm_model_db |  | 0.003103 | 0.004460 | 0.007603 | dB | 5 corners | model |
| Model, TX-mode gain drop at 24 dBm against 12 dBm | model.gain_drop_24dbm_model_db |  | 0.009880 | 0.01627 | 0.03196 | dB | 5 corners | model |
| Model, settling to 0.1 dB, worst mode change | model.model_settle_us |  | 0.3739 | 0.4308 | 0.6054 | µs | 5 corners | model |
| Model, time both series switches conduct on short pin pulses | model.model_both_on_ns |  | 0 | 0 | 0 | ns | 5 corners | model |
