Decode logic rows that could not fail
=====================================

The decode (rtl/decode.sv, four cells in ip/decode.spice) is signed off by five rows: logic_bench
and logic_reset from the bench logic_tb, and logic_routed, logic_setup_slack and
logic_hold_slack from the bench logic_flow. In the form first planned none of them could fail.
Four continuous assigns, and the kit's cell models without power pins, never give X from known
inputs. With a virtual clock and the same input and output delay for min and max, hold slack on
a combinational path is a sum of delays and is never negative. The stock ORFS flow synthesises
the RTL again, buffers the ports and resizes cells, so the routed netlist was not the one that
every transistor bench simulates.

1. Testbench and reset test
===========================

benches/decode_tb.sv checks the outputs against a reference model written from the mode table,
after every change of the pins, over all 16 ordered pairs of pin states (160 checks in each view).
`python -m steerswitch.logic` runs it on the RTL and on the gate-level netlist that
steerswitch/decode_verilog.py writes from ip/decode.spice itself, with the kit's Verilog models
under USE_POWER_PINS, FUNCTIONAL and UNIT_DELAY=#0.1. The conversion fails on any line it cannot
read or any cell that is not a sky130_fd_sc_hd cell.

The reset test takes VDD18 from X through 0 to 1 with both pins X, for each pin state, once with
the pins known before the supply rises and once after it. Every output that is X or Z once the
supply and the pins are known is counted in unknown_outputs. An output that is known while VDD18
is at 0 stops the run, because the models would then carry no power pins and the test could not
fail.

2. Constraints
==============

The constraints in flow/decode/decode.sdc come from the chain budget, which gives decode, level
shift and driver 20 ns together at the worst corner. The values are given in the following table.

=====================================  ==========  =====================================
Constraint                             Value       Origin
=====================================  ==========  =====================================
virtual clock period                   20 ns       chain budget
input delay, min and max               0 ns        the clock edge stands for the pin edge
decode share (Dmax)                    1.5 ns      output delay max 18.5 ns
pair skew bound (Dmax - Dmin)          1.45 ns     output delay min -0.05 ns
least delay (Dmin)                     0.05 ns     hold requirement
pin driver                             buf_1       as in the benches
load, max and min                      10, 7.8 fF  one shifter pull-down gate
derate, late and early                 1.05, 0.95  cells and nets
=====================================  ==========  =====================================

Every output must arrive inside [Dmin, Dmax] after its pin, so the skew of each complementary
pair at the level-shifter inputs (tx and tx_n, rx and rx_n) stays within 1.45 ns and hold checks
the least delay. One gate meets Dmin with 35 ps to spare at ff, while a wire from a pin arrives
with the pin driver's delay alone (28 ps into the present load of rxen at ff). The window spans the corners, so it
bounds the skew within one corner with margin.

The level shifters and drivers were timed from the pins to VGTX and VGRX on the edges out of
power-down, where the interlock does not wait, in the block bench chain_dev (not kept, schematic,
pins driven through buf_1). They took 2.5 ns at ss_cold and 3.2 ns at ss_hot after decode, so
the 18.5 ns left to them holds a wide margin. The shifter input load is the charge into IN over a
full swing in shift_load_dev (not kept), 7.8 fF at ss_cold to 8.6 fF at ff_hot.

The routed design is timed by flow/decode/sta.tcl, one openroad session for each Liberty corner,
with parasitics extracted by OpenRCX from the kit's max rules at the slow corners and its min
rules at the fast ones. VDD18 spans 1.62 to 1.98 V and -40 to 85 C. The slow corners are ss at
1.60 V, at -40 C and at 100 C, because at that supply the cold corner is the slower one (0.99 ns
against 0.84 ns on rx). The fast corners are ff at 1.95 V, at -40 C and at 100 C. The kit has no
ff view above 1.95 V, so the fastest case lies 30 mV above the one timed, and the 5 % early
derate is the margin for it.

3. Netlist kept through the flow
================================

scripts/decode_flow.py hands ORFS the structural Verilog of ip/decode.spice as its synthesised
netlist (SYNTH_NETLIST_FILES), with DONT_BUFFER_PORTS, SKIP_CTS_REPAIR_TIMING and
SKIP_INCREMENTAL_REPAIR set, and flow/decode/dont_touch.tcl marks every cell and signal net
dont_touch before floorplan. The script then compares each routed cell, its type and the net on
every pin, supplies included, with ip/decode.spice, and fails on any difference. Tap, fill and
decap cells are left out of the comparison.

The first version marked the cells before the supplies were joined. global_connect then skipped
them (ODB-0383, "x0 is marked do not touch and will be skipped in global connections"), and the
routed database held the four logic cells with VPWR, VPB, VGND and VNB on no net, while taps and
fillers were on VDD and VSS. dont_touch.tcl now joins the supplies first, and the comparison
checks the supply pins too.

The comparison was seen to fail on a copy of the configuration without dont_touch.tcl and without
DONT_BUFFER_PORTS, run with the tightened constraint of section 4. The script exited with 17
differences: a buffer on each of the six ports (sky130_fd_sc_hd__clkdlybuf4s50_1), two
sky130_fd_sc_hd__buf_4 added in placement, x1 (the tx buffer) removed and every pin of the other
three cells on a new net.

4. Results
==========

The figures at this revision are given in the following table, from `signoff sim
signoff/steerswitch.toml logic_tb logic_flow`. logic_tb took under 1 s and logic_flow 41 s in
all, with ORFS on two cores.

=======================  ==============  ==============  ==============  ==============
Figure                   ss_100C_1v60    ss_n40C_1v60    ff_n40C_1v95    ff_100C_1v95
=======================  ==============  ==============  ==============  ==============
setup slack              0.6594 ns       0.5118 ns       1.2329 ns       1.2346 ns
hold slack               0.1633 ns       0.1776 ns       0.0347 ns       0.0363 ns
=======================  ==============  ==============  ==============  ==============

The rows read failures 0 and unknown_outputs 0 (both views), drc_violations 0, setup_slack_ns
0.5118 and hold_slack_ns 0.0347.

Each row was seen to fail once. The tightened constraint was run with the command below, which
makes decode's share 0.2 ns and the skew bound 0.05 ns, so that Dmin is 0.15 ns.

::

    .venv/bin/python scripts/decode_flow.py --share-ns 0.2 --skew-ns 0.05 --variant tight

=======================  ==============  ==============  ==============  ==============
Figure, tightened        ss_100C_1v60    ss_n40C_1v60    ff_n40C_1v95    ff_100C_1v95
=======================  ==============  ==============  ==============  ==============
setup slack              -0.6406 ns      -0.7882 ns      -0.0671 ns      -0.0654 ns
hold slack               0.0633 ns       0.0776 ns       -0.0653 ns      -0.0637 ns
=======================  ==============  ==============  ==============  ==============

It printed setup_slack_ns -0.7882 and hold_slack_ns -0.0653, with drc_violations 0. The
floorplan's repair_timing found three endpoints with setup violations and could not repair them
(RSZ-0062), and the routed netlist still equalled ip/decode.spice. A run with a share of 0.5 ns
and a bound of 0.35 ns read -0.4882 and -0.0653 ns.

The routing row was seen to fail on a copy of the configuration whose IO_CONSTRAINTS placed txen
and rxen 0.2 um apart on met3. Detailed route ended with drc_violations 1 (Metal Spacing on
txen), and the run took 182 s.

The two planted faults in tests/faults are caught as given in the following table. Each was
applied to a copy of the project, ip/decode.spice was rebuilt from it as the fault's build does,
and the copy ran `signoff sim signoff/steerswitch.toml logic_tb`. signoff's own check of
decode_rxen_priority read logic_bench 80 in a `signoff run --only faults`, which was stopped
before the other faults had run, because that check first runs every row of the configuration
without a fault.

========================  ==================  ===================================================
Fault                     Row                 Figures
========================  ==================  ===================================================
decode_rxen_priority      logic_bench         failures 80 (40 in each view), unknown_outputs 0
decode_supply_name        logic_reset         unknown_outputs 160 and failures 160 (gate level)
========================  ==================  ===================================================
