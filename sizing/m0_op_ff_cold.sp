Kagrel M0 operating point and small-signal capacitances, ff_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.control
set temp_c = -40
set supply = 1.98
set op_file = m0_op_ff_cold.txt
.endc
.include m0_op.inc
.end
