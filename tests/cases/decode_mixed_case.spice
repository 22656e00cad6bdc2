* =============================================================================
* decode_mixed_case.spice    two-cell decode, mixed case and a continuation
* =============================================================================

.SUBCKT decode TXEN rxen tx tx_n VDD18 VSS
xa TXEN VSS VSS VDD18 VDD18
+ tx sky130_fd_sc_hd__buf_2
xb txen vss vss vdd18 vdd18 mid sky130_fd_sc_hd__inv_2
xc mid VSS VSS VDD18 VDD18 tx_n sky130_fd_sc_hd__inv_2
.ends decode
