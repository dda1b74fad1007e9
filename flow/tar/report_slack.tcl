source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK PER CORNER
set report [open $::env(REPORTS_DIR)/tar_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    sta::redirect_string_begin
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    set table [sta::redirect_string_end]
    puts $report "== slack $corner $delay"
    puts $report $table
  }
}

# CONSTRAINT CHECK
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
puts $report "== check_setup"
puts $report $problems
puts $report "== end"
close $report
