package require Tcl 8.6

namespace eval spectrum {
    variable least_samples_per_period 8
}

# TABLE FILES
# ngspice's wrdata with wr_singlescale and wr_vecnames: one header line of vector names,
# then one row of numbers per sample.
proc spectrum::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {![llength $names] && ![llength $rows] && ![string is double -strict [lindex $fields 0]]} {
            set names $fields
            continue
        }
        if {[llength $names] && [llength $fields] != [llength $names]} {
            error "$path:$number: expected [llength $names] columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path:$number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }

    if {![llength $names]} {
        error "$path has no header line of column names"
    }
    if {[llength $rows] < 2} {
        error "$path has too few samples ([llength $rows]) for a spectrum"
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend columns $name [expr {double($value)}]
        }
    }
    return $columns
}

proc spectrum::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (the table has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# PHASORS
# The complex amplitude Z of each frequency over the last window seconds of the samples,
# so that a tone reads as Re(Z exp(j w t)): cos(w t + p) gives magnitude 1 at angle p.
# The window must hold a whole number of steps and a whole number of periods of every
# frequency, so that no tone leaks into another.
proc spectrum::phasors {times values window frequencies} {
    variable least_samples_per_period
    set count [llength $times]
    if {$count != [llength $values]} {
        error "the time and value columns differ in length ($count and [llength $values])"
    }
    if {$count < 2} {
        error "too few samples ($count) for a spectrum"
    }

    set step [expr {([lindex $times end] - [lindex $times 0])/($count - 1)}]
    if {$step <= 0} {
        error "the time column does not increase"
    }
    set window_steps [expr {round($window/$step)}]
    if {abs($window_steps*$step - $window) > 1e-6*$window} {
        error [format "the window of %.6g s is not a whole number of steps of %.6g s" $window $step]
    }
    if {$window_steps > $count} {
        error [format "too few samples: the window of %.6g s needs %d, the table holds %d" $window $window_steps $count]
    }

    set first [expr {$count - $window_steps}]
    set start [lindex $times $first]
    for {set k 0} {$k < $count} {incr k} {
        set expected [expr {[lindex $times 0] + $k*$step}]
        if {abs([lindex $times $k] - $expected) > 1e-3*$step} {
            error [format "the time step is not uniform at sample %d (%.9g s, expected %.9g s)" $k [lindex $times $k] $expected]
        }
    }

    set result {}
    foreach frequency $frequencies {
        set periods [expr {$frequency*$window}]
        if {abs($periods - round($periods)) > 1e-6*max(1.0, $periods)} {
            error [format "the window of %.6g s is not a whole number of periods of %.6g Hz" $window $frequency]
        }
        if {$frequency*$step*$least_samples_per_period > 1.0} {
            error [format "the step of %.6g s is too coarse for %.6g Hz" $step $frequency]
        }

        # sum over the window, with the phase taken from each sample's own time
        set omega [expr {2.0*acos(-1.0)*$frequency}]
        set real 0.0
        set imaginary 0.0
        foreach time [lrange $times $first end] value [lrange $values $first end] {
            set angle [expr {$omega*$time}]
            set real [expr {$real + $value*cos($angle)}]
            set imaginary [expr {$imaginary - $value*sin($angle)}]
        }
        lappend result [list [expr {2.0*$real/$window_steps}] [expr {2.0*$imaginary/$window_steps}]]
    }
    return $result
}
