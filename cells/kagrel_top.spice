.subckt kagrel_top rf_in gate src drain rf_out iref test_pin sel_bias sel_det det_en sel_bypass sel_bypass_n vdd vss
XCORE rf_in gate src drain rf_out iref vb sel_bypass sel_bypass_n vdd vss kagrel_core
XDET drain det_en det_out vdd vss kagrel_detector
XMUX vb det_out sel_bias sel_det test_pin vdd vss kagrel_testmux
XESDTEST test_pin vdd vss kagrel_esd_pad
.ends kagrel_top
