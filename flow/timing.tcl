# Timing of the routed logic at one corner, or its power at the typical one
foreach path $::env(LOGIC_LIBRARIES) {
  read_liberty $path
}
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_spef $::env(LOGIC_RESULTS)/6_final.spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(LOGIC_CONSTRAINTS)

# The SDC's set_load is timed wrongly until the SPEF is read again
read_spef $::env(LOGIC_RESULTS)/6_final.spef
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
report_units

# Power in lock, where fb runs at the reference rate
if {$::env(LOGIC_REPORT) eq "power"} {
  create_clock -name fb -period 3200 [get_ports fb]
  set_power_activity -input -activity $::env(LOGIC_ACTIVITY) -clock [get_clocks clk]
  report_power -digits 6
  exit
}

# Slack, after the constraint check between its markers
puts "logic_check_setup begin"
check_setup -verbose
puts "logic_check_setup end"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Cells without fill, decap and taps
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set scale [[ord::get_db_tech] getDbUnitsPerMicron]
puts "logic_cells $cells"
puts "logic_area_um2 [format %.3f [expr {double($area) / $scale / $scale}]]"
exit
