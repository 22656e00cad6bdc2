# =============================================================================
# sta.tcl    routed decode at one Liberty corner
# =============================================================================
foreach name {DECODE_ODB DECODE_LIB DECODE_RULES DECODE_SDC DECODE_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}
set out $::env(DECODE_OUT)

# -----------------------------------------------------------------------------
# Design, Liberty and parasitics
# -----------------------------------------------------------------------------
read_liberty $::env(DECODE_LIB)
read_db $::env(DECODE_ODB)
read_sdc $::env(DECODE_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DECODE_RULES)
write_spef $out/decode.spef
read_spef $out/decode.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -digits 4 -fields {slew cap} > $out/setup.rpt
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -digits 4 -fields {slew cap} > $out/hold.rpt

# -----------------------------------------------------------------------------
# Routed cells and connections
# -----------------------------------------------------------------------------
set cells [open $out/cells.txt w]
foreach bterm [[ord::get_db_block] getBTerms] {
    puts $cells "port [$bterm getName] [$bterm getIoType] [$bterm getSigType]"
}
foreach inst [[ord::get_db_block] getInsts] {
    set line "cell [$inst getName] [[$inst getMaster] getName]"
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL"} {
            append line " [[$iterm getMTerm] getName]=[$net getName]:[$net getSigType]"
        }
    }
    puts $cells $line
}
close $cells
exit 0
