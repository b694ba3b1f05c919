# A three-terminal Y-block behind the 50 ohm source, its third terminal held by 1 S.
# Terminals {in out x}, Y(in,in) = Y(out,out) = 0.02 S, forward Y(out,in) = 0.01 S,
# reverse Y(in,out) = 0.004 S, every other entry 0.
# 1 A into in: 0.04 Vin + 0.004 Vout = 1 and 0.01 Vin + 0.02 Vout = 0,
# so Vout = -Vin/2, Vin = 1/0.038 = 26.3158 and Vout = -13.1579.
# expect forward_in = 26.3158 rel 1e-5
# expect forward_out = -13.1579 rel 1e-5
# 1 A into out: Vin = -0.1 Vout and 0.019 Vout = 1, so Vout = 52.6316 and Vin = -5.26316.
# expect reverse_out = 52.6316 rel 1e-5
# expect reverse_in = -5.26316 rel 1e-5
# With Y(in,in) = 0.02 + j0.02 and no reverse term, Zin = 1/(0.02 + j0.02) = 25 - j25,
# S11 = (-25 - j25)/(75 - j25) = -0.2 - j0.4, so |S11|^2 = 0.2 and -6.9897 dB.
# expect s11_im = -0.4 rel 1e-6
# expect s11_db = -6.9897 rel 1e-4
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set elements [list \
    [list admittance source in 0 {0.02 0.0} source 290.0] \
    [list yblock device {in out x} {{0.02 0.0} {0.004 0.0} {0.0 0.0} {0.01 0.0} {0.02 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}]]
lassign [drive $elements in] nodes voltages
set forward_in [lindex [node_value $nodes $voltages in] 0]
set forward_out [lindex [node_value $nodes $voltages out] 0]
lassign [drive $elements out] nodes voltages
set reverse_in [lindex [node_value $nodes $voltages in] 0]
set reverse_out [lindex [node_value $nodes $voltages out] 0]

set parameters [dict create source_resistance 50]
set figures [port_figures $parameters [list \
    [list admittance source in 0 {0.02 0.0} source 290.0] \
    [list yblock device {in drain x} {{0.02 0.02} {0.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}]]]
set s11_im [lindex [dict get $figures s11] 1]
set s11_db [db20 [dict get $figures s11]]

foreach name {forward_in forward_out reverse_in reverse_out s11_im s11_db} {
    puts "$name = [set $name]"
}
