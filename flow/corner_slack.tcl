#======================================================================
# corner_slack.tcl    setup and hold slack at each corner
#======================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report_file $::env(REPORTS_DIR)/7_corner_slack.rpt
set lines {}

foreach corner {slow fast} {
    foreach {check flag} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $flag]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "no $check path timed at corner $corner (worst slack $slack)"
        }
        lappend lines [format "%-6s %-6s %10.4f ns" $corner $check $slack]
    }
    report_checks -scenes $corner -path_delay max -fields {slew capacitance}
    report_checks -scenes $corner -path_delay min -fields {slew capacitance}
}

# Written last, so a failed run leaves no report.
set stream [open $report_file w]
puts $stream "corner check   worst slack"
foreach line $lines {
    puts $stream $line
}
close $stream
puts "wrote $report_file"
