* =============================================================================
* decode.spice    generated from rtl/decode.sv by scripts/decode_netlist.py
* =============================================================================

.subckt decode txen rxen tx tx_n rx rx_n VDD18 VSS
x0 txen rxen VSS VSS VDD18 VDD18 rx sky130_fd_sc_hd__and2b_2
x1 txen VSS VSS VDD18 VDD18 tx sky130_fd_sc_hd__buf_2
x2 txen VSS VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2
x3 txen rxen VSS VSS VDD18 VDD18 rx_n sky130_fd_sc_hd__nand2b_2
.ends decode
