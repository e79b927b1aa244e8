# ============================================================================
# ensor_counter.sdc  Counter constraints, test clock and tester ports
# ============================================================================

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 50.0 [get_ports clk]

# The pulse input clocks the toggle register. 500 ns lies well below the
# shortest pulse period, about 0.8 us at the integrator's rate cap.
create_clock -name pulse -period 500.0 [get_ports pulse]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port groups
set static_inputs [get_ports {win_sel[*] lim_lo[*] lim_hi[*]}]
set async_inputs  [get_ports {start rst_n}]
set outside       [at_mean_arrival clk]

# Tester ports, against the mean clock arrival at the registers
set_input_delay  {*}$outside -max 10.0 $static_inputs
set_input_delay  {*}$outside -min 0.0  $static_inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

set_input_delay  {*}$outside 0.0 $async_inputs

# start and rst_n change at any time and each enters through a synchroniser
# of its own, so their hold and removal checks are dropped. A 10 ns bound
# still keeps either well inside one clk period.
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The toggle register crosses from pulse into clk through a three-register
# synchroniser, so hold is dropped there and the delay is bounded alike.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]
