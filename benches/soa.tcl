#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval soa {
    variable top_cell kagrel_top
    variable modes {normal detector}
    variable mos_pattern {^sky130_fd_pr__.*[np]fet_}
}

# NETLIST
# One SPICE file as logical lines {file:line text}, lower case, with continuations joined
# and comments and control blocks dropped.
proc soa::read_lines {path deck} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    set in_control 0
    foreach raw [split [string tolower $text] \n] {
        incr number
        set line [string trim $raw]
        if {$number == 1 && $deck} continue
        regsub {(^|\s)[;$].*} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string match .control* $line]} {
            set in_control 1
            continue
        }
        if {[string match .endc* $line]} {
            set in_control 0
            continue
        }
        if {$in_control} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list "$path:$number" $line]
    }
    return $lines
}

# Node tokens of a line, after the name and before the first key=value or params:
proc soa::nodes_of {fields} {
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0 || $field eq "params:"} break
        lappend nodes $field
    }
    return $nodes
}

# The included cells, then the deck whose first line is its title. Returns a dict with
# the key top (the top level's instances) and subckt, a dict of {ports instances where}.
# An instance is {name nodes target where}.
proc soa::parse {cells deck} {
    set netlist [dict create]
    dict set netlist top {}
    set current ""
    foreach path [list $cells $deck] is_deck {0 1} {
        foreach entry [read_lines $path $is_deck] {
            lassign $entry where line
            regsub -all {\s*=\s*} $line = line
            set fields [regexp -all -inline {\S+} $line]
            set first [lindex $fields 0]

            if {$first eq ".subckt"} {
                if {$current ne ""} {
                    error "$where: .subckt inside .subckt $current"
                }
                set nodes [nodes_of $fields]
                if {![llength $nodes]} {
                    error "$where: .subckt with no name"
                }
                set current [lindex $nodes 0]
                set ports [lrange $nodes 1 end]
                set body {}
                continue
            }
            if {$first eq ".ends"} {
                if {$current eq ""} {
                    error "$where: .ends with no .subckt"
                }
                if {[dict exists $netlist subckt $current]} {
                    lassign [dict get $netlist subckt $current] old_ports old_body old_where
                    if {$old_ports ne $ports || [lmap item $old_body {lrange $item 0 2}] ne [lmap item $body {lrange $item 0 2}]} {
                        error "$where: .subckt $current differs from its definition at $old_where"
                    }
                } else {
                    dict set netlist subckt $current [list $ports $body $where]
                }
                set current ""
                continue
            }
            if {[string index $first 0] eq "."} continue

            set kind [string index $first 0]
            if {$kind ni {x m}} continue
            set nodes [nodes_of $fields]
            if {$kind eq "x"} {
                if {[llength $nodes] < 2} {
                    error "$where: instance $first has no subcircuit"
                }
                set target [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
            } else {
                if {[llength $nodes] < 5} {
                    error "$where: MOS $first needs four nodes and a model"
                }
                set target [lindex $nodes 4]
                set nodes [lrange $nodes 0 3]
            }
            set params [dict create]
            foreach field $fields {
                if {[regexp {^([a-z_][a-z0-9_]*)=(.+)$} $field -> key value]} {
                    dict set params $key $value
                }
            }
            set instance [list $first $nodes $target $where $params]
            if {$current eq ""} {
                dict lappend netlist top $instance
            } else {
                lappend body $instance
            }
        }
        if {$current ne ""} {
            error "$path: .subckt $current has no .ends"
        }
    }
    return $netlist
}

# HIERARCHY
# Every kit MOS below the one top-level instance of the top cell, as
# {path model d g s b params} with nets named as ngspice names them (x1.xdet.dgate, or the
# top net itself) and params the instance's key=value pairs.
proc soa::devices {netlist} {
    variable top_cell
    set tops [lsearch -all -inline -index 2 [dict get $netlist top] $top_cell]
    if {[llength $tops] != 1} {
        error "found [llength $tops] top-level instances of $top_cell, expected one"
    }
    lassign [lindex $tops 0] name nodes
    set found {}
    walk $netlist $name $top_cell $nodes found
    if {![llength $found]} {
        error "no MOS device below $name"
    }
    return $found
}

proc soa::walk {netlist path cell nets found_name} {
    variable mos_pattern
    upvar 1 $found_name found
    if {![dict exists $netlist subckt $cell]} {
        error "no .subckt $cell for $path"
    }
    lassign [dict get $netlist subckt $cell] ports body where
    if {[llength $ports] != [llength $nets]} {
        error "$path: [llength $nets] nodes for the [llength $ports] ports of $cell ($where)"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    foreach instance $body {
        lassign $instance name nodes target place params
        set local {}
        foreach node $nodes {
            if {$node in {0 gnd}} {
                lappend local 0
            } elseif {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } else {
                lappend local $path.$node
            }
        }
        if {[string index $name 0] eq "m" || [regexp $mos_pattern $target]} {
            if {[llength $local] != 4} {
                error "$place: MOS $name has [llength $local] nodes, expected d g s b"
            }
            lappend found [list $path.$name $target {*}$local $params]
        } elseif {[string index $name 0] eq "x"} {
            if {[string match sky130_fd_pr__* $target] && ![dict exists $netlist subckt $target]} continue
            walk $netlist $path.$name $target $local found
        }
    }
}

proc soa::nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 2 4] {
            if {$net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}

# WAVEFORMS
# ngspice's wrdata with wr_singlescale and wr_vecnames: a header of vector names, then
# one row per time point. Returns a dict of the named columns as lists.
proc soa::read_waves {path names} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set header ""
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $header] || [string is double -strict [lindex $header 0]]} {
        close $channel
        error "$path has no header line of vector names"
    }
    set columns [dict create]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            close $channel
            error "$path has no column $name"
        }
        lappend indices $index
        dict set columns $name {}
    }

    set width [llength $header]
    set rows 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $width} {
            close $channel
            error "$path:$number: expected $width columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                close $channel
                error "$path:$number: \"$field\" is not a number"
            }
        }
        foreach name $names index $indices {
            dict lappend columns $name [lindex $fields $index]
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "$path has too few time points ($rows)"
    }
    return $columns
}

# EXTREMES
# Highest magnitude of Vgs, Vgd and Vds of each device over every time point, as
# {path model d g s vgs vgd vds}. Node pairs are worked once and shared.
proc soa::extremes {devices waves} {
    set pairs [dict create]
    set result {}
    foreach device $devices {
        lassign $device path model d g s
        set figures {}
        foreach {a b} [list $g $s $g $d $d $s] {
            set key [list $a $b]
            if {![dict exists $pairs $key]} {
                set peak 0.0
                if {$a ne $b} {
                    set left [column $waves $a]
                    set right [column $waves $b]
                    foreach x $left y $right {
                        set magnitude [expr {abs($x - $y)}]
                        if {$magnitude > $peak} {
                            set peak $magnitude
                        }
                    }
                }
                dict set pairs $key $peak
            }
            lappend figures [dict get $pairs $key]
        }
        lappend result [list $path $model $d $g $s {*}$figures]
    }
    return $result
}

proc soa::column {waves net} {
    if {$net eq "0"} {
        set length [llength [lindex [dict values $waves] 0]]
        return [lrepeat $length 0.0]
    }
    if {![dict exists $waves $net]} {
        error "no waveform of net $net"
    }
    return [dict get $waves $net]
}

# The MOS devices of the netlist that a run folder simulated
proc soa::run_devices {run_dir} {
    devices [parse [file join $run_dir cells.spice] [file join $run_dir run.sp]]
}

# REPORT
proc soa::format_volts {value} {
    format %.4f $value
}

# Prints one line per device and mode, the worst device, and the figures.
proc soa::report {run_dir} {
    variable modes
    set devices [run_devices $run_dir]
    set nets [nets $devices]

    set overall 0.0
    set worst ""
    set kinds {vgs vgd vds}
    set kind_peaks [dict create vgs 0.0 vgd 0.0 vds 0.0]
    set mode_peaks [dict create]
    foreach mode $modes {
        set waves [read_waves [file join $run_dir soa_$mode.txt] $nets]
        set mode_peak 0.0
        foreach row [extremes $devices $waves] {
            lassign $row path model d g s
            set values [lrange $row 5 7]
            puts [format "%-9s %-34s vgs %s  vgd %s  vds %s  (d %s, g %s, s %s)" $mode $path \
                {*}[lmap value $values {format_volts $value}] $d $g $s]
            foreach kind $kinds value $values {
                if {$value > [dict get $kind_peaks $kind]} {
                    dict set kind_peaks $kind $value
                }
                if {$value > $mode_peak} {
                    set mode_peak $value
                }
                if {$value > $overall} {
                    set overall $value
                    set worst [list $mode $kind $path $d $g $s]
                }
            }
        }
        dict set mode_peaks $mode $mode_peak
    }

    lassign $worst mode kind path d g s
    puts "highest: [format_volts $overall] V, $kind of $path in $mode mode (d $d, g $g, s $s)"
    puts "soa_v = [format_volts $overall]"
    foreach mode $modes {
        puts "soa_${mode}_v = [format_volts [dict get $mode_peaks $mode]]"
    }
    foreach kind $kinds {
        puts "soa_${kind}_v = [format_volts [dict get $kind_peaks $kind]]"
    }
}

# The nets that the deck must save, as a control block that sets soa_nets.
proc soa::save_list {run_dir} {
    set nets [nets [run_devices $run_dir]]
    return "* nets of the macro's MOS devices\n.control\nset soa_nets = ( [join $nets] )\n.endc\n"
}

# MAIN
# tclsh soa.tcl nets DIR FILE writes the save list into FILE, and tclsh soa.tcl
# [--modes MODE,...] [DIR] prints the figures of the runs soa_MODE.txt, normal and detector
# by default. DIR is the run folder, $SIGNOFF_DIR by default. ngspice's shell
# command takes a > on its line as its own redirection, so the list is written here.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "nets"} {
            if {[llength $argv] != 3} {
                error "usage: soa.tcl nets RUN_DIR FILE"
            }
            lassign $argv action run_dir path
            set text [soa::save_list $run_dir]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        } else {
            if {[lindex $argv 0] eq "--modes"} {
                if {[llength $argv] < 2 || ![regexp {^[a-z]+(,[a-z]+)*$} [lindex $argv 1]]} {
                    error "usage: soa.tcl \[--modes MODE,MODE...\] \[RUN_DIR\]"
                }
                set soa::modes [split [lindex $argv 1] ,]
                set argv [lrange $argv 2 end]
            }
            if {[llength $argv] > 1} {
                error "usage: soa.tcl \[--modes MODE,MODE...\] \[RUN_DIR\]"
            } elseif {[llength $argv]} {
                set run_dir [lindex $argv 0]
            } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
                set run_dir $env(SIGNOFF_DIR)
            } else {
                error "no run folder given and SIGNOFF_DIR is not set"
            }
            soa::report $run_dir
        }
    } message]} {
        puts stderr "soa.tcl: $message"
        exit 1
    }
}
