# vref_seq: constraints for the kit's flow and for flow/seq_flow.py's own timing.
# Times in ns, loads in pF (the kit's Liberty units).

# Port budgets count from the clock's mean arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# the sequencer's 100 MHz clock
create_clock -name clk -period 10.0 [get_ports clk]

# Jitter and skew of the microcontroller's clock, beyond this tree: 0.2 ns against setup, 0.05 ns against hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The specification's rows time the sequencer with a 5 % derate on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven by a medium buffer, as a register file's output or the core's bias_ok stage.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives a local buffer (the first inverter of a phase pair in the analog block, or valid's buffer),
# a few fF of gate through up to 100 um of wire: 10 fF in all.
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# rst_n, enable, fast_mode and trim come from the microcontroller's register file, clocked by the same clock.
# -max 3.0: a register's clock to output and a few hundred um of wire take well under 3 ns at the slow corner;
# the rest of the period is the sequencer's.
# -min 0.1: the least clock to output of that register file's flip-flops, so the hold check is not flattered.
# rst_n is released by such a register too, so its release is timed (recovery and removal).
set register_inputs [get_ports {rst_n enable fast_mode trim[*]}]
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.1 $register_inputs

# bias_ok comes from the analog core with no relation to clk, and the two-flop synchroniser takes it.
# It has no clock, and no delay outside the block.
set_input_delay 0.0 [get_ports bias_ok]
# Its path into the synchroniser's first flop is bounded at one period, clock latency aside, so that a change
# reaches that flop within a clock.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports bias_ok]
# An asynchronous input has no hold requirement.
set_false_path -hold -from [get_ports bias_ok]

# The outputs go to local analog buffers that sample nothing.
# -max 5.0: each output has settled within half a period of the edge, so any two phases move within 5 ns of
# each other, far inside the two clocks (20 ns) of dead time between them.
# -min 0.0: nothing downstream holds a value, so only an output that changed before the edge would fail.
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
