# steerswitch

steerswitch is a 2.4 GHz single-pole double-throw transmit/receive switch for the radio of a
low-power wireless microcontroller, on SKY130. It uses the asymmetrical topology with AC-floating
bias of Chen and Gan, "An Asymmetrical Bulk CMOS Switch for 2.4 GHz Application" (Progress In
Electromagnetics Research Letters, vol. 66, 2017, sections 2.1 to 2.3). The TX series device sits
in its own deep n-well with gate, p-well and deep n-well hung off high-value poly resistors, and
an inductor across it resonates its off capacitance in RX mode. The RX series device has its
drain and source biased to the 3.3 V control level behind MIM blocking capacitors, so the
antenna swing cannot turn it on. Controls of 3.3 V are made from two 1.8 V pins. The kit's 6.7 nH
inductor Le from ANT to VSS carries a discharge at the antenna pad to ground and cancels the
capacitive susceptance that ANT shows in both modes.

## 1. Block diagram

```
 TX o----+---[ tx_switch: M1 in DNW, Rg1 Rb1 Rd1 ]---+----o ANT ---[ Le, ind_05_125 ]--- VSS
         +--------------[ tank_ind: Ld, Q 10 ]-------+      |
 RX o--+--[C2]--+--[ rx_switch: M2 in DNW, Rg2 Rb2 Rd2 ]--+--[C1]--+
       |       Rs2 ------------- VBRX --------------- Rs1
  [ rx_shunt: M3, Rg3 ]
       |                sw_core = tx_switch + rx_switch + rx_shunt, drawn
      VSS               well_junctions on PW1 DNW1 PW2 DNW2, one level up
 TXEN RXEN -> [ decode ] -> [ level_shift x2*, supply_sense* ] -> [ interlock*, hv_driver x3* ] -> VGTX VGRX VBRX
                                                                  * drawn
```

The blocks and the view that every bench of the whole IP simulates are listed in the following
table.

| block | file | drawn by | simulated from |
|---|---|---|---|
| sw_core (tx_switch, rx_switch, rx_shunt) | ip/sw_core.spice | scripts/draw_core.py | extracted layout |
| hv_driver | ip/hv_driver.spice | scripts/draw_hv_driver.py | extracted layout |
| level_shift | ip/level_shift.spice | scripts/draw_level_shift.py | extracted layout |
| interlock | ip/interlock.spice | scripts/draw_interlock.py | extracted layout |
| supply_sense | ip/supply_sense.spice | scripts/draw_supply_sense.py | extracted layout |
| decode | rtl/decode.sv, ip/decode.spice | the ORFS flow (scripts/decode_flow.py) | gate-level netlist of kit cells |
| well_junctions | ip/well_junctions.spice | not drawn | junction cards above the core |
| tank_ind (Ld), Le | ip/tank_ind.spice, the kit's inductor card | not drawn | lumped models |
| steerswitch, ctrl | ip/steerswitch.spice, ip/ctrl.spice | not drawn | schematic levels with estimated wire loads |

The switch core (sw_core) holds the three switches and is drawn by scripts/draw_core.py. It
brings out the p-well and deep n-well nets of M1 and M2, because Magic extracts the wells as
fixed capacitors and no junction device, and well_junctions adds the junctions' DC terms and the
rest of their capacitance one level up. The tank inductor is a lumped model of 11.75 nH with a Q
of 10 and is never drawn. Le is the kit's own inductor card, placed at the top level and not
drawn, because the kit ships no layout of it and Magic extracts no inductance. The four analog
blocks of the control chain are drawn one cell each (doc/notes/chain-layout.rst). No top cell is
drawn yet, so the runs from the chain to the core and from the core to the pads stay estimated
wire loads in ip/steerswitch.spice.

The drawn core measures 261 x 144 um (37,734 um2). The pictures below are written by
scripts/draw_core.py and scripts/chain_picture.py (`make layout-update`).

![sw_core layout](doc/sw_core_layout.png)

![control blocks](doc/chain_layout.png)

## 2. Results

The table below gives every row of the specification at tt and at the worst corner on the
extracted core and control blocks. The figures come from `signoff run signoff/steerswitch.toml`,
run by `.ci/run` on a clean clone of revision 17af3d7 at the five corners tt, ss_hot, ss_cold,
fs_cold and ff_hot. Every bench there simulates the switch core, the drivers, the level
shifters, the interlock and the supply sense extracted from their layouts by Magic (capacitance
only), with the lumped tank, Le, the decode's gate-level netlist and the estimated runs between
the blocks. `make schematic` was not run at this revision, so no schematic column is given. The datasheet, doc/datasheet.md, gives
minimum, typical and maximum of these and of the other figures a user needs.

| row | limit | extracted, tt | extracted, worst (corner) |
|---|---|---|---|
| TX-mode insertion loss, 2.44 GHz | ≤ 1.8 dB | 0.50 dB | 0.60 dB (ss_hot) |
| RX-mode insertion loss, 2.44 GHz | ≤ 2.2 dB | 0.87 dB | 0.98 dB (ss_hot) |
| TX-to-RX isolation, TX mode | ≥ 25 dB | 32.8 dB | 30.4 dB (ss_hot) |
| TX-to-RX isolation, TX mode (stretch) | ≥ 30 dB | 32.8 dB | 30.4 dB (ss_hot) |
| TX-to-RX isolation, RX mode (stretch) | ≥ 30 dB | 31.8 dB | 31.8 dB (tt) |
| TX-mode input P1dB | ≥ 21 dBm, stretch ≥ 24 | ≥ 24 dBm | ≥ 24 dBm (every corner) |
| settling to 0.1 dB | ≤ 1 µs | 0.42 µs | 0.61 µs (ss_hot) |
| static current, both supplies, tt | ≤ 1 µA | 0.0031 µA | |
| function over the pin sequence, tt | ≥ 0 dB | 2.09 dB | |
| function over the pin sequence | ≥ 0 dB | 2.09 dB | 1.90 dB (ss_hot) |
| controls at their rails from power-up | ≥ 0 V | 0.33 V | 0.30 V (ss_cold) |
| as above, 10 mismatch samples at tt | ≥ 0 V | 0.330 V | |
| Verilog-A model against transistors, TX-mode loss over the band | ≤ 0.3 dB | 0.0012 dB | 0.0012 dB (ss_hot) |
| decode testbench, failures and unknown outputs | 0 | 0 and 0 | |
| routed decode, violations, setup and hold slack | 0, ≥ 0 ns | 0, 0.51 ns, 0.035 ns | |

P1dB is a stated lower bound. The sweep ends at 24 dBm, where the gain has dropped by at most
0.034 dB (ss_hot). The extracted core alone drops 0.20 dB at 30 dBm (tt, doc/records/compression.md,
`make records` at revision 784eb72), so P1dB lies above 30 dBm. The logic rows simulate the RTL, the gate-level
netlist and the routed decode, and their slacks are the worst of the slow and fast Liberty with a
5 % derate.

The project adds rows of its own. Every one is met at every corner except the two open rows at
the end, which stand in signoff/pending. The worst figure of each is given in the table below.

| project row | limit | extracted, worst (corner) |
|---|---|---|
| rated_gate_stress, peak \|Vgs\|, \|Vgd\| of M1 to M3 at 18 dBm | ≤ 5.5 V | 4.81 V (fs_cold) |
| absmax_device_stress, headroom to every rating at 21 dBm, each MIM across its own plates | ≥ 0 V | 0.20 V (fs_cold) |
| rated_drain_stress, peak \|Vds\| at 18 dBm | ≤ 10.5 V | 2.26 V (ss_cold) |
| vdd18_absent_powerdown, controls in power-down while VDD18 is absent | ≥ 0 V | 0.30 V (ss_cold) |
| turnaround_overshoot, RX peak over its settled level, TX to RX at 18 dBm | ≤ 1 dB | 0.30 dB (ss_hot) |
| series_overlap, time M1 and M2 conduct together on short pin pulses | ≤ 0 ns | 0 ns (every corner) |
| series_overlap_mismatch, as above over 10 samples at tt | ≤ 0 ns | 0 ns |
| well_junction_dc, mean current of one well junction card under a 2.5 V sine | ≤ 10 nA | 0.41 nA (ss_hot) |
| rf_supply_current, VDD33 current in TX mode with 18 dBm at TX | ≤ 1 µA | 0.093 µA (ff_hot) |
| rf_port_dc, settled DC on ANT, TX and RX, every pin state and supply order | ≤ 1 mV | 2.0e-6 mV (fs_cold) |
| return_loss, through ports over the band | ≥ 10 dB | 13.1 dB (ff_hot) |
| tx_loss_goal, TX-mode loss over the band | ≤ 0.6 dB | 0.598 dB (ss_hot) |
| rx_loss_goal, RX-mode loss over the band | ≤ 1.0 dB | 0.993 dB (ss_hot) |
| isolation_goal, smaller isolation of both modes over the band | ≥ 30 dB | 30.23 dB (ss_hot) |
| hbm_device_stress, headroom to every rating, ±2 kV HBM at ANT, unpowered | ≥ 0 V | 2.06 V (ff_hot) |
| model_rx_loss, model against transistors, RX-mode loss over the band | ≤ 0.3 dB | 0.0024 dB (ss_cold) |
| model_isolation, model against transistors, either isolation over the band | ≤ 1.0 dB | 0.17 dB (ss_hot) |
| harmonics, larger of H2 and H3 at ANT, 18 dBm at TX (open) | ≤ −60 dBc | −59.73 dBc (ss_hot) |
| cdm_device_stress, headroom to every rating, 250 V CDM at ANT, unpowered (open) | ≥ 0 V | −10.3 V (fs_cold) |

At 21 dBm, the absolute maximum input, M2's gate-to-drain voltage reaches 5.30 V (fs_cold). Cbal
is two MIMs in series about a named middle node, so its gate half carries 4.11 V and its drain
half 1.19 V against the MIM's 5.0 V (doc/notes/cbal-absmax-stress.rst). The drawn core passes
its own configuration, signoff/sw_core.toml, with SIGNOFF PASS: KLayout and Magic DRC, netgen
LVS, and the TX-mode loss of the extracted core alone (0.49 dB at tt, 0.58 dB at ss_hot, against
1.8 dB). Each drawn
control block passes its own configuration with SIGNOFF PASS in the same run, with its row on the
block alone as the following table gives (doc/notes/chain-layout.rst).

| block | row on the block alone | limit | extracted, worst (corner) | area |
|---|---|---|---|---|
| hv_driver | vgtx_edge, 10 to 90 % edge of VGTX into Rg1, M1 and the replica | ≤ 5 ns | 0.28 ns (ss_hot) | 276 µm² |
| level_shift | shift_delay, IN to OUT with the interlock's load | ≤ 6 ns | 2.46 ns (ss_cold) | 204 µm² |
| interlock | replica_trip_ratio, replica trip over its switch gate's delay | ≥ 1.5 | 2.04 (fs_cold) | 15,708 µm² |
| supply_sense | sense_release_level, VDD18 level at which the clear releases | 0.5 to 1.45 V | 0.74 V (ff_hot), 1.04 V (fs_cold) | 451 µm² |

Against the run of a45dab4, before Cbal was split, the split moves the RX-mode loss goal at ss_hot
from 0.987 to 0.993 dB, turnaround_overshoot from 0.27 to 0.30 dB and settling at ss_hot from
0.605 to 0.610 µs. Every row stays met. The crossings of the specification's ranges are in
doc/crossings.rst (`make crossings` at revision 49a7163). Every binding row is met there, and both
loss goals, the isolation goal and the RX-mode isolation stretch row are missed at one crossing
each, as listed there.

Le costs about 0.16 dB in TX mode and 0.23 dB in RX mode at ss_hot as a shunt loss, but removes
most of the mismatch at ANT, and M2 at 22 groups with Rs at 15 kohm brings the losses under the
goals of 0.6 and 1.0 dB (doc/notes/antenna-match-retune.rst). With Le the second harmonic at ANT
rises by about 5 dB and misses −60 dBc at ss_hot by 0.27 dB (doc/notes/le-second-harmonic.rst).
Le carries a ±2 kV human-body discharge with every device within its rating, and the IP is rated
at ANT for ±2 kV HBM (JS-001 class 2). A charged-device discharge rises too fast for Le, and no
clamp fits inside the IP: the loss aims leave about 13 fF at ANT, while a diode stack that stays
off at 21 dBm needs 0.8 to 4.9 pF. The chip's ANT pad must provide the CDM path, and the
datasheet gives the loss cost of the capacitance it adds (doc/notes/esd-cdm-path.rst).

The model's parameters come from block runs of the extracted core's devices, well cards, tank, Le
and control chain at each corner, never from the whole IP (section 10 of the datasheet).

## 3. Quick start

The two commands below build everything from source and then run the tests and the sign-off.

```
make
make check
```

`make` creates the Python environment in .venv, synthesises the decode logic to kit cells,
compiles the Verilog-A model with OpenVAF into build/model and draws the core and the four
control blocks into build/layout. `make check` runs pytest and `signoff run` on every
configuration in signoff/, as the following table lists.

| configuration | kind | what it signs off |
|---|---|---|
| signoff/steerswitch.toml | models | the whole IP: every row of the specification, the project's rows, the model bench, the decode's testbench and flow, and the planted faults |
| signoff/sw_core.toml | analog | the drawn core: DRC, LVS, extraction and its TX-mode loss alone |
| signoff/hv_driver.toml | analog | the drawn driver: DRC, LVS, extraction and its VGTX edge alone |
| signoff/level_shift.toml | analog | the drawn level shifter: DRC, LVS, extraction and its delay alone |
| signoff/interlock.toml | analog | the drawn interlock: DRC, LVS, extraction, its replica trip ratio alone and the replica fault |
| signoff/supply_sense.toml | analog | the drawn supply sense: DRC, LVS, extraction and its release level alone |

One bench at one
corner runs on one thread with `make BENCH CORNER=corner`, for example
`make settling CORNER=ss_cold` or `make model CORNER=ss_hot`, and `make logic_tb` and
`make logic_flow` run the decode's testbench and ORFS flow.

The targets in the table below run outside CI.

| target | what it runs | results |
|---|---|---|
| `make records` | the extracted core alone from 12 to 30 dBm at tt and ss_hot, and the model's gain to 30 dBm and S-parameters from 2 to 3 GHz at the five corners | doc/records |
| `make schematic` | every bench that carries a row, on the schematic core at the five corners | build/schematic/values.csv |
| `make datasheet RUN=folder` | the datasheet's pictures and characteristics table from a sign-off run folder | doc/datasheet |
| `make budget` | the loss, isolation, time-constant and interlock-wait budget of model/budget.py, checked against the sparams bench | printed |
| `make crossings` | the crossing corners of doc/crossings.rst | build/crossings |
| `make layout-update` | the layout pictures | doc/sw_core_layout.png, doc/chain_layout.png |
| `make esd_clamp` | the secondary clamp at ANT at 21 dBm and under HBM and CDM, with and without it | doc/records/esd_clamp.md |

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
make, and a short pulse on either pin never leaves both series devices conducting. The PA must
be quiet before TXEN falls: with 18 dBm still at TX in RX mode the off TX device conducts on the
swing, and 4.6 to 5.7 dBm reaches RX over the corners on the extracted core (turnaround bench,
figure pa_rx_final_dbm).

## 5. Tools

The project needs the tools below, all present on the build machine except the Python packages,
which `make` installs.

| tool | use |
|---|---|
| signoff | the sign-off command. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every bench |
| OpenVAF (OpenVAF-reloaded) | compiles model/steerswitch.va for ngspice |
| Yosys with read_slang | synthesis of rtl/decode.sv |
| Icarus Verilog 13 | decode testbench, RTL and gate level |
| OpenROAD and ORFS in FLOW_HOME | place, route and timing of decode |
| SKY130 (sky130A under PDK_ROOT) | device models and sky130_fd_sc_hd cells |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by signoff |
| Python 3.11 | venv with numpy, scipy, scikit-rf, gdstk, matplotlib and pytest from PyPI |

`.ci/run` installs what it uses and runs the two commands of section 3, then prints the verdict
of each configuration and signoff/pending.

## 6. Status

Every row of the specification is built and met: the analog rows on the extracted core at every
corner, the model's agreement at every corner, and the logic rows by the decode's testbench and
routed flow. The antenna's discharge path and match are built, and two of their project rows are
open in signoff/pending: harmonics (−59.75 dBc at ss_hot against −60 dBc) and cdm_device_stress
(every device out of rating at 250 V CDM). Seven planted faults stand, each caught in the sign-off
run: four in circuits (m1_replica_diode_reversed by series_overlap, vgtx_driver_on_vdd18 by
model_agreement, tank_across_m2 by model_isolation, le_on_tx_port by return_loss), one in the
layout (cbal_missing_via2 by LVS) and
two in the logic (decode_rxen_priority by logic_bench, decode_supply_name by logic_reset). The
core and the four analog blocks of the control chain are drawn, each passes its own
configuration, and every bench of the whole IP simulates them extracted. The design review is recorded in doc/design_review.rst, and each
design failure met so far has a note in doc/notes (listed in doc/notes/index.rst). The datasheet
is doc/datasheet.md.

The kit's deep n-well diode cards do not converge in ngspice 45 and pump DC under a large swing,
so the switch uses project cards with the kit's DC parameters and a linear capacitor at the well
bias (doc/notes/kit-dnw-diode-rs.rst, doc/notes/well-junction-charge.rst). The transient benches
use KLU, and compression a reltol of 1e-4, because the default reltol leaves Newton residue that
reads as supply current under RF (doc/notes/tx-rf-supply-current.rst).
