current_design kagrel_testctl

# CLOCK
create_clock -name test_clk -period 20 [get_ports test_clk]
set_clock_uncertainty 0.25 [get_clocks test_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# The tester changes test_data, test_load and test_rst_n on the falling edge of test_clk,
# with up to 2 ns of pad and cable skew either way.
set tester_inputs [get_ports {test_data test_load test_rst_n}]
set_input_delay -clock test_clk -clock_fall -max 2.0 $tester_inputs
set_input_delay -clock test_clk -clock_fall -min -2.0 $tester_inputs
set_input_transition 0.5 [all_inputs]

# SELECT OUTPUTS
# Each select drives about 200 um of line and the gates of the analog mux or detector
# (0.05 pF), and 4 ns of the period is kept for that line and the switch behind it.
set_output_delay -clock test_clk -max 4.0 [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
