# Parallel resistance of 30 + j87 ohm: (30^2 + 87^2)/30 = (900 + 7569)/30 = 282.3 ohm.
# expect parallel = 282.3 rel 1e-6
#
# Gate resistance: 3 um by 0.15 um poly at 48 ohm/sq, contacted at both ends,
# 3/(12*0.15) = 1.6667 squares = 80 ohm, plus 75 ohm contact, per finger.
# 155/90 fingers = 1.7222 ohm.
# expect gate = 1.72222 rel 1e-5
#
# 1 nH at Q 30 and 2.44 GHz: w0 = 1.53310e10, X = 15.331 ohm, R = 0.51103 ohm.
# expect coil_r = 0.51103 rel 1e-4
# expect coil_x = 15.3310 rel 1e-4
# 15 pF at Q 100: X = -1/(w0 C) = -4.3485 ohm, R = 0.043485 ohm.
# expect cap_r = 0.043485 rel 1e-4
# expect cap_x = -4.3485 rel 1e-4
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set w [expr {2*acos(-1)*2.44e9}]
set parallel [parallel_resistance 30 87]
set gate [gate_resistance 48 3e-6 0.15e-6 90 75]
lassign [coil 1e-9 30 $w] coil_r coil_x
lassign [capacitor 15e-12 100 $w] cap_r cap_x

foreach name {parallel gate coil_r coil_x cap_r cap_x} {
    puts "$name = [set $name]"
}
