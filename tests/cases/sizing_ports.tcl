# Port figures of plain loads behind the 50 ohm source.
# A 25 ohm load: S11 = (25 - 50)/(25 + 50) = -1/3, so -9.5424 dB.
# expect s11_re = -0.333333 rel 1e-5
# expect s11_db = -9.5424 rel 1e-4
# 50 ohm through to a 50 ohm load with a 1:1 path: S21 = 1, 0 dB.
# A series 50 ohm between the ports: S21 = 2*50/(50 + 50 + 50) = 0.66667, -3.5218 dB.
# expect s21_db = -3.5218 rel 1e-4
# Zin of that series path with its 50 ohm load is 100 ohm.
# expect zin_re = 100 rel 1e-6
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set parameters [dict create source_resistance 50]
set figures [port_figures $parameters [list \
    [list admittance source in 0 {0.02 0.0} source 290.0] \
    [list admittance load in 0 {0.04 0.0} {} 300.0] \
    [list admittance hold drain 0 {1.0 0.0} {} 300.0]]]
set s11_re [lindex [dict get $figures s11] 0]
set s11_db [db20 [dict get $figures s11]]

set figures [port_figures $parameters [list \
    [list admittance source in 0 {0.02 0.0} source 290.0] \
    [list impedance series in out {50.0 0.0} {} 300.0] \
    [list admittance load out 0 {0.02 0.0} {} 300.0]]]
set s21_db [db20 [dict get $figures s21]]
set zin_re [lindex [dict get $figures zin] 0]

foreach name {s11_re s11_db s21_db zin_re} {
    puts "$name = [set $name]"
}
