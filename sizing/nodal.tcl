package require Tcl 8.6

set boltzmann 1.380649e-23

# COMPLEX ARITHMETIC
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cinv {a} { cdiv {1.0 0.0} $a }
proc cabs2 {a} { expr {[lindex $a 0]**2 + [lindex $a 1]**2} }
proc cconj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }
proc cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }
proc cparallel {a b} { cinv [cadd [cinv $a] [cinv $b]] }

# NODAL SOLVER
# Elements:
#   impedance NAME N1 N2 Z GROUP KELVIN
#   admittance NAME N1 N2 Y GROUP KELVIN
#   vccs NAME NP NN CP CN G       G*(v(CP)-v(CN)) leaves NP and enters NN
#   device NAME D S G SID SIG C GROUP  channel noise D to S, gate noise into G from S
#   yblock NAME {G D S B} Y           Y lists YGG YGD YGS YGB YDG ... YBB row by row, noiseless
# An empty GROUP makes a noiseless element. Node 0 is ground.
proc node_index {nodes_var name} {
    upvar $nodes_var nodes
    if {$name eq "0"} { return -1 }
    if {![dict exists $nodes $name]} {
        dict set nodes $name [dict size $nodes]
    }
    dict get $nodes $name
}

proc stamp {matrix_var n i j value} {
    upvar $matrix_var matrix
    if {$i < 0 || $j < 0} return
    set k [expr {$i*$n + $j}]
    lset matrix $k [cadd [lindex $matrix $k] $value]
}

proc build_matrix {elements} {
    set nodes [dict create]
    foreach element $elements {
        lassign $element kind name a b c d
        switch $kind {
            impedance - admittance { node_index nodes $a; node_index nodes $b }
            vccs { foreach node [list $a $b $c $d] { node_index nodes $node } }
            device { foreach node [list $a $b $c] { node_index nodes $node } }
            yblock { foreach node $a { node_index nodes $node } }
        }
    }
    set n [dict size $nodes]
    set matrix [lrepeat [expr {$n*$n}] {0.0 0.0}]
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "impedance" || $kind eq "admittance"} {
            lassign $element kind name a b value
            set y [expr {$kind eq "impedance" ? [cinv $value] : $value}]
            set i [node_index nodes $a]
            set j [node_index nodes $b]
            stamp matrix $n $i $i $y
            stamp matrix $n $j $j $y
            stamp matrix $n $i $j [cscale $y -1]
            stamp matrix $n $j $i [cscale $y -1]
        } elseif {$kind eq "vccs"} {
            lassign $element kind name np nn cp cn g
            set p [node_index nodes $np]
            set m [node_index nodes $nn]
            set cpi [node_index nodes $cp]
            set cni [node_index nodes $cn]
            stamp matrix $n $p $cpi [list $g 0.0]
            stamp matrix $n $p $cni [list [expr {-$g}] 0.0]
            stamp matrix $n $m $cpi [list [expr {-$g}] 0.0]
            stamp matrix $n $m $cni [list $g 0.0]
        } elseif {$kind eq "yblock"} {
            lassign $element kind name terminals block
            set k 0
            foreach into $terminals {
                foreach driven $terminals {
                    stamp matrix $n [node_index nodes $into] [node_index nodes $driven] [lindex $block $k]
                    incr k
                }
            }
        }
    }
    list $nodes $n $matrix
}

# Gaussian elimination with partial pivoting; transpose solves the adjoint.
proc solve_linear {n matrix rhs {transpose 0}} {
    if {$transpose} {
        set flipped {}
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                lappend flipped [lindex $matrix [expr {$j*$n + $i}]]
            }
        }
        set matrix $flipped
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best [cabs2 [lindex $matrix [expr {$col*$n + $col}]]]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set size [cabs2 [lindex $matrix [expr {$row*$n + $col}]]]
            if {$size > $best} { set best $size; set pivot $row }
        }
        if {$best == 0} { error "singular network matrix" }
        if {$pivot != $col} {
            for {set j 0} {$j < $n} {incr j} {
                set a [expr {$col*$n + $j}]
                set b [expr {$pivot*$n + $j}]
                set swap [lindex $matrix $a]
                lset matrix $a [lindex $matrix $b]
                lset matrix $b $swap
            }
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set diagonal [lindex $matrix [expr {$col*$n + $col}]]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [cdiv [lindex $matrix [expr {$row*$n + $col}]] $diagonal]
            if {[cabs2 $factor] == 0} continue
            for {set j $col} {$j < $n} {incr j} {
                set k [expr {$row*$n + $j}]
                lset matrix $k [csub [lindex $matrix $k] [cmul $factor [lindex $matrix [expr {$col*$n + $j}]]]]
            }
            lset rhs $row [csub [lindex $rhs $row] [cmul $factor [lindex $rhs $col]]]
        }
    }
    set solution [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix [expr {$row*$n + $j}]] [lindex $solution $j]]]
        }
        lset solution $row [cdiv $sum [lindex $matrix [expr {$row*$n + $row}]]]
    }
    return $solution
}

proc value_or {values key default} {
    if {[dict exists $values $key]} { return [dict get $values $key] }
    return $default
}

proc node_value {nodes vector name} {
    if {$name eq "0"} { return {0.0 0.0} }
    lindex $vector [dict get $nodes $name]
}

# Voltage at every node for 1 A into node "into"
proc drive {elements into} {
    lassign [build_matrix $elements] nodes n matrix
    set rhs [lrepeat $n {0.0 0.0}]
    lset rhs [dict get $nodes $into] {1.0 0.0}
    list $nodes [solve_linear $n $matrix $rhs]
}

# NOISE
# Output noise of every source at node "output", summed by group.
proc output_noise {elements output} {
    global boltzmann
    lassign [build_matrix $elements] nodes n matrix
    set rhs [lrepeat $n {0.0 0.0}]
    lset rhs [dict get $nodes $output] {1.0 0.0}
    set adjoint [solve_linear $n $matrix $rhs 1]
    set groups [dict create]
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind eq "impedance" || $kind eq "admittance"} {
            lassign $element kind name a b value group kelvin
            if {$group eq ""} continue
            set gain [cabs2 [csub [node_value $nodes $adjoint $b] [node_value $nodes $adjoint $a]]]
            if {$kind eq "impedance"} {
                set density [expr {4*$boltzmann*$kelvin*[lindex $value 0]/[cabs2 $value]}]
            } else {
                set density [expr {4*$boltzmann*$kelvin*[lindex $value 0]}]
            }
            dict set groups $group [expr {[value_or $groups $group 0.0] + $gain*$density}]
        } elseif {$kind eq "device"} {
            lassign $element kind name d s g sid sig correlation group
            set channel [csub [node_value $nodes $adjoint $s] [node_value $nodes $adjoint $d]]
            set gate [csub [node_value $nodes $adjoint $g] [node_value $nodes $adjoint $s]]
            set cross [cscale [cmul [cmul $gate [cconj $channel]] $correlation] [expr {sqrt($sid*$sig)}]]
            dict set groups channel [expr {[cabs2 $channel]*$sid}]
            dict set groups induced_gate [expr {[cabs2 $gate]*$sig}]
            dict set groups correlation [expr {2*[lindex $cross 0]}]
        }
    }
    return $groups
}

# REAL SYSTEMS
# Gaussian elimination with partial pivoting; columns holds the Jacobian's columns
proc solve_real {columns rhs} {
    set n [llength $rhs]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lmap column $columns {lindex $column $i}] [lindex $rhs $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $rows $row $col]) > abs([lindex $rows $pivot $col])} { set pivot $row }
        }
        if {[lindex $rows $pivot $col] == 0} { error "Jacobian is singular" }
        set swap [lindex $rows $col]
        lset rows $col [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $rows $row $col]/[lindex $head $col]}]
            lset rows $row [lmap a [lindex $rows $row] b $head {expr {$a - $factor*$b}}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $n]
        for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $rows $row $j]*[lindex $result $j]}]
        }
        lset result $row [expr {$sum/[lindex $rows $row $row]}]
    }
    return $result
}
