foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB FLOW_SDC FLOW_REPORT FLOW_PATHS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)

# ROUTED DESIGN
# Only the one corner's Liberty is loaded, so no latency is mixed across corners.
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
sta::set_recovery_removal_checks_enabled 1

# ENDPOINT SLACKS
set out [open $report w]
puts $out "corner $::env(FLOW_CORNER)"
puts $out "liberty [file tail $::env(FLOW_LIB)]"
close $out
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 4 -digits 4 -format end >> $report
report_checks -path_delay min -group_path_count 4 -digits 4 -format end >> $report
set out [open $report a]
puts $out "end of report"
close $out

# WORST PATHS
report_checks -path_delay min_max -digits 4 -fields {slew cap} > $::env(FLOW_PATHS)
