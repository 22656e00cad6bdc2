# =============================================================================
# config.mk    ORFS configuration of decode
# =============================================================================
export DESIGN_NAME     = decode
export DESIGN_NICKNAME = decode
export PLATFORM        = sky130hd

# -----------------------------------------------------------------------------
# Netlist and constraints
# -----------------------------------------------------------------------------
# The flow starts from the structural Verilog of ip/decode.spice, which
# scripts/decode_flow.py writes and passes in DECODE_NETLIST, so synthesis
# only copies it.
export VERILOG_FILES       = $(DECODE_NETLIST)
export SYNTH_NETLIST_FILES = $(DECODE_NETLIST)
export SDC_FILE            = $(DESIGN_DIR)/decode.sdc

# -----------------------------------------------------------------------------
# Netlist kept as synthesised
# -----------------------------------------------------------------------------
# Every cell and net is marked dont_touch before floorplan, and the port
# buffers and the repairs after CTS and global route are left out, so the
# routed cells and connections are those of ip/decode.spice.
export PRE_FLOORPLAN_TCL       = $(DESIGN_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
