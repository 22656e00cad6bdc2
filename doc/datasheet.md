# steerswitch: 2.4 GHz SPDT transmit/receive switch, SKY130

## 1. Description

steerswitch is a single-pole double-throw transmit/receive switch for the 2.400 to 2.4835 GHz
radio of a low-power wireless microcontroller, on SKY130. It passes up to 18 dBm from the power
amplifier to the antenna with 0.60 dB loss at the worst corner and wakes or turns around within
0.61 µs. It draws leakage only, a few nanoamperes at the typical corner.

The switch uses the asymmetrical topology with AC-floating bias of Chen and Gan, "An Asymmetrical
Bulk CMOS Switch for 2.4 GHz Application" (Progress In Electromagnetics Research Letters,
vol. 66, 2017). The TX series switch M1 sits in its own deep n-well, and its gate, p-well and deep
n-well hang off high-value poly resistors, so they follow the swing. An 11.75 nH inductor across
M1 resonates its off capacitance in RX mode. The RX series switch M2 has its drain and source
biased to VDD33 in TX mode behind two MIM blocking capacitors, so the antenna swing cannot turn it
on, and the RX shunt M3 grounds the RX port in TX mode and power-down. Two 1.8 V pins select the
mode through a static decode and two cross-coupled level shifters, and a break-before-make
interlock drives the three 3.3 V controls. The kit's 6.7 nH inductor Le from ANT to VSS carries
a discharge at the antenna pad to ground and cancels the capacitive susceptance that ANT shows
in both modes.

Every figure in this datasheet is marked as coming from the extracted layout (the switch core and
the four analog control blocks, with the lumped tank, Le, the decode's gate-level netlist and
estimated wire loads between the blocks), from the schematic, or from the Verilog-A model. Unless
a figure names another run, it comes from the sign-off run `signoff run signoff/steerswitch.toml`
made by `.ci/run` on a clean clone of revision 17af3d7, at the five corners of section 5. The
pictures of section 6 and the full table doc/datasheet/characteristics.md are written from that
run by scripts/datasheet.py and scripts/ant_capacitance.py (`make datasheet`).


## 2. Pins

The IP has eight pins.

| pin | kind | description |
|---|---|---|
| ANT | RF | antenna, 50 Ω, no DC from the IP, held to VSS through Le (3.55 Ω at DC) |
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
above them may damage the g5v0d10v5 devices, whose gate rating is 5.5 V. At 21 dBm the project
row absmax_device_stress holds every gate, drain-source, MIM and junction stress within its rating
at every corner. The gate half of Cbal then carries 4.11 V and its drain half 1.19 V, against the
MIM's 5.0 V.

| parameter | maximum | note |
|---|---|---|
| RF input at TX, TX mode | 21 dBm | every device within its rating, 0.20 V of headroom (fs_cold, M2's gate-to-drain voltage 5.30 V), each MIM read across its own plates, extracted |
| human-body discharge at ANT, unpowered | ±2 kV | JS-001 class 2; every device within its operating rating, 2.06 V of headroom (ff_hot), extracted |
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
| TX-mode insertion loss, TX to ANT | 0.455 | 0.502 | 0.596 | ≤ 1.8 | dB | extracted |
| TX-mode insertion loss, band | 0.456 | 0.504 | 0.598 | | dB | extracted |
| RX-mode insertion loss, ANT to RX | 0.811 | 0.867 | 0.982 | ≤ 2.2 | dB | extracted |
| RX-mode insertion loss, band | 0.820 | 0.874 | 0.993 | | dB | extracted |
| TX-to-RX isolation, TX mode | 30.38 | 32.77 | 34.19 | ≥ 25, stretch ≥ 30 | dB | extracted |
| TX-to-RX isolation, TX mode, band | 30.23 | 32.62 | 34.03 | | dB | extracted |
| TX-to-RX isolation, RX mode | 31.80 | 31.80 | 32.48 | stretch ≥ 30 | dB | extracted |
| TX-to-RX isolation, RX mode, band | 30.39 | 30.39 | 31.87 | | dB | extracted |
| TX-mode input P1dB | ≥ 24 | ≥ 24 | ≥ 24 | ≥ 21, stretch ≥ 24 | dBm | extracted |
| TX-mode gain drop at 24 dBm against 12 dBm | 0.009 | 0.016 | 0.034 | | dB | extracted |
| second harmonic at ANT, 18 dBm at TX | −63.0 | −62.2 | −59.7 | | dBc | extracted |
| third harmonic at ANT, 18 dBm at TX | −77.3 | −74.9 | −71.0 | | dBc | extracted |
| settling to 0.1 dB, worst of four mode changes | 0.360 | 0.425 | 0.610 | ≤ 1 | µs | extracted |
| static current, both supplies, every mode, tt | | 0.0031 | | ≤ 1 | µA | extracted |
| VDD33 current in TX mode, 18 dBm at TX, magnitude | 0.0014 | 0.0014 | 0.093 | | µA | extracted |
| peak gate voltage across any device, 18 dBm | 4.18 | 4.50 | 4.81 | ≤ 5.5 | V | extracted |
| peak drain-source voltage of any device, 18 dBm | 2.22 | 2.24 | 2.26 | ≤ 10.5 | V | extracted |
| least headroom to every device rating, 21 dBm | 0.20 | 0.51 | 0.84 | ≥ 0 | V | extracted |
| model against transistors, TX-mode loss, band | 0.0007 | 0.0012 | 0.0012 | ≤ 0.3 | dB | model against extracted |

The P1dB sweep ends at 24 dBm without 1 dB of compression, so P1dB is a lower bound. The extracted
core alone compresses by 0.20 dB at 30 dBm at tt and 0.34 dB at ss_hot (doc/records/compression.md,
`make records` at revision 784eb72), so P1dB lies above 30 dBm, beyond the absolute maximum input. H2 is read to about
0.3 dB and H3 to about 2 dB, because the third harmonic moves with the simulator's tolerance
(doc/notes/harmonic-reltol.rst). The second harmonic misses the project's −60 dBc at ss_hot by
0.27 dB, because Le moves more of M1's series harmonic to the ANT side
(doc/notes/le-second-harmonic.rst). At 18 dBm from the PA that is about −42.4 dBm at ANT.

Return loss, worst over the band, is given for each port in each mode in the table below.

| mode | port | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| TX | ANT | 30.49 | 32.80 | 35.73 | dB | extracted |
| TX | TX | 26.92 | 28.92 | 30.21 | dB | extracted |
| TX | RX, shunted | 2.53 | 3.18 | 4.25 | dB | extracted |
| RX | ANT | 15.46 | 16.22 | 16.52 | dB | extracted |
| RX | RX | 13.10 | 13.69 | 14.05 | dB | extracted |
| RX | TX, off | 0.468 | 0.469 | 0.472 | dB | extracted |

The through ports are held by the project row return_loss at 10 dB or more over the band. The
off ports cannot be matched, because M3 shunts RX in TX mode and TX faces the tank and the open
M1 in RX mode.

The static current at tt in each state is given in the table below. Each figure is the mean of
both supply currents over the last microsecond of a 6 µs state. The smallest reading in the run is
−0.0010 µA, so the readings are good to about 1 nA.

| state | current | unit | source |
|---|---|---|---|
| power-down | 0.0024 | µA | extracted |
| RX mode | 0.0021 | µA | extracted |
| TX mode | 0.0031 | µA | extracted |
| VDD33 up, VDD18 absent | 0.0025 | µA | extracted |

At ff_hot the static current rises to 0.042 µA, still far below the 1 µA that the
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

Band-worst TX-mode and RX-mode loss and through-port return loss against a capacitance added from
ANT to VSS, at tt and the worst corner (scripts/ant_capacitance.py on the Touchstone files of the
same run; the table is doc/datasheet/ant_capacitance.csv):

![Loss against capacitance at ANT](datasheet/ant_capacitance.png)

## 7. Timing

The time from the pin edge until the through gain stays within 0.1 dB of its final value is given
in the table below for each mode change (extracted, 2.44 GHz tone at 0 dBm).

| mode change | min | typ | max | unit |
|---|---|---|---|---|
| power-down to TX | 0.029 | 0.036 | 0.053 | µs |
| power-down to RX | 0.257 | 0.315 | 0.492 | µs |
| TX to RX | 0.360 | 0.425 | 0.610 | µs |
| RX to TX | 0.100 | 0.116 | 0.141 | µs |

The RX path is the slow one. M2's drain and source must move by VDD33 through their bias
resistors against the blocking capacitors, and on TX to RX the RX enable also waits for a replica
of the M1 gate. The controls break before they make. On short TXEN pulses from RX and RXEN
pulses from TX (60 to 200 ns) the two series switches never conduct together, at every corner and
over 10 mismatch samples at tt, and the closest approach is 37.6 ns (fs_cold).

The decode meets its timing with the kit's slow and fast cells and a 5 % derate. Its outputs
arrive within 0.05 to 1.5 ns of the pins, which gives setup slack of 0.51 ns and hold slack of
0.035 ns (routed decode, benches logic_tb and logic_flow of the same run).

## 8. Application notes

The PA must be quiet before TXEN falls. With 18 dBm still at TX when the IP enters RX mode, the
off TX switch conducts on the swing and 3.9 to 5.6 dBm reaches RX over the corners (extracted,
turnaround bench). The peak during the turnaround stays within 0.30 dB of that settled leak.

Under a large signal the swing itself makes a small DC at the RF ports, because M1 acts as a weak
mixer. At 18 dBm in TX mode ANT sits at −0.09 to −0.25 mV, held by Le, and TX at +1.3 to +3.2 mV
over the corners (extracted). Without RF every port stays within 3 nV of ground in every pin
state and supply order.

The RX port presents 41.9 − j16.6 Ω to the LNA in RX mode at 2.44 GHz (tt, extracted), a return
loss of 13.1 to 14.0 dB over the band and corners. In TX mode and power-down M3 shunts RX to
ground through 9.1 − j0.8 Ω at tt, which keeps the TX swing off the LNA (TX-to-RX isolation
30.2 dB or more over the band).

The antenna pad is protected by Le alone (section 11). TX and RX join the on-chip PA and LNA,
which must take the part of a discharge that reaches them: under +2 kV HBM at ANT, TX rises to
3.4 to 3.9 V on the unpowered part.

The VDD18 supply may be absent while VDD33 is present. The IP then rests in power-down, and every
control stays inside a window of 10 % of VDD33 around its power-down level with 0.30 V or more to
spare at every corner. The IP takes the mode of the pins from power-up in either supply order.

## 9. Layout

The switch core (M1, M2, M3, every bias resistor, C1, C2, both halves of Cbal with their tie and
both deep n-wells) is drawn as one cell by scripts/draw_core.py. It measures 261 × 144 µm
(37,734 µm²), passes KLayout and Magic
DRC and netgen LVS, and gives SIGNOFF PASS in its own configuration, signoff/sw_core.toml.

The four analog blocks of the control chain are drawn one cell each, and each passes KLayout and
Magic DRC, netgen LVS and one row on the block alone in its own configuration. Their sizes are
given in the following table.

| block | drawn by | size | area | row on the block alone |
|---|---|---|---|---|
| hv_driver (three in the IP) | scripts/draw_hv_driver.py | 13.5 × 20.4 µm | 276 µm² | VGTX edge into Rg1, M1 and the replica ≤ 5 ns |
| level_shift (two in the IP) | scripts/draw_level_shift.py | 17.0 × 12.0 µm | 204 µm² | IN to OUT delay with the interlock's load ≤ 6 ns |
| interlock | scripts/draw_interlock.py | 213.9 × 73.4 µm | 15,708 µm² | replica trip over its switch gate's delay ≥ 1.5 |
| supply_sense | scripts/draw_supply_sense.py | 28.8 × 15.7 µm | 451 µm² | VDD18 level at which the clear releases, 0.5 to 1.45 V |

Every bench of the whole IP simulates the extracted core and the extracted control blocks. The
decode is the gate-level netlist of kit cells that its flow routes. The tank inductor, Le, the
runs between the chain and the core and the runs to the pads are not drawn, so the runs stay
estimated wire loads. The pictures below show the core and the four control blocks at their own
scales.

![sw_core layout](sw_core_layout.png)

![control blocks](chain_layout.png)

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
(largest difference over 2.400 to 2.4835 GHz, model against extracted). The project rows
model_rx_loss (RX-mode loss within 0.3 dB) and model_isolation (the larger isolation error within
1.0 dB) hold its RX side beside model_agreement.

| figure | min | typ | max | unit |
|---|---|---|---|---|
| TX-mode insertion loss | 0.0007 | 0.0012 | 0.0012 | dB |
| RX-mode insertion loss | 0.0014 | 0.0014 | 0.0024 | dB |
| larger of both isolations | 0.085 | 0.085 | 0.17 | dB |

Cbal's two halves, their tie and the wiring of their middle node cb2 are reduced to one g2-to-d2
capacitance at the carrier, since the model has a single Cbal branch.

Le is a branch of its own from ANT to VSS, a series inductance and resistance with a shunt loss and
capacitance. Its values come from a block run of the kit's inductor card with its resistance rise
above 27 °C, as the top level instantiates it, at DC and over the band at the corner's temperature,
never from the whole IP. Figures of the model from before Le came from a build whose S-matrix was
not symmetric, and the bench now refuses such a build (doc/notes/model-openvaf-reactive.rst).

The model's gain drop at 18 and 24 dBm is within 0.002 dB of the transistors' at every corner
(0.0163 against 0.0156 dB at 24 dBm, tt), its worst settling is 0.61 µs at ss_hot against
0.61 µs on transistors, and it shows no overlap of the series switches on short pin pulses. It
does not model the control chain's own transistors, so a driver that stops short of its rail shows
in the transistors alone. The model's S-parameters from 2 to 3 GHz and its gain to 30 dBm at the
five corners are kept in doc/records (`make records`, revision 784eb72).

The model's record at tt over a wider band is given in the table below. The tank resonates near
the band, so RX-mode isolation falls off on either side of it (model).

| frequency | TX-mode loss | RX-mode loss | TX-mode isolation | RX-mode isolation |
|---|---|---|---|---|
| 2.00 GHz | 0.59 dB | 0.99 dB | 34.5 dB | 19.5 dB |
| 2.20 GHz | 0.53 dB | 0.89 dB | 33.6 dB | 23.8 dB |
| 2.44 GHz | 0.50 dB | 0.87 dB | 32.7 dB | 31.8 dB |
| 2.70 GHz | 0.51 dB | 0.94 dB | 31.8 dB | 27.4 dB |
| 3.00 GHz | 0.55 dB | 1.12 dB | 31.0 dB | 21.2 dB |

## 11. Antenna discharge

ANT is the IP's only pin that leaves the chip. The IP is rated at ANT for ±2 kV HBM (JS-001
class 2) on the unpowered part. Le, the kit's sky130_fd_pr__ind_05_125 from ANT to VSS, carries
a human-body discharge there to ground. No diode is placed at ANT, because ANT swings ±3.55 V at
the absolute maximum input. A charged-device discharge must be carried by the chip's ANT pad.

The benches drive ANT through the discharge network with VSS grounded and TX and RX in 50 Ω.
Unpowered, VDD33 and VDD18 float on 10 pF each and every control rests at 0 V. The kit's diodes
break down in simulation, but its MOS junctions never do and no model has snapback or oxide
breakdown, so the benches show stress against the operating ratings (\|Vgs\|, \|Vgd\| ≤ 5.5 V,
\|Vds\| ≤ 10.5 V, 5.0 V across each MIM and 12 V of reverse bias on each MOS junction), not
failure. The headroom is the least margin to those ratings.

The human-body network (100 pF, 1.5 kΩ, 5 µH, 1 pF) gives 1.34 A peak, 5.3 ns rise and 142.5 ns
decay into a short at 2 kV, inside the JS-001 window. The charged-device network is a 4 pF die,
the capacitance of a small die in a small package, discharged through 1 Ω and 1 nH. Into a short
it gives 15.06 A with a 63 ps rise, within 0.01 % of the network's own RLC solution. The results
on the unpowered IP, for both polarities and at the worst corner of each case, are given in the
table below (hbm and cdm benches, extracted).

| discharge at ANT | least headroom | corner | at tt | peak at ANT, same corner | unit |
|---|---|---|---|---|---|
| HBM ±2 kV (rating) | 2.06 | ff_hot | 2.62 | 5.36 | V |
| HBM ±4 kV | −2.59 | ff_hot | −0.60 | 10.72 | V |
| CDM 250 V | −10.26 | fs_cold | −9.74 | 42.8 | V |
| CDM 500 V | −39.57 | fs_cold | −37.24 | 75.5 | V |

The rating holds at ±2 kV at every corner (project row hbm_device_stress). Le carries 1.26 to
1.27 A at +2 kV, and TX rises to 3.4 to 3.9 V. At +4 kV M1's \|Vgs\| reaches 8.09 V at ff_hot,
where Le's resistance is about 4.2 Ω. Powered in TX mode the gates relax to their bias through
their resistors within the discharge's plateau, so M1's \|Vgs\| or M2's \|Vgd\| reaches 6.1 to
7.2 V at ±2 kV. No clamp that stays off at ±3.55 V can prevent that, so the powered case is
stated here and not held as a row.

Le cannot follow a charged-device edge, so the die's charge crosses from VSS to ANT through the
capacitance of M1's junctions, C1 and the tank. At 250 V every device leaves its rating at every
corner (least headroom −9.5 to −10.3 V). At fs_cold, with the die at −250 V, M1's \|Vgs\|
reaches 13.8 V, C1 15.2 V and M1's junction 22.3 V of reverse bias. With 100 Ω in place of 1 Ω
(2.3 A into a short) the IP is still 3.9 V out of rating at tt (revision a45dab4,
doc/notes/esd-cdm-path.rst). The project row cdm_device_stress is open.

A clamp inside the IP cannot hold this case. A diode stack that stays off at 21 dBm and holds ANT
near 10 V takes 0.8 to 4.9 pF at ANT, against about 13 fF that the loss aims leave. The chip's ANT
pad must therefore provide the CDM path: a path from ANT to VSS that does not pass through the
IP, holds ANT within about 10 V of VSS during the discharge and stays off on the ±3.55 V swing at
21 dBm. The capacitance that this path and the pad add at ANT costs loss as the curve of
section 6 gives it. At ss_hot, the worst corner, the cost is given in the table below
(scripts/ant_capacitance.py on the Touchstone files of the same run).

| added at ANT | TX-mode loss, band | RX-mode loss, band | through-port return loss | unit |
|---|---|---|---|---|
| 0 fF | 0.598 | 0.993 | 13.43 | dB |
| 13 fF | 0.598 | 1.000 | 13.27 | dB |
| 100 fF | 0.612 | 1.050 | 12.27 | dB |
| 500 fF | 0.807 | 1.408 | 8.85 | dB |

Up to 13 fF keeps the project's loss aims at every corner. The specification's limits of 1.8 dB
and 2.2 dB still hold with 500 fF at tt and ss_hot.
