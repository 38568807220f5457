# ------------------------------------------------------------------------------
# jonosc_counter.sdc  Counter timing constraints
# ------------------------------------------------------------------------------

current_design jonosc_counter

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs and outputs
# osc, short_conv and vsense enter two-flop synchronisers and rst_n is
# asynchronous, so a fifth of the period stands for the routing from the
# analog edge.
set inputs [list [get_ports osc] [get_ports short_conv] [get_ports vsense] [get_ports rst_n]]
set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.0                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0                    -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
