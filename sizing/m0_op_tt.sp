Kagrel M0 operating point and small-signal capacitances, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.control
set temp_c = 27
set supply = 1.8
set op_file = m0_op_tt.txt
.endc
.include m0_op.inc
.end
