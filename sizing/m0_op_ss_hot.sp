Kagrel M0 operating point and small-signal capacitances, ss_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.control
set temp_c = 85
set supply = 1.62
set op_file = m0_op_ss_hot.txt
.endc
.include m0_op.inc
.end
