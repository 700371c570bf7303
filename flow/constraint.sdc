# Sequencer constraints
source /opt/signoff/sdc.tcl

# Clock at 5 MHz
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers, loads and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the mean clock arrival once the tree is built
set outside [at_mean_arrival clk]

# Comparator decisions, registered on the falling edge
set_input_delay {*}$outside -max 5.0 [get_ports {comp_h comp_l}]
set_input_delay {*}$outside -min 1.0 [get_ports {comp_h comp_l}]

# Asynchronous inputs
set_input_delay {*}$outside 0.0 [get_ports {biasok pd}]

# biasok only reaches its two-stage synchroniser, and pd resets every register
# while the RTL holds each register's reset value at its input until the
# release is synchronised, so neither has a fixed relation to clk. The bound
# keeps the reset tree and the synchroniser's first stage short.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {biasok pd}]

# Drop the hold and removal checks of the same asynchronous inputs
set_false_path -hold -from [get_ports {biasok pd}]

# Enables and code, towards the level shifters and the output buffers
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
