Bench figures that move with the time step
==========================================

With the whole IP on the extracted core, the transient benches took 100 to 370 s a corner on one
thread, and settling and function ran over the 3 minute goal. Each bench was run with a coarser
maximum step (``signoff sim signoff/steerswitch.toml BENCH --corner C -j 1 --samples 0``,
extracted core) and its figures were compared with the committed step. Some figures hold and
some move far more than the tone's sampling alone explains.

The table below gives the figures that moved.

.. list-table:: Figures against the maximum time step, extracted core
   :header-rows: 1

   * - Bench, corner
     - Step, ps
     - Figure
     - Committed step
     - Coarser step
   * - function, tt
     - 20 to 50
     - mode_margin_db (RX path)
     - 1.737
     - 1.686
   * - function, tt
     - 20 to 50
     - step1_tx_ant_db (blocked)
     - -31.49
     - -28.70
   * - function, ss_cold
     - 20 to 40
     - mode_margin_db (RX path)
     - 1.793
     - 1.761
   * - function, ss_cold
     - 20 to 40
     - step1_tx_ant_db (blocked)
     - -31.05
     - -29.08
   * - turnaround, tt
     - 25 to 50
     - pa_rx_overshoot_db
     - 0.016
     - 0.074
   * - settling, ss_cold
     - 25 to 50
     - tx_rx gain, 0.75 to 0.95 us, against its final value
     - within 0.005 dB, closing smoothly
     - jumps by 0.01 dB
   * - compression, ss_cold
     - 10 to 20
     - idd33_18dbm_ua
     - 2.99
     - 0.155
   * - compression, ss_cold
     - 10 to 20
     - pw1_18dbm_v
     - 0.221
     - 0.021

The blocked paths of the function bench lose about 2 dB of isolation at 40 ps. They rest on the
tank's notch and on small off capacitances, which trapezoidal integration misreads at a few points
a cycle. The margin is set by the RX path and moves by 0.03 dB at 40 ps. In compression, P1dB and
gain_drop_24dbm_db moved by 0.001 dB and every stress figure by 0.04 V or less, but the DC that the
18 dBm swing pumps into VDD33 and the p-wells fell twentyfold. That DC is therefore not converged
at 20 ps, and whether it is converged at 10 ps has not been run.

At 50 ps the two RX cases of the settling bench still settle within 0.002 us of the 25 ps run,
but at ss_cold their gain jumps by about 0.01 dB near 0.75 us and decays again, which no 25 ps run
shows. The settling post caught it, because the last two windows of tx_rx differed by 0.0012 dB.

Each bench keeps the coarsest step at which its own figures hold. The settling bench steps
50 ps in its two TX cases and 40 ps in its two RX cases, and function steps 40 ps. Compression
keeps 10 ps and the turnaround PA run 25 ps.

The transient decks of the whole IP (compression, settling, function, turnaround, powerup) also
select KLU as the linear solver. On compression at ss_cold, `signoff sim ... -j 1 --samples 0`
took 139 s with KLU against 184 s with the default solver, with every printed figure equal to
four digits except the supply current under RF (2.007 against 1.998 uA at 12 dBm). Settling at
ss_hot then took 144 s (settle_us 0.450 us) and function at tt 134 s. The sparams, devtable and
junction decks keep the default solver.
