# ============================================================================
# figures.tcl   slack, power and core area of the routed controller
# ============================================================================
set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/logic_figures.rpt
file delete -force $report

# ----------------------------------------------------------------------------
# Routed design at slow, fast and typical
# ----------------------------------------------------------------------------
# The typical view serves the power estimate alone; slack is judged at slow
# and fast.
define_corners slow fast typical
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
foreach library $::env(LIB_FILES) {
    read_liberty -corner typical $library
}

read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

proc heading {file title} {
    set channel [open $file a]
    puts $channel "### $title"
    close $channel
}

# ----------------------------------------------------------------------------
# Slack, derated by the SDC
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
    heading $report "setup $corner"
    report_checks -path_delay max -corner $corner -digits 4 >> $report
    heading $report "hold $corner"
    report_checks -path_delay min -corner $corner -digits 4 >> $report
}

# ----------------------------------------------------------------------------
# Power at 10 MHz and typical
# ----------------------------------------------------------------------------
# Every data input is taken to toggle in 10 % of clock cycles, and OpenSTA
# carries that activity through the logic.
set_power_activity -input -activity 0.1 -duty 0.5
heading $report "power typical"
report_power -corner typical -digits 6 >> $report

# ----------------------------------------------------------------------------
# Core area
# ----------------------------------------------------------------------------
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core   [$block getCoreArea]
heading $report "core"
set channel [open $report a]
puts $channel [format "core width um %.3f" [expr {double([$core dx]) / $micron}]]
puts $channel [format "core height um %.3f" [expr {double([$core dy]) / $micron}]]
close $channel

heading $report "end"
