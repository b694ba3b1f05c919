# The bypass fit of the model bench from the three bypass tone tables of a run folder,
# with the bench's own levels and table reading
set root [file normalize [file join [file dirname [info script]] .. ..]]
# sourced, the bench defines its procedures and settings and does not run
source [file join $root model model_bench.tcl]

proc gain {folder dbm} {
    tone_table_gain [file join $folder tone_[level_name $dbm][mode_suffix bypass].txt] $dbm
}

if {[llength $argv] != 1} {
    puts stderr "usage: bypass_refit.tcl RUN_FOLDER"
    exit 1
}
set folder [lindex $argv 0]
lassign $bypass_fit_levels low high
set fit [fit::solve $low [gain $folder $low] $high [gain $folder $high]]
set coefficients [fit::coefficients $fit]
set a1 [dict get $coefficients a1]
set a3 [dict get $coefficients a3]
puts [format "a1_bypass = %.5g" $a1]
puts [format "a3_bypass = %.5g" $a3]
puts [format "g3_angle_bypass_deg = %.1f" [dict get $coefficients angle_deg]]
puts [format "check_error_bypass = %.3f" [fit::check_error $fit $bypass_check_level [gain $folder $bypass_check_level]]]
puts [format "fitted_iip3_bypass_dbm = %.2f" [fit::cubic_iip3_dbm $a1 $a3]]
