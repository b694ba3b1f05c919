package require Tcl 8.6

namespace eval fit {
    variable port_resistance 50.0           ;# ohm, both ports

    # The gain at the check level must lie within 0.3 of the third-order term there. The
    # fifth-order terms of this design leave 0.02 to 0.24 over the corners, and a part
    # fitted with a point above P1dB leaves 0.42 (design review, case R5).
    variable check_tolerance 0.3
}

# COMPLEX ARITHMETIC
proc fit::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc fit::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc fit::cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }
proc fit::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br*$br + $bi*$bi)}]
    if {$d == 0} {
        error "division by a zero phasor"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc fit::angle_deg {a} { expr {atan2([lindex $a 1], [lindex $a 0])*180.0/acos(-1.0)} }

# LEVELS
# A is the incident wave's amplitude at a 50 ohm port, so an available power P gives
# P = A^2/(2 R) and a matched load sees A itself.
proc fit::incident_amplitude {dbm} {
    variable port_resistance
    expr {sqrt(2.0*$port_resistance*1e-3*10.0**($dbm/10.0))}
}

proc fit::amplitude_dbm {amplitude} {
    variable port_resistance
    expr {10.0*log10($amplitude*$amplitude/(2.0*$port_resistance)/1e-3)}
}

# THIRD-ORDER FIT
# Y/A = G1 + (3/4) G3 A^2, solved from the complex gains at two levels.
proc fit::solve {low_dbm low_gain high_dbm high_gain} {
    set low_square [expr {[incident_amplitude $low_dbm]**2}]
    set high_square [expr {[incident_amplitude $high_dbm]**2}]
    if {$high_square <= $low_square} {
        error "the fit needs two levels, the second above the first (got $low_dbm and $high_dbm dBm)"
    }
    set g3 [cscale [csub $high_gain $low_gain] [expr {1.0/(0.75*($high_square - $low_square))}]]
    set g1 [csub $low_gain [cscale $g3 [expr {0.75*$low_square}]]]
    if {[cabs $g1] == 0} {
        error "the fitted first-order gain is zero"
    }
    dict create g1 $g1 g3 $g3
}

proc fit::predict {fit dbm} {
    set square [expr {[incident_amplitude $dbm]**2}]
    cadd [dict get $fit g1] [cscale [dict get $fit g3] [expr {0.75*$square}]]
}

# The residual at a third level, as a share of the third-order term there
proc fit::check_error {fit dbm gain} {
    set square [expr {[incident_amplitude $dbm]**2}]
    set term [expr {0.75*[cabs [dict get $fit g3]]*$square}]
    if {$term == 0} {
        error "the fitted third-order term is zero"
    }
    expr {[cabs [csub $gain [predict $fit $dbm]]]/$term}
}

# MODEL COEFFICIENTS
# a1 is |G1|. a3 is |G3|, negative when G3 lies more than 90 degrees from G1, because a
# fit to amplitudes alone would see only the part of G3 in phase with G1.
proc fit::coefficients {fit} {
    set g1 [dict get $fit g1]
    set g3 [dict get $fit g3]
    set angle [angle_deg [cdiv $g3 $g1]]
    set a3 [cabs $g3]
    if {abs($angle) > 90.0} {
        set a3 [expr {-$a3}]
    }
    dict create a1 [cabs $g1] a3 $a3 angle_deg $angle
}

# IIP3 of out = a1 in + a3 in^3, from its coefficients
proc fit::cubic_iip3_dbm {a1 a3} {
    if {$a3 == 0} {
        error "a3 is zero, so the cubic has no intercept"
    }
    amplitude_dbm [expr {sqrt(4.0/3.0*abs(double($a1)/$a3))}]
}

# TWO-TONE READING
# The weaker fundamental against the stronger third-order product, each tone at tone_dbm
proc fit::two_tone_iip3_dbm {tone_dbm fundamentals products} {
    set fundamental [tcl::mathfunc::min {*}[lmap z $fundamentals {cabs $z}]]
    set product [tcl::mathfunc::max {*}[lmap z $products {cabs $z}]]
    if {$product <= 0 || $fundamental <= 0} {
        error "the two-tone spectrum has no fundamental or no third-order product"
    }
    expr {$tone_dbm + 10.0*log10($fundamental/$product)}
}
