=======================================
steerswitch design review record
=======================================

1. Findings
===========

The plan was reviewed against the requirements before design work started (R1 to R9), a set of
cases was raised on the same plan while the first circuit was built (S1 and S2), and a second
round (R10 to R17) read the landed circuit, its waveforms and the layout plan. Each finding below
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
