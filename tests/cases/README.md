# Test cases

The cases below are inputs to the tests in tests/. The reports come from runs of the decode flow
at the revision that added them, trimmed where the table says so.

| file | origin |
|---|---|
| decode_mixed_case.spice | written for test_logic.py |
| decode_tb_pass.log, decode_tb_fail.log | written for test_logic.py in the form benches/decode_tb.sv prints |
| sta_setup_met.rpt | setup report of flow/decode/sta.tcl at ss_n40C_1v60, scripts/decode_flow.py as committed |
| sta_hold_violated.rpt | hold report at ff_n40C_1v95, `scripts/decode_flow.py --share-ns 0.2 --skew-ns 0.05` |
| route_drc_one.rpt | ORFS detailed-route report of a run with txen and rxen placed 0.2 um apart on met3 |
| route_metrics_one.json | the detailed-route violation counts of that run, six of its metrics kept |
| routed_cells.txt | cell dump of flow/decode/sta.tcl, base run, fillers and all but two taps cut |
| model/le_op_raw.txt, model/le_ac_raw.txt | ngspice 45 block run of Le as model/bench.py writes it (the kit's ind_05_125 card and rle_hot at 27 °C), with 11 band points in place of 168 |
