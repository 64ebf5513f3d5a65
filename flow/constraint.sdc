# quadclock_logic, ASAP7 units (ps, fF)
current_design quadclock_logic

# Clocks
set clk_period 3200
create_clock -name clk -period $clk_period [get_ports clk]

# fb runs at the reference rate in lock, but the band search drives the ring
# far from it, so the fb counter is timed at 500 MHz, above the fastest band
# over the smallest N (about 5.7 GHz / 12).
create_clock -name fb -period 2000 [get_ports fb]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# The fb count crosses as Gray code through two falling-edge flops, and the
# released reset reaches the fb counter only as an asynchronous clear.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports
set bus_inputs [get_ports {bus_valid bus_write bus_addr[*] bus_wdata[*]}]
set count_inputs [get_ports {count[*]}]
set monitor_inputs [get_ports {wide decision duty_decision0 duty_decision90 vc_high vc_low}]
set reset_input [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# Budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The parent's register bank is clocked from the reference and takes 40 % of
# the cycle either way. The ripple count is read only once its gate has closed
# and it has settled, and it gets the same budget.
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] [concat $bus_inputs $count_inputs]
set_input_delay {*}$outside -min 100 [concat $bus_inputs $count_inputs]
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The monitor inputs come straight from analog comparators into two-flop
# synchronisers. Their wire to the first flop is bounded to half a cycle and
# has no hold check. The input delay is only there so the timer sees a clocked
# arrival, or check_setup reports the first flops as unconstrained. rst_n
# enters the reset synchroniser's clear.
set_input_delay {*}$outside 0 $monitor_inputs
set_max_delay [expr {0.5 * $clk_period}] -from $monitor_inputs
set_false_path -hold -from $monitor_inputs
set_false_path -from $reset_input

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
