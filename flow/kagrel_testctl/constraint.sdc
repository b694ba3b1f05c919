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
set test_selects [get_ports {sel_bias sel_det det_en}]
set_output_delay -clock test_clk -max 4.0 $test_selects
set_output_delay -clock test_clk -min 0.0 $test_selects
set_load 0.05 $test_selects

# BYPASS
# bypass comes from the AGC with no relation to test_clk, so it has no input delay and
# neither sel_bypass nor sel_bypass_n has an output delay. Its 0.5 ns transition is set with
# the tester inputs above.
# The load is the gates of the two W=60 switches and the two W=1 devices in the cascode bias,
# with the same 200 um of line. It is within 4% of the buf_4's max_capacitance at the slow
# corner (0.259 pF), so a heavier load needs a buf_8.
set_load 0.25 [get_ports sel_bypass]

# sel_bypass_n drives only the gate of the W=10 shunt switch and the same line (0.05 pF).
set_load 0.05 [get_ports sel_bypass_n]

# The paths are bounded rather than cut, so that a slow driver still fails the flow. The buf_4
# needs about 1.5 ns at the slow corner and a buf_2 would need 2.3 ns, so a 2 ns bound keeps
# 0.5 ns of margin, catches a smaller driver and is still far inside the AGC's 500 ns budget.
# The inv_2 on its light load needs about 0.7 ns.
set_max_delay 2.0 -from [get_ports bypass] -to [get_ports {sel_bypass sel_bypass_n}]
