current_design test_sequencer

set period 25.0

create_clock -name clk -period $period [get_ports clk]

# jitter moves the next edge only, so hold gets a smaller margin
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester timing
# the tester drives the inputs between 1 ns and 5 ns after the clock edge and
# strobes the outputs 5 ns before the next edge with no hold time. hit comes
# from the discriminator at any time into a two-stage synchroniser, so it is
# given the same budget as a tester input.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
