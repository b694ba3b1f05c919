#!/usr/bin/env tclsh
# The input match follows "A 5.3 mW, 2.4 GHz ESD Protected Low-Noise Amplifier
# in a 0.13 um RFCMOS Technology", Section II, extended with the losses of every
# part. The device noise follows T. H. Lee, "The Design of CMOS Radio-Frequency
# Integrated Circuits", chapter on LNA design (channel and induced gate noise
# with their correlation). vdd and vss sit on their bonds as in the fixture, and
# the bias reference is an AC ground.

package require Tcl 8.6

source [file join [file dirname [info script]] nodal.tcl]

set reference_kelvin 290.0

# LOSSY PARTS
# A q of 0 means lossless.
proc coil {inductance q w} {
    set x [expr {$w*$inductance}]
    list [expr {$q > 0 ? $x/$q : 0.0}] $x
}
proc capacitor {capacitance q w} {
    set x [expr {-1.0/($w*$capacitance)}]
    list [expr {$q > 0 ? -$x/$q : 0.0}] $x
}

# INPUT FILES
proc read_values {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: cannot parse \"[string trim $line]\""
        }
        if {![string is double -strict $value]} {
            error "$path:$number: $name is not a number (\"$value\")"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc require_positive {values names source} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: $name is missing"
        }
        if {[dict get $values $name] <= 0} {
            error "$source: $name must be positive (got [dict get $values $name])"
        }
    }
}

set parameter_names {
    frequency band_low band_high source_resistance target_gain_db tap_cap
    pad_cap bond_inductance bond_q bond_pitch gate_bond_length output_bond_length
    source_bond_min_length source_bond_max_length source_bond_min_count source_bond_max_count
    supply_bond_length supply_bond_count
    spiral_q board_coil_q board_cap_q dc_block gate_trace_resistance
    poly_sheet gate_finger_width gate_length gate_fingers gate_contact bias_resistor
    cascode_bypass cascode_damping cascode_bias_resistor tap_bias_resistor
    supply_decoupling snubber_resistance snubber_cap
    noise_alpha gate_noise_ratio noise_correlation
    cex_max gate_coil_max intermediate_min intermediate_max
}
set operating_point_names {
    gm cgg cgd gds gm1 gmb1 cd1 gd1 gamma_eff
    cesd_in_vss gesd_in_vss cesd_in_vdd gesd_in_vdd cesd_tap_vss gesd_tap_vss cesd_tap_vdd gesd_tap_vdd
    cdet_drain gdet_drain mim_cap poly_res
    cbyp_in gbyp_in cbyp_tap gbyp_tap cbyp_drain gbyp_drain
}

# Y-parameters of M0 (y0) and M1 (y1) at 2.44 GHz, gate, drain, source and body.
# These carry signs, so they are only required to be present.
set device_terminals {g d s b}
set admittance_names {}
foreach device {y0 y1} {
    foreach into $device_terminals {
        foreach driven $device_terminals {
            lappend admittance_names ${device}_${into}${driven}_re ${device}_${into}${driven}_im
        }
    }
}

# The bypass cell's coupling from rf_in to the tap carries a sign as well
lappend admittance_names cbyp_through gbyp_through

proc require_present {values names source} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: $name is missing"
        }
    }
}

# Cgs and Cgd come from the Y-parameters, because the BSIM operating-point
# cgs is negative here and its cgd leaves out the overlap.
proc device_values {op} {
    global device_terminals
    set cgs [expr {[dict get $op cgg] - [dict get $op cgd]}]
    if {$cgs <= 0} {
        error "operating point: cgg is not larger than cgd"
    }
    dict set op cgs $cgs
    foreach device {y0 y1} {
        set block {}
        foreach into $device_terminals {
            foreach driven $device_terminals {
                lappend block [list [dict get $op ${device}_${into}${driven}_re] [dict get $op ${device}_${into}${driven}_im]]
            }
        }
        dict set op $device $block
    }
    return $op
}

# Measured admittances are taken at the centre frequency. Their susceptances are
# scaled with frequency for the band edges, which holds while the band is a small
# fraction of fT.
proc scaled_block {block ratio} {
    lmap entry $block { list [lindex $entry 0] [expr {[lindex $entry 1]*$ratio}] }
}

proc measured {op conductance capacitance w} {
    list [dict get $op $conductance] [expr {$w*[dict get $op $capacitance]}]
}

# GATE RESISTANCE
# Fingers are contacted at both ends, so each carries a twelfth of its squares.
proc gate_resistance {sheet finger_width length fingers contact} {
    expr {($sheet*$finger_width/(12.0*$length) + $contact)/$fingers}
}

# BOND COUPLING
# Mutual inductance of two equal parallel straight filaments, from F. W. Grover,
# "Inductance Calculations: Working Formulas and Tables", the section on parallel
# filaments of equal length. mu0/(2 pi) is 2e-7 H/m.
proc filament_mutual {length distance} {
    set ratio [expr {double($length)/$distance}]
    expr {2e-7*$length*(log($ratio + sqrt(1.0 + $ratio*$ratio)) - sqrt(1.0 + 1.0/($ratio*$ratio)) + 1.0/$ratio)}
}

# Coupling of two bonds of a set, taken against one bond's own inductance
proc bond_coupling {parameters length distance} {
    expr {[filament_mutual $length $distance]/([dict get $parameters bond_inductance]*$length)}
}

# Inductance of equal bonds side by side at the pitch, carrying equal currents: every
# self and mutual term summed, over the square of the count.
proc bond_set_inductance {parameters length count} {
    set pitch [dict get $parameters bond_pitch]
    set total [expr {$count*[dict get $parameters bond_inductance]*$length}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {$i != $j} {
                set total [expr {$total + [filament_mutual $length [expr {abs($i - $j)*$pitch}]]}]
            }
        }
    }
    expr {$total/($count*$count)}
}

# Series impedance of a bond set. The loss of each bond follows its own inductance,
# as in the fixture, so the coupling moves only the reactance.
proc bond_set {parameters length count w} {
    set own [expr {[dict get $parameters bond_inductance]*$length}]
    list [expr {$w*$own/([dict get $parameters bond_q]*$count)}] [expr {$w*[bond_set_inductance $parameters $length $count]}]
}

# SOURCE BONDS
# The fewest bonds that give Ls inside the length window. The mutual term depends on
# the length, so the length is found by bisection.
proc source_bonds {ls parameters} {
    set shortest [dict get $parameters source_bond_min_length]
    set longest [dict get $parameters source_bond_max_length]
    set fewest [expr {int([dict get $parameters source_bond_min_count])}]
    set most [expr {int([dict get $parameters source_bond_max_count])}]
    set least_ls Inf
    set most_ls 0.0
    for {set count $fewest} {$count <= $most} {incr count} {
        set least_ls [expr {min($least_ls, [bond_set_inductance $parameters $shortest $count])}]
        set most_ls [expr {max($most_ls, [bond_set_inductance $parameters $longest $count])}]
    }
    if {$ls < $least_ls} {
        error [format "Ls of %.3f nH is shorter than the source bonds (%.3f nH)" \
            [expr {$ls*1e9}] [expr {$least_ls*1e9}]]
    }
    for {set count $fewest} {$count <= $most} {incr count} {
        if {$ls < [bond_set_inductance $parameters $shortest $count] || $ls > [bond_set_inductance $parameters $longest $count]} {
            continue
        }
        set low $shortest
        set high $longest
        for {set halving 0} {$halving < 60} {incr halving} {
            set middle [expr {0.5*($low + $high)}]
            if {[bond_set_inductance $parameters $middle $count] < $ls} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [list $count [expr {0.5*($low + $high)}]]
    }
    error [format "Ls of %.3f nH is longer than the source bonds (%.3f nH)" \
        [expr {$ls*1e9}] [expr {$most_ls*1e9}]]
}

# INTERMEDIATE RESISTANCE
proc source_inductance {rint gm ct} { expr {double($rint)*$ct/$gm} }

# Parallel resistance of a series R + jX
proc parallel_resistance {r x} { expr {(double($r)*$r + double($x)*$x)/$r} }

# LOSSLESS L-MATCH
# Cm shunts the source, Lm is in series toward a load R + jX with R below Rs.
proc lmatch {rs rload xload w} {
    if {$rload >= $rs} {
        error "L-match needs a load below $rs ohm (got $rload)"
    }
    set q [expr {sqrt(double($rs)/$rload - 1.0)}]
    set cm [expr {$q/($w*$rs)}]
    set xm [expr {-$rs*$q/(1.0 + $q*$q)}]
    set lm [expr {(-$xload - $xm)/$w}]
    if {$lm <= 0} {
        error "L-match needs a negative Lm for a load reactance of $xload ohm"
    }
    list $cm $lm
}

# Noise density of the channel and of the induced gate current
proc device_noise {op parameters kelvin} {
    global boltzmann
    set w [expr {2*acos(-1)*[dict get $parameters frequency]}]
    set gm [dict get $op gm]
    set alpha [dict get $parameters noise_alpha]
    set gamma_eff [dict get $op gamma_eff]
    set sid [expr {4*$boltzmann*$kelvin*$gamma_eff*$gm}]
    set sig [expr {4*$boltzmann*$kelvin*[dict get $parameters gate_noise_ratio]*$gamma_eff \
        *$alpha*$alpha*($w*[dict get $op cgs])**2/(5*$gm)}]
    list $sid $sig [list 0.0 [dict get $parameters noise_correlation]]
}

# NETWORK
# design holds cex lg ls_count ls_length lm cm and, for the full network,
# ld rd c1 c2. Without ld the drain is held by a noiseless 1 ohm so that the
# input part alone can be ranked. The nodes and their returns follow the cell and
# the fixture, with vdd and vss on their bonds and the bench supply as AC ground.
proc network {parameters op design {f ""}} {
    global reference_kelvin
    set centre [dict get $parameters frequency]
    if {$f eq ""} { set f $centre }
    set w [expr {2*acos(-1)*$f}]
    set kelvin [expr {[dict get $parameters temperature] + 273.15}]
    set rs [dict get $parameters source_resistance]
    set bond_l [dict get $parameters bond_inductance]
    set bond_q [dict get $parameters bond_q]
    set board_cap_q [dict get $parameters board_cap_q]
    set spiral_q [dict get $parameters spiral_q]
    set rg [gate_resistance [dict get $parameters poly_sheet] [dict get $parameters gate_finger_width] \
        [dict get $parameters gate_length] [dict get $parameters gate_fingers] [dict get $parameters gate_contact]]
    set pad [list 0.0 [expr {$w*[dict get $parameters pad_cap]}]]
    set elements {}

    # the cell's own MIM capacitors and poly resistors at this corner, against tt
    set cap_scale [value_or $op cap_scale 1.0]
    set res_scale [value_or $op res_scale 1.0]

    # source and board match
    lappend elements [list admittance source in 0 [list [expr {1.0/$rs}] 0.0] source $reference_kelvin]
    lappend elements [list impedance cdc_in in b [capacitor [dict get $parameters dc_block] $board_cap_q $w] source_network $kelvin]
    lappend elements [list impedance cm b 0 [capacitor [dict get $design cm] $board_cap_q $w] source_network $kelvin]
    lappend elements [list impedance lm b p [coil [dict get $design lm] [dict get $parameters board_coil_q] $w] source_network $kelvin]

    # gate bond, pad and ESD
    lappend elements [list impedance gate_bond p rf_in [coil [expr {$bond_l*[dict get $parameters gate_bond_length]}] $bond_q $w] bonds $kelvin]
    lappend elements [list admittance pad_in rf_in 0 $pad {} $kelvin]
    lappend elements [list admittance esd_in_vss rf_in vss [measured $op gesd_in_vss cesd_in_vss $w] pad_esd $kelvin]
    lappend elements [list admittance esd_in_vdd rf_in vdd [measured $op gesd_in_vdd cesd_in_vdd $w] pad_esd $kelvin]
    lappend elements [list admittance bypass_in rf_in vss [measured $op gbyp_in cbyp_in $w] bypass $kelvin]

    # trace and any spiral, then M0's gate resistance
    if {[dict get $design lg] > 0} {
        lappend elements [list impedance lg rf_in spiral [coil [dict get $design lg] $spiral_q $w] lg $kelvin]
        lappend elements [list impedance trace spiral gate_feed [list [dict get $parameters gate_trace_resistance] 0.0] lg $kelvin]
    } else {
        lappend elements [list impedance trace rf_in gate_feed [list [dict get $parameters gate_trace_resistance] 0.0] lg $kelvin]
    }
    lappend elements [list impedance rg gate_feed gate [list $rg 0.0] gate_resistance $kelvin]

    # gate node, input device, source bonds
    # M0 is its measured Y-parameters with the body on vss, and its noise is a separate
    # source pair. Rb returns through the reference's decoupling, which sits on vss.
    lappend elements [list admittance rb gate vss [list [expr {1.0/($res_scale*[dict get $parameters bias_resistor])}] 0.0] rb $kelvin]
    lappend elements [list admittance cex gate src [list 0.0 [expr {$w*$cap_scale*[dict get $design cex]}]] {} $kelvin]
    lappend elements [list yblock m0 {gate x src vss} [scaled_block [dict get $op y0] [expr {$f/$centre}]]]
    lassign [device_noise $op $parameters $kelvin] sid sig correlation
    lappend elements [list device m0_noise x src gate $sid $sig $correlation device]
    lappend elements [list impedance ls src 0 [bond_set $parameters [dict get $design ls_length] [dict get $design ls_count] $w] bonds $kelvin]

    # cascode, noiseless, with its gate on the damped bypass and the bias resistor
    # The bias resistor returns to the iref pin, which the bench current's capacitance ties
    # to the supply at RF, so it is stamped to vdd.
    lappend elements [list yblock m1 {cas drain x vss} [scaled_block [dict get $op y1] [expr {$f/$centre}]]]
    lappend elements [list impedance cascode_bypass cas vss [list [expr {$res_scale*[dict get $parameters cascode_damping]}] \
        [expr {-1.0/($w*$cap_scale*[dict get $parameters cascode_bypass])}]] cascode $kelvin]
    lappend elements [list admittance cascode_bias cas vdd [list [expr {1.0/($res_scale*[dict get $parameters cascode_bias_resistor])}] 0.0] cascode $kelvin]
    lappend elements [list admittance detector drain vss [measured $op gdet_drain cdet_drain $w] detector $kelvin]
    # the bypass cell's drain hold, off
    lappend elements [list admittance bypass_drain drain vss [measured $op gbyp_drain cbyp_drain $w] bypass $kelvin]

    # supply
    # Both rails return through their bonds. The decoupling and the snubber join them
    # on chip, and the tank's current flows in all of these.
    set supply_bonds [bond_set $parameters [dict get $parameters supply_bond_length] [dict get $parameters supply_bond_count] $w]
    lappend elements [list impedance vdd_bonds vdd 0 $supply_bonds supply $kelvin]
    lappend elements [list impedance vss_bonds vss 0 $supply_bonds supply $kelvin]
    lappend elements [list admittance decoupling vdd vss [list 0.0 [expr {$w*$cap_scale*[dict get $parameters supply_decoupling]}]] {} $kelvin]
    lappend elements [list impedance snubber vdd vss [list [expr {$res_scale*[dict get $parameters snubber_resistance]}] \
        [expr {-1.0/($w*$cap_scale*[dict get $parameters snubber_cap])}]] supply $kelvin]

    # wiring between the cell's nets, parameters named wire_NODE_NODE
    # It is stamped ahead of the held drain's return, because the input search and the
    # tank's starting capacitance are taken on the held network.
    foreach name [lsort [dict keys $parameters wire_*]] {
        if {![regexp {^wire_([a-z]+)_([a-z]+)$} $name -> first second]} {
            error "cannot read the nets of $name"
        }
        set ends {}
        foreach net [list $first $second] {
            if {$net ni {gate src mid cas drain tap vdd vss}} {
                error "$name names an unknown net $net"
            }
            lappend ends [expr {$net eq "mid" ? "x" : $net}]
        }
        lappend elements [list admittance $name {*}$ends [list 0.0 [expr {$w*[dict get $parameters $name]}]] {} $kelvin]
    }

    if {![dict exists $design ld]} {
        lappend elements [list admittance drain_hold drain 0 {1.0 0.0} {} $kelvin]
        return $elements
    }

    # tank, tap and output
    set tap_bias [list [expr {1.0/($res_scale*[dict get $parameters tap_bias_resistor])}] 0.0]
    lappend elements [list impedance ld vdd drain [coil [dict get $design ld] $spiral_q $w] tank $kelvin]
    lappend elements [list admittance rd drain vdd [list [expr {1.0/($res_scale*[dict get $design rd])}] 0.0] tank $kelvin]
    lappend elements [list admittance c1 drain tap [list 0.0 [expr {$w*$cap_scale*[dict get $design c1]}]] {} $kelvin]
    lappend elements [list admittance c2 tap vss [list 0.0 [expr {$w*$cap_scale*[dict get $design c2]}]] {} $kelvin]
    lappend elements [list admittance tap_top tap vdd $tap_bias tank $kelvin]
    lappend elements [list admittance tap_bottom tap vss $tap_bias tank $kelvin]
    lappend elements [list admittance pad_tap tap 0 $pad {} $kelvin]
    lappend elements [list admittance esd_tap_vss tap vss [measured $op gesd_tap_vss cesd_tap_vss $w] pad_esd $kelvin]
    lappend elements [list admittance esd_tap_vdd tap vdd [measured $op gesd_tap_vdd cesd_tap_vdd $w] pad_esd $kelvin]
    lappend elements [list admittance bypass_tap tap vss [measured $op gbyp_tap cbyp_tap $w] bypass $kelvin]
    lappend elements [list admittance bypass_through rf_in tap [measured $op gbyp_through cbyp_through $w] bypass $kelvin]
    lappend elements [list impedance output_bond tap q [coil [expr {$bond_l*[dict get $parameters output_bond_length]}] $bond_q $w] bonds $kelvin]
    lappend elements [list impedance cdc_out q out [capacitor [dict get $parameters dc_block] $board_cap_q $w] tank $kelvin]
    lappend elements [list admittance load out 0 [list [expr {1.0/$rs}] 0.0] {} $kelvin]

    return $elements
}

proc without {elements names} {
    set kept {}
    foreach element $elements {
        if {[lindex $element 1] ni $names} { lappend kept $element }
    }
    return $kept
}

# Impedance into the gate port of the cell: Rb, the gate wire, Cex, M0 and all that
# lies behind it. The cascode passes the drain load back to M0's drain, so the port
# is taken with the tank in place.
proc gate_port_impedance {parameters op design} {
    set elements [without [network $parameters $op $design] \
        {source cdc_in cm lm gate_bond pad_in esd_in_vss esd_in_vdd lg trace rg}]
    lassign [drive $elements gate] nodes voltages
    node_value $nodes $voltages gate
}

proc port_figures {parameters elements} {
    set rs [dict get $parameters source_resistance]
    lassign [drive $elements in] nodes voltages
    set total [node_value $nodes $voltages in]
    set zin [cinv [csub [cinv $total] [list [expr {1.0/$rs}] 0.0]]]
    set s11 [cdiv [csub $zin [list $rs 0.0]] [cadd $zin [list $rs 0.0]]]
    set figures [dict create zin $zin s11 $s11]
    if {[dict exists $nodes out]} {
        dict set figures s21 [cscale [node_value $nodes $voltages out] [expr {2.0/$rs}]]
    } else {
        dict set figures drain_current [cscale [node_value $nodes $voltages drain] [expr {1.0/$rs}]]
    }
    return $figures
}

proc noise_factor {elements output} {
    set groups [output_noise $elements $output]
    set source [dict get $groups source]
    set terms [dict create]
    set factor 1.0
    dict for {group power} $groups {
        if {$group eq "source"} continue
        dict set terms $group [expr {$power/$source}]
        set factor [expr {$factor + $power/$source}]
    }
    list $factor $terms
}

# INPUT MATCH
# Impedance that the board sees at node p, toward the chip
proc chip_impedance {parameters op design} {
    set elements {}
    foreach element [network $parameters $op [dict merge $design {lm 1e-9 cm 1e-12}]] {
        if {[lindex $element 1] ni {source cdc_in cm lm}} {
            lappend elements $element
        }
    }
    lassign [drive $elements p] nodes voltages
    node_value $nodes $voltages p
}

proc board_input {parameters chip cm lm} {
    set w [expr {2*acos(-1)*[dict get $parameters frequency]}]
    set zcm [capacitor $cm [dict get $parameters board_cap_q] $w]
    set zlm [coil $lm [dict get $parameters board_coil_q] $w]
    set zdc [capacitor [dict get $parameters dc_block] [dict get $parameters board_cap_q] $w]
    cadd $zdc [cparallel $zcm [cadd $zlm $chip]]
}

# Lossy match by Newton's method in log(Cm), log(Lm), started from the
# lossless L-match of Section II (equation 2).
proc solve_match {parameters chip} {
    set rs [dict get $parameters source_resistance]
    set w [expr {2*acos(-1)*[dict get $parameters frequency]}]
    set xdc [lindex [capacitor [dict get $parameters dc_block] 0 $w] 1]
    lassign [lmatch $rs [lindex $chip 0] [lindex $chip 1] $w] cm lm
    set u [list [expr {log($cm)}] [expr {log($lm)}]]
    for {set step 0} {$step < 40} {incr step} {
        lassign $u a b
        set error [csub [board_input $parameters $chip [expr {exp($a)}] [expr {exp($b)}]] [list $rs 0.0]]
        if {sqrt([cabs2 $error]) < 1e-9*$rs} {
            return [list [expr {exp($a)}] [expr {exp($b)}]]
        }
        set da [csub [board_input $parameters $chip [expr {exp($a + 1e-6)}] [expr {exp($b)}]] [list $rs 0.0]]
        set db [csub [board_input $parameters $chip [expr {exp($a)}] [expr {exp($b + 1e-6)}]] [list $rs 0.0]]
        set j11 [expr {([lindex $da 0] - [lindex $error 0])/1e-6}]
        set j21 [expr {([lindex $da 1] - [lindex $error 1])/1e-6}]
        set j12 [expr {([lindex $db 0] - [lindex $error 0])/1e-6}]
        set j22 [expr {([lindex $db 1] - [lindex $error 1])/1e-6}]
        set det [expr {$j11*$j22 - $j12*$j21}]
        if {$det == 0} break
        set step_a [expr {-($j22*[lindex $error 0] - $j12*[lindex $error 1])/$det}]
        set step_b [expr {-(-$j21*[lindex $error 0] + $j11*[lindex $error 1])/$det}]
        set largest [expr {max(abs($step_a), abs($step_b))}]
        if {$largest > 0.5} {
            set step_a [expr {$step_a*0.5/$largest}]
            set step_b [expr {$step_b*0.5/$largest}]
        }
        set u [list [expr {$a + $step_a}] [expr {$b + $step_b}]]
    }
    error "input match did not converge"
}

# SEARCH
# One candidate: returns the design and its input noise factor.
proc input_candidate {parameters op cex lg rint} {
    set ct [expr {$cex + [dict get $op cgs]}]
    set ls [source_inductance $rint [dict get $op gm] $ct]
    lassign [source_bonds $ls $parameters] count length
    set design [dict create cex $cex lg $lg ls_count $count ls_length $length rint $rint]
    lassign [solve_match $parameters [chip_impedance $parameters $op $design]] cm lm
    dict set design cm $cm
    dict set design lm $lm
    lassign [noise_factor [network $parameters $op $design] drain] factor terms
    list $design $factor
}

proc grid {low high count} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$count == 1 ? $low : $low + ($high - $low)*$i/($count - 1.0)}]
    }
    return $points
}

proc search_bounds {parameters} {
    dict create \
        cex [list 0.0 [dict get $parameters cex_max]] \
        lg [list 0.0 [dict get $parameters gate_coil_max]] \
        rint [list [dict get $parameters intermediate_min] [dict get $parameters intermediate_max]]
}

# Which bound, if any, a searched value lies on
proc bound_side {value bounds} {
    lassign $bounds low high
    set tolerance [expr {1e-9*($high - $low)}]
    if {abs($value - $low) <= $tolerance} { return low }
    if {abs($value - $high) <= $tolerance} { return high }
    return none
}

# A coarse grid over the whole window, then grids that halve around the best point.
# Candidates whose Ls no bond set can build, or whose match fails, drop out.
proc search_input {parameters op} {
    set bounds [search_bounds $parameters]
    set windows $bounds
    set counts {cex 9 lg 5 rint 9}
    set best {}
    set best_factor Inf
    set first_refusal ""
    for {set pass 0} {$pass < 6} {incr pass} {
        set points [dict map {name window} $windows { grid {*}$window [dict get $counts $name] }]
        foreach cex [dict get $points cex] {
            foreach lg [dict get $points lg] {
                foreach rint [dict get $points rint] {
                    if {[catch {input_candidate $parameters $op $cex $lg $rint} result]} {
                        if {$first_refusal eq "" && [string match "Ls of*shorter*" $result]} {
                            set first_refusal $result
                        }
                        continue
                    }
                    lassign $result design factor
                    if {$factor < $best_factor} {
                        set best_factor $factor
                        set best $design
                    }
                }
            }
        }
        if {$best eq ""} break

        # one step of this grid either side of the best point, inside the bounds
        set windows [dict map {name window} $windows {
            lassign $window low high
            lassign [dict get $bounds $name] floor ceiling
            set step [expr {($high - $low)/([dict get $counts $name] - 1.0)}]
            set value [dict get $best $name]
            list [expr {max($floor, $value - $step)}] [expr {min($ceiling, $value + $step)}]
        }]
        set counts {cex 5 lg 5 rint 5}
    }
    if {$best eq ""} {
        if {$first_refusal ne ""} {
            # every Ls in the window was too short, so the longest one is reported
            set ct [expr {[dict get $op cgs] + [lindex [dict get $bounds cex] 1]}]
            source_bonds [source_inductance [lindex [dict get $bounds rint] 1] [dict get $op gm] $ct] $parameters
        }
        error "no input design in the search window can be matched"
    }
    return $best
}

# DRAIN TANK
# C2 is given, because with the output bond it sets a resonance near 5 GHz that
# takes Rollett K below 1 when C2 grows. Ld, Rd and C1 are then solved for a 50 ohm
# output and the target gain, from a tank that starts at three times the capacitance
# that the cascode leaves at the drain.
proc gain_db {parameters op design f} {
    db20 [dict get [port_figures $parameters [network $parameters $op $design $f]] s21]
}

proc output_impedance {parameters op design f} {
    set rs [dict get $parameters source_resistance]
    lassign [drive [network $parameters $op $design $f] out] nodes voltages
    cinv [csub [cinv [node_value $nodes $voltages out]] [list [expr {1.0/$rs}] 0.0]]
}

proc held_drain_admittance {parameters op design} {
    set held [without [network $parameters $op [dict remove $design ld rd c1 c2]] drain_hold]
    lassign [drive $held drain] nodes voltages
    cinv [node_value $nodes $voltages drain]
}

proc solve_tank {parameters op design} {
    set rs [dict get $parameters source_resistance]
    set w [expr {2*acos(-1)*[dict get $parameters frequency]}]
    set target [dict get $parameters target_gain_db]
    set design [dict remove $design ld rd c1 c2]

    # drain admittance that the cascode, the input network and the wiring leave
    set held [network $parameters $op $design]
    lassign [held_drain_admittance $parameters $op $design] drain_conductance drain_susceptance
    if {$drain_susceptance <= 0} {
        error "the drain is not capacitive without its tank"
    }
    set cd [expr {$drain_susceptance/$w}]
    set ld [expr {1.0/(3.0*$w*$w*$cd)}]

    # starting point from the lossless tapped-C relations
    set transfer [dict get [port_figures $parameters $held] drain_current]
    set transconductance [expr {sqrt([cabs2 $transfer])}]
    set own [expr {10**($target/10.0)/($transconductance**2*$rs)}]
    set coil_parallel [expr {$w*$ld*[dict get $parameters spiral_q]}]
    set rest [expr {1.0/$own - 1.0/$coil_parallel - $drain_conductance}]
    if {$rest <= 0} {
        error [format "target gain of %.1f dB needs more than the coil and cascode allow" $target]
    }
    set ratio [expr {sqrt($own/$rs)}]
    if {$ratio <= 1.05} {
        error "tank resistance of $own ohm is too low for a capacitive tap"
    }
    set c1 [expr {2.0*$cd*$ratio/($ratio - 1)}]
    dict set design c2 [dict get $parameters tap_cap]
    set u [list [expr {log($ld)}] [expr {log(1.0/$rest)}] [expr {log($c1)}]]

    # Newton's method with the step halved until the residual shrinks
    set residual [tank_residual $parameters $op $design $u]
    for {set step 0} {$step < 60} {incr step} {
        set size [tank_size $residual $rs]
        if {$size < 1e-9} {
            return [tank_design $design $u]
        }
        set jacobian {}
        for {set k 0} {$k < 3} {incr k} {
            set moved [lreplace $u $k $k [expr {[lindex $u $k] + 1e-6}]]
            set shifted [tank_residual $parameters $op $design $moved]
            lappend jacobian [lmap r0 $residual r1 $shifted {expr {($r1 - $r0)/1e-6}}]
        }
        set delta [solve_real $jacobian [lmap r $residual {expr {-$r}}]]
        set largest [tcl::mathfunc::max {*}[lmap d $delta {expr {abs($d)}}]]
        if {$largest > 0.3} { set delta [lmap d $delta {expr {$d*0.3/$largest}}] }
        for {set halving 0} {$halving < 12} {incr halving} {
            set trial [lmap x $u d $delta {expr {$x + $d}}]
            set trial_residual [tank_residual $parameters $op $design $trial]
            if {[tank_size $trial_residual $rs] < $size} break
            set delta [lmap d $delta {expr {$d/2.0}}]
        }
        set u $trial
        set residual $trial_residual
    }
    error "drain tank did not converge for a gain of $target dB"
}

proc tank_size {residual rs} {
    lassign $residual real imaginary gain
    expr {abs($real)/$rs + abs($imaginary)/$rs + abs($gain)}
}

proc tank_design {design u} {
    lassign [lmap x $u {expr {exp($x)}}] ld rd c1
    dict merge $design [dict create ld $ld rd $rd c1 $c1]
}

proc tank_residual {parameters op design u} {
    set trial [tank_design $design $u]
    set zout [output_impedance $parameters $op $trial [dict get $parameters frequency]]
    set gain [gain_db $parameters $op $trial [dict get $parameters frequency]]
    list [expr {[lindex $zout 0] - [dict get $parameters source_resistance]}] [lindex $zout 1] \
        [expr {$gain - [dict get $parameters target_gain_db]}]
}

# MATCH WITH THE TANK IN PLACE
# The search matches the input with the drain held, but M1's output conductance and
# its floating gate pass the tank's load back to the input. The match and the tank
# are therefore solved in turn until Cm and Lm stop moving.
proc settle_design {parameters op design} {
    set design [solve_tank $parameters $op $design]
    for {set pass 0} {$pass < 16} {incr pass} {
        lassign [solve_match $parameters [chip_impedance $parameters $op $design]] cm lm
        set moved [expr {max(abs($cm/[dict get $design cm] - 1.0), abs($lm/[dict get $design lm] - 1.0))}]
        dict set design cm $cm
        dict set design lm $lm
        set design [solve_tank $parameters $op $design]
        if {$moved < 1e-7} {
            return $design
        }
    }
    error "input match and drain tank did not settle"
}

# SOURCE SIDE AT THE GATE NODE
# The rails count as ground here, so the ESD junctions return directly.
proc gate_source_impedance {parameters op design} {
    set elements {}
    foreach element [network $parameters $op $design] {
        if {[lindex $element 1] in {source cdc_in cm lm gate_bond pad_in esd_in_vss esd_in_vdd lg trace rg}} {
            foreach index {2 3} {
                if {[lindex $element $index] in {vdd vss}} { lset element $index 0 }
            }
            lappend elements $element
        }
    }
    lassign [drive $elements gate] nodes voltages
    node_value $nodes $voltages gate
}

# REPORT
proc show {name value} { puts [format "%s = %.6g" $name $value] }

proc db20 {value} { expr {10*log10([cabs2 $value])} }

proc main {arguments} {
    global parameter_names operating_point_names admittance_names
    if {[llength $arguments] < 2} {
        error "usage: kagrel_sizing.tcl PARAMS tt=OPFILE ?ss_hot=OPFILE? ?ff_cold=OPFILE?"
    }
    set parameters [read_values [lindex $arguments 0]]
    require_positive $parameters $parameter_names [lindex $arguments 0]
    if {[dict exists $parameters temperature] == 0} {
        error "[lindex $arguments 0]: temperature is missing"
    }
    set corners [dict create]
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^(tt|ss_hot|ff_cold)=(.+)$} $argument -> corner path]} {
            error "expected CORNER=OPFILE with corner tt, ss_hot or ff_cold, got \"$argument\""
        }
        set op [read_values $path]
        require_positive $op $operating_point_names $path
        require_present $op $admittance_names $path
        dict set corners $corner [device_values $op]
    }
    if {![dict exists $corners tt]} {
        error "the tt operating point is missing"
    }
    foreach corner [dict keys $corners] {
        dict set corners $corner cap_scale [expr {[dict get $corners $corner mim_cap]/[dict get $corners tt mim_cap]}]
        dict set corners $corner res_scale [expr {[dict get $corners $corner poly_res]/[dict get $corners tt poly_res]}]
    }
    set op [dict get $corners tt]

    # design
    # Rb is judged on the searched input as well, ahead of the tank, because a low Rb can
    # take the gain below what any tank reaches and hide the cause.
    set searched [search_input $parameters $op]
    set rb [dict get $parameters bias_resistor]
    set zsource [gate_source_impedance $parameters $op $searched]
    set rp [parallel_resistance [lindex $zsource 0] [lindex $zsource 1]]
    if {$rb < 50*$rp} {
        error [format "Rb of %.0f ohm is below 50 times Rp (%.0f ohm)" $rb $rp]
    }
    set design [settle_design $parameters $op $searched]
    set elements [network $parameters $op $design]
    set ports [port_figures $parameters $elements]
    lassign [noise_factor $elements out] factor terms
    set zgate [gate_port_impedance $parameters $op $design]
    set zsource [gate_source_impedance $parameters $op $design]
    set rp [parallel_resistance [lindex $zsource 0] [lindex $zsource 1]]
    set rb [dict get $parameters bias_resistor]
    set ct [expr {[dict get $op cgs] + [dict get $design cex]}]
    set rg [gate_resistance [dict get $parameters poly_sheet] [dict get $parameters gate_finger_width] \
        [dict get $parameters gate_length] [dict get $parameters gate_fingers] [dict get $parameters gate_contact]]
    set zout [output_impedance $parameters $op $design [dict get $parameters frequency]]

    # device at tt
    foreach name {gm cgs cgd gds gm1 gmb1 cd1 gd1 gamma_eff} {
        show device_$name [dict get $op $name]
    }
    lassign [device_noise $op $parameters [expr {[dict get $parameters temperature] + 273.15}]] sid sig
    show channel_noise_density $sid
    show gate_noise_density $sig
    show gate_resistance $rg

    # input network
    show cex [dict get $design cex]
    show total_gate_cap $ct
    show lg [dict get $design lg]
    show intermediate_resistance [dict get $design rint]
    show ls [bond_set_inductance $parameters [dict get $design ls_length] [dict get $design ls_count]]
    show source_bond_count [dict get $design ls_count]
    show source_bond_length [dict get $design ls_length]
    show source_bond_k [bond_coupling $parameters [dict get $design ls_length] [dict get $parameters bond_pitch]]
    if {[dict get $design ls_count] > 2} {
        show source_bond_k_outer [bond_coupling $parameters [dict get $design ls_length] [expr {2*[dict get $parameters bond_pitch]}]]
    }
    show supply_bond_k [bond_coupling $parameters [dict get $parameters supply_bond_length] [dict get $parameters bond_pitch]]
    show supply_inductance [bond_set_inductance $parameters [dict get $parameters supply_bond_length] [dict get $parameters supply_bond_count]]
    show lm [dict get $design lm]
    show cm [dict get $design cm]
    show cdc_in [dict get $parameters dc_block]
    show zin_gate_re [lindex $zgate 0]
    show zin_gate_im [lindex $zgate 1]
    show rp_gate $rp
    show rb $rb
    show rb_over_rp [expr {$rb/$rp}]

    # answer against the search window
    set on_bound {}
    foreach {name printed} {cex cex lg lg rint intermediate_resistance} {
        set side [bound_side [dict get $design $name] [dict get [search_bounds $parameters] $name]]
        puts "bound_$printed = $side"
        if {$side ne "none"} { lappend on_bound "$printed $side" }
    }

    # drain tank
    show ld [dict get $design ld]
    show rd [dict get $design rd]
    show c1 [dict get $design c1]
    show c2 [dict get $design c2]
    show cdc_out [dict get $parameters dc_block]

    # noise factor terms
    foreach group {source_network bonds pad_esd lg rb gate_resistance channel induced_gate correlation cascode tank detector bypass supply} {
        show noise_$group [value_or $terms $group 0.0]
    }
    show rb_estimate [expr {$rp/$rb*([dict get $parameters temperature] + 273.15)/290.0}]
    show noise_factor $factor
    show nf_db [expr {10*log10($factor)}]

    # ports at tt
    show s11_db [db20 [dict get $ports s11]]
    show s21_db [db20 [dict get $ports s21]]
    show s22_db [db20 [cdiv [csub $zout {50.0 0.0}] [cadd $zout {50.0 0.0}]]]
    foreach edge {low high} {
        set edge_ports [port_figures $parameters [network $parameters $op $design [dict get $parameters band_$edge]]]
        show s11_band_${edge}_db [db20 [dict get $edge_ports s11]]
        show s21_band_${edge}_db [db20 [dict get $edge_ports s21]]
    }

    # corners with the tt match
    foreach corner {ss_hot ff_cold} {
        if {![dict exists $corners $corner]} continue
        set corner_ports [port_figures $parameters [network $parameters [dict get $corners $corner] $design]]
        show cap_scale_${corner} [dict get $corners $corner cap_scale]
        show res_scale_${corner} [dict get $corners $corner res_scale]
        show s11_${corner}_db [db20 [dict get $corner_ports s11]]
        show s21_${corner}_db [db20 [dict get $corner_ports s21]]
        set s11_band {}
        set s21_band {}
        foreach f [list [dict get $parameters band_low] [dict get $parameters frequency] [dict get $parameters band_high]] {
            set band_ports [port_figures $parameters [network $parameters [dict get $corners $corner] $design $f]]
            lappend s11_band [db20 [dict get $band_ports s11]]
            lappend s21_band [db20 [dict get $band_ports s21]]
        }
        show s11_${corner}_band_max_db [tcl::mathfunc::max {*}$s11_band]
        show s21_${corner}_band_min_db [tcl::mathfunc::min {*}$s21_band]
    }

    if {[llength $on_bound]} {
        puts stderr "kagrel_sizing: warning: the answer lies on a search bound ([join $on_bound {, }])"
    }

    if {$rb < 50*$rp} {
        error [format "Rb of %.0f ohm is below 50 times Rp (%.0f ohm)" $rb $rp]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "kagrel_sizing: $message"
        exit 1
    }
}
