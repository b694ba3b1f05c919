#!/usr/bin/env tclsh
package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] soa.tcl]

namespace eval hbm {
    # die nets of the bonded signal pins, each with an ESD pad
    variable pins {rf_in rf_out test_pin iref}

    # Well or substrate resistance of each ESD diode times its width, in ohm um, worked
    # from the drawing in the note "Series resistance of the ESD diodes"
    variable well_ohm_um [dict create pad_n 4022 pad_p 2242 clamp_gg 6932 clamp_rc 56310]

    # value that takes the kit's own body network out of an ESD device
    variable open_ohms 1e9

    # ZAPS
    # name, zapped pin, ground pin and charge in kV; pins numbered as in kagrel_hbm.inc.
    # src is left out, because its bonds end on the package ground with the vss bonds.
    # The group pos_vss repeats the positive zaps to vss for the recorded sweep.
    variable zaps {
        rf_in {
            {rf_in_pos_vss 1 6 2} {rf_in_neg_vss 1 6 -2}
            {rf_in_pos_vdd 1 5 2} {rf_in_neg_vdd 1 5 -2}
        }
        rf_out {
            {rf_out_pos_vss 2 6 2} {rf_out_neg_vss 2 6 -2}
            {rf_out_pos_vdd 2 5 2} {rf_out_neg_vdd 2 5 -2}
        }
        test_pin {
            {test_pos_vss 3 6 2} {test_neg_vss 3 6 -2}
            {test_pos_vdd 3 5 2} {test_neg_vdd 3 5 -2}
        }
        iref {
            {iref_pos_vss 4 6 2} {iref_neg_vss 4 6 -2}
            {iref_pos_vdd 4 5 2} {iref_neg_vdd 4 5 -2}
        }
        supply {
            {vdd_pos_vss 5 6 2} {vdd_neg_vss 5 6 -2}
            {rf_in_pos_rf_out 1 2 2} {rf_in_neg_rf_out 1 2 -2}
        }
        pos_vss {
            {rf_in_pos_vss 1 6 2} {rf_out_pos_vss 2 6 2} {test_pos_vss 3 6 2}
            {iref_pos_vss 4 6 2} {vdd_pos_vss 5 6 2}
        }
    }
    variable pin_nets {1 rf_in 2 rf_out 3 test_pin 4 iref 5 vdd 6 vss}
}

# ESD DEVICES
# The class of a kit MOS {path model d g s b params}: an off pad device with one end on a
# pin and its gate, other end and body on its own rail, or an NMOS straight across the
# supply, grounded-gate or driven.
proc hbm::class_of {device} {
    variable pins
    lassign $device path model d g s b
    set type [expr {[string match *nfet* $model] ? "n" : "p"}]
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    if {$b ne $rail} {
        return ""
    }
    if {[lsort [list $d $s]] eq {vdd vss}} {
        if {$type ne "n"} {
            return ""
        }
        return [expr {$g eq "vss" ? "clamp_gg" : "clamp_rc"}]
    }
    if {$g ne $rail} {
        return ""
    }
    if {($d in $pins && $s eq $rail) || ($s in $pins && $d eq $rail)} {
        return pad_$type
    }
    return ""
}

proc hbm::width_of {device} {
    set params [lindex $device 6]
    if {![dict exists $params w]} {
        error "[lindex $device 0] has no w"
    }
    set width [dict get $params w]
    if {![string is double -strict $width] || $width <= 0} {
        error "[lindex $device 0] has w = $width"
    }
    return $width
}

# {path model class pin side width ohms} of every ESD device, with pin its pad net (vdd for
# a clamp) and side the terminal (d or s) on that net
proc hbm::esd_devices {devices} {
    variable well_ohm_um
    set found {}
    foreach device $devices {
        set class [class_of $device]
        if {$class eq ""} continue
        lassign $device path model d g s
        if {[string match clamp_* $class]} {
            set pin vdd
        } else {
            set pin [expr {$d in {vdd vss} ? $s : $d}]
        }
        set side [expr {$d eq $pin ? "d" : "s"}]
        set width [width_of $device]
        set ohms [expr {double([dict get $well_ohm_um $class]) / $width}]
        lappend found [list $path $model $class $pin $side $width $ohms]
    }
    if {![llength $found]} {
        error "no ESD device in the netlist"
    }
    return $found
}

# ngspice's name of the MOS inside a kit instance
proc hbm::spice_name {path model} {
    return "m.$path.m$model"
}

# GROUPS
# The devices of one class on one pin share one current. The first of them stands for the
# group, scaled by the group's width over its own. Returns a dict from PIN_CLASS to
# {name side scale}.
proc hbm::groups {esd} {
    set first [dict create]
    set total [dict create]
    foreach item $esd {
        lassign $item path model class pin side width
        set key ${pin}_$class
        if {![dict exists $first $key]} {
            dict set first $key [list [spice_name $path $model] $side $width]
            dict set total $key $width
        } else {
            dict set total $key [expr {[dict get $total $key] + $width}]
        }
    }
    set groups [dict create]
    dict for {key entry} $first {
        lassign $entry name side width
        dict set groups $key [list $name $side [expr {double([dict get $total $key]) / $width}]]
    }
    return $groups
}

# every net that a figure reads: the terminals and bodies of the MOS devices and M0's gate
proc hbm::wave_nets {devices} {
    set nets [list gate src vdd vss]
    foreach device $devices {
        foreach net [lrange $device 2 5] {
            if {$net ne "0"} {
                lappend nets $net
            }
        }
    }
    return [lsort -unique $nets]
}

# the channel and junction vectors of a group's first device on its pin side
proc hbm::current_vectors {name side} {
    return [list "@$name\[id\]" "@$name\[ib$side\]"]
}

proc hbm::group_zaps {group} {
    variable zaps
    if {![dict exists $zaps $group]} {
        error "unknown zap group $group (one of [join [dict keys $zaps] {, }])"
    }
    return [dict get $zaps $group]
}

# CONTROL FILE
# The ESD devices with their resistances, the group's zaps and the vectors to write, as
# a control block that sets variables for the deck
proc hbm::control_text {run_dir group} {
    variable open_ohms
    variable pins
    set devices [soa::run_devices $run_dir]
    set esd [esd_devices $devices]
    set names {}
    set ohms {}
    foreach item $esd {
        lassign $item path model class pin side width value
        lappend names [spice_name $path $model]
        lappend ohms [format %.6g $value]
    }
    set saves [concat [wave_nets $devices] $pins i(lhbm)]
    dict for {key entry} [groups $esd] {
        lassign $entry name side
        lappend saves {*}[current_vectors $name $side]
    }
    set zap_names {}
    set zap_pins {}
    set ground_pins {}
    set charges {}
    foreach zap [group_zaps $group] {
        lassign $zap name zapped ground kilovolts
        lappend zap_names $name
        lappend zap_pins $zapped
        lappend ground_pins $ground
        lappend charges $kilovolts
    }
    return "* ESD devices, their well resistance, the zaps and the vectors to write
.control
set hbm_devices = ( [join $names] )
set hbm_well_ohms = ( [join $ohms] )
set hbm_open_ohms = $open_ohms
set hbm_zaps = ( [join $zap_names] )
set hbm_zap_pins = ( [join $zap_pins] )
set hbm_ground_pins = ( [join $ground_pins] )
set hbm_zap_kv = ( [join $charges] )
set hbm_saves = ( [join [lsort -unique $saves]] )
.endc
"
}

# The supply clamps' current as one expression of the vectors that the deck must save,
# for the power-up bench
proc hbm::clamp_text {run_dir} {
    set devices [soa::run_devices $run_dir]
    set terms {}
    set saves {}
    dict for {key entry} [groups [esd_devices $devices]] {
        if {![string match vdd_clamp_* $key]} continue
        lassign $entry name side scale
        lassign [current_vectors $name $side] channel junction
        lappend terms "[format %.6g $scale]*($channel+$junction)"
        lappend saves $channel $junction
    }
    if {![llength $terms]} {
        error "no supply clamp in the netlist"
    }
    return "* supply clamps' current and the vectors it needs
.control
set clamp_current = \"[join $terms +]\"
set clamp_saves = ( [join $saves] )
.endc
"
}

# FIGURES
proc hbm::peak_of {values} {
    set peak 0.0
    foreach value $values {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
    }
    return $peak
}

proc hbm::difference {waves a b} {
    lmap x [soa::column $waves $a] y [soa::column $waves $b] {expr {$x - $y}}
}

# Highest gate-oxide voltage, the gate against source, drain and body, over every MOS but
# M0's fingers and the pad devices, whose gate and drain span the pad itself, as
# {volts path}
proc hbm::oxide_peak {devices waves} {
    set peak 0.0
    set worst ""
    set seen [dict create]
    foreach device $devices {
        lassign $device path model d g s b
        if {$g eq "gate" && "src" in [list $d $s]} continue
        if {[string match pad_* [class_of $device]]} continue
        foreach other [list $s $d $b] {
            if {$other eq $g} continue
            set key [list $g $other]
            if {![dict exists $seen $key]} {
                dict set seen $key [peak_of [difference $waves $g $other]]
            }
            if {[dict get $seen $key] > $peak} {
                set peak [dict get $seen $key]
                set worst $path
            }
        }
    }
    return [list $peak $worst]
}

# Figures of one zap from its waveform file, as a list of name value, and the device that
# sets its oxide figure. Every pad is read against the ground pin at the peak current, and
# pad_v is the zapped one's magnitude.
proc hbm::zap_figures {run_dir zap devices groups} {
    variable pin_nets
    variable pins
    lassign $zap name zapped ground
    set zapped_net [dict get $pin_nets $zapped]
    set ground_net [dict get $pin_nets $ground]

    set needed [concat [wave_nets $devices] $pins $ground_net i(lhbm)]
    dict for {key entry} $groups {
        lassign $entry vector side
        lappend needed {*}[current_vectors $vector $side]
    }
    set waves [soa::read_waves [file join $run_dir hbm_$name] [lsort -unique $needed]]

    set peak_index 0
    set peak_current 0.0
    set index 0
    foreach value [soa::column $waves i(lhbm)] {
        if {abs($value) > $peak_current} {
            set peak_current [expr {abs($value)}]
            set peak_index $index
        }
        incr index
    }
    set ground_at_peak [lindex [soa::column $waves $ground_net] $peak_index]
    set pads {}
    foreach net [list {*}$pins vdd] {
        set at_peak($net) [expr {[lindex [soa::column $waves $net] $peak_index] - $ground_at_peak}]
        lappend pads ${name}_${net}_at_peak_v $at_peak($net)
    }
    lassign [oxide_peak $devices $waves] oxide worst

    set figures [list \
        ${name}_m0_gate_v [peak_of [difference $waves gate src]] \
        ${name}_oxide_v $oxide \
        ${name}_vdd_v [peak_of [difference $waves vdd vss]] \
        ${name}_pad_v [expr {abs($at_peak($zapped_net))}] \
        ${name}_peak_a $peak_current {*}$pads]
    dict for {key entry} $groups {
        lassign $entry vector side scale
        lassign [current_vectors $vector $side] channel junction
        set sign [expr {$side eq "d" ? 1 : -1}]
        set current [lmap i [soa::column $waves $channel] j [soa::column $waves $junction] {
            expr {$scale * ($sign * $i + $j)}
        }]
        lappend figures ${name}_${key}_a [peak_of $current]
    }
    return [list $figures $worst]
}

# REPORT
# Each zap's figures, then the group's worst of M0's gate, the other oxides and the supply
proc hbm::report {run_dir group} {
    set devices [soa::run_devices $run_dir]
    set groups [groups [esd_devices $devices]]
    set worst [dict create m0_gate_v 0.0 oxide_v 0.0 vdd_v 0.0]
    foreach zap [group_zaps $group] {
        set name [lindex $zap 0]
        lassign [zap_figures $run_dir $zap $devices $groups] figures device
        puts "$name: highest oxide voltage on $device"
        foreach {figure value} $figures {
            puts "$figure = [format %.4g $value]"
            foreach kind [dict keys $worst] {
                if {$figure eq "${name}_$kind" && $value > [dict get $worst $kind]} {
                    dict set worst $kind $value
                }
            }
        }
    }
    dict for {kind value} $worst {
        puts "$kind = [format %.4g $value]"
    }
}

# MAIN
# tclsh hbm.tcl control GROUP DIR FILE writes the zap deck's control block into FILE,
# tclsh hbm.tcl clamps DIR FILE the power-up deck's, and tclsh hbm.tcl report GROUP [DIR]
# prints the figures. DIR is the run folder, $SIGNOFF_DIR by default.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set action [lindex $argv 0]
        if {$action eq "control" && [llength $argv] == 4} {
            lassign $argv action group run_dir path
            set text [hbm::control_text $run_dir $group]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        } elseif {$action eq "clamps" && [llength $argv] == 3} {
            lassign $argv action run_dir path
            set channel [open $path w]
            puts -nonewline $channel [hbm::clamp_text $run_dir]
            close $channel
        } elseif {$action eq "report" && [llength $argv] in {2 3}} {
            set group [lindex $argv 1]
            if {[llength $argv] == 3} {
                set run_dir [lindex $argv 2]
            } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
                set run_dir $env(SIGNOFF_DIR)
            } else {
                error "no run folder given and SIGNOFF_DIR is not set"
            }
            hbm::report $run_dir $group
        } else {
            error "usage: hbm.tcl control GROUP RUN_DIR FILE | clamps RUN_DIR FILE | report GROUP \[RUN_DIR\]"
        }
    } message]} {
        puts stderr "hbm.tcl: $message"
        exit 1
    }
}
