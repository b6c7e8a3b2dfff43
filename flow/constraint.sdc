# Trim controller constraints
current_design trim_ctrl

# Main clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Hit clock
# The catcher flop is clocked by hit itself, and both its output and the hit level reach clk
# through two-flop synchronisers, so the two clocks are asynchronous. The clear from clk to the
# catcher's reset is cut with them. It is released on the edge that starts an injection, ahead
# of any hit that the injection can cause.
create_clock -name hit -period $clk_period [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays
set data_inputs [get_ports {start rst_n}]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $data_inputs
set_input_delay -clock clk -min 1.0 $data_inputs
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous reset
# The reset is not timed. It must be released while start is low, and the controller then stays
# in IDLE even where some registers leave reset a cycle later than others.
set_false_path -from [get_ports rst_n]
