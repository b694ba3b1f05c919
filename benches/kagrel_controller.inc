.include benches/kagrel_board.inc

* TESTER
* test_clk runs at 20 ns with 1 ns edges, rising at 10 ns and every 20 ns after. Each bench
* gives the pattern of test_data, test_load and test_rst_n on the nodes pattern_data,
* pattern_load and pattern_reset, changing at whole multiples of 20 ns, so every bit sits
* 10 ns either side of its rising edge.
.model tester_driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model pin_receiver adc_bridge(in_low={vdd/2} in_high={vdd/2})
Vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
Rtestclk clock_source test_clk 50
Ctestclk test_clk 0 5p
Adrive [pattern_data pattern_load pattern_reset] [data_source load_source reset_source] tester_driver
Rtestdata data_source test_data 50
Ctestdata test_data 0 5p
Rtestload load_source test_load 50
Ctestload test_load 0 5p
Rtestreset reset_source test_rst_n 50
Ctestreset test_rst_n 0 5p
Areceive [test_clk test_data test_load test_rst_n] [clk_d data_d load_d reset_d] pin_receiver

* CONTROLLER
* the register RTL runs in Icarus; its flip-flop outputs drive the kit buffers above
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kagrel_testctl_logic.vvp"]
Acontrol [clk_d data_d load_d reset_d] [bias_d detector_d] controller
.model flop_output dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Aselect [bias_d detector_d] [bias_flop detector_flop] flop_output
Rbias bias_flop bias_drv 100
Rdet detector_flop det_drv 100
Renable detector_flop enable_drv 100

* AGC
* bypass held low
Vbypass bypass_in 0 0
Rbypass bypass_in bypass_drv 100
