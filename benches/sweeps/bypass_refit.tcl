# The bypass fit of the model bench from the three bypass tone tables of a run folder
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model spectrum.tcl]
source [file join $root model fit.tcl]

proc gain {folder dbm} {
    set name tone_[string map {- m} $dbm]_bypass.txt
    set columns [spectrum::read_table [file join $folder $name]]
    set times [spectrum::column $columns time]
    set window [expr {20/2.44e9}]
    lassign [spectrum::phasors $times [spectrum::column $columns v(sig)] $window 2.44e9] source
    lassign [spectrum::phasors $times [spectrum::column $columns v(port2)] $window 2.44e9] output
    fit::cdiv $output [fit::cscale $source 0.5]
}

if {[llength $argv] != 1} {
    puts stderr "usage: bypass_refit.tcl RUN_FOLDER"
    exit 1
}
set folder [lindex $argv 0]
set fit [fit::solve -15 [gain $folder -15] -5 [gain $folder -5]]
set coefficients [fit::coefficients $fit]
set a1 [dict get $coefficients a1]
set a3 [dict get $coefficients a3]
puts [format "a1_bypass = %.5g" $a1]
puts [format "a3_bypass = %.5g" $a3]
puts [format "g3_angle_bypass_deg = %.1f" [dict get $coefficients angle_deg]]
puts [format "check_error_bypass = %.3f" [fit::check_error $fit -10 [gain $folder -10]]]
puts [format "fitted_iip3_bypass_dbm = %.2f" [fit::cubic_iip3_dbm $a1 $a3]]
