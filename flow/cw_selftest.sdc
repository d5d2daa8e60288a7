# cw_selftest constraints
current_design cw_selftest

# Clocks
create_clock -name clk -period 10.0 [get_ports clk]

# PULSE clocks its own Gray counter. The front end cannot quench again
# sooner than about 6 ns, which sets its period.
create_clock -name pulse -period 6.0 [get_ports pulse]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports
set inputs [list [get_ports rst_n] [get_ports start] [get_ports events*] [get_ports gap*]]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 2.0 -clock clk $inputs
set_output_delay 2.0 -clock clk [all_outputs]

# Gray count into the clk domain
# Only one bit changes per pulse, so the crossing needs a bound on its
# skew, not a hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]

# Reset into the PULSE domain
# rst_n is released while PULSE is idle, so it keeps a bound, not a hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks pulse]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks pulse]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
