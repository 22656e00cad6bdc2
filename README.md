# steerswitch

steerswitch is a 2.4 GHz single-pole double-throw transmit/receive switch for the radio of a
low-power wireless microcontroller, on SKY130. It uses the asymmetrical topology with AC-floating
bias of Chen and Gan, "An Asymmetrical Bulk CMOS Switch for 2.4 GHz Application" (Progress In
Electromagnetics Research Letters, vol. 66, 2017, sections 2.1 to 2.3). The TX series device sits
in its own deep n-well with gate, p-well and deep n-well hung off high-value poly resistors, and
an inductor across it resonates its off capacitance in RX mode. The RX series device has its
drain and source biased to the 3.3 V control level behind MIM blocking capacitors, so the
antenna swing cannot turn it on. Controls of 3.3 V are made from two 1.8 V pins.

## 1. Block diagram

```
 TX o----+---[ tx_switch: M1 in DNW, Rg1 Rb1 Rd1 ]---+----o ANT
         +--------------[ tank_ind: Ld, Q 10 ]-------+      |
 RX o--+--[C2]--+--[ rx_switch: M2 in DNW, Rg2 Rb2 Rd2 ]--+--[C1]--+
       |       Rs2 ------------- VBRX --------------- Rs1
  [ rx_shunt: M3, Rg3 ]
       |
      VSS
 TXEN RXEN -> [ decode ] -> [ level_shift x2, supply_sense ] -> [ interlock, hv_driver x3 ] -> VGTX VGRX VBRX
```

The switch core (sw_core) holds the three switches. The tank inductor is a lumped model with a Q
of 10 and is never drawn.

## 2. Results

The table below gives every row of the specification. The figures come from the run
`signoff run signoff/steerswitch.toml` (`make signoff`) on the schematic core with estimated wire
loads, at the five corners tt, ss_hot, ss_cold, fs_cold and ff_hot. No figure is from an
extracted layout yet, because the core is not drawn.

| row | limit | tt | worst | worst corner |
|---|---|---|---|---|
| TX-mode insertion loss, 2.44 GHz | ≤ 1.8 dB | 0.41 dB | 0.50 dB | ss_hot |
| RX-mode insertion loss, 2.44 GHz | ≤ 2.2 dB | 0.99 dB | 1.15 dB | ss_hot |
| TX-to-RX isolation, TX mode | ≥ 25 dB | 43.4 dB | 40.8 dB | ss_hot |
| TX-to-RX isolation, RX mode (stretch) | ≥ 30 dB | 35.4 dB | 32.5 dB | ss_hot |
| TX-mode input P1dB | ≥ 21 dBm | ≥ 24 dBm | ≥ 24 dBm | every corner |
| settling to 0.1 dB | ≤ 1 µs | 0.34 µs | 0.46 µs | ss_hot |
| static current, both supplies, tt | ≤ 1 µA | 0.0025 µA | | |
| function over the pin sequence | ≥ 0 dB | 2.02 dB | 1.86 dB | ss_hot |
| controls at their rails from power-up | ≥ 0 V | 0.33 V | 0.30 V | ss_cold |
| as above, 10 mismatch samples at tt | ≥ 0 V | 0.329 V | | |
| Verilog-A model against transistors | ≤ 0.3 dB | not built | | |
| logic bench, reset test, routed flow, slack | 0 failures, slack ≥ 0 | not built | | |

P1dB is a stated lower bound: the sweep ends at 24 dBm, where the gain has dropped by at most
0.04 dB (ss_hot). The project adds four rows of its own. Peak |Vgs| and |Vgd| of M1 to M3 at the
rated 18 dBm reach 4.83 V (fs_cold) against 5.5 V, peak |Vds| reaches 2.34 V against 10.5 V, and
with VDD18 absent the controls rest in power-down with a margin of 0.30 V. On TX to RX with
18 dBm still at TX, no turnaround peak at RX stands above its settled level by more than 1 dB
(0.02 dB at tt, 0.11 dB at ss_hot). At 21 dBm the gate
stress reaches 5.32 V (fs_cold).

## 3. Quick start

The two commands below build everything from source and then run the tests and the sign-off.

```
make
make check
```

`make` creates the Python environment in .venv and synthesises the decode logic to kit cells.
`make check` runs pytest and `signoff run` on signoff/steerswitch.toml. One bench at one corner
runs with `make BENCH CORNER=corner`, for example `make settling CORNER=ss_cold`, and
`make budget` prints the loss and settling budget of model/budget.py at every corner.

## 4. Pins and modes

The IP has eight pins.

| pin | kind | level, load |
|---|---|---|
| ANT | RF | 50 Ω, DC 0 V |
| TX | RF | 50 Ω, from the PA |
| RX | RF | 50 Ω, to the LNA |
| TXEN, RXEN | digital input | 1.8 V CMOS |
| VDD33 | supply | 3.3 V (3.0 to 3.6 V) |
| VDD18 | supply | 1.8 V (1.62 to 1.98 V), independent of VDD33 |
| VSS | ground | substrate and RF ground |

The pins select three modes. TXEN has priority, which protects the receiver.

| TXEN | RXEN | mode | TX path | RX path | RX shunt |
|---|---|---|---|---|---|
| 0 | 0 | power-down | off, tank | off | on |
| 0 | 1 | RX | off, tank | on | off |
| 1 | x | TX | on | off | on |

With VDD18 absent the IP rests in power-down. On a turnaround the controls break before they
make. The PA must be quiet before TXEN falls: with 18 dBm still at TX in RX mode the off TX
device conducts on the swing, and 4.4 to 5.7 dBm reaches RX over the corners (turnaround bench,
figure pa_rx_final_dbm).

## 5. Tools

The project needs the tools below, all present on the build machine except the Python packages,
which `make` installs.

| tool | use |
|---|---|
| signoff | the sign-off command. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of rtl/decode.sv |
| SKY130 (sky130A under PDK_ROOT) | device models and sky130_fd_sc_hd cells |
| Python 3.11 | venv with numpy, scipy, scikit-rf, gdstk, matplotlib and pytest from PyPI |

`.ci/run` installs what it uses and runs the two commands of section 3, then prints
signoff/pending.

## 6. Status

signoff/pending lists every row that is not met and every part that is not built yet, namely the
core layout and its extraction, the Verilog-A model, the decode bench and flow, the planted
faults and the datasheet. The design review is recorded in doc/design_review.rst, and each design
failure met so far has a note in doc/notes.

The kit's deep n-well diode cards do not converge in ngspice 45, so the switches use project
cards with the kit's parameters and no series resistance (doc/notes/kit-dnw-diode-rs.rst).
