=======================================
steerswitch design review record
=======================================

1. Findings
===========

The plan was reviewed against the requirements before design work started (R1 to R9), a set of
cases was raised on the same plan while the first circuit was built (S1 and S2), and a second
round (R10 to R17) read the landed circuit, its waveforms and the layout plan. A third round (R18
to R21) read the plan of the model, the logic checks and the datasheet against the core as
drawn. A fourth round (R22 to R25) read the plan of the antenna's discharge path and match
against the landed design, and R26 the drawn control chain. A fifth round (R27 to R31) read a
proposed clamp at ANT for the charged-device case, and the device ratings at the absolute maximum
input. Each finding below
has a failing case, the fix taken and the test or run that covers it. Rows marked *open* name
what is still unmet. The figures in the failing cases of R10 to R17 come from the
review's own probe runs or from `signoff sim` runs on the schematic before each fix. The figures
in the other columns come from the sign-off run on the extracted core that the README's
results table names.

.. list-table:: Findings and their coverage
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At fs, -40 C, VDD33 3.6 V and VDD18 1.62 V the level-shifter pfets are strongest against the
       pull-downs, so a shifter sized at ss can stick and leave M1 and M2 on with M3 off.
     - Corner fs_cold added. Pull-downs sized for at least twice the pfet current there.
     - Rows startup, startup_mismatch and function at fs_cold (powerup and function benches).
   * - R2
     - medium
     - A sweep from 12 to 24 dBm that never reaches 1 dB of compression gives no P1dB, and an
       extrapolation has no basis.
     - The compression code returns the interpolated point when the sweep brackets it, and 24 dBm
       as a lower bound otherwise, always with the gain drop at 24 dBm.
     - tests/test_compression.py (tanh compressor inside and above the sweep), compression bench
       (p1db_is_lower_bound, gain_drop_24dbm_db).
   * - R3
     - medium
     - In TX mode M2 sees \|Vgd\| + \|Vgs\| = 2 VBRX + V, so at 24 dBm and 3.6 V one of them passes
       5.5 V unless the gate share k is near 0.5.
     - Balanced gate capacitances on M2. Ratings are held at the rated 18 dBm, and the 21 dBm run
       states the absolute maximum input.
     - Compression bench prints peak \|Vgs\|, \|Vgd\|, \|Vds\| of M1 to M3 at 18 and 21 dBm.
       Project rows rated_gate_stress and rated_drain_stress hold 18 dBm at every corner.
   * - R4
     - medium
     - On TX to RX both series devices conduct for about 7 ns with no shunt on RX, so a PA still
       driving reaches the LNA.
     - Break-before-make interlock in ctrl with a replica of the M1 gate delay. The datasheet
       states that the PA must be quiet before TXEN falls.
     - Turnaround bench (18 dBm at TX through TX to RX) and project row turnaround_overshoot,
       which holds every peak at RX within 1 dB of the settled RX-mode leak. At tt RX stays
       below -25 dBm until M2 conducts, then settles at 5.6 dBm with a peak 0.02 dB above it.
   * - R5
     - low
     - One wide M1 instance puts its body path (fixed 50 ohm an instance) across the tank, Rp falls
       from about 2.5 to 1.3 kohm and RX isolation from 34 to 28 dB.
     - Switches written as repeated finger groups, as drawn. The device table records the
       off-state Q, and the budget takes Rp from it.
     - devtable bench, sparams figure rx_iso_db (row rx_isolation_stretch). The extracted core
       has one device a finger (80 for M1), so its body networks load the tank less than the
       schematic's 20 groups.
   * - R6
     - low
     - The floors on Rs and C1, C2 give a drain and source time constant of 125 to 134 ns at ss,
       above the 100 ns first set for that path.
     - Budget in time: tau up to 140 ns at ss on that path, 0.5 us in all.
     - Row settling at every corner. model/budget.py prints each time constant at each corner.
       The path reaches 145 ns at ss_hot, just over the 140 ns target, with the row met.
   * - R7
     - low
     - Ron3 of 3 ohm gives far more TX isolation than needed and costs about 0.15 dB of RX loss.
     - Ron3 up to 6 ohm, half the width.
     - Rows tx_isolation and rx_insertion_loss (sparams bench).
   * - R8
     - low
     - RX-mode isolation of 30 dB needs the tank's \|Z\| high enough at the detuned band edge, and
       Rp of 1.5 kohm gives 27.7 to 29.8 dB.
     - Rp of at least 2.1 kohm at the band edge (Coff1 near 0.3 pF).
     - sparams figures rx_iso_db and rx_iso_band_worst_db (row rx_isolation_stretch).
   * - R9
     - low
     - C1 and C2 of 8 pF cost 0.114 dB against their 0.10 dB share.
     - Each at least 8.6 pF at cap low.
     - Row rx_insertion_loss at ff_hot (cap low).
   * - S1
     - high
     - The binding rows are held on the extracted core, but every row runs on the schematic core
       with estimated wire loads. Drawn finger metal across M2 could take TX isolation under
       25 dB while the schematic still reads 32 dB.
     - Once the core is drawn, every bench of the whole IP uses the extracted sw_core with the
       lumped tank, and a missing extracted netlist fails.
     - Every bench of signoff/steerswitch.toml simulates the extracted sw_core (its layout is
       listed), and sw_core passes DRC, LVS and its own row in signoff/sw_core.toml. The drawn
       TX and ANT strips couple 65 fF across M1, which detuned the tank until Ld was cut to
       11.75 nH (doc/notes/tank-retune.rst).
   * - S2
     - high
     - With VDD18 at 0 V and VDD33 up, both level-shifter inputs are low, so the latches hold TX
       or RX (or rise into TX) instead of power-down.
     - A 3.3 V supply sense clears both shifters to power-down while VDD18 is absent and draws
       only leakage.
     - Powerup bench, VDD18 absent before it rises and after it falls in every pin state.
       Project row vdd18_absent_powerdown, and rows startup and startup_mismatch. The case held
       for the plan: powerup at tt on a copy whose shifters are never cleared gives
       vdd18_absent_margin_v = -2.97 V, against +0.33 V with the supply sense.
   * - R10
     - medium
     - At tt in TX mode with 12 dBm at TX, VDD33 supplied 8.5 uA and M1's p-well sat at +0.23 V.
       A one-junction bench showed that ngspice 45 pumps DC through any diode junction charge
       under a large swing, the standard diode included (46 to 193 nA a card).
     - Each junction card is split into a capacitance-free diode with the kit's DC terms and a
       linear capacitor at the kit's value for the well bias, with its temperature terms. The
       microamperes that then remained under RF were Newton residue at ngspice's default reltol,
       so the compression deck runs at reltol 1e-4.
     - Junction bench and project row well_junction_dc (under 10 nA at every corner). Compression
       prints the VDD33 current and both p-well voltages at 12 and 18 dBm, and project row
       rf_supply_current holds the 18 dBm current at 1 uA or less.
   * - R11
     - medium
     - Magic extracts the wells as fixed capacitors and no junction device, so junction cards
       added above the drawn cell would count the well capacitance twice.
     - The cell brings out PW1, DNW1, PW2 and DNW2 as ports. well_junctions, one level up, carries
       the DC terms and only the share of p-well capacitance that brings each series chain to the
       kit's value at 3.3 V (M1 128 fF, M2 131 fF, against 104 and 89 fF from Magic alone). The
       substrate cards carry no capacitance.
     - doc/notes/core-layout.rst (well chain at 0 V and 3.3 V against the kit), sparams on the
       extracted core.
   * - R12
     - medium
     - Magic builds the p-well only around diffusion and tap and bridges about 1.1 um, so widely
       spaced groups would extract as separate body nets.
     - Every gap inside a deep n-well is 0.9 um or less, with a contacted p+ ring round each
       array. The layout script rebuilds the p-well as Magic does and stops when a well splits.
     - LVS of sw_core (signoff/sw_core.toml).
   * - R13
     - low
     - From RX at tt, TXEN pulses of 95 and 105 ns left M1 and M2 conducting together (16.4 and
       22.8 ns with the gate 0.5 V above the lower of drain and source).
     - A diode-connected nfet across each replica resistor makes the M1 and M2 replicas fast on
       their turn-on edge and the M3 replica fast on its fall. The resistor sets the slow edge.
     - Turnaround bench (TXEN pulses of 60 to 150 ns from RX, RXEN pulses of 110 to 200 ns from
       TX), project rows series_overlap at every corner and series_overlap_mismatch over 10
       samples at tt, fault m1_replica_diode_reversed, tests/test_overlap.py.
   * - R14
     - low
     - The settling budget left out the interlock wait. M2's gate rose 100 ns after M1 was off
       at tt, and settling reached 0.46 us at ss_hot against the 0.5 us target.
     - M1 replica cut from 180 to 140 um, a wait of 1.8 to 2.1 times M1's fall out of conduction.
       The budget prints the wait at each corner from the interlock_wait bench.
     - Row settling. model/budget.py prints the wait table.
   * - R15
     - low
     - Capacitance-only extraction has no metal resistance, and 1 ohm between C2 and M3 costs
       about 1.5 dB of TX isolation.
     - Internal RF straps are wide and short. The layout script prints each strap's squares and
       ohms, the largest being about 0.13 ohm on M1's TX side and 0.08 ohm from C2 through M3 to
       ground. Only the pad-side runs stay estimates in steerswitch.spice.
     - Strap table in doc/notes/core-layout.rst.
   * - R16
     - low
     - "No DC reaches any RF port" had no measurement.
     - The powerup bench prints the largest settled DC on ANT, TX and RX over every pin state and
       supply order, naming port and state in its post log.
     - Project row rf_port_dc (1 mV or less at every corner), tests/test_post.py.
   * - R17
     - low
     - At tt in RX mode S11 was -10.4 dB and S33 -10.0 dB, and the budget's fixed 0.2 dB share
       hid that mismatch. M3's width bought far more TX isolation than needed.
     - M3 cut from 18 to 8 groups. The budget now models the extracted core from its device
       admittances, Magic's capacitors, the well cards, the tank and the pad runs, computes the
       mismatch at each port, and agrees with sparams within 0.002 dB at every corner. *Open*:
       RX loss on the extracted core stays above the plan's 1.20 dB at the worst corner, because
       each M3 group removed buys 0.027 dB for about 1.2 dB of TX isolation and more C1 and C2
       area makes it worse (doc/notes/rx-match-trade.rst). The limit of 2.2 dB is met.
     - Row rx_insertion_loss, sparams figures rx_return_loss_db and rx_port_return_loss_db,
       `make budget`.
   * - R18
     - high
     - A model whose parameters are the extracted core's Y-parameters at 2.44 GHz, with the same
       tank and pad runs, equals the transistors by construction, so model_agreement could not
       fail and a core fault moves both sides together. A command bench that includes
       ip/steerswitch.spice before `$SIGNOFF_NETLIST` also simulates the schematic core, because
       ngspice keeps the first of two subcircuit definitions.
     - model/steerswitch.va is a lumped circuit whose elements come from device-level block runs
       at the corner: each switch's channel from DC runs at three gate levels and one raised
       source, velocity saturation from one at 0.3 V, each group's capacitance and loss branches
       from AC runs in its off and on bias, the junctions from forward DC runs, the bias
       resistors, C1, C2, Cbal, the well cards and the tank from their own runs, and the wiring
       from the extracted capacitors summed by net pair. The model holds its controls at their
       rails. The bench writes `$SIGNOFF_NETLIST` first in every deck, adds the parent levels
       without their includes, and fails on any "redefinition".
     - Row model_agreement at every corner (0.0029 dB at tt, 0.0041 dB at ss_cold), fault
       vgtx_driver_on_vdd18 (the VGTX driver on VDD18 moves tx_il_err_db to 0.180 dB at tt,
       0.311 dB at ss_hot, 0.216 dB at ss_cold, 0.256 dB at fs_cold and 0.157 dB at ff_hot, so
       the row fails at ss_hot), tests/test_modelfit.py.
   * - R19
     - medium
     - A model whose switch states follow the pins alone has no break-before-make, so about
       +9 dBm reaches RX 30 ns after TXEN falls at 18 dBm, and its TX-to-RX settling reads about
       0.1 us early.
     - The model's RX drive waits on a replica state of the M1 drive, and its TX drive on replica
       states of the M2 and M3 drives. Each replica is fast on the edge that turns its switch on
       and slow on the other, with its trip level and time constant from a block run of the
       interlock on transistors.
     - Model bench figures model_both_on_ns (0 ns at tt and ss_hot, closest gap 47 and 52 ns)
       and model_settle_us (0.327 us at tt, 0.449 us at ss_hot, beside 0.32 and 0.45 us from the
       settling bench).
   * - R20
     - medium
     - A conductance that falls with V squared extrapolates to no compression at 30 dBm, where
       M1's junctions are forward biased and M2's drain diode opens.
     - Junction diodes from the p-wells to M1's drain and source and M2's drain and source, and
       the p-well to deep n-well junctions, with saturation current and slope from forward DC
       runs. Velocity saturation of each channel from a DC run. `make records` runs the
       extracted core alone from 12 to 30 dBm at tt and ss_hot beside the model, and the model
       is shown as an extrapolation above the highest power where the two agree within 0.01 dB
       of gain drop.
     - Model bench figures gain_drop_18dbm and gain_drop_24dbm, model and transistors (0.0045
       and 0.0161 dB against 0.0044 and 0.0157 dB at tt), doc/records/compression.md.
   * - R21
     - low
     - The logic rows as planned could not fail. Hold on a combinational path with a virtual
       clock and equal input and output delays is a positive sum of delays, known inputs never
       give X with cell models that lack power pins, and the stock flow synthesises again, so
       the routed netlist was not ip/decode.spice.
     - Every decode output must arrive within [0.05, 1.5] ns of its input (1.5 ns of the 20 ns
       chain budget, 1.45 ns bound on the skew of each complementary pair at the level-shifter
       inputs), so hold checks a least delay. The reset test runs the gate-level netlist
       converted from ip/decode.spice with the kit's power-pin models, VDD18 going X, 0 and 1 with
       the pins X until known, and stops if an output is known while unpowered. ORFS takes the
       converted netlist with every cell and signal net kept, ports unbuffered and repairs
       skipped, and the flow script fails on any difference from ip/decode.spice.
     - Benches logic_tb and logic_flow, the tightened run in doc/notes/decode-logic-rows.rst
       (setup -0.788 ns, hold -0.065 ns), faults decode_rxen_priority (logic_bench) and
       decode_supply_name (logic_reset), tests/test_flow.py and tests/test_logic.py.
   * - R22
     - high
     - A +-2 kV HBM row judged with the IP powered in TX mode cannot pass. The gates relax to their
       bias through Rg Cg within the 100 ns plateau (about 4.4 V at ANT from 1.33 A in Le), so M1's
       \|Vgs\| and M2's \|Vgd\| pass 5.5 V whatever clamp stays off at +-3.55 V. Le's card has no
       temperature term.
     - hbm_device_stress judges the unpowered IP, as JS-001 defines the test. The powered TX-mode
       case, the peaks at TX and RX and +-4 kV are printed. rle_hot adds the top metal's rise to
       Le above 27 C (4.2 ohm at 85 C).
     - hbm bench (its network into a short first: 1.34 A, 5.3 ns rise, 142.5 ns decay) and
       hbm_device_stress at every corner. Powered, the bench reads 6.2 to 7.3 V of gate stress,
       printed only. The slip of fault le_on_tx_port, run on the hbm bench at revision 59353f6
       outside CI, read a headroom of -16.1 V at tt.
   * - R23
     - medium
     - The fallback clamp as first named conducts on negative peaks: a pd2nw diode with its n-well
       at ANT is a diode from the substrate, and pw2nd diodes outside deep n-well share the
       substrate. The RF ESD diodes are outside the kit's library call and Magic's extraction.
     - A clamp of plain kit diodes (pw2nd_11v0 each in its own deep n-well, pd2nw_11v0 with no
       well at ANT) was studied on the bench. No string length keeps its first diode under 0.45 V
       at 21 dBm and 85 C, and the shortest string leaves CDM at 250 V out of rating, so no clamp
       is drawn.
     - `make esd_clamp` (outside CI), doc/records/esd_clamp.md, doc/notes/esd-cdm-overstress.rst.
   * - R24
     - medium
     - A return-loss row over every port in both modes can never pass: the shunted RX port in TX
       mode and the TX port facing the tank in RX mode reflect most of their power.
     - return_loss holds the through ports (ANT and TX in TX mode, ANT and RX in RX mode) at
       10 dB over the band. The off ports are printed and given in the datasheet.
     - sparams bench and return_loss at every corner; fault le_on_tx_port (return loss 8.2 dB at
       ss_hot); tests/test_sparams.py.
   * - R25
     - medium
     - The plan had no charged-device case. A few picofarads through about 1 ohm and 1 nH at ANT
       give amperes within a nanosecond, faster than Le can carry.
     - cdm bench at 250 and 500 V of either sign, its network checked against its RLC solution.
       *Open*: every device leaves its rating at 250 V at every corner. No clamp fits at ANT
       (R27), so the case stands in signoff/pending.
     - cdm bench at every corner (printed), doc/notes/esd-cdm-overstress.rst.
   * - R26
     - medium
     - Once the interlock is simulated from its layout, the planted fault
       m1_replica_diode_reversed, which edited only ip/interlock.spice, changes nothing that the
       benches simulate, so it would pass unseen.
     - The patch turns the M1 replica's diode round in ip/interlock.spice and in
       scripts/draw_interlock.py alike, and its fault entry rebuilds the layouts, so LVS still
       matches and the slip reaches the extracted interlock.
     - Fault m1_replica_diode_reversed (series_overlap) in the sign-off run of the whole IP,
       with the interlock listed with its layout.
   * - R27
     - high
     - A clamp at ANT that holds a charged-device discharge does not fit. The loss aims leave
       about 25 fF of shunt capacitance at ANT, and a diode stack that stays off on the 21 dBm
       swing needs about eight stages, which take 0.8 to 4.6 pF to hold ANT near 10 V at the
       currents the cdm network gives.
     - No clamp is drawn. The datasheet rates ANT at +-2 kV HBM, gives 250 and 500 V CDM and
       +-4 kV HBM as figures, and states the CDM path that the chip's ANT pad must provide,
       with the loss cost of capacitance added at ANT as a curve. *Open*: cdm_device_stress
       stays in signoff/pending with this analysis.
     - cdm bench at every corner (printed), scripts/ant_capacitance.py from the sign-off
       Touchstone files and tests/test_ant_capacitance.py, doc/notes/esd-cdm-path.rst. After
       the split of Cbal (R31) the room at ANT is about 13 fF.
   * - R28
     - high
     - The clamp study set the diode cards' series resistance to zero, while the kit's card
       gives about 9.8 ohm for a 10 um pw2nd diode and 78 ohm for a string of eight.
     - Any later clamp study carries the kit's series resistance of every stage one level up,
       checked against the kit's RF ESD diode cells, with contact and strap resistance as lumped
       resistors.
     - None: no clamp is built.
   * - R29
     - medium
     - The 0.45 V forward rule of a clamp at 21 dBm was judged on readings that had not
       settled; the string nodes settle in 10 ns to 7 us at 85 C.
     - Any later clamp is read in steady state at both 85 C corners and tt, with its nodes
       started at their pumped DC and two windows agreeing.
     - None: no clamp is built.
   * - R30
     - medium
     - The +-4 kV HBM figures of the plan were those of tt. Hot, Le's resistance lets ANT reach
       about 10.7 V, so the worst corners leave less headroom than tt.
     - Discharge figures are quoted at their worst corner, and the IP is stated at +-2 kV
       (JS-001 class 2).
     - hbm bench at every corner (hbm_device_stress at +-2 kV, +-4 kV printed), datasheet
       section on discharge.
   * - R31
     - low
     - At the 21 dBm absolute maximum input, Cbal (one MIM rated 5.0 V) carried M2's
       gate-to-drain voltage, 5.29 V at fs_cold. Two MIMs in series read as v(g2) - v(d2) would
       still show 5.29 V, and their middle node would have no DC path.
     - Cbal is two MIMs in series (130 and 65 fF) about cb2, which is named in the drawn core and
       tied to d2 through 50 kohm of res_high_po. Each MIM is read across its own plates.
     - Row absmax_device_stress at every corner (compression bench, 21 dBm); it read -0.289 V
       on the single Cbal at fs_cold before the fix and 0.199 V (fs_cold) after it, M2's
       gate-to-drain voltage of 5.30 V then being the tightest stress. Fault cbal_missing_via2
       (LVS of sw_core).
