foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB FLOW_RCX_RULES FLOW_SDC FLOW_REPORT FLOW_PATHS FLOW_SPEF} {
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

# WIRE PARASITICS OF THE CORNER
# The routed wires are extracted again with the corner's own OpenRCX rules, so hold at fast
# sees the lightest wires and setup at slow the heaviest.
define_process_corner -ext_model_index 0 $::env(FLOW_CORNER)
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
sta::set_recovery_removal_checks_enabled 1

# WORST SLACKS
# check_setup prints nothing for a fully constrained design, so any line it writes makes
# the report unreadable.
set out [open $report w]
puts $out "corner $::env(FLOW_CORNER)"
puts $out "liberty [file tail $::env(FLOW_LIB)]"
puts $out "parasitics [file tail $::env(FLOW_RCX_RULES)]"
close $out
check_setup -verbose >> $report
set out [open $report a]
puts $out "setup"
close $out
report_worst_slack -max -digits 4 >> $report
set out [open $report a]
puts $out "hold"
close $out
report_worst_slack -min -digits 4 >> $report
set out [open $report a]
puts $out "end of report"
close $out

# WORST PATHS
report_checks -path_delay min_max -digits 4 -fields {slew cap} > $::env(FLOW_PATHS)
report_checks -path_delay min_max -group_path_count 4 -digits 4 -format end >> $::env(FLOW_PATHS)
