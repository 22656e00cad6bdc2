=======================================
steerswitch design review record
=======================================

1. Findings
===========

The plan was reviewed against the requirements before design work started (R1 to R9), a set of
cases was raised on the same plan while the first circuit was built (S1 and S2), and a second
round (R10 to R17) read the landed circuit, its waveforms and the layout plan. Each finding below
has a failing case, the fix taken and the test or run that covers it. Rows marked *open* name
what is still unmet.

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
