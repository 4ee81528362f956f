# vref_seq constraints, ns and pF

# Port budgets count from the clock's mean arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# 100 MHz clock
create_clock -name clk -period 10.0 [get_ports clk]

# outside jitter and skew
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# specification's 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from medium buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives a local buffer through up to 100 um of wire, 10 fF in all.
set_load 0.010 [all_outputs]

# budgets from mean arrival
set outside [at_mean_arrival clk]

# register file inputs
# A register's clock to output and its wire take well under 3 ns at the slow corner, and 0.1 ns is
# the file's least clock to output, which keeps the hold check honest. rst_n's release is timed too.
set register_inputs [get_ports {rst_n enable fast_mode trim[*]}]
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs

# asynchronous bias_ok
set_input_delay 0.0 [get_ports bias_ok]
# The path to the first synchroniser flop is held to one period, clock latency aside, so that a
# change reaches it within a clock.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports bias_ok]
# no hold on bias_ok
set_false_path -hold -from [get_ports bias_ok]

# Outputs feed analog buffers that sample nothing. Settling within half a period keeps any two phases
# within 5 ns of each other, far inside the 20 ns of dead time, and the minimum is zero because
# nothing downstream holds a value.
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
