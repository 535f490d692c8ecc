source $::env(LOGIC_FLOW_DIR)/clock_gate.tcl

# REPORT
# Sourced by the flow's final step, after extraction, so the slacks carry the
# routed parasitics.
set ::corner_report $::env(REPORTS_DIR)/6_corners.rpt
lassign [clkc_gate_pins] clock_pin enable_pin
close [open $::corner_report w]

proc corner_section {title} {
  set file [open $::corner_report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

foreach corner $::env(CORNERS) {
  corner_section "setup, corner $corner"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3 >> $::corner_report
  corner_section "hold, corner $corner"
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3 >> $::corner_report
  corner_section "clkc gate setup, corner $corner"
  report_checks -path_delay max -corner $corner -to $enable_pin -format full_clock_expanded -digits 3 >> $::corner_report
  corner_section "clkc gate hold, corner $corner"
  report_checks -path_delay min -corner $corner -to $enable_pin -format full_clock_expanded -digits 3 >> $::corner_report
}
