# One corner of the finished layout, run by `make run` in the flow's environment
set corner $::env(STA_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set report $::env(REPORTS_DIR)/sta_$corner.rpt

foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
# phase2 is virtual and keeps its ideal edges
set_propagated_clock [get_clocks clk]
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

# CODE and TRIM against the start of phase 2, times after the CLK falling edge before it
set clk_fall [sta::time_sta_ui [lindex [[get_clocks clk] waveform] 1]]
set phase2_fall [sta::time_sta_ui [lindex [[get_clocks phase2] waveform] 1]]
set worst [lindex [find_timing_paths -path_delay max -to [get_ports {code[*] trim}] -sort_by_slack] 0]
set out [open $report a]
if { $worst eq "" } {
  puts $out "phase2 no paths"
} else {
  puts $out [format "phase2 start %.4f" [expr { $phase2_fall - $clk_fall }]]
  puts $out [format "phase2 required %.4f" [expr { [sta::time_sta_ui [$worst data_required_time]] - $clk_fall }]]
  puts $out [format "phase2 arrival %.4f" [expr { [sta::time_sta_ui [$worst data_arrival_time]] - $clk_fall }]]
  puts $out [format "phase2 slack %.4f" [sta::time_sta_ui [$worst slack]]]
  puts $out "phase2 endpoint [get_full_name [$worst pin]]"
}
close $out

report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay max -to [get_ports {code[*] trim}] -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
