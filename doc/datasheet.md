# steerswitch: 2.4 GHz SPDT transmit/receive switch, SKY130

## 1. Description

steerswitch is a single-pole double-throw transmit/receive switch for the 2.400 to 2.4835 GHz
radio of a low-power wireless microcontroller, on SKY130. It passes up to 18 dBm from the power
amplifier to the antenna with 0.69 dB loss at the worst corner and wakes or turns around within
0.45 µs. It draws leakage only, a few nanoamperes at the typical corner.

The switch uses the asymmetrical topology with AC-floating bias of Chen and Gan, "An Asymmetrical
Bulk CMOS Switch for 2.4 GHz Application" (Progress In Electromagnetics Research Letters,
vol. 66, 2017). The TX series switch M1 sits in its own deep n-well, and its gate, p-well and deep
n-well hang off high-value poly resistors, so they follow the swing. An 11.75 nH inductor across
M1 resonates its off capacitance in RX mode. The RX series switch M2 has its drain and source
biased to VDD33 in TX mode behind two MIM blocking capacitors, so the antenna swing cannot turn it
on, and the RX shunt M3 grounds the RX port in TX mode and power-down. Two 1.8 V pins select the
mode through a static decode and two cross-coupled level shifters, and a break-before-make
interlock drives the three 3.3 V controls.

Every figure in this datasheet is marked as coming from the extracted layout of the switch core
(with the lumped tank inductor and the control chain as its schematic), from the schematic core,
or from the Verilog-A model. Unless a figure names another run, it comes from the sign-off run
`signoff run signoff/steerswitch.toml` made by `.ci/run` on a clean clone of revision
2b5bd70, at the five corners of section 5. The full table of that run, with every row and
datasheet figure at minimum, typical and maximum, is doc/datasheet/characteristics.md, written by
scripts/datasheet.py.

## 2. Pins

The IP has eight pins.

| pin | kind | description |
|---|---|---|
| ANT | RF | antenna, 50 Ω, no DC from the IP |
| TX | RF | from the power amplifier, 50 Ω, no DC from the IP |
| RX | RF | to the low-noise amplifier, 50 Ω, no DC from the IP |
| TXEN | digital input, 1.8 V | selects TX mode when high |
| RXEN | digital input, 1.8 V | selects RX mode when high and TXEN is low |
| VDD33 | supply | 3.3 V switch control supply |
| VDD18 | supply | 1.8 V logic supply, independent of VDD33 |
| VSS | ground | substrate and RF ground |

The pins select three modes as follows. TXEN has priority, which protects the receiver.

| TXEN | RXEN | mode | TX to ANT | ANT to RX | RX port |
|---|---|---|---|---|---|
| 0 | 0 | power-down | off | off | shunted to VSS |
| 0 | 1 | RX | off | on | through |
| 1 | x | TX | on | off | shunted to VSS |

With VDD18 absent and VDD33 present the IP rests in power-down whatever the pins do.

## 3. Absolute maximum ratings

The sign-off runs reached the levels below. The IP was not simulated beyond them, and stress
above them may damage the g5v0d10v5 devices, whose gate rating is 5.5 V.

| parameter | maximum | note |
|---|---|---|
| RF input at TX, TX mode | 21 dBm | peak gate-source or gate-drain voltage 5.27 V (fs_cold), extracted |
| VDD33 | 3.6 V | highest corner supply |
| VDD18 | 1.98 V | highest corner supply |
| junction temperature | −40 to 85 °C | corner temperatures |

## 4. Operating conditions

The IP is specified over the following conditions.

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| VDD33 | 3.0 | 3.3 | 3.6 | V |
| VDD18 | 1.62 | 1.8 | 1.98 | V |
| temperature | −40 | 27 | 85 | °C |
| frequency | 2.400 | 2.44 | 2.4835 | GHz |
| RF input at TX, TX mode, rated | | | 18 | dBm |
| port impedance | | 50 | | Ω |

## 5. Electrical characteristics

The characteristics are given over the five sign-off corners in the table below. VDD33 and
VDD18 are independent, so fs_cold puts VDD33 high against VDD18 low.

| corner | process | VDD33 | VDD18 | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.80 V | 27 °C | typical |
| ss_hot | slow | 3.0 V | 1.62 V | 85 °C | high |
| ss_cold | slow | 3.0 V | 1.62 V | −40 °C | high |
| fs_cold | fast p, slow n | 3.6 V | 1.62 V | −40 °C | typical |
| ff_hot | fast | 3.6 V | 1.98 V | 85 °C | low |

The following table gives minimum, typical (tt) and maximum over the corners. Losses and
isolations are at 2.44 GHz unless the band is named, and "band" means the worst value over
2.400 to 2.4835 GHz. The limits are the specification's.

| characteristic | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|
| TX-mode insertion loss, TX to ANT | 0.564 | 0.600 | 0.692 | ≤ 1.8 | dB | extracted |
| TX-mode insertion loss, band | 0.574 | 0.610 | 0.703 | | dB | extracted |
| RX-mode insertion loss, ANT to RX | 1.181 | 1.246 | 1.362 | ≤ 2.2 | dB | extracted |
| RX-mode insertion loss, band | 1.201 | 1.266 | 1.386 | | dB | extracted |
| TX-to-RX isolation, TX mode | 31.19 | 33.58 | 35.01 | ≥ 25, stretch ≥ 30 | dB | extracted |
| TX-to-RX isolation, TX mode, band | 31.05 | 33.44 | 34.87 | | dB | extracted |
| TX-to-RX isolation, RX mode | 32.14 | 32.14 | 32.81 | stretch ≥ 30 | dB | extracted |
| TX-to-RX isolation, RX mode, band | 30.73 | 30.73 | 32.26 | | dB | extracted |
| TX-mode input P1dB | ≥ 24 | ≥ 24 | ≥ 24 | ≥ 21, stretch ≥ 24 | dBm | extracted |
| TX-mode gain drop at 24 dBm against 12 dBm | 0.010 | 0.016 | 0.033 | | dB | extracted |
| second harmonic at ANT, 18 dBm at TX | −68.6 | −67.1 | −65.2 | | dBc | extracted |
| third harmonic at ANT, 18 dBm at TX | −74.7 | −72.3 | −68.6 | | dBc | extracted |
| settling to 0.1 dB, worst of four mode changes | 0.273 | 0.321 | 0.450 | ≤ 1 | µs | extracted |
| static current, both supplies, every mode, tt | | 0.0036 | | ≤ 1 | µA | extracted |
| VDD33 current in TX mode, 18 dBm at TX | 0.024 | 0.041 | 0.114 | | µA | extracted |
| peak gate voltage across any device, 18 dBm | 4.15 | 4.47 | 4.78 | ≤ 5.5 | V | extracted |
| peak drain-source voltage of any device, 18 dBm | 2.21 | 2.23 | 2.24 | ≤ 10.5 | V | extracted |
| model against transistors, TX-mode loss, band | 0.0020 | 0.0029 | 0.0041 | ≤ 0.3 | dB | model against extracted |

The P1dB sweep ends at 24 dBm without 1 dB of compression, so P1dB is a lower bound. The extracted
core alone compresses by 0.20 dB at 30 dBm at tt and 0.34 dB at ss_hot (doc/records/compression.md,
`make records`), so P1dB lies above 30 dBm, beyond the absolute maximum input. H2 is read to about
0.3 dB and H3 to about 2 dB, because the third harmonic moves with the simulator's tolerance
(doc/notes/harmonic-reltol.rst).

Return loss, worst over the band, is given for each port in each mode in the table below.

| mode | port | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| TX | ANT | 11.90 | 12.16 | 12.34 | dB | extracted |
| TX | TX | 12.44 | 12.70 | 12.94 | dB | extracted |
| TX | RX, shunted | 2.53 | 3.18 | 4.26 | dB | extracted |
| RX | ANT | 8.28 | 8.58 | 8.69 | dB | extracted |
| RX | RX | 8.07 | 8.35 | 8.48 | dB | extracted |
| RX | TX, off | 0.466 | 0.469 | 0.469 | dB | extracted |

The static current at tt in each state is given in the table below. Each figure is the mean of
both supply currents over the last microsecond of a 6 µs state. The smallest reading in the run is
−0.0013 µA, so the readings are good to about 1 nA.

| state | current | unit | source |
|---|---|---|---|
| power-down | 0.0028 | µA | extracted |
| RX mode | 0.0010 | µA | extracted |
| TX mode | 0.0036 | µA | extracted |
| VDD33 up, VDD18 absent | 0.0018 | µA | extracted |

At ff_hot and fs_cold the static current rises to 0.043 µA, still far below the 1 µA that the
specification sets at tt.

## 6. Typical curves

Each picture below is written by scripts/datasheet.py from the sign-off run named in section 1,
and its title names the corners and the source.

Insertion loss and isolation over the band in both modes, at tt and the worst corner:

![S-parameters](datasheet/sparams.png)

Return loss at each port in both modes:

![Return loss](datasheet/return_loss.png)

TX-mode gain against input power. The transistors (extracted) run from 12 to 24 dBm. The model
continues to 30 dBm from `make records` (doc/records/model_gain.csv). It is dashed up to 28 dBm,
where its gain drop agrees with the extracted core alone within 0.01 dB at tt and ss_hot, and
dotted above, where it is an extrapolation.

![Gain against input power](datasheet/gain.png)

Through gain after each of the four mode changes, from the pin edge at 20 ns:

![Gain after each mode change](datasheet/settling.png)

## 7. Timing

The time from the pin edge until the through gain stays within 0.1 dB of its final value is given
in the table below for each mode change (extracted, 2.44 GHz tone at 0 dBm).

| mode change | min | typ | max | unit |
|---|---|---|---|---|
| power-down to TX | 0.026 | 0.032 | 0.047 | µs |
| power-down to RX | 0.175 | 0.214 | 0.334 | µs |
| TX to RX | 0.273 | 0.321 | 0.450 | µs |
| RX to TX | 0.097 | 0.112 | 0.135 | µs |

The RX path is the slow one. M2's drain and source must move by VDD33 through their bias
resistors against the blocking capacitors, and on TX to RX the RX enable also waits for a replica
of the M1 gate. The controls break before they make. On short TXEN pulses from RX and RXEN
pulses from TX (60 to 200 ns) the two series switches never conduct together, at every corner and
over 10 mismatch samples at tt, and the closest approach is 41 ns (fs_cold).

The decode meets its timing with the kit's slow and fast cells and a 5 % derate. Its outputs
arrive within 0.05 to 1.5 ns of the pins, which gives setup slack of 0.51 ns and hold slack of
0.035 ns (routed decode, benches logic_tb and logic_flow of the same run).

## 8. Application notes

The PA must be quiet before TXEN falls. With 18 dBm still at TX when the IP enters RX mode, the
off TX switch conducts on the swing and 4.6 to 5.7 dBm reaches RX over the corners (extracted,
turnaround bench). The peak during the turnaround stays within 0.09 dB of that settled leak.

Under a large signal the swing itself makes a small DC at the RF ports, because M1 acts as a weak
mixer. At 18 dBm in TX mode ANT sits at −0.67 to −1.65 mV and TX at +0.67 to +1.66 mV over the
corners (−1.04 and +1.04 mV at tt, extracted). Without RF every port stays within 7 nV of ground
in every pin state and supply order.

The RX port presents 34.5 − j30.0 Ω to the LNA in RX mode at 2.44 GHz (tt, extracted), a return
loss of 8.1 to 8.5 dB over the band and corners. A matching network at the LNA input can take up
this capacitive part. In TX mode and power-down M3 shunts RX to ground through 9.1 − j0.8 Ω at tt,
which keeps the TX swing off the LNA (TX-to-RX isolation 31.2 dB or more).

No ESD protection is included. The antenna pad needs its own protection, and the capacitance that
it adds at ANT will change the RX-mode match.

The VDD18 supply may be absent while VDD33 is present. The IP then rests in power-down, and every
control stays inside a window of 10 % of VDD33 around its power-down level with 0.30 V or more to
spare at every corner. The IP takes the mode of the pins from power-up in either supply order.

## 9. Layout

The switch core (M1, M2, M3, every bias resistor, C1, C2, Cbal and both deep n-wells) is drawn as
one cell by scripts/draw_core.py. It measures 251 × 144 µm (36,343 µm²), passes KLayout and Magic
DRC and netgen LVS, and gives SIGNOFF PASS in its own configuration, signoff/sw_core.toml. The
tank inductor, the control chain and the runs to the pads are not drawn.

![sw_core layout](sw_core_layout.png)

## 10. Verilog-A model

model/steerswitch.va has the IP's eight pins and can stand in for the subcircuit in a system deck.
`make` compiles it with OpenVAF to build/model/steerswitch.osdi, which ngspice loads through an
`osdi` line with the file's absolute path in .spiceinit. It is an equivalent circuit at one
corner. Each switch is a channel with velocity saturation and its capacitance and loss branches,
the gates, p-wells, deep n-wells and M2's drain and source are nodes behind their bias resistors,
and the junctions are diodes. The controls follow the pins through the decode, the level shift,
the interlock replicas and the drivers, all continuous in time. Its parameters come from block
runs of the extracted core's devices, the well cards, the tank and the control chain at the
corner (model/bench.py), never from the whole IP.

The model's agreement with the whole IP on transistors over the band is given in the table below
(largest difference over 2.400 to 2.4835 GHz, model against extracted).

| figure | min | typ | max | unit |
|---|---|---|---|---|
| TX-mode insertion loss | 0.0020 | 0.0029 | 0.0041 | dB |
| RX-mode insertion loss | 0.024 | 0.024 | 0.031 | dB |
| TX-mode isolation | 0.005 | 0.008 | 0.016 | dB |
| RX-mode isolation | 0.12 | 0.14 | 0.21 | dB |

Le is a branch of its own from ANT to VSS, a series inductance and resistance with a shunt loss and
capacitance. Its values come from a block run of the kit's inductor card with its resistance rise
above 27 °C, as the top level instantiates it, at DC and over the band at the corner's temperature,
never from the whole IP. The project rows model_rx_loss (RX-mode loss within 0.3 dB) and
model_isolation (the larger isolation error within 1.0 dB) hold the RX side of the model. With Le,
the largest errors over the band and the five corners are 0.0022 dB on TX-mode loss, 0.0037 dB on
RX-mode loss, 0.076 dB on TX-mode isolation and 0.164 dB on RX-mode isolation (`signoff sim
signoff/steerswitch.toml model --corner C -j 1` at each corner, revision 40a8443, extracted core). The
table above predates Le. Its model source, compiled by the OpenVAF on the build machine, gives an
S-matrix that is not symmetric (doc/notes/model-openvaf-reactive.rst).

The model's gain drop at 18 and 24 dBm is within 0.002 dB of the transistors' at every corner
(0.0161 against 0.0157 dB at 24 dBm, tt), its worst settling is 0.45 µs at ss_hot against
0.45 µs on transistors, and it shows no overlap of the series switches on short pin pulses. It
does not model the control chain's own transistors, so a driver that stops short of its rail shows
in the transistors alone. The model's S-parameters from 2 to 3 GHz and its gain to 30 dBm at the
five corners are kept in doc/records (`make records`, revision 64646bd).

The model's record at tt over a wider band is given in the table below. The tank resonates near
the band, so RX-mode isolation falls off on either side of it (model).

| frequency | TX-mode loss | RX-mode loss | TX-mode isolation | RX-mode isolation |
|---|---|---|---|---|
| 2.00 GHz | 0.51 dB | 1.15 dB | 35.2 dB | 19.6 dB |
| 2.20 GHz | 0.55 dB | 1.18 dB | 34.4 dB | 24.1 dB |
| 2.44 GHz | 0.60 dB | 1.27 dB | 33.6 dB | 32.3 dB |
| 2.70 GHz | 0.66 dB | 1.41 dB | 32.8 dB | 27.8 dB |
| 3.00 GHz | 0.73 dB | 1.62 dB | 31.9 dB | 21.7 dB |
