# =============================================================================
# decode.sdc    decode timing from the control chain budget
# =============================================================================

# -----------------------------------------------------------------------------
# Chain budget
# -----------------------------------------------------------------------------
# Decode, level shift and driver together get 20 ns from a pin edge to the
# switch controls at the worst corner. The virtual clock edge stands for the
# pin edge, so the period is that budget and the pins have no input delay.
# Decode's share is 1.5 ns. The level shifters and drivers keep 18.5 ns and
# took 3.2 ns of it at ss_hot in the transistor runs.
set chain_ns 20.0
set share_ns 1.5

# Each shifter flips on the later input of its pair. Until then one of its
# outputs is held by neither pull-down nor load, or both pull-downs conduct.
# Every output must arrive inside [share - skew, share] after its pin, which
# bounds the skew of each pair (tx, tx_n and rx, rx_n) to 1.45 ns and makes
# hold check the least delay, 50 ps. A single gate meets it (85 ps at ff),
# while a wire from a pin arrives with the pin driver's delay alone.
set skew_ns 1.45

# Tightened runs override both through the environment.
if {[info exists ::env(DECODE_SHARE_NS)]} { set share_ns $::env(DECODE_SHARE_NS) }
if {[info exists ::env(DECODE_SKEW_NS)]}  { set skew_ns  $::env(DECODE_SKEW_NS) }

create_clock -name chain -period $chain_ns

# -----------------------------------------------------------------------------
# Pins and level-shifter inputs
# -----------------------------------------------------------------------------
set_input_delay 0 -clock chain [all_inputs]
set_output_delay -max [expr {$chain_ns - $share_ns}]    -clock chain [all_outputs]
set_output_delay -min [expr {-($share_ns - $skew_ns)}] -clock chain [all_outputs]

# The benches drive the pins through sky130_fd_sc_hd__buf_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

# One shifter pull-down gate (w 4, l 0.5) takes 7.8 to 8.6 fF over the
# corners, from its charge over a full swing in ngspice. The maximum adds
# 1.4 fF of run.
set_load -max 0.010  [all_outputs]
set_load -min 0.0078 [all_outputs]
