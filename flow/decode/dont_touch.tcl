# =============================================================================
# dont_touch.tcl    keep decode's synthesised cells and nets
# =============================================================================
# The supplies are joined first, because global_connect skips a cell once it
# is marked dont_touch and the cells would be left off VDD and VSS.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Marked in the database, so every later step reads the marks.
foreach inst [[ord::get_db_block] getInsts] {
    $inst setDoNotTouch 1
}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] eq "SIGNAL"} {
        $net setDoNotTouch 1
    }
}
