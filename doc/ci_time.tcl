#!/usr/bin/env tclsh
package require Tcl 8.6
package require json

namespace eval ci_time {}

# STAMPS
# make test writes date +%s.%N into test_start and test_end
proc ci_time::stamp {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the stamp $path"
    }
    set text [string trim [read $channel]]
    close $channel
    if {![string is double -strict $text] || $text <= 0} {
        error "$path holds \"$text\", not a time in seconds"
    }
    return $text
}

# FILE TIMES
# Tcl's file mtime has whole seconds only, so GNU stat gives the fractions. It is called
# for 200 files at a time to stay clear of the limit on a command line's length.
proc ci_time::times {paths} {
    set times {}
    for {set first 0} {$first < [llength $paths]} {incr first 200} {
        set group [lrange $paths $first [expr {$first + 199}]]
        if {[catch {exec stat --format %.3Y {*}$group} output]} {
            error "cannot read the file times: $output"
        }
        lappend times {*}[split $output \n]
    }
    if {[llength $times] != [llength $paths]} {
        error "stat gave [llength $times] times for [llength $paths] files"
    }
    foreach time $times {
        if {![string is double -strict $time]} {
            error "stat gave \"$time\" as a file time"
        }
    }
    return $times
}

# Every file below a folder. Folders are left out, because their times move whenever
# a file is added.
proc ci_time::files {folder} {
    set found [glob -nocomplain -directory $folder -types f * .*]
    foreach inner [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[files $inner]
    }
    return $found
}

# Start and end of a run folder. It must hold at least one command line (NAME.log.cmd),
# written as its command starts, and the log beside each. The start is the first command
# line and the end the last file written, because a run can hold copies with older times.
proc ci_time::span {folder} {
    set commands [glob -nocomplain -directory $folder -types f *.log.cmd]
    if {![llength $commands]} {
        error "$folder has no command line (*.log.cmd)"
    }
    foreach command $commands {
        set log [file rootname $command]
        if {![file isfile $log]} {
            error "$folder has [file tail $command] but no [file tail $log]"
        }
    }
    set first [tcl::mathfunc::min {*}[times $commands]]
    set last [tcl::mathfunc::max {*}[times [files $folder]]]
    return [list $first $last]
}

# REPORT
# report.json of signoff run: the configuration's name, its verdict, and each check's
# status and seconds
proc ci_time::report {path name} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [string trim [read $channel]]
    close $channel
    # tcllib's parser takes a complete object followed by junk, so the end is checked here
    if {[string index $text end] ne "\}" || [catch {json::json2dict $text} report]} {
        error "$path is not a complete JSON object"
    }
    foreach key {name verdict checks} {
        if {[catch {dict get $report $key} value] || $value eq ""} {
            error "$path has no $key"
        }
    }
    if {[dict get $report name] ne $name} {
        error "$path is the report of [dict get $report name], not of $name"
    }
    if {[catch {dict size [dict get $report checks]}]} {
        error "$path has no object of checks"
    }
    set checks {}
    dict for {check fields} [dict get $report checks] {
        if {[catch {dict get $fields seconds} seconds] || ![string is double -strict $seconds]} {
            error "$path gives check $check no seconds"
        }
        if {[catch {dict get $fields status} status] || $status eq ""} {
            error "$path gives check $check no status"
        }
        lappend checks [list $check $status $seconds]
    }
    if {![llength $checks]} {
        error "$path lists no checks"
    }
    return [list [dict get $report verdict] $checks]
}

# RUN FOLDERS
# Each folder below spec/BENCH is one run of the bench (a corner or a sample). Returns a
# row {bench runs summed longest longest_run} for each bench.
proc ci_time::benches {folder} {
    set rows {}
    foreach bench [glob -nocomplain -directory $folder -types d *] {
        set runs {}
        foreach run [glob -nocomplain -directory $bench -types d *] {
            lassign [span $run] first last
            lappend runs [list [file tail $run] [expr {$last - $first}]]
        }
        if {![llength $runs]} {
            error "$bench has no run folders"
        }
        lappend rows [list [file tail $bench] {*}[totals $runs]]
    }
    return $rows
}

# Each folder below faults is one planted fault, with its patch, build and own run
proc ci_time::faults {folder} {
    set rows {}
    foreach fault [glob -nocomplain -directory $folder -types d *] {
        lassign [span $fault] first last
        set seconds [expr {$last - $first}]
        lappend rows [list [file tail $fault] 1 $seconds $seconds ""]
    }
    return $rows
}

# Run count, summed and longest time of a list of {run seconds}. Of equal longest runs
# the first in name order is given.
proc ci_time::totals {runs} {
    set sum 0.0
    set longest ""
    set longest_seconds -1.0
    foreach run [lsort -dictionary -index 0 $runs] {
        lassign $run name seconds
        set sum [expr {$sum + $seconds}]
        if {$seconds > $longest_seconds} {
            set longest $name
            set longest_seconds $seconds
        }
    }
    return [list [llength $runs] $sum $longest_seconds $longest]
}

# CONFIGURATION
proc ci_time::configuration {folder start end} {
    set name [file tail $folder]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    foreach required {.signoff report.json} {
        if {![file isfile [file join $folder $required]]} {
            error "$folder has no $required"
        }
    }
    lassign [times [list [file join $folder .signoff] [file join $folder report.json]]] first last
    if {$first < $start || $last > $end} {
        error "$folder is not from the timed run: it ran from [clock_text $first] to\
            [clock_text $last], outside [clock_text $start] to [clock_text $end]"
    }
    lassign [report [file join $folder report.json] $name] verdict checks

    set benches [benches [file join $folder spec]]
    set faults [faults [file join $folder faults]]
    foreach {check rows} [list spec $benches faults $faults] {
        set found [lsearch -inline -index 0 $checks $check]
        if {![llength $rows] && $found ne "" && [lindex $found 1] ne "n/a"} {
            error "$folder has a $check check in report.json but no run folders in $check/"
        }
    }

    set lines {}
    lappend lines [format "%s: %s s, verdict %s, from %s to %s" $name \
        [seconds_text [expr {$last - $first}]] $verdict [clock_text $first] [clock_text $last]]
    set parts {}
    set idle {}
    foreach check [lsort -real -decreasing -index 2 $checks] {
        lassign $check check status seconds
        if {$status eq "n/a"} {
            lappend idle $check
        } else {
            lappend parts "$check [seconds_text $seconds] s"
        }
    }
    lappend lines "checks in report.json: [join $parts {, }]"
    if {[llength $idle]} {
        lappend lines "not applicable: [join [lsort $idle] {, }]"
    }
    foreach {kind rows} [list bench $benches fault $faults] {
        if {[llength $rows]} {
            lappend lines "" [table $kind $rows]
        }
    }
    return [join $lines \n]
}

# TEXT
proc ci_time::seconds_text {seconds} {
    format %.1f $seconds
}

proc ci_time::clock_text {seconds} {
    clock format [expr {int($seconds)}] -format {%Y-%m-%d %H:%M:%S} -gmt 1
}

# Rows {name runs summed longest longest_run}, the longest summed time first
proc ci_time::table {kind rows} {
    set lines [list [format "%-24s %5s %10s %10s  %s" $kind runs "summed s" "longest s" "longest run"]]
    foreach row [lsort -real -decreasing -index 2 [lsort -dictionary -index 0 $rows]] {
        lassign $row name count sum longest longest_name
        lappend lines [string trimright [format "%-24s %5d %10s %10s  %s" $name $count \
            [seconds_text $sum] [seconds_text $longest] $longest_name]]
    }
    return [join $lines \n]
}

# MAIN
# tclsh ci_time.tcl STAMPS RUN_FOLDER... prints the record. STAMPS holds test_start and
# test_end, and each RUN_FOLDER is build/signoff/NAME of one configuration.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 2} {
            error "usage: ci_time.tcl STAMPS RUN_FOLDER..."
        }
        set stamps [lindex $argv 0]
        set start [ci_time::stamp [file join $stamps test_start]]
        set end [ci_time::stamp [file join $stamps test_end]]
        if {$end < $start} {
            error "test_end ([ci_time::clock_text $end]) is before test_start ([ci_time::clock_text $start])"
        }
        set sections [list [join {
            "# The whole run is the time between the stamps that make test writes at its start and end."
            "# A configuration's run goes from the .signoff file of its folder to its report.json, and"
            "# the check times are the seconds that report.json gives each check. A bench run or a"
            "# fault goes from its first command line (*.log.cmd) to the last file written in its folder."
            "# Times of day are UTC."
        } \n]]
        lappend sections [format "make test: %s s, from %s to %s" [ci_time::seconds_text [expr {$end - $start}]] \
            [ci_time::clock_text $start] [ci_time::clock_text $end]]
        foreach folder [lrange $argv 1 end] {
            lappend sections [ci_time::configuration $folder $start $end]
        }
        puts [join $sections \n\n]
    } message]} {
        puts stderr "ci_time.tcl: $message"
        exit 1
    }
}
