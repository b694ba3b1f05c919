# TANK AND INPUT SIZES
# these follow XCEX, XRD, XC1 and XC2 in cells/kagrel_lna.spice
set cex_size 11.62
set rd_length 5.95
set c1_size 17.91
set c2_size 5.97
set damping_length 2.25                    ;# XRDAMP, the cascode bypass's series resistor
set rcas_length 16                         ;# XRCAS, the cascode gate's feed from iref

# BYPASS SIZES
# these follow cells/kagrel_bypass.spice
set cin_width 17                           ;# XCIN across
set cin_length 31                          ;# XCIN upwards
set cout_size 30                           ;# XCOUT1 and XCOUT2, in parallel
set hold_size 30                           ;# XCHOLD1 and XCHOLD2, in parallel
set cbias_size 10
set path_length 0.6                        ;# XRPATH1 and XRPATH2, in parallel
set bias_top_length 150                    ;# XRTOPB
set bias_bottom_length 30                  ;# XRBOTB
set bias_feed_length 60                    ;# XRBIASIN and XRBIASOUT
set hold_bias_length 100                   ;# XRHOLDTOP and XRHOLDBOT
set gate_feed_length 10                    ;# XRSWITCH1, XRSWITCH2 and XRHOLD
set series_fingers 6                       ;# XMSW1 and XMSW2, 30 um each
set shunt_fingers 2                        ;# XMSHUNT, 10 um
set hold_fingers 12                        ;# XMHOLD, 60 um
set finger_width 5.0
set cutoff_width 1.0                       ;# XMFEED and XMCASOFF in cells/kagrel_lna.spice

# GEOMETRY HELPERS
# Coordinates are in um and snap to the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc grown {layer x1 y1 x2 y2 margin} {
    rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    grown m1 $x1 $y1 $x2 $y2 0.06
    rect viali $x1 $y1 $x2 $y2
}

proc via1 {x1 y1 x2 y2} {
    grown m1 $x1 $y1 $x2 $y2 0.03
    grown m2 $x1 $y1 $x2 $y2 0.03
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    grown m2 $x1 $y1 $x2 $y2 0.05
    grown m3 $x1 $y1 $x2 $y2 0.03
    rect via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    grown m3 $x1 $y1 $x2 $y2 0.03
    grown m4 $x1 $y1 $x2 $y2 0.01
    rect via3 $x1 $y1 $x2 $y2
}

# m1 up to m4
proc stack {x1 y1 x2 y2} {
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
    via3 $x1 $y1 $x2 $y2
}

# One kit device in a cell of its own, its lower left corner at x y. A MIM's corner is
# that of its bottom plate without the contact strip.
proc device {name generator x y parameters {orientation 0}} {
    set full [dict merge [sky130::${generator}_defaults] $parameters]
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw $full
    load kagrel_core
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name $orientation
    identify $name
}

# p-tap or n-tap ring from the kit's guard ring procedure, with a closed m1 ring on top
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $types {viagb 0 viagt 0 viagl 0 viagr 0}]
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    foreach {ax1 ay1 ax2 ay2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect viali [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        rect m1 [expr {$ax1 - 0.25}] [expr {$ay1 - 0.25}] [expr {$ax2 + 0.25}] [expr {$ay2 + 0.25}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# MOS STRAPS
# Finger pitch of the generators' nfet and pfet. Under L 0.185 um the gate is stretched
# to 0.185 um for the pitch, which lands on 0.48 um after the grid snap.
proc finger_pitch {l} {
    if {$l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

proc strip_x {x0 l k} {
    return [expr {$x0 + 0.145 + $k * [finger_pitch $l]}]
}

# via1 on one diffusion strip, over y1 to y2
proc strip_via {x y1 y2} {
    via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Kit nfet or pfet with the lower left corner of its diffusion at x y. A pfet cell
# carries its own n-well, 0.18 um beyond the diffusion at the sides and 0.5 um at the ends.
proc fet {name type x y parameters} {
    if {$type eq "n"} {
        set generator sky130_fd_pr__nfet_01v8; set margin_x 0.0; set margin_y 0.44
    } else {
        set generator sky130_fd_pr__pfet_01v8; set margin_x 0.18; set margin_y 0.5
    }
    device $name $generator [expr {$x - $margin_x}] [expr {$y - $margin_y}] [dict merge {guard 0} $parameters]
}

# Poly bars join the gates of a fet at both ends, and m1 straps from x1 to x2 run over
# the gate contacts, which the generator puts at alternate ends. The pfet's contacts
# reach 0.045 um further off the diffusion than the nfet's. A fet strapped at one end
# only reaches the contacts at the other end through the poly bar there.
proc gate_bars {type x y w l nf x1 x2 {ends {top bottom}}} {
    set reach [expr {$type eq "n" ? 0.44 : 0.485}]
    set pitch [finger_pitch $l]
    set first [expr {$x + 0.145 + 0.5 * $pitch - 0.165}]
    set last [expr {$x + 0.145 + ($nf - 0.5) * $pitch + 0.165}]
    set top [expr {$y + $w}]
    if {$nf > 1} {
        rect poly $first [expr {$top + 0.11}] $last [expr {$top + $reach}]
        rect poly $first [expr {$y - $reach}] $last [expr {$y - 0.11}]
    }
    if {"top" in $ends} {
        rect m1 $x1 [expr {$top + $reach - 0.28}] $x2 [expr {$top + $reach + 0.52}]
    }
    if {"bottom" in $ends} {
        rect m1 $x1 [expr {$y - $reach - 0.52}] $x2 [expr {$y - $reach + 0.28}]
    }
}

# m3 taken out of the vss plate for an island of another net. The plate is wide metal,
# so an island keeps 0.45 um clear of it (0.4 um above 3 um of width).
proc hole {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase m3
}

# Hand-drawn ESD MOS with 2.5 um drain strips as ballast: S G D G S ... G S, inner
# sources 0.58 um and outer ones 0.29 um, at L 0.5 um. The generator puts every contact
# next to its gate, so it cannot draw the ballast.
proc esd_mos {type x y {fingers 6} {width 8.0}} {
    if {$type eq "n"} {
        set diff ndiff; set gate nfet; set contact ndc
    } else {
        set diff pdiff; set gate pfet; set contact pdc
    }
    set pairs [expr {$fingers / 2}]
    set length [expr {$pairs * 4.08}]
    set top [expr {$y + $width}]
    rect $diff $x $y [expr {$x + $length}] $top
    set gates {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        foreach offset {0.29 3.29} {
            set gx [expr {$x + $pair * 4.08 + $offset}]
            lappend gates $gx
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + 0.5}] [expr {$top + 0.6}]
            rect $gate $gx $y [expr {$gx + 0.5}] $top
        }
    }
    rect poly [lindex $gates 0] [expr {$top + 0.2}] [expr {[lindex $gates end] + 0.5}] [expr {$top + 0.6}]
    foreach gx $gates {
        set cx [expr {$gx + 0.25}]
        rect pc [expr {$cx - 0.085}] [expr {$top + 0.315}] [expr {$cx + 0.085}] [expr {$top + 0.485}]
        rect li [expr {$cx - 0.17}] [expr {$top + 0.315}] [expr {$cx + 0.17}] [expr {$top + 0.485}]
        mcon [expr {$cx - 0.085}] [expr {$top + 0.315}] [expr {$cx + 0.085}] [expr {$top + 0.485}]
    }
    rect m1 [lindex $gates 0] [expr {$top + 0.25}] [expr {[lindex $gates end] + 0.5}] [expr {$top + 1.3}]
    set sources [list [expr {$x + 0.145}]]
    for {set pair 1} {$pair < $pairs} {incr pair} {lappend sources [expr {$x + $pair * 4.08}]}
    lappend sources [expr {$x + $length - 0.145}]
    set drains {}
    for {set pair 0} {$pair < $pairs} {incr pair} {lappend drains [expr {$x + $pair * 4.08 + 2.04}]}
    foreach cx [concat $sources $drains] {
        rect $contact [expr {$cx - 0.085}] [expr {$y + 0.12}] [expr {$cx + 0.085}] [expr {$top - 0.12}]
        rect li [expr {$cx - 0.085}] [expr {$y + 0.04}] [expr {$cx + 0.085}] [expr {$top - 0.04}]
        rect viali [expr {$cx - 0.085}] [expr {$y + 0.12}] [expr {$cx + 0.085}] [expr {$top - 0.12}]
        rect m1 [expr {$cx - 0.115}] [expr {$y + 0.06}] [expr {$cx + 0.115}] [expr {$top - 0.06}]
    }
    # sources down to the ring, drains up to m2
    foreach cx $sources {
        rect m1 [expr {$cx - 0.115}] [expr {$y - 1.1}] [expr {$cx + 0.115}] [expr {$y + 0.1}]
    }
    foreach cx $drains {
        strip_via $cx [expr {$y + 2.0}] [expr {$top - 2.0}]
    }
    rect m2 $x [expr {$y + 1.9}] [expr {$x + $length}] [expr {$top - 1.9}]
}

# ESD pad at x with the NMOS in a p-tap ring and the PMOS above it in an n-well ring. The
# two pad straps join on the pad side (left or right).
proc esd_pad {x side} {
    set y 138.6
    set py [expr {$y + 13.0}]
    esd_mos n $x $y
    ring p [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 13.24}] [expr {$y + 9.5}]
    rect m1 $x [expr {$y + 9.0}] [expr {$x + 12.24}] [expr {$y + 9.4}]
    esd_mos p $x $py
    ring n [expr {$x - 1.0}] [expr {$py - 1.0}] [expr {$x + 13.24}] [expr {$py + 9.5}]
    rect m1 $x [expr {$py + 9.0}] [expr {$x + 12.24}] [expr {$py + 9.4}]

    # p-tap ring down to the vss rail
    via1 [expr {$x - 0.5}] 137.47 [expr {$x + 12.7}] 137.73
    rect m2 [expr {$x - 0.5}] 134.0 [expr {$x + 12.7}] 137.76

    if {$side eq "left"} {
        set join_x1 [expr {$x - 2.6}]
    } else {
        set join_x1 [expr {$x + 13.84}]
    }
    set join_x2 [expr {$join_x1 + 1.0}]
    foreach base [list $y $py] {
        if {$side eq "left"} {
            rect m2 $join_x1 [expr {$base + 1.9}] $x [expr {$base + 6.1}]
        } else {
            rect m2 [expr {$x + 12.24}] [expr {$base + 1.9}] $join_x2 [expr {$base + 6.1}]
        }
    }
    rect m2 $join_x1 [expr {$y + 1.9}] $join_x2 [expr {$py + 6.1}]
    return [list $join_x1 $join_x2]
}

# TOP CELL
load kagrel_core

# DECOUPLING AND SNUBBER BANK
# Six columns of 30 um MIM units share one m3 bottom plate on vss. The first three
# columns are the supply decoupling, the rest the snubber, and the snubber's resistors
# sit in the one free place at the top of the last column. The bank starts one row
# pitch below the origin, which leaves a band under the rails for the supply clamps.
set column_pitch 33.06
set row_pitch 31.6
set bank_y [expr {-$row_pitch}]
set bank_top [expr {$bank_y + 4 * $row_pitch - 1.2}]
set unit 0
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$column * $column_pitch}]
    set rows [expr {$column == 5 ? 3 : 4}]
    for {set row 0} {$row < $rows} {incr row} {
        incr unit
        set y [expr {$bank_y + $row * $row_pitch}]
        device bank$unit sky130_fd_pr__cap_mim_m3_1 $x $y {w 30 l 30}
        if {$row > 0} {
            rect m4 [expr {$x + 2.0}] [expr {$y - 2.1}] [expr {$x + 28.0}] [expr {$y + 0.5}]
        }
    }
}
rect m3 0 $bank_y 164.1 $bank_top
rect m3 164.1 $bank_y 197.16 [expr {$bank_top - $row_pitch}]

# decoupling tops up to the clamp band's vdd sheet
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$column * $column_pitch}]
    rect m4 [expr {$x + 1.0}] [expr {$bank_top - 1.2}] [expr {$x + 29.0}] [expr {$bank_top + 0.9}]
}

# snubber tops joined below the bank
for {set column 3} {$column < 6} {incr column} {
    set x [expr {$column * $column_pitch}]
    rect m4 [expr {$x + 1.0}] [expr {$bank_y - 4.0}] [expr {$x + 29.0}] [expr {$bank_y + 1.0}]
}
rect m4 [expr {3 * $column_pitch + 1.0}] [expr {$bank_y - 4.0}] [expr {5 * $column_pitch + 29.0}] [expr {$bank_y - 1.5}]

# snubber resistors, four rows, vdd on the upper pads and snub on the lower ones
set snub_y [expr {$bank_top - $row_pitch + 1.4}]
set unit 0
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$snub_y + $row * 7.4}]
    set last_x 0
    for {set position 0} {$position < 4 && $unit < 14} {incr position} {
        incr unit
        set x [expr {167.6 + $position * 6.73}]
        device rsn$unit sky130_fd_pr__res_high_po_5p73 $x $y {l 0.52 guard 0}
        via1 [expr {$x + 0.3}] [expr {$y + 0.4}] [expr {$x + 5.4}] [expr {$y + 1.7}]
        via1 [expr {$x + 0.3}] [expr {$y + 2.95}] [expr {$x + 5.4}] [expr {$y + 4.25}]
        set last_x [expr {$x + 5.73}]
    }
    rect m2 165.6 [expr {$y + 0.3}] $last_x [expr {$y + 1.8}]
    rect m2 167.4 [expr {$y + 2.85}] 195.6 [expr {$y + 4.35}]
}
rect m2 165.6 $snub_y 166.8 [expr {$snub_y + 24.0}]
rect m2 194.4 [expr {$snub_y + 2.85}] 195.6 [expr {$snub_y + 30.6}]
via2 165.75 [expr {$snub_y + 0.1}] 166.65 [expr {$snub_y + 1.3}]
via3 165.75 [expr {$snub_y + 0.1}] 166.65 [expr {$snub_y + 1.3}]
rect m4 165.72 [expr {$snub_y - 2.0}] 166.68 [expr {$snub_y + 1.3}]
via2 194.55 [expr {$snub_y + 29.4}] 195.45 [expr {$snub_y + 30.4}]
via3 194.55 [expr {$snub_y + 29.4}] 195.45 [expr {$snub_y + 30.4}]
rect m4 194.5 [expr {$snub_y + 29.4}] 195.5 127.0

# RAILS
# vdd on m4 right above the clamp band, vss on m3 and m2 above that
rect m4 0 126.6 197.16 130.6
rect m2 0 131.6 197.16 135.6
via2 0.5 131.9 196.6 135.3
label_port vdd metal4 1 127 5 130
label_port vss metal3 1 132 5 135

# vdd fingers up into the device rows
set finger_left 17.2
set finger_right 177.0
rect m4 $finger_left 126.6 [expr {$finger_left + 2.0}] 158.0

# SUPPLY CLAMPS
# The band between the bank and the rails holds the RC-triggered clamp and the
# grounded-gate clamp. The m3 plate over the band is vss and an m4 sheet above it is
# vdd, so both clamps reach the rails through vias along their whole length. The right
# part of the band, with the trigger, has no plate.
rect m3 0 $bank_top 135.0 135.6
rect m3 135.0 126.1 197.16 135.6
rect m4 0 113.6 100.0 127.0
rect m4 0 [expr {$bank_top + 0.4}] 92.0 113.6

# clamp NMOS: 200 fingers of 12 um in one row under the rails, sources on the even
# strips and drains on the odd ones
set mc_x 2.0
set mc_y 116.0
set mc_length [expr {200 * 0.48 + 0.29}]
set mc_link [expr {$mc_x + $mc_length + 0.2}]
fet xmc n $mc_x $mc_y {w 12 l 0.18 nf 200}
gate_bars n $mc_x $mc_y 12 0.18 200 [expr {$mc_x + 0.2}] [expr {$mc_link + 0.7}]
rect m1 $mc_link [expr {$mc_y - 0.96}] [expr {$mc_link + 0.7}] [expr {$mc_y + 12.96}]
ring p [expr {$mc_x - 1.2}] [expr {$mc_y - 1.8}] [expr {$mc_x + $mc_length + 1.9}] [expr {$mc_y + 13.6}]
for {set k 0} {$k <= 200} {incr k} {
    set x [strip_x $mc_x 0.18 $k]
    if {$k % 2} {
        strip_via $x [expr {$mc_y + 6.4}] [expr {$mc_y + 11.6}]
    } else {
        strip_via $x [expr {$mc_y + 0.4}] [expr {$mc_y + 5.6}]
    }
}
rect m2 [expr {$mc_x - 0.1}] [expr {$mc_y + 0.3}] [expr {$mc_x + $mc_length + 0.1}] [expr {$mc_y + 5.7}]
rect m2 [expr {$mc_x - 0.1}] [expr {$mc_y + 6.3}] [expr {$mc_x + $mc_length + 0.1}] [expr {$mc_y + 11.7}]
via2 [expr {$mc_x + 0.3}] [expr {$mc_y + 0.7}] [expr {$mc_x + $mc_length - 0.3}] [expr {$mc_y + 5.3}]
hole [expr {$mc_x - 0.2}] [expr {$mc_y + 6.2}] [expr {$mc_x + $mc_length + 0.2}] [expr {$mc_y + 11.8}]
via2 [expr {$mc_x + 0.3}] [expr {$mc_y + 6.7}] [expr {$mc_x + $mc_length - 0.3}] [expr {$mc_y + 11.3}]
via3 [expr {$mc_x + 0.3}] [expr {$mc_y + 6.7}] [expr {$mc_x + $mc_length - 0.3}] [expr {$mc_y + 11.3}]
# ring to the plate. On a ring edge via2 is drawn 0.4 um tall, because Magic writes no
# cut into a via2 under 0.28 um or a via3 under 0.32 um and reports nothing.
via1 $mc_x [expr {$mc_y - 1.93}] [expr {$mc_x + 86.0}] [expr {$mc_y - 1.67}]
via2 $mc_x [expr {$mc_y - 2.0}] [expr {$mc_x + 86.0}] [expr {$mc_y - 1.6}]

# grounded-gate clamp: twenty of the pad devices' ballasted fingers, 10 um wide, with
# the drains up to the vdd sheet through an island in the plate
set gc_x 2.0
set gc_y 98.0
set gc_length [expr {10 * 4.08}]
esd_mos n $gc_x $gc_y 20 10.0
ring p [expr {$gc_x - 1.0}] [expr {$gc_y - 1.0}] [expr {$gc_x + $gc_length + 1.0}] [expr {$gc_y + 11.5}]
rect m1 $gc_x [expr {$gc_y + 11.0}] [expr {$gc_x + $gc_length}] [expr {$gc_y + 11.4}]
via1 [expr {$gc_x + 0.5}] [expr {$gc_y - 1.13}] [expr {$gc_x + $gc_length - 0.5}] [expr {$gc_y - 0.87}]
via2 [expr {$gc_x + 0.5}] [expr {$gc_y - 1.2}] [expr {$gc_x + $gc_length - 0.5}] [expr {$gc_y - 0.8}]
hole [expr {$gc_x - 0.1}] [expr {$gc_y + 1.8}] [expr {$gc_x + $gc_length + 0.1}] [expr {$gc_y + 8.2}]
via2 [expr {$gc_x + 0.4}] [expr {$gc_y + 2.3}] [expr {$gc_x + $gc_length - 0.4}] [expr {$gc_y + 7.7}]
via3 [expr {$gc_x + 0.4}] [expr {$gc_y + 2.3}] [expr {$gc_x + $gc_length - 0.4}] [expr {$gc_y + 7.7}]

# timer resistors: fourteen units folded at alternate ends, vdd at the right end of the
# top unit and sense at the right end of the bottom one
set chain_x 46.0
set chain_top 112.0
set chain_pitch 1.2
for {set k 0} {$k < 14} {incr k} {
    set y [expr {$chain_top - $k * $chain_pitch}]
    device xrt[expr {$k + 1}] sky130_fd_pr__res_high_po_0p35 $chain_x $y {l 45 guard 0} 90
    if {$k < 13} {
        set fold_x [expr {$chain_x + ($k % 2 ? 48.36 : 0.3)}]
        rect m1 $fold_x [expr {$y - $chain_pitch + 0.05}] [expr {$fold_x + 0.5}] [expr {$y + 0.3}]
    }
}
set chain_end [expr {$chain_x + 47.3}]
set sense_y [expr {$chain_top - 13 * $chain_pitch}]
foreach y [list $chain_top $sense_y] {
    hole [expr {$chain_end - 0.55}] [expr {$y - 0.55}] [expr {$chain_end + 2.15}] [expr {$y + 0.9}]
    via1 $chain_end [expr {$y + 0.045}] [expr {$chain_end + 1.6}] [expr {$y + 0.305}]
    via2 $chain_end [expr {$y - 0.025}] [expr {$chain_end + 1.6}] [expr {$y + 0.375}]
    via3 $chain_end [expr {$y - 0.025}] [expr {$chain_end + 1.6}] [expr {$y + 0.375}]
}
rect m4 [expr {$chain_end - 0.01}] $chain_top [expr {$chain_end + 1.61}] 113.8

# timer capacitor, its top plate reached on m4 from the sense end of the chain
device xct sky130_fd_pr__cap_mim_m3_1 101.5 95.0 {w 30 l 30}
rect m4 [expr {$chain_end - 0.01}] [expr {$sense_y - 0.3}] 103.0 [expr {$sense_y + 0.7}]

# TRIGGER
# Three inverters, the pfets in an n-well ring above the nfets' p-tap ring. Each stage's
# input and output cross between the rings on m2, and one m2 track between the rings
# chains the stages. Sense arrives under the capacitor, and the gate leaves along the
# top of the band to the clamp's gate link.
set n_top 107.1
set p_bottom 112.2
set track_y1 109.4
set track_y2 109.85
set gate_x 153.0
rect m2 [expr {$chain_end - 0.05}] [expr {$sense_y - 0.1}] 136.8 [expr {$sense_y + 0.45}]
rect m2 136.2 [expr {$sense_y - 0.1}] 136.8 $track_y2
set track_x 136.2
set stage 0
foreach {x nf_n w_n nf_p w_p} {138.7 1 2 1 4  141.73 4 4 1 8  146.14 4 10 6 10} {
    incr stage
    set dx [expr {$x + 1.0}]
    set y_n [expr {$n_top - $w_n}]
    fet xmn$stage n $dx $y_n [list w $w_n l 0.15 nf $nf_n]
    fet xmp$stage p $dx $p_bottom [list w $w_p l 0.25 nf $nf_p]
    set right_n [expr {$dx + $nf_n * 0.48 + 0.29}]
    set right_p [expr {$dx + $nf_p * 0.54 + 0.29}]
    gate_bars n $dx $y_n $w_n 0.15 $nf_n $x $right_n
    gate_bars p $dx $p_bottom $w_p 0.25 $nf_p $x $right_p

    # sources on the even strips, to the ring edge away from the track
    set half_n [expr {$n_top - 0.5 * $w_n}]
    set half_p [expr {$p_bottom + 0.5 * $w_p}]
    for {set k 0} {$k <= $nf_n} {incr k} {
        set sx [strip_x $dx 0.15 $k]
        if {$k % 2} {
            strip_via $sx [expr {$half_n + 0.2}] [expr {$n_top - 0.2}]
        } else {
            strip_via $sx [expr {$y_n + 0.2}] [expr {$half_n - 0.2}]
        }
    }
    for {set k 0} {$k <= $nf_p} {incr k} {
        set sx [strip_x $dx 0.25 $k]
        if {$k % 2} {
            strip_via $sx [expr {$p_bottom + 0.2}] [expr {$half_p - 0.2}]
        } else {
            strip_via $sx [expr {$half_p + 0.2}] [expr {$p_bottom + $w_p - 0.2}]
        }
    }
    if {$nf_n > 1} {
        rect m2 [expr {$dx - 0.02}] [expr {$y_n + 0.1}] [expr {$right_n + 0.02}] [expr {$half_n - 0.15}]
        rect m2 [expr {$dx + 0.45}] [expr {$half_n + 0.15}] [expr {$right_n - 0.45}] [expr {$n_top - 0.1}]
    }
    if {$nf_p > 1} {
        rect m2 [expr {$dx + 0.45}] [expr {$p_bottom + 0.1}] [expr {$right_p - 0.45}] [expr {$half_p - 0.15}]
        rect m2 [expr {$dx - 0.02}] [expr {$half_p + 0.15}] [expr {$right_p + 0.02}] [expr {$p_bottom + $w_p - 0.1}]
    }
    set tongue_n [strip_x $dx 0.15 [expr {$nf_n > 1 ? 2 : 0}]]
    rect m2 [expr {$tongue_n - 0.16}] 95.14 [expr {$tongue_n + 0.16}] [expr {$y_n + 0.4}]
    via1 [expr {$tongue_n - 0.13}] 95.17 [expr {$tongue_n + 0.13}] 95.43
    set tongue_p [strip_x $dx 0.25 [expr {$nf_p > 1 ? 2 : 0}]]
    rect m2 [expr {$tongue_p - 0.16}] [expr {$p_bottom + $w_p - 0.4}] [expr {$tongue_p + 0.16}] 124.01
    via1 [expr {$tongue_p - 0.13}] 123.72 [expr {$tongue_p + 0.13}] 123.98

    # input on both gates, output on both drains
    rect m2 $x [expr {$n_top + 0.4}] [expr {$x + 0.4}] [expr {$p_bottom - 0.44}]
    via1 [expr {$x + 0.07}] [expr {$n_top + 0.43}] [expr {$x + 0.33}] [expr {$n_top + 0.69}]
    via1 [expr {$x + 0.07}] [expr {$p_bottom - 0.735}] [expr {$x + 0.33}] [expr {$p_bottom - 0.475}]
    rect m2 [expr {$dx + 0.45}] [expr {$half_n + 0.15}] [expr {$dx + 0.86}] [expr {$half_p - 0.15}]
    rect m2 $track_x $track_y1 [expr {$x + 0.4}] $track_y2
    set track_x [expr {$dx + 0.45}]
}
rect m2 $track_x $track_y1 [expr {$gate_x + 0.5}] $track_y2
rect m2 $gate_x $track_y1 [expr {$gate_x + 0.5}] [expr {$mc_y + 12.81}]
rect m2 [expr {$mc_link + 0.1}] [expr {$mc_y + 12.35}] [expr {$gate_x + 0.5}] [expr {$mc_y + 12.81}]
via1 [expr {$mc_link + 0.22}] [expr {$mc_y + 12.45}] [expr {$mc_link + 0.48}] [expr {$mc_y + 12.71}]

# trigger rings: the p-tap ring to the plate's edge, the n-well ring up to the vdd rail
ring p 137.5 95.3 152.0 [expr {$n_top + 1.6}]
ring n 137.5 [expr {$p_bottom - 1.65}] 152.0 [expr {$p_bottom + 11.65}]
via1 137.37 96.0 137.63 108.0
via2 137.3 96.0 137.7 108.0
rect m3 135.0 95.9 137.8 108.1
via1 140.0 123.72 150.0 123.98
via2 140.0 123.65 150.0 124.05
via3 140.0 123.65 150.0 124.05
rect m4 139.98 123.6 150.02 127.0

# DEVICE ROWS
# Row A holds the MIMs under the RF devices, top-aligned; row B the RF devices in their
# ring; row C the bias and tank resistors; row D the drain hold's capacitors, just above
# the cascode gate's m4.
set row_a 137.0
set cap_max [expr {max($c1_size, $c2_size, $cex_size, 12.0)}]
set row_a_top [expr {$row_a + $cap_max + 0.4}]
set y0 [expr {$row_a_top + 4.0}]
set row_c [expr {$y0 + 8.0}]
set row_d [expr {$row_c + 1.95}]

set x0 60.0                                 ;# M0
set x1 [expr {$x0 + 43.2}]                  ;# M1, sharing M0's last strip
set xr [expr {$x0 - 4.21}]                  ;# reference

# RF DEVICES
# m1 only on the half of each strip that its strap via needs, to keep the strips of
# neighbouring nets from facing each other along the whole finger
set fet {l 0.15 nf 90 guard 0 viadrn -50 viasrc +50}
device xm0 sky130_fd_pr__nfet_01v8 $x0 $y0 [dict merge $fet {w 3}]
device xm1 sky130_fd_pr__nfet_01v8 $x1 $y0 [dict merge $fet {w 3}]
device xmref sky130_fd_pr__nfet_01v8 $xr $y0 {w 3 l 0.15 nf 4 guard 0}
ring p [expr {$xr - 1.2}] [expr {$y0 - 1.6}] [expr {$x1 + 45.39}] [expr {$y0 + 5.3}]

# M0 and M1 fingers: src on M0's odd strips, mid on the even strips of both, drain on
# M1's odd strips
for {set k 0} {$k <= 90} {incr k} {
    set x [strip_x $x0 0.15 $k]
    if {$k % 2} {
        strip_via $x [expr {$y0 + 0.5}] [expr {$y0 + 1.7}]
    } else {
        strip_via $x [expr {$y0 + 2.08}] [expr {$y0 + 3.38}]
    }
}
for {set k 1} {$k <= 90} {incr k} {
    set x [strip_x $x1 0.15 $k]
    if {$k % 2} {
        strip_via $x [expr {$y0 + 0.5}] [expr {$y0 + 1.7}]
    } else {
        strip_via $x [expr {$y0 + 2.08}] [expr {$y0 + 3.38}]
    }
}
rect m2 [expr {$x0 - 0.02}] [expr {$y0 + 2.03}] [expr {$x1 + 43.51}] [expr {$y0 + 3.46}]

# gate poly joined at both ends, every finger fed from both ends
foreach x [list $x0 $x1] {
    rect poly [expr {$x + 0.31}] [expr {$y0 + 3.55}] [expr {$x + 43.27}] [expr {$y0 + 3.88}]
    rect poly [expr {$x + 0.22}] [expr {$y0 + 0.0}] [expr {$x + 43.18}] [expr {$y0 + 0.33}]
}

# M0 gate straps and the link at its left end
rect m1 [expr {$x0 - 0.9}] [expr {$y0 + 3.6}] [expr {$x0 + 43.25}] [expr {$y0 + 4.4}]
rect m1 [expr {$x0 - 0.9}] [expr {$y0 - 0.72}] [expr {$x0 + 42.77}] [expr {$y0 + 0.28}]
rect m1 [expr {$x0 - 0.9}] [expr {$y0 - 0.72}] [expr {$x0 - 0.2}] [expr {$y0 + 4.4}]
stack [expr {$x0 - 0.86}] [expr {$y0 + 1.2}] [expr {$x0 - 0.24}] [expr {$y0 + 3.0}]

# M1 gate straps and the link at its right end
rect m1 [expr {$x1 + 0.72}] [expr {$y0 + 3.6}] [expr {$x1 + 44.39}] [expr {$y0 + 4.4}]
rect m1 [expr {$x1 + 0.24}] [expr {$y0 - 0.72}] [expr {$x1 + 44.39}] [expr {$y0 + 0.28}]
rect m1 [expr {$x1 + 43.69}] [expr {$y0 - 0.72}] [expr {$x1 + 44.39}] [expr {$y0 + 4.4}]
stack [expr {$x1 + 43.74}] [expr {$y0 + 2.2}] [expr {$x1 + 44.34}] [expr {$y0 + 3.8}]

# REFERENCE
# Fingers 1 and 2 are the reference. Fingers 0 and 3 are dummies with gate, source and
# drain on vss.
foreach k {0 1 3 4} {
    strip_via [strip_x $xr 0.15 $k] [expr {$y0 + 0.5}] [expr {$y0 + 1.7}]
}
strip_via [strip_x $xr 0.15 2] [expr {$y0 + 2.08}] [expr {$y0 + 3.38}]
rect poly [expr {$xr + 0.70}] [expr {$y0 + 3.55}] [expr {$xr + 1.42}] [expr {$y0 + 3.88}]
rect poly [expr {$xr + 0.79}] [expr {$y0 + 0.0}] [expr {$xr + 1.51}] [expr {$y0 + 0.33}]
rect m2 [expr {$xr - 0.05}] [expr {$y0 - 1.8}] [expr {$xr + 2.26}] [expr {$y0 + 1.75}]
via1 [expr {$xr + 0.2}] [expr {$y0 - 1.73}] [expr {$xr + 2.0}] [expr {$y0 - 1.47}]
rect m1 [expr {$xr + 0.72}] [expr {$y0 + 3.6}] [expr {$xr + 1.01}] [expr {$y0 + 4.35}]
via1 [expr {$xr + 0.75}] [expr {$y0 + 4.0}] [expr {$xr + 1.01}] [expr {$y0 + 4.26}]
rect m1 [expr {$xr + 1.68}] [expr {$y0 + 3.6}] [expr {$xr + 1.97}] [expr {$y0 + 5.1}]
rect m1 [expr {$xr + 0.24}] [expr {$y0 - 1.4}] [expr {$xr + 0.53}] [expr {$y0 + 0.28}]
rect m1 [expr {$xr + 1.2}] [expr {$y0 - 0.4}] [expr {$xr + 1.49}] [expr {$y0 + 0.28}]

# ref_gate on an m2 column from the gate contacts up to Rb and the decoupling. The drain
# strip is ref_mid, which leaves on m3 for the cascode replica.
set iref_x1 [expr {$xr + 0.7}]
set iref_x2 [expr {$xr + 1.3}]
rect m2 $iref_x1 [expr {$y0 + 3.9}] $iref_x2 [expr {$row_c + 22.65}]
set mid_x [strip_x $xr 0.15 2]
via2 [expr {$mid_x - 0.16}] [expr {$y0 + 2.3}] [expr {$mid_x + 0.16}] [expr {$y0 + 3.2}]

# CASCODE REPLICA
# two of M1's fingers in a ring of their own above the reference, sources on ref_mid,
# drain on ref_gate and gates on iref
set xc 62.0
set yc [expr {$y0 + 8.4}]
device xmrefcas sky130_fd_pr__nfet_01v8 $xc $yc {w 3 l 0.15 nf 2 guard 0}
ring p [expr {$xc - 1.2}] [expr {$yc - 1.6}] [expr {$xc + 2.45}] [expr {$yc + 5.3}]
rect m1 [expr {$xc + 0.3}] [expr {$y0 + 5.3}] [expr {$xc + 0.9}] [expr {$yc - 1.6}]
foreach k {0 2} {
    strip_via [strip_x $xc 0.15 $k] [expr {$yc + 0.5}] [expr {$yc + 1.7}]
}
strip_via [strip_x $xc 0.15 1] [expr {$yc + 2.08}] [expr {$yc + 3.38}]
rect poly [expr {$xc + 0.31}] [expr {$yc + 3.55}] [expr {$xc + 1.03}] [expr {$yc + 3.88}]
rect poly [expr {$xc + 0.22}] [expr {$yc + 0.0}] [expr {$xc + 0.94}] [expr {$yc + 0.33}]
rect m1 [expr {$xc + 0.72}] [expr {$yc + 3.6}] [expr {$xc + 1.01}] [expr {$yc + 4.35}]
rect m1 [expr {$xc + 0.24}] [expr {$yc - 0.4}] [expr {$xc + 0.53}] [expr {$yc + 0.28}]
via1 [expr {$xc + 0.75}] [expr {$yc + 4.0}] [expr {$xc + 1.01}] [expr {$yc + 4.26}]

# ref_mid: sources joined on m2, over to the reference's drain on m3
rect m2 [expr {$xc - 0.05}] [expr {$yc + 0.45}] [expr {$xc + 1.3}] [expr {$yc + 1.75}]
via2 [expr {$xc + 0.3}] [expr {$yc + 0.6}] [expr {$xc + 0.9}] [expr {$yc + 1.6}]
rect m3 [expr {$mid_x - 0.2}] [expr {$y0 + 2.27}] [expr {$mid_x + 0.2}] [expr {$y0 + 6.4}]
rect m3 [expr {$mid_x - 0.2}] [expr {$y0 + 5.8}] [expr {$xc + 0.9}] [expr {$y0 + 6.4}]
rect m3 [expr {$xc + 0.3}] [expr {$y0 + 5.8}] [expr {$xc + 0.9}] [expr {$yc + 1.63}]

# ref_gate: the replica's drain and the lower end of XRC across to the column
set xrc_x [expr {$xc + 4.0}]
set xrc_y [expr {$yc + 1.9}]
set xrc_top [expr {$xrc_y + 7.16}]
device xrc sky130_fd_pr__res_high_po_0p35 $xrc_x $xrc_y {l 3 guard 0}
via1 [expr {$xrc_x + 0.045}] [expr {$xrc_y + 0.3}] [expr {$xrc_x + 0.305}] [expr {$xrc_y + 1.9}]
rect m2 $iref_x1 [expr {$yc + 2.05}] [expr {$xrc_x + 0.35}] [expr {$yc + 3.41}]
rect m2 [expr {$xrc_x - 0.05}] [expr {$yc + 2.05}] [expr {$xrc_x + 0.4}] [expr {$xrc_y + 1.93}]

# iref: the replica's gate and the upper end of XRC, then up to the cascode's feed
via1 [expr {$xrc_x + 0.045}] [expr {$xrc_top - 1.9}] [expr {$xrc_x + 0.305}] [expr {$xrc_top - 0.3}]
rect m2 [expr {$xc + 0.7}] [expr {$yc + 3.97}] [expr {$xc + 1.1}] [expr {$xrc_top - 0.3}]
rect m2 [expr {$xc + 0.7}] [expr {$xrc_top - 1.9}] [expr {$xrc_x + 1.3}] [expr {$xrc_top - 0.3}]
label_port iref metal2 [expr {$xc + 0.7}] [expr {$xrc_top - 1.8}] [expr {$xc + 1.1}] [expr {$xrc_top - 0.4}]
set feed_x1 [expr {$xrc_x + 0.7}]
set feed_x2 [expr {$xrc_x + 1.2}]
set feed_y1 [expr {$row_d + $hold_size + 2.26}]  ;# over the hold capacitors' plate
set feed_y2 [expr {$feed_y1 + 0.6}]
via2 [expr {$feed_x1 + 0.05}] [expr {$xrc_top - 1.8}] [expr {$feed_x2 - 0.05}] [expr {$xrc_top - 0.4}]
rect m3 $feed_x1 [expr {$xrc_top - 1.8}] $feed_x2 $feed_y2

# ring to the vss rail at both ends
foreach x [list [expr {$xr - 1.7}] [expr {$x1 + 44.6}]] {
    via1 $x [expr {$y0 - 1.73}] [expr {$x + 0.8}] [expr {$y0 - 1.47}]
    rect m2 $x 134.0 [expr {$x + 0.8}] [expr {$y0 - 1.44}]
}

# INPUT CAPACITOR AND SOURCE
set cex_y [expr {$row_a_top - $cex_size - 0.4}]
device xcex sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + 2.0}] $cex_y [list w $cex_size l $cex_size]
rect m2 [expr {$x0 + 0.3}] [expr {$row_a_top - 0.5}] [expr {$x0 + 43.13}] [expr {$y0 + 1.75}]
rect m3 [expr {$x0 + 2.5}] [expr {$row_a_top - 0.5}] [expr {$x0 + 2.0 + $cex_size + 1.3}] [expr {$row_a_top + 1.4}]
via2 [expr {$x0 + 2.6}] [expr {$row_a_top + 0.3}] [expr {$x0 + 2.0 + $cex_size + 1.2}] [expr {$row_a_top + 1.3}]
label_port src metal2 [expr {$x0 + 20}] [expr {$y0 + 0.6}] [expr {$x0 + 21}] [expr {$y0 + 1.6}]

# gate feed: M0's link down to Cex's top plate and up to Rb
rect m4 [expr {$x0 - 0.86}] [expr {$cex_y + $cex_size - 3.0}] [expr {$x0 - 0.24}] [expr {$row_c + 24.45}]
rect m4 [expr {$x0 - 0.86}] [expr {$cex_y + $cex_size - 3.0}] [expr {$x0 + 4.0}] [expr {$cex_y + $cex_size - 2.0}]
label_port gate metal4 [expr {$x0 - 0.86}] [expr {$y0 + 5.0}] [expr {$x0 - 0.24}] [expr {$y0 + 6.0}]

# DRAIN AND TANK CAPACITORS
set c1_x [expr {$x1 + 1.0}]
set c1_y [expr {$row_a_top - $c1_size - 0.4}]
set c2_x [expr {$c1_x + $c1_size + 1.86 + 1.5}]
set c2_y [expr {$row_a_top - $c2_size - 0.4}]
device xc1 sky130_fd_pr__cap_mim_m3_1 $c1_x $c1_y [list w $c1_size l $c1_size]
device xc2 sky130_fd_pr__cap_mim_m3_1 $c2_x $c2_y [list w $c2_size l $c2_size]
set drain_stack_x2 [expr {$c1_x + 0.8 * $c1_size}]
rect m2 [expr {$x1 + 0.45}] [expr {$y0 + 0.3}] [expr {$x1 + 43.3}] [expr {$y0 + 1.75}]
rect m2 [expr {$x1 + 0.45}] [expr {$row_a_top + 0.2}] [expr {$drain_stack_x2 + 0.3}] [expr {$y0 + 1.75}]
label_port drain metal2 [expr {$x1 + 20}] [expr {$y0 + 0.6}] [expr {$x1 + 21}] [expr {$y0 + 1.6}]
via2 [expr {$c1_x + 2.0}] [expr {$row_a_top + 1.6}] $drain_stack_x2 [expr {$row_a_top + 2.1}]
via3 [expr {$c1_x + 2.0}] [expr {$row_a_top + 1.6}] $drain_stack_x2 [expr {$row_a_top + 2.1}]
rect m4 [expr {$c1_x + 2.0}] [expr {$row_a_top - 2.0}] $drain_stack_x2 [expr {$row_a_top + 2.1}]

# rf_out: C1's bottom plate across to C2's top plate, then up to the m3 tap wire
set c1_strip [expr {$c1_x + $c1_size + 1.36}]
rect m4 $c1_strip [expr {$row_a_top - 6.0}] [expr {$c2_x + 2.0}] [expr {$row_a_top - 2.0}]
rect m4 [expr {$c2_x + 2.0}] [expr {$row_a_top - 3.0}] [expr {$c2_x + 4.0}] [expr {$row_a_top + 2.3}]
via3 [expr {$c2_x + 2.1}] [expr {$row_a_top + 1.65}] [expr {$c2_x + 3.9}] [expr {$row_a_top + 2.15}]
set tap_y1 [expr {$row_a_top + 1.5}]
set tap_y2 [expr {$row_a_top + 3.5}]
rect m3 [expr {$c2_x + 2.0}] $tap_y1 189.0 $tap_y2
label_port rf_out metal3 170 $tap_y1 171 $tap_y2

# cascode gate: M1's link up to its feed resistor and down the right side of the
# damping resistor into its lower end; the upper end reaches the bypass capacitor's top
# plate from above, because m4 across the capacitor's side strip would land on vss
set ccas_x [expr {$c2_x + $c2_size + 1.86 + 1.5}]
set ccas_y [expr {$row_a_top - 12.4}]
device xccas sky130_fd_pr__cap_mim_m3_1 $ccas_x $ccas_y {w 12 l 12}
set rdamp_x [expr {$ccas_x + 14.0}]
set rdamp_y [expr {$row_a_top - 12.0}]
set rdamp_top [expr {$rdamp_y + $damping_length + 4.16}]
device xrdamp sky130_fd_pr__res_high_po_2p85 $rdamp_x $rdamp_y [list l $damping_length guard 0]
set cas_x1 [expr {$x1 + 43.74}]
set cas_x2 [expr {$x1 + 44.34}]
rect m4 $cas_x1 [expr {$row_a_top + 2.7}] $cas_x2 [expr {$row_c + 1.6}]
rect m4 $cas_x1 [expr {$row_a_top + 2.7}] [expr {$rdamp_x + 4.5}] [expr {$row_a_top + 3.4}]
rect m4 [expr {$rdamp_x + 3.5}] [expr {$rdamp_y + 0.3}] [expr {$rdamp_x + 4.5}] [expr {$row_a_top + 3.4}]
rect m4 [expr {$rdamp_x + 0.5}] [expr {$rdamp_y + 0.3}] [expr {$rdamp_x + 4.5}] [expr {$rdamp_y + 1.7}]
stack [expr {$rdamp_x + 0.6}] [expr {$rdamp_y + 0.4}] [expr {$rdamp_x + 2.2}] [expr {$rdamp_y + 1.6}]

stack [expr {$rdamp_x + 0.6}] [expr {$rdamp_top - 1.6}] [expr {$rdamp_x + 2.2}] [expr {$rdamp_top - 0.4}]
rect m4 [expr {$rdamp_x + 0.5}] [expr {$rdamp_top - 1.7}] [expr {$rdamp_x + 2.3}] [expr {$row_a_top + 1.8}]
rect m4 [expr {$ccas_x + 2.0}] [expr {$row_a_top + 0.3}] [expr {$rdamp_x + 2.3}] [expr {$row_a_top + 1.8}]
rect m4 [expr {$ccas_x + 2.0}] [expr {$row_a_top - 2.0}] [expr {$ccas_x + 3.5}] [expr {$row_a_top + 1.8}]

# vss bottoms of C2 and the bypass down to the rail
rect m3 [expr {$c2_x + 1.0}] 135.0 [expr {$c2_x + $c2_size}] [expr {$c2_y + 0.5}]
rect m3 [expr {$ccas_x + 1.0}] 135.0 [expr {$ccas_x + 11.0}] [expr {$ccas_y + 0.5}]

# BIAS RESISTORS AND REFERENCE DECOUPLING
# Rb lies across the top of the reference capacitor, gate end on the right
set rb_x 30.0
set rb_y [expr {$row_c + 24.0}]
set rmon_x 69.0
set rmon_y [expr {$row_c + 9.0}]
device xrb sky130_fd_pr__res_high_po_0p35 $rb_x $rb_y {l 30 guard 0} 90
device xrmon sky130_fd_pr__res_high_po_0p35 $rmon_x $rmon_y {l 2 guard 0}
set rmon_top [expr {$rmon_y + 6.16}]
stack [expr {$rb_x + 32.3}] $rb_y [expr {$rb_x + 33.9}] [expr {$rb_y + 0.35}]
rect m4 [expr {$x0 - 0.86}] [expr {$rb_y - 0.1}] [expr {$rb_x + 33.9}] [expr {$rb_y + 0.45}]
via1 [expr {$rb_x + 0.3}] [expr {$rb_y + 0.045}] [expr {$rb_x + 1.9}] [expr {$rb_y + 0.305}]
rect m2 [expr {$rb_x + 0.2}] [expr {$row_c + 21.8}] [expr {$rb_x + 2.0}] [expr {$rb_y + 0.35}]

# upper end of the monitor resistor on iref, its lower end is vb
via1 [expr {$rmon_x + 0.045}] [expr {$rmon_top - 1.9}] [expr {$rmon_x + 0.305}] [expr {$rmon_top - 0.3}]
rect m2 $iref_x1 [expr {$rmon_top - 1.7}] [expr {$rmon_x + 0.35}] [expr {$rmon_top - 0.7}]
via1 [expr {$rmon_x + 0.045}] [expr {$rmon_y + 0.3}] [expr {$rmon_x + 0.305}] [expr {$rmon_y + 1.9}]
rect m2 [expr {$rmon_x - 0.1}] [expr {$rmon_y + 0.3}] [expr {$rmon_x + 1.5}] [expr {$rmon_y + 1.9}]
label_port vb metal2 [expr {$rmon_x + 0.4}] [expr {$rmon_y + 0.5}] [expr {$rmon_x + 1.3}] [expr {$rmon_y + 1.7}]

set cref_x 30.0
device xcref sky130_fd_pr__cap_mim_m3_1 $cref_x $row_c {w 20 l 20}
rect m4 [expr {$cref_x + 10.0}] [expr {$row_c + 18.0}] [expr {$cref_x + 11.0}] [expr {$row_c + 22.6}]
via2 [expr {$cref_x + 10.05}] [expr {$row_c + 21.9}] [expr {$cref_x + 10.95}] [expr {$row_c + 22.55}]
via3 [expr {$cref_x + 10.05}] [expr {$row_c + 21.9}] [expr {$cref_x + 10.95}] [expr {$row_c + 22.55}]
rect m2 [expr {$rb_x + 0.2}] [expr {$row_c + 21.8}] $iref_x2 [expr {$row_c + 22.65}]
# CREF's bottom plate to the ring's left end
rect m3 [expr {$cref_x + 1.0}] [expr {$row_c - 1.5}] [expr {$cref_x + 3.0}] [expr {$row_c + 0.5}]
via2 [expr {$cref_x + 1.1}] [expr {$row_c - 1.4}] [expr {$cref_x + 2.9}] [expr {$row_c - 0.6}]
rect m2 [expr {$cref_x + 1.0}] [expr {$row_c - 1.5}] [expr {$xr - 0.9}] [expr {$row_c - 0.5}]
rect m2 [expr {$xr - 1.7}] [expr {$y0 + 5.0}] [expr {$xr - 0.9}] [expr {$row_c - 0.5}]
via1 [expr {$xr - 1.6}] [expr {$y0 + 5.17}] [expr {$xr - 1.0}] [expr {$y0 + 5.43}]

# TAP DIVIDER, LOAD RESISTOR AND CASCODE FEED
set rbot_x 150.5
set rtop_x 153.0
set rd_x 156.0
set rcas_x 161.0
device xrbot sky130_fd_pr__res_high_po_0p35 $rbot_x $row_c {l 20 guard 0}
device xrtop sky130_fd_pr__res_high_po_0p35 $rtop_x $row_c {l 20 guard 0}
device xrd sky130_fd_pr__res_high_po_2p85 $rd_x $row_c [list l $rd_length guard 0]
device xrcas sky130_fd_pr__res_high_po_0p69 $rcas_x $row_c [list l $rcas_length guard 0]
set divider_top [expr {$row_c + 24.16}]
set rd_top [expr {$row_c + $rd_length + 4.16}]
set rcas_top [expr {$row_c + $rcas_length + 4.16}]

# lower end of the bottom resistor to the ring's corner
rect m1 [expr {$x1 + 45.14}] [expr {$y0 + 5.05}] [expr {$rbot_x + 0.3}] [expr {$row_c + 1.0}]

# tap wire up between the divider resistors, into the top of one and the bottom of the other
set tap_x1 151.4
set tap_x2 152.2
rect m3 $tap_x1 $tap_y1 $tap_x2 [expr {$divider_top - 0.2}]
via1 [expr {$rtop_x + 0.045}] [expr {$row_c + 0.3}] [expr {$rtop_x + 0.305}] [expr {$row_c + 1.8}]
rect m2 $tap_x1 [expr {$row_c + 0.3}] [expr {$rtop_x + 0.335}] [expr {$row_c + 1.8}]
via2 [expr {$tap_x1 + 0.05}] [expr {$row_c + 0.4}] [expr {$tap_x2 - 0.05}] [expr {$row_c + 1.7}]
via1 [expr {$rbot_x + 0.045}] [expr {$divider_top - 1.9}] [expr {$rbot_x + 0.305}] [expr {$divider_top - 0.3}]
rect m2 $rbot_x [expr {$divider_top - 1.9}] $tap_x2 [expr {$divider_top - 0.3}]
via2 [expr {$tap_x1 + 0.05}] [expr {$divider_top - 1.8}] [expr {$tap_x2 - 0.05}] [expr {$divider_top - 0.4}]

# drain from M1's plate to the load resistor
rect m2 [expr {$x1 + 43.0}] [expr {$y0 + 0.5}] [expr {$rd_x + 2.3}] [expr {$y0 + 1.8}]
rect m2 [expr {$rd_x + 0.5}] [expr {$y0 + 0.5}] [expr {$rd_x + 2.3}] [expr {$row_c + 1.9}]
via1 [expr {$rd_x + 0.6}] [expr {$row_c + 0.4}] [expr {$rd_x + 2.2}] [expr {$row_c + 1.6}]

# cascode gate into the lower end of its resistor
rect m4 $cas_x1 [expr {$row_c + 0.5}] [expr {$rcas_x + 0.69}] [expr {$row_c + 1.6}]
stack $rcas_x [expr {$row_c + 0.4}] [expr {$rcas_x + 0.69}] [expr {$row_c + 1.7}]

# upper end of the cascode's feed, over to the cut-off switch
via1 [expr {$rcas_x + 0.2}] [expr {$rcas_top - 1.6}] [expr {$rcas_x + 0.49}] [expr {$rcas_top - 0.4}]
rect m2 [expr {$rcas_x + 0.1}] [expr {$rcas_top - 1.7}] [expr {$rcas_x + 0.6}] [expr {$rcas_top - 0.3}]

# upper ends on vdd, over to the right finger
set vdd_y1 [expr {$divider_top + 0.8}]
set vdd_y2 [expr {$divider_top + 1.8}]
via1 [expr {$rtop_x + 0.045}] [expr {$divider_top - 1.9}] [expr {$rtop_x + 0.305}] [expr {$divider_top - 0.3}]
rect m2 $rtop_x [expr {$divider_top - 1.9}] [expr {$rtop_x + 0.5}] $vdd_y2
via1 [expr {$rd_x + 0.6}] [expr {$rd_top - 1.6}] [expr {$rd_x + 2.2}] [expr {$rd_top - 0.4}]
rect m2 [expr {$rd_x + 0.5}] [expr {$rd_top - 1.7}] [expr {$rd_x + 2.3}] $vdd_y2
rect m2 $rtop_x $vdd_y1 [expr {$finger_right + 2.0}] $vdd_y2
via2 [expr {$finger_right + 0.1}] [expr {$vdd_y1 + 0.1}] [expr {$finger_right + 1.9}] [expr {$vdd_y2 - 0.1}]
via3 [expr {$finger_right + 0.1}] [expr {$vdd_y1 + 0.1}] [expr {$finger_right + 1.9}] [expr {$vdd_y2 - 0.1}]
rect m4 $finger_right 126.6 [expr {$finger_right + 2.0}] $vdd_y2

# CASCODE CUT-OFF
# XMFEED sits right of XRCAS's upper end in an n-well ring under the vdd strap, XMCASOFF
# right of the ring's corner beside M1's gate link. Their gates share an m3 column that
# rises to the bypass select line. The strips of a single 1 um finger are 0.23 um of m1,
# so each via1 on them is drawn bare with the m1 run on along the strip (via.5a).
set feed_fet_x [expr {$rcas_x + 2.8}]
set feed_fet_y [expr {$vdd_y1 - 2.13}]
set select_x1 [expr {$rcas_x + 6.0}]
set select_x2 [expr {$select_x1 + 0.4}]
fet xmfeed p $feed_fet_x $feed_fet_y [list w $cutoff_width l 0.15 nf 1]
gate_bars p $feed_fet_x $feed_fet_y $cutoff_width 0.15 1 [expr {$feed_fet_x - 0.2}] [expr {$feed_fet_x + 1.4}]
ring n [expr {$feed_fet_x - 1.2}] [expr {$feed_fet_y - 1.6}] [expr {$feed_fet_x + 1.93}] [expr {$vdd_y1 + 0.47}]
via1 [expr {$feed_fet_x - 0.8}] [expr {$vdd_y1 + 0.34}] [expr {$feed_fet_x + 1.6}] [expr {$vdd_y1 + 0.6}]

# drain to XRCAS, source up to the iref strap
rect via1 [expr {$feed_fet_x + 0.015}] [expr {$feed_fet_y + 0.1}] [expr {$feed_fet_x + 0.275}] [expr {$feed_fet_y + 0.36}]
rect m1 [expr {$feed_fet_x + 0.015}] [expr {$feed_fet_y + 0.04}] [expr {$feed_fet_x + 0.275}] [expr {$feed_fet_y + 0.42}]
rect m2 [expr {$rcas_x + 0.1}] [expr {$feed_fet_y + 0.07}] [expr {$feed_fet_x + 0.305}] [expr {$feed_fet_y + 0.39}]
rect m2 [expr {$rcas_x + 0.1}] [expr {$rcas_top - 0.5}] [expr {$rcas_x + 0.6}] [expr {$feed_fet_y + 0.39}]
rect via1 [expr {$feed_fet_x + 0.455}] [expr {$feed_fet_y + 0.64}] [expr {$feed_fet_x + 0.715}] [expr {$feed_fet_y + 0.9}]
rect m1 [expr {$feed_fet_x + 0.455}] [expr {$feed_fet_y + 0.58}] [expr {$feed_fet_x + 0.715}] [expr {$feed_fet_y + 0.96}]
rect m2 [expr {$feed_fet_x + 0.425}] [expr {$feed_fet_y + 0.61}] [expr {$feed_fet_x + 0.875}] [expr {$feed_fet_y + 1.75}]
via2 [expr {$feed_fet_x + 0.45}] [expr {$feed_fet_y + 1.3}] [expr {$feed_fet_x + 0.85}] [expr {$feed_fet_y + 1.7}]
rect m3 [expr {$feed_fet_x + 0.42}] [expr {$feed_fet_y + 1.27}] [expr {$feed_fet_x + 0.88}] $feed_y2
rect m3 $feed_x1 $feed_y1 [expr {$feed_fet_x + 0.88}] $feed_y2

# gate to the select column
rect via1 [expr {$feed_fet_x + 1.1}] [expr {$feed_fet_y + 1.54}] [expr {$feed_fet_x + 1.36}] [expr {$feed_fet_y + 1.8}]
rect m2 [expr {$feed_fet_x + 1.07}] [expr {$feed_fet_y + 1.45}] [expr {$select_x2 + 0.05}] [expr {$feed_fet_y + 1.95}]
via2 $select_x1 [expr {$feed_fet_y + 1.5}] $select_x2 [expr {$feed_fet_y + 1.9}]

# XMCASOFF: source on the ring, drain on M1's gate link
set off_x [expr {$x1 + 46.0}]
set off_y [expr {$y0 + 2.43}]
fet xmcasoff n $off_x $off_y [list w $cutoff_width l 0.15 nf 1]
gate_bars n $off_x $off_y $cutoff_width 0.15 1 [expr {$off_x + 0.1}] [expr {$off_x + 0.7}]
rect m1 [expr {$x1 + 45.4}] [expr {$off_y + 0.2}] [expr {$off_x + 0.2}] [expr {$off_y + 0.8}]
rect via1 [expr {$off_x + 0.455}] [expr {$off_y + 0.37}] [expr {$off_x + 0.715}] [expr {$off_y + 0.63}]
rect m1 [expr {$off_x + 0.455}] [expr {$off_y + 0.31}] [expr {$off_x + 0.715}] [expr {$off_y + 0.69}]
rect m2 [expr {$cas_x1 + 0.3}] [expr {$off_y + 0.34}] [expr {$off_x + 0.745}] [expr {$off_y + 0.66}]
stack [expr {$off_x + 0.1}] [expr {$off_y + 1.35}] [expr {$off_x + 0.7}] [expr {$off_y + 1.8}]
rect m4 [expr {$off_x + 0.1}] [expr {$off_y + 1.34}] $select_x2 [expr {$off_y + 1.81}]
via3 $select_x1 [expr {$off_y + 1.35}] $select_x2 [expr {$off_y + 1.8}]

# ESD PADS
set esd_in [esd_pad 3.0 left]
label_port rf_in metal2 [lindex $esd_in 0] 145.0 [lindex $esd_in 1] 146.0
esd_pad 182.0 right
rect m3 188.0 154.5 189.0 $tap_y2
via2 188.1 154.6 188.9 157.4

# iref pad beside the left finger. Its strap rises on m3 left of the reference capacitor
# and joins the cascode feed at the far end from XRCAS, so the pad loads only the pin
# side of XRCAS.
set esd_iref [esd_pad 22.0 right]
set iref_join [lindex $esd_iref 0]
label_port iref metal2 $iref_join 145.0 [lindex $esd_iref 1] 146.0
via2 [expr {$iref_join + 0.1}] 156.8 [expr {$iref_join + 0.9}] 157.6
rect m3 $iref_join 156.7 [expr {$iref_join + 1.0}] 163.5
rect m3 21.5 162.5 [expr {$iref_join + 1.0}] 163.5
rect m3 21.5 162.5 22.5 $feed_y2
rect m3 21.5 $feed_y1 $feed_x1 $feed_y2

# PMOS rings and sources on the vdd fingers
rect m1 16.0 154.6 21.25 155.6
rect m1 $finger_right 154.6 181.25 155.6
stack [expr {$finger_left + 0.1}] 154.7 [expr {$finger_left + 1.9}] 155.5
stack [expr {$finger_right + 0.1}] 154.7 [expr {$finger_right + 1.9}] 155.5

# DRAIN HOLD
# XCHOLD1 and XCHOLD2 stand over M1 and the end of M0, turned so that the strips of their
# bottom plates lie along the top and the top plates face each other. The drain comes in
# on m4 from XRD's lower end, across the tap wire.
set hold_pitch [expr {$hold_size + 1.6}]
set hold1_x [expr {$tap_x1 - $hold_size - 1.86}]
set hold2_x [expr {$hold1_x - $hold_pitch}]
set hold_top [expr {$row_d + $hold_size + 1.86}]
device xchold1 sky130_fd_pr__cap_mim_m3_1 $hold1_x $row_d [list w $hold_size l $hold_size] 270
device xchold2 sky130_fd_pr__cap_mim_m3_1 $hold2_x $row_d [list w $hold_size l $hold_size] 270
rect m3 $hold2_x $row_d [expr {$hold1_x + $hold_size + 0.4}] $hold_top
rect m4 [expr {$hold2_x + $hold_size - 1.0}] [expr {$row_d + 10.0}] [expr {$hold1_x + 1.0}] [expr {$row_d + 20.0}]
rect m2 [expr {$rd_x + 0.5}] [expr {$row_c + 1.5}] [expr {$rd_x + 2.3}] [expr {$row_c + 4.5}]
via2 [expr {$rd_x + 0.6}] [expr {$row_c + 2.7}] [expr {$rd_x + 2.2}] [expr {$row_c + 4.3}]
via3 [expr {$rd_x + 0.6}] [expr {$row_c + 2.7}] [expr {$rd_x + 2.2}] [expr {$row_c + 4.3}]
rect m4 [expr {$hold1_x + $hold_size - 1.0}] [expr {$row_c + 2.7}] [expr {$rd_x + 2.2}] [expr {$row_c + 4.3}]

# hold switch in a p-tap ring on M0's ring, drains over to the plate on m3 and sources up
# to the ring's top edge
set hold_x 74.5
set hold_y [expr {$y0 + 8.23}]
set hold_length [expr {$hold_fingers * 0.48 + 0.29}]
set finger_half [expr {0.5 * $finger_width}]
set hold_switch_top [expr {$hold_y + $finger_width}]
set hold_link [expr {$hold_x + $hold_length + 0.5}]
fet xmhold n $hold_x $hold_y [list w $finger_width l 0.15 nf $hold_fingers]
gate_bars n $hold_x $hold_y $finger_width 0.15 $hold_fingers $hold_x [expr {$hold_link + 0.4}]
rect m1 $hold_link [expr {$hold_y - 0.96}] [expr {$hold_link + 0.4}] [expr {$hold_switch_top + 0.96}]
ring p [expr {$hold_x - 1.6}] [expr {$hold_y - 1.6}] [expr {$hold_link + 1.8}] [expr {$hold_switch_top + 1.6}]
rect m1 [expr {$hold_x + 0.5}] [expr {$y0 + 5.3}] [expr {$hold_x + 5.5}] [expr {$hold_y - 1.6}]
for {set k 0} {$k <= $hold_fingers} {incr k} {
    set x [strip_x $hold_x 0.15 $k]
    if {$k % 2} {
        strip_via $x [expr {$hold_y + 0.3}] [expr {$hold_y + $finger_half - 0.3}]
    } else {
        strip_via $x [expr {$hold_y + $finger_half + 0.3}] [expr {$hold_switch_top - 0.3}]
    }
}
rect m2 [expr {$hold_x + 0.45}] [expr {$hold_y + 0.2}] [expr {$hold_x + $hold_length - 0.45}] [expr {$hold_y + $finger_half - 0.2}]
via2 [expr {$hold_x + 0.6}] [expr {$hold_y + 0.45}] [expr {$hold_x + $hold_length - 0.6}] [expr {$hold_y + $finger_half - 0.45}]
rect m3 [expr {$hold_x + 0.6}] [expr {$hold_y + 0.45}] [expr {$hold2_x + 0.5}] [expr {$hold_y + $finger_half - 0.45}]
rect m2 [expr {$hold_x - 0.02}] [expr {$hold_y + $finger_half + 0.2}] [expr {$hold_x + $hold_length + 0.02}] [expr {$hold_switch_top + 1.85}]
via1 [expr {$hold_x + 0.1}] [expr {$hold_switch_top + 1.47}] [expr {$hold_x + $hold_length - 0.1}] [expr {$hold_switch_top + 1.73}]

# XRHOLD from the select line down into the gate link
set hold_feed_x [expr {$hold_link + 2.85}]
set hold_feed_y [expr {$hold_switch_top + 3.2}]
set hold_feed_top [expr {$hold_feed_y + $gate_feed_length + 4.16}]
device xrhold sky130_fd_pr__res_high_po_0p35 $hold_feed_x $hold_feed_y [list l $gate_feed_length guard 0]
via1 [expr {$hold_link + 0.07}] [expr {$hold_switch_top + 0.4}] [expr {$hold_link + 0.33}] [expr {$hold_switch_top + 0.66}]
rect m2 $hold_link [expr {$hold_switch_top + 0.35}] [expr {$hold_link + 0.4}] [expr {$hold_feed_y + 1.0}]
rect m2 $hold_link [expr {$hold_feed_y + 0.5}] [expr {$hold_feed_x + 0.335}] [expr {$hold_feed_y + 1.0}]
via1 [expr {$hold_feed_x + 0.045}] [expr {$hold_feed_y + 0.3}] [expr {$hold_feed_x + 0.305}] [expr {$hold_feed_y + 1.9}]
via1 [expr {$hold_feed_x + 0.045}] [expr {$hold_feed_top - 1.9}] [expr {$hold_feed_x + 0.305}] [expr {$hold_feed_top - 0.3}]

# XRHOLDBOT in five units folded at alternate ends, from the ring up to the plate's corner
set hold_units 5
set hold_unit_length [expr {$hold_bias_length / double($hold_units)}]
set hold_chain_y [expr {$hold_switch_top + 2.5}]
set hold_chain_top [expr {$hold_chain_y + $hold_unit_length + 4.16}]
for {set k 0} {$k < $hold_units} {incr k} {
    set x [expr {$hold_x + 0.5 + $k * 1.2}]
    device xrholdbot[expr {$k + 1}] sky130_fd_pr__res_high_po_0p35 $x $hold_chain_y [list l $hold_unit_length guard 0]
    if {$k < $hold_units - 1} {
        set fold_y [expr {$k % 2 ? $hold_chain_y + 0.05 : $hold_chain_top - 0.5}]
        rect m1 [expr {$x + 0.05}] $fold_y [expr {$x + 1.5}] [expr {$fold_y + 0.45}]
    }
}
set chain_end [expr {$hold_x + 0.5 + ($hold_units - 1) * 1.2}]
rect m1 [expr {$hold_x + 0.55}] [expr {$hold_switch_top + 1.35}] [expr {$hold_x + 0.8}] [expr {$hold_chain_y + 1.0}]
via1 [expr {$chain_end - 0.15}] [expr {$hold_chain_top - 1.5}] [expr {$chain_end + 0.8}] [expr {$hold_chain_top - 0.9}]
via2 [expr {$chain_end - 0.15}] [expr {$hold_chain_top - 1.5}] [expr {$chain_end + 0.8}] [expr {$hold_chain_top - 0.9}]
rect m3 [expr {$chain_end - 0.15}] [expr {$hold_chain_top - 1.5}] [expr {$hold2_x + 0.5}] [expr {$hold_chain_top - 0.9}]

# BYPASS BIAS STRIPE
# Three rows of resistors above the iref strap, their vdd ends on the right finger:
# XRBOTB and XRHOLDTOP, then XRTOPB, then the two feeds, which meet XCBIAS between them.
# XRBOTB's right end lies on the vss riser that climbs from the hold switch to row E.
set vss_x1 72.0
set vss_x2 72.6
set stripe_y1 [expr {$feed_y2 + 0.5}]
set stripe_y2 [expr {$stripe_y1 + 1.4}]
set stripe_y3 [expr {$stripe_y2 + 1.4}]
set row_e [expr {$stripe_y3 + 1.6}]
set hold_top_x [expr {$finger_right + 2.0 - $hold_bias_length - 4.16}]
set bottom_x [expr {$hold_top_x - 0.68 - $bias_bottom_length - 4.16}]
set supply_x [expr {$finger_right + 2.0 - $bias_top_length - 4.16}]
set feed_out_x 84.0
set feed_in_x [expr {$feed_out_x - 0.84 - $bias_feed_length - 4.16}]
set feed_out_end [expr {$feed_out_x + $bias_feed_length + 4.16}]
device xrbotb sky130_fd_pr__res_high_po_0p35 $bottom_x $stripe_y1 [list l $bias_bottom_length guard 0] 90
device xrholdtop sky130_fd_pr__res_high_po_0p35 $hold_top_x $stripe_y1 [list l $hold_bias_length guard 0] 90
device xrtopb sky130_fd_pr__res_high_po_0p35 $supply_x $stripe_y2 [list l $bias_top_length guard 0] 90
device xrbiasin sky130_fd_pr__res_high_po_0p35 $feed_in_x $stripe_y3 [list l $bias_feed_length guard 0] 90
device xrbiasout sky130_fd_pr__res_high_po_0p35 $feed_out_x $stripe_y3 [list l $bias_feed_length guard 0] 90

# vdd ends up the right finger
foreach y [list $stripe_y1 $stripe_y2] {
    stack [expr {$finger_right + 0.2}] [expr {$y - 0.22}] [expr {$finger_right + 1.8}] [expr {$y + 0.28}]
}
rect m4 $finger_right $vdd_y2 [expr {$finger_right + 2.0}] [expr {$stripe_y2 + 0.28}]

# XRHOLDTOP's left end down to the hold chain's top
rect m1 [expr {$hold_top_x + 0.5}] [expr {$stripe_y1 + 0.05}] [expr {$chain_end + 0.8}] [expr {$stripe_y1 + 0.3}]
rect m1 [expr {$chain_end + 0.55}] [expr {$hold_chain_top - 1.5}] [expr {$chain_end + 0.8}] [expr {$stripe_y1 + 0.3}]

# path_bias from XRTOPB's and XRBOTB's left ends along an m2 wire over XRTOPB to the feeds
via1 [expr {$supply_x + 0.3}] [expr {$stripe_y2 + 0.045}] [expr {$supply_x + 1.7}] [expr {$stripe_y2 + 0.305}]
via1 [expr {$bottom_x + 0.3}] [expr {$stripe_y1 + 0.045}] [expr {$bottom_x + 1.7}] [expr {$stripe_y1 + 0.305}]
rect m2 [expr {$bottom_x + 0.2}] [expr {$stripe_y1 - 0.05}] [expr {$bottom_x + 1.8}] [expr {$stripe_y2 + 0.4}]
rect m2 [expr {$supply_x + 0.2}] [expr {$stripe_y2 - 0.05}] [expr {$feed_out_x + 0.6}] [expr {$stripe_y2 + 0.4}]
rect m2 [expr {$feed_out_x + 0.2}] [expr {$stripe_y2 - 0.05}] [expr {$feed_out_x + 0.6}] [expr {$stripe_y3 + 0.4}]
via1 [expr {$feed_out_x + 0.25}] [expr {$stripe_y3 + 0.045}] [expr {$feed_out_x + 0.55}] [expr {$stripe_y3 + 0.305}]
rect m1 [expr {$feed_out_x - 1.5}] [expr {$stripe_y3 + 0.05}] [expr {$feed_out_x + 0.6}] [expr {$stripe_y3 + 0.3}]
stack [expr {$feed_out_x - 2.7}] [expr {$stripe_y3 - 0.22}] [expr {$feed_out_x - 1.7}] [expr {$stripe_y3 + 0.28}]
rect m4 [expr {$feed_out_x - 2.7}] [expr {$stripe_y3 - 0.22}] [expr {$feed_out_x - 2.0}] [expr {$row_e + 1.0}]

# BYPASS OUTPUT BLOCKS
# XCOUT1 and XCOUT2 take row E over the hold capacitors. Their bottom plates share one m3
# plate on rf_out, which the tap wire reaches on m4 through XCOUT1's strip, and their top
# plates are joined under XCOUT2's strip.
set cout_pitch [expr {$cout_size + 3.06}]
set cout1_x [expr {$tap_x1 - $cout_size - 1.86}]
set cout2_x [expr {$cout1_x - $cout_pitch}]
device xcout1 sky130_fd_pr__cap_mim_m3_1 $cout1_x $row_e [list w $cout_size l $cout_size]
device xcout2 sky130_fd_pr__cap_mim_m3_1 $cout2_x $row_e [list w $cout_size l $cout_size]
rect m3 $cout2_x $row_e [expr {$cout1_x + $cout_size + 1.86}] [expr {$row_e + $cout_size + 0.4}]
rect m4 [expr {$cout2_x + $cout_size - 3.0}] [expr {$row_e - 1.0}] [expr {$cout2_x + $cout_size}] [expr {$row_e + 1.5}]
rect m4 [expr {$cout1_x + 0.4}] [expr {$row_e - 1.0}] [expr {$cout1_x + 3.4}] [expr {$row_e + 1.5}]
rect m4 [expr {$cout2_x + $cout_size - 3.0}] [expr {$row_e - 1.0}] [expr {$cout1_x + 3.4}] [expr {$row_e - 0.4}]
via3 [expr {$tap_x1 + 0.05}] [expr {$divider_top - 4.6}] [expr {$tap_x2 - 0.05}] [expr {$divider_top - 3.0}]
rect m4 [expr {$cout1_x + $cout_size + 1.36}] [expr {$divider_top - 4.7}] $tap_x2 [expr {$row_e + 1.0}]
stack [expr {$feed_out_end - 1.7}] [expr {$stripe_y3 - 0.22}] [expr {$feed_out_end - 0.7}] [expr {$stripe_y3 + 0.28}]
rect m4 [expr {$feed_out_end - 1.7}] [expr {$stripe_y3 - 0.22}] [expr {$feed_out_end - 0.7}] [expr {$row_e + 1.0}]

# BYPASS INPUT BLOCK
# XCIN sits over the rf_in pad, its top plate on the pad's strap and the strip of its
# bottom plate on path_in, which climbs to row E and runs across to the switch.
set cin_x 1.0
set cin_y 163.0
set cin_strip [expr {$cin_x + $cin_width + 1.36}]
device xcin sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_y [list w $cin_width l $cin_length]
set rf_in_x1 [lindex $esd_in 0]
set rf_in_x2 [lindex $esd_in 1]
rect m2 $rf_in_x1 157.0 $rf_in_x2 161.0
via2 [expr {$rf_in_x1 + 0.1}] 159.9 [expr {$rf_in_x2 - 0.1}] 160.9
via3 [expr {$rf_in_x1 + 0.1}] 159.9 [expr {$rf_in_x2 - 0.1}] 160.9
rect m4 [expr {$rf_in_x1 + 0.05}] 159.85 [expr {$rf_in_x2 - 0.05}] [expr {$cin_y + 1.0}]
rect m4 [expr {$rf_in_x1 + 0.05}] [expr {$cin_y + 0.3}] [expr {$cin_x + 2.0}] [expr {$cin_y + 1.0}]
stack [expr {$feed_in_x + 0.3}] [expr {$stripe_y3 - 0.22}] [expr {$feed_in_x + 1.2}] [expr {$stripe_y3 + 0.28}]
rect m4 [expr {min($cin_strip, $feed_in_x + 0.3)}] [expr {$stripe_y3 - 0.3}] [expr {max($cin_strip + 0.48, $feed_in_x + 1.2)}] [expr {$stripe_y3 + 0.36}]

# SWITCH TEE AND SERIES RESISTORS
# XCBIAS sits in row E left of the output blocks. The tee stands further left in one
# p-tap ring, with the path in line from the bottom up: path_in on XMSW1's lower half,
# the tee across XMSW1's upper half and XMSW2's lower half, and path_mid on XMSW2's upper
# half, which rises to the series resistors. XMSHUNT sits right of the tee. XRSWITCH1
# lies under the ring and XRSWITCH2 stands right of it, both with their select ends on
# the select riser.
set cbias_x [expr {$cout2_x - $cbias_size - 3.08}]
device xcbias sky130_fd_pr__cap_mim_m3_1 $cbias_x $row_e [list w $cbias_size l $cbias_size]
rect m3 $vss_x1 $row_e [expr {$cbias_x + 0.2}] [expr {$row_e + 1.2}]
via1 $vss_x1 [expr {$row_e + 0.2}] $vss_x2 [expr {$row_e + 1.0}]
via2 $vss_x1 [expr {$row_e + 0.2}] $vss_x2 [expr {$row_e + 1.0}]

# The two gates are separate nets, so XMSW1 is strapped along its bottom and XMSW2 along
# its top, and no gate strap runs between them. XMSW2 is set one strip right of XMSW1, so
# that the ends of its path_mid strips face tee strips of XMSW1.
set series_length [expr {$series_fingers * 0.48 + 0.29}]
set lower_x 49.0
set lower_y [expr {$row_e + 4.2}]
set lower_top [expr {$lower_y + $finger_width}]
set upper_x [expr {$lower_x + 0.48}]
set upper_y [expr {$lower_top + 2.4}]
set upper_top [expr {$upper_y + $finger_width}]
set strap_end [expr {$upper_x + $series_length + 0.6}]
fet xmsw1 n $lower_x $lower_y [list w $finger_width l 0.15 nf $series_fingers]
fet xmsw2 n $upper_x $upper_y [list w $finger_width l 0.15 nf $series_fingers]
gate_bars n $lower_x $lower_y $finger_width 0.15 $series_fingers $lower_x $strap_end bottom
gate_bars n $upper_x $upper_y $finger_width 0.15 $series_fingers $upper_x $strap_end top
for {set k 0} {$k <= $series_fingers} {incr k} {
    set lower_strip [strip_x $lower_x 0.15 $k]
    set upper_strip [strip_x $upper_x 0.15 $k]
    if {$k % 2} {
        strip_via $lower_strip [expr {$lower_y + 0.3}] [expr {$lower_y + $finger_half - 0.3}]
        strip_via $upper_strip [expr {$upper_y + $finger_half + 0.3}] [expr {$upper_top - 0.3}]
    } else {
        strip_via $lower_strip [expr {$lower_y + $finger_half + 0.3}] [expr {$lower_top - 0.3}]
        strip_via $upper_strip [expr {$upper_y + 0.3}] [expr {$upper_y + $finger_half - 0.3}]
    }
}

# The generator's gate contacts at the unstrapped ends are too small for met1.6 alone,
# so each gets an m1 stub into the gap. XMSW1 has them on its odd fingers, XMSW2 on its
# even ones.
for {set k 0} {$k < $series_fingers} {incr k} {
    if {$k % 2} {
        set x [expr {$lower_x + 0.385 + 0.48 * $k}]
        rect m1 [expr {$x - 0.145}] [expr {$lower_top + 0.16}] [expr {$x + 0.145}] [expr {$lower_top + 0.61}]
    } else {
        set x [expr {$upper_x + 0.385 + 0.48 * $k}]
        rect m1 [expr {$x - 0.145}] [expr {$upper_y - 0.61}] [expr {$x + 0.145}] [expr {$upper_y - 0.16}]
    }
}

# tee on one sheet between the two switches
rect m2 [expr {$lower_x - 0.02}] [expr {$lower_y + $finger_half + 0.2}] [expr {$upper_x + $series_length + 0.02}] [expr {$upper_y + $finger_half - 0.2}]

# XMSHUNT
set shunt_length [expr {$shunt_fingers * 0.48 + 0.29}]
set shunt_x [expr {$upper_x + $series_length + 1.3}]
set shunt_y [expr {$lower_y + 4.0}]
set shunt_top [expr {$shunt_y + $finger_width}]
set shunt_link [expr {$shunt_x + $shunt_length + 0.5}]
set ring_x2 [expr {$shunt_link + 1.8}]
set ring_y1 [expr {$lower_y - 1.6}]
fet xmshunt n $shunt_x $shunt_y [list w $finger_width l 0.15 nf $shunt_fingers]
gate_bars n $shunt_x $shunt_y $finger_width 0.15 $shunt_fingers $shunt_x [expr {$shunt_link + 0.4}]
rect m1 $shunt_link [expr {$shunt_y - 0.96}] [expr {$shunt_link + 0.4}] [expr {$shunt_top + 0.96}]
ring p [expr {$lower_x - 1.6}] $ring_y1 $ring_x2 [expr {$upper_top + 1.6}]
for {set k 0} {$k <= $shunt_fingers} {incr k} {
    set x [strip_x $shunt_x 0.15 $k]
    if {$k % 2} {
        strip_via $x [expr {$shunt_y + $finger_half + 0.3}] [expr {$shunt_top - 0.3}]
    } else {
        strip_via $x [expr {$shunt_y + 0.3}] [expr {$shunt_y + $finger_half - 0.3}]
    }
}

# drain strap from the tee sheet, sources down to the ring's lower edge
rect m2 [expr {$upper_x + $series_length}] [expr {$shunt_y + $finger_half + 0.2}] [expr {[strip_x $shunt_x 0.15 1] + 0.16}] [expr {$shunt_top - 0.2}]
rect m2 [expr {$shunt_x - 0.02}] [expr {$ring_y1 - 0.2}] [expr {$shunt_x + $shunt_length + 0.02}] [expr {$shunt_y + $finger_half - 0.2}]
via1 [expr {$shunt_x + 0.1}] [expr {$ring_y1 - 0.13}] [expr {$shunt_x + $shunt_length - 0.1}] [expr {$ring_y1 + 0.13}]

# vss riser from the hold switch's ring to this one
rect m1 $vss_x1 [expr {$hold_switch_top + 1.35}] $vss_x2 [expr {$ring_y1 + 0.25}]
rect m1 $vss_x1 [expr {$hold_switch_top + 1.35}] [expr {$hold_x - 1.35}] [expr {$hold_switch_top + 1.85}]
rect m1 $ring_x2 [expr {$ring_y1 - 0.25}] $vss_x2 [expr {$ring_y1 + 0.25}]

# path_in on XMSW1's odd strips, in on m4 from XCIN's strip
rect m2 [expr {$lower_x + 0.45}] [expr {$lower_y + 0.2}] [expr {$lower_x + $series_length - 0.45}] [expr {$lower_y + $finger_half - 0.2}]
via2 [expr {$lower_x + 0.6}] [expr {$lower_y + 0.45}] [expr {$lower_x + $series_length - 0.6}] [expr {$lower_y + $finger_half - 0.45}]
via3 [expr {$lower_x + 0.6}] [expr {$lower_y + 0.45}] [expr {$lower_x + $series_length - 0.6}] [expr {$lower_y + $finger_half - 0.45}]
rect m4 $cin_strip [expr {$cin_y + $cin_length}] [expr {$cin_strip + 0.48}] [expr {$lower_y + 1.4}]
rect m4 $cin_strip [expr {$lower_y + 0.9}] [expr {$lower_x + 1.5}] [expr {$lower_y + 1.4}]

# XRSWITCH1 under the ring: XMSW1's strap at its left end, select at its right end
set select_left [expr {$vss_x1 - 2.0}]
set gate_in_x [expr {$strap_end - 1.0}]
set gate_in_y [expr {$row_e + 0.3}]
device xrswitch1 sky130_fd_pr__res_high_po_0p35 $gate_in_x $gate_in_y [list l $gate_feed_length guard 0] 90
via1 [expr {$gate_in_x + 0.3}] [expr {$gate_in_y + 0.045}] [expr {$gate_in_x + 1.1}] [expr {$gate_in_y + 0.305}]
rect m2 [expr {$gate_in_x + 0.2}] [expr {$gate_in_y - 0.05}] [expr {$gate_in_x + 1.2}] [expr {$gate_in_y + 0.4}]
rect m2 [expr {$strap_end - 0.45}] [expr {$gate_in_y - 0.05}] [expr {$strap_end - 0.05}] [expr {$lower_y - 0.4}]
via1 [expr {$strap_end - 0.38}] [expr {$lower_y - 0.74}] [expr {$strap_end - 0.12}] [expr {$lower_y - 0.48}]
stack $select_left [expr {$gate_in_y - 0.22}] [expr {$select_left + 0.8}] [expr {$gate_in_y + 0.28}]
# with fewer series fingers the select head stops short of the riser: a stack on the head
# and an m4 bar across to the riser
set select_head [expr {$gate_in_x + 12.95}]
if {$select_head < $select_left} {
    stack $select_head [expr {$gate_in_y - 0.22}] [expr {$select_head + 0.8}] [expr {$gate_in_y + 0.28}]
    rect m4 $select_head [expr {$gate_in_y - 0.22}] [expr {$select_left + 0.8}] [expr {$gate_in_y + 0.28}]
}

# XRSWITCH2 right of the ring: select at its lower end, XMSW2's strap at its upper end
set switch_feed_x [expr {$vss_x1 - 1.7}]
set switch_feed_top [expr {$upper_top + 1.5}]
set switch_feed_y [expr {$switch_feed_top - $gate_feed_length - 4.16}]
device xrswitch2 sky130_fd_pr__res_high_po_0p35 $switch_feed_x $switch_feed_y [list l $gate_feed_length guard 0]
via1 [expr {$switch_feed_x + 0.045}] [expr {$switch_feed_top - 1.9}] [expr {$switch_feed_x + 0.305}] [expr {$switch_feed_top - 0.3}]
rect m2 [expr {$switch_feed_x - 0.05}] [expr {$upper_top + 0.35}] [expr {$switch_feed_x + 0.4}] [expr {$switch_feed_top - 0.3}]
rect m2 [expr {$strap_end - 0.45}] [expr {$upper_top + 0.35}] [expr {$switch_feed_x + 0.4}] [expr {$upper_top + 0.75}]
via1 [expr {$strap_end - 0.38}] [expr {$upper_top + 0.42}] [expr {$strap_end - 0.12}] [expr {$upper_top + 0.68}]
stack [expr {$switch_feed_x - 0.15}] [expr {$switch_feed_y + 0.25}] [expr {$switch_feed_x + 0.5}] [expr {$switch_feed_y + 0.9}]

# series resistors over the ring: path_mid on the lower heads, path_out on the upper ones,
# which reach XCOUT2's top plate on m4
set series_y [expr {$upper_top + 3.1}]
set series_top [expr {$series_y + $path_length + 4.16}]
set series_x1 [expr {$upper_x - 1.0}]
set series_x2 [expr {$series_x1 + 6.2}]
device xrpath1 sky130_fd_pr__res_high_po_5p73 $series_x1 $series_y [list l $path_length guard 0]
device xrpath2 sky130_fd_pr__res_high_po_5p73 $series_x2 $series_y [list l $path_length guard 0]
foreach x [list $series_x1 $series_x2] {
    via1 [expr {$x + 0.3}] [expr {$series_y + 0.4}] [expr {$x + 5.4}] [expr {$series_y + 1.7}]
    via1 [expr {$x + 0.3}] [expr {$series_top - 1.7}] [expr {$x + 5.4}] [expr {$series_top - 0.4}]
}
rect m2 [expr {$upper_x + 0.45}] [expr {$upper_y + $finger_half + 0.2}] [expr {$upper_x + $series_length - 0.45}] [expr {$series_y + 1.8}]
rect m2 $series_x1 [expr {$series_y + 0.3}] [expr {$series_x2 + 5.73}] [expr {$series_y + 1.8}]
rect m2 $series_x1 [expr {$series_top - 1.8}] [expr {$series_x2 + 5.73}] [expr {$series_top - 0.3}]
via2 [expr {$series_x2 + 4.6}] [expr {$series_top - 1.65}] [expr {$series_x2 + 5.6}] [expr {$series_top - 0.45}]
via3 [expr {$series_x2 + 4.6}] [expr {$series_top - 1.65}] [expr {$series_x2 + 5.6}] [expr {$series_top - 0.45}]
rect m4 [expr {$series_x2 + 4.6}] [expr {$series_top - 1.65}] [expr {$cout2_x + 1.5}] [expr {$series_top - 0.45}]

# SELECT LINES
# sel_bypass runs on m2 above the hold capacitors from the right edge, past the cut-off
# column and XRHOLD, to a stack left of the hold chain whose m4 rises past XRSWITCH1 to
# XRSWITCH2. sel_bypass_n runs on m2 just under row E, from the right edge to XMSHUNT's
# gate link.
set select_y1 [expr {$hold_top + 0.15}]
set select_y2 [expr {$select_y1 + 0.4}]
rect m2 $select_left $select_y1 197.16 $select_y2
via2 $select_x1 $select_y1 $select_x2 $select_y2
rect m3 $select_x1 [expr {$off_y + 1.32}] $select_x2 $select_y2
rect m2 $hold_feed_x [expr {$hold_feed_top - 1.9}] [expr {$hold_feed_x + 0.4}] $select_y2
rect m2 $select_left [expr {$select_y1 - 2.6}] [expr {$select_left + 0.5}] $select_y2
stack $select_left [expr {$select_y1 - 2.6}] [expr {$select_left + 0.8}] [expr {$select_y1 - 1.8}]
rect m4 $select_left [expr {$select_y1 - 2.6}] [expr {$select_left + 0.8}] [expr {$switch_feed_y + 0.9}]
label_port sel_bypass metal2 196.16 $select_y1 197.16 $select_y2

set select_n_y1 [expr {$row_e - 1.0}]
set select_n_y2 [expr {$select_n_y1 + 0.4}]
rect m2 $shunt_link $select_n_y1 197.16 $select_n_y2
rect m2 $shunt_link $select_n_y1 [expr {$shunt_link + 0.4}] [expr {$shunt_y - 0.6}]
via1 [expr {$shunt_link + 0.07}] [expr {$shunt_y - 0.9}] [expr {$shunt_link + 0.33}] [expr {$shunt_y - 0.64}]
label_port sel_bypass_n metal2 196.16 $select_n_y1 197.16 $select_n_y2

# PORTS AND OUTPUT
port makeall
select top cell
expand
file mkdir build/layout
gds write build/layout/kagrel_core.gds
quit -noprompt
