# Port budgets against the built tree, then repair
set ::clock_tree_built 1
source $::env(LOGIC_CONSTRAINTS)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
