# Ls = Rint*Ct/gm = 30*0.75e-12/0.05 = 0.45 nH.
# At 1 nH/mm two bonds of 0.9 mm give it, inside 0.5 to 2 mm.
# expect ls = 4.5e-10 rel 1e-6
# expect count = 2 rel 0
# expect length = 0.9e-3 rel 1e-6
#
# 0.2 nH needs 0.4 mm as two bonds, which is too short, so three bonds of 0.6 mm.
# expect short_count = 3 rel 0
# expect short_length = 0.6e-3 rel 1e-6
#
# 0.1 nH is below the three shortest bonds (0.5 nH/3 = 0.1667 nH) and is refused.
# expect refused = 1 rel 0
source [file join [file dirname [info script]] .. .. sizing kagrel_sizing.tcl]

set parameters [read_values [file join [file dirname [info script]] .. .. sizing params.txt]]
set ls [source_inductance 30 0.05 0.75e-12]
lassign [source_bonds $ls $parameters] count length
lassign [source_bonds 0.2e-9 $parameters] short_count short_length
set refused [expr {[catch {source_bonds 0.1e-9 $parameters} message] && [string match "Ls of 0.100 nH is shorter than the source bonds (0.167 nH)" $message]}]

foreach name {ls count length short_count short_length refused} {
    puts "$name = [set $name]"
}
