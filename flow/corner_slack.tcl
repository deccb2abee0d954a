# The flow's final report gives only the worst slack over both corners, so each corner is timed
# again here in a session of its own, with only its own Liberty loaded.
set corner $::env(SLACK_CORNER)
set report $::env(REPORTS_DIR)/6_slack_$corner.rpt

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

proc section { title } {
  upvar 1 report report
  set file [open $report a]
  puts $file "\n=========================================================================="
  puts $file $title
  puts $file "--------------------------------------------------------------------------"
  close $file
}

close [open $report w]

section "$corner report_parasitic_annotation"
report_parasitic_annotation >> $report

section "$corner report_worst_slack -max"
report_worst_slack -max -digits 4 >> $report

section "$corner report_worst_slack -min"
report_worst_slack -min -digits 4 >> $report

section "$corner report_checks -path_delay max"
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report

section "$corner report_checks -path_delay min"
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
