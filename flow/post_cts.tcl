# Port budgets against the built tree, then repair
set ::clock_tree_built 1
source $::env(LOGIC_CONSTRAINTS)

# A setup slack below minus the shortest clock period is beyond any repair (a
# period written in ns, for one). The flow stops here and leaves the slack in
# seconds for the bench, which reports it and fails.
set shortest_period [tcl::mathfunc::min {*}[lmap clock [all_clocks] {get_property $clock period}]]
if {[worst_slack -max] < -$shortest_period} {
  set handle [open $::env(RESULTS_DIR)/4_setup_unreachable.txt w]
  puts $handle "worst_setup_slack_s [sta::worst_slack_cmd max]"
  close $handle
  error "worst setup slack [worst_slack -max] is below minus the shortest clock period $shortest_period"
}

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
