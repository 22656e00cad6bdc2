Interlock replica too short for M1 gate
=======================================

The first M1 gate replica used 100 um of res_high_po (0.35 um wide) into
200 um2 of nfet_g5v0d10v5 gate. On TX to RX in the testbench ``ctrl_dev_fn``
at tt, with a 15 kohm and 2.5 pF load standing in for Rg1 and M1 gate, VGRX
rose only 1.3 times later than the load fell through 0.7 V.

The replica resistor is now 180 um long, which gives 2.3 times at tt and
1.9 times at fs_cold against the same fixed load. The M2 and M3 replicas keep
100 um because their gates are faster.
