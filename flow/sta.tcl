# One corner of the finished layout, run by `make run` in the flow's environment
set corner $::env(STA_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set report $::env(REPORTS_DIR)/sta_$corner.rpt

foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
# The flow extracts with the platform's one set of rules, so both corners share this SPEF.
read_spef $::env(RESULTS_DIR)/6_final.spef

set out [open $report w]
puts $out "corner $corner"
foreach library $libraries {
  puts $out "liberty $library"
}
puts $out "sdc $::env(SDC_FILE)"
close $out

# check_setup returns 1 when it finds nothing
set clean [check_setup -verbose >> $report]
set out [open $report a]
puts $out "check_setup [expr { $clean ? "clean" : "failed" }]"
close $out

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
