package require Tcl 8.6

# KIT RESISTOR
# rppd as ngspice sees it: body over w + 0.012 um (weff and the model's xw),
# 35 ohm*um per head, and bends adding 2/kappa*weff + ps of length each.

namespace eval rppd {
    variable sheet 260.0
    variable head 35.0
    variable kappa 1.85
    variable ps 0.18
}

proc rppd::effective_length {w l bends} {
    variable kappa
    variable ps
    expr {($bends + 1) * $l + (2.0 / $kappa * ($w + 0.006) + $ps) * $bends}
}

# A sheet other than the kit's scales the body and leaves the heads alone.
proc rppd::resistance {w l {bends 0} {sheet ""}} {
    variable head
    if {$sheet eq ""} {set sheet $rppd::sheet}
    expr {$sheet * [effective_length $w $l $bends] / ($w + 0.012) + 2.0 * $head / $w}
}

# Segment length for a wanted resistance, rounded to the 5 nm grid.
proc rppd::length {w ohms {bends 0}} {
    variable sheet
    variable head
    variable kappa
    variable ps
    set body [expr {($ohms - 2.0 * $head / $w) * ($w + 0.012) / $sheet}]
    set l [expr {($body - (2.0 / $kappa * ($w + 0.006) + $ps) * $bends) / ($bends + 1)}]
    expr {round($l / 0.005) * 0.005}
}

# LINEAR SOLVE
# Dense Gaussian elimination with partial pivoting, enough for the 100-node
# array. Every right-hand side in columns rides through one elimination.

proc solve_columns {matrix columns} {
    set n [llength $matrix]
    set count [llength $columns]
    set scale 0.0
    for {set i 0} {$i < $n} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {set pivot $r}
        }
        if {abs([lindex $matrix $pivot $i]) <= 1e-12 * $scale} {error "singular network at row $i"}
        if {$pivot != $i} {
            set row [lindex $matrix $i]
            lset matrix $i [lindex $matrix $pivot]
            lset matrix $pivot $row
            for {set m 0} {$m < $count} {incr m} {
                set value [lindex $columns $m $i]
                lset columns $m $i [lindex $columns $m $pivot]
                lset columns $m $pivot $value
            }
        }
        set top [lindex $matrix $i]
        set diagonal [lindex $top $i]
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $i] / $diagonal}]
            if {$factor == 0.0} continue
            set row [lindex $matrix $r]
            for {set c $i} {$c < $n} {incr c} {
                lset row $c [expr {[lindex $row $c] - $factor * [lindex $top $c]}]
            }
            lset matrix $r $row
            for {set m 0} {$m < $count} {incr m} {
                lset columns $m $r [expr {[lindex $columns $m $r] - $factor * [lindex $columns $m $i]}]
            }
        }
    }
    set solutions {}
    foreach rhs $columns {
        set x [lrepeat $n 0.0]
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set sum [lindex $rhs $i]
            for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
                set sum [expr {$sum - [lindex $matrix $i $c] * [lindex $x $c]}]
            }
            lset x $i [expr {$sum / [lindex $matrix $i $i]}]
        }
        lappend solutions $x
    }
    return $solutions
}

proc solve {matrix rhs} {
    lindex [solve_columns $matrix [list $rhs]] 0
}

# NETWORK
# Elements are {a b ohms}. The nodes in fixed hold their volts (vss at 0,
# and whatever a caller adds), and every other one is solved.

namespace eval array {
    variable elements {}
    variable fixed {}
}

proc array::reset {} {
    variable elements {}
    variable fixed [dict create vss 0.0]
}

proc array::resistor {a b ohms} {
    variable elements
    lappend elements [list $a $b $ohms]
}

# Nodes that no path of elements joins to a fixed node leave the matrix singular.
proc array::Floating {index} {
    variable elements
    variable fixed
    set neighbours [dict create]
    set reached [dict create]
    foreach element $elements {
        lassign $element a b
        foreach {p q} [list $a $b $b $a] {
            if {[dict exists $fixed $p]} continue
            if {[dict exists $fixed $q]} {
                dict set reached $p 1
            } else {
                dict lappend neighbours $p $q
            }
        }
    }
    set queue [dict keys $reached]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} continue
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    lmap node [dict keys $index] {
        if {[dict exists $reached $node]} continue
        set node
    }
}

# One solution for each setting, a dict that gives some fixed nodes other
# volts, all from one elimination. Each solution is a dict of every node.
proc array::solutions {settings} {
    variable elements
    variable fixed
    set index [dict create]
    foreach element $elements {
        foreach node [lrange $element 0 1] {
            if {![dict exists $fixed $node] && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set floating [Floating $index]
    if {[llength $floating]} {
        error "singular network: [join $floating {, }] reach no fixed node"
    }
    foreach setting $settings {
        foreach node [dict keys $setting] {
            if {![dict exists $fixed $node]} {error "node $node is not fixed"}
        }
    }

    # conductances, and the fixed nodes' pull on each solved one in stamp order
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set pulls {}
    foreach element $elements {
        lassign $element a b ohms
        set g [expr {1.0 / $ohms}]
        foreach {p q} [list $a $b $b $a] {
            if {[dict exists $fixed $p]} continue
            set i [dict get $index $p]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {[dict exists $fixed $q]} {
                lappend pulls [list $i $q $g]
            } else {
                set j [dict get $index $q]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            }
        }
    }

    set columns {}
    foreach setting $settings {
        set volts [dict merge $fixed $setting]
        set rhs [lrepeat $n 0.0]
        foreach pull $pulls {
            lassign $pull i q g
            lset rhs $i [expr {[lindex $rhs $i] + $g * [dict get $volts $q]}]
        }
        lappend columns $rhs
    }

    set results {}
    foreach setting $settings x [solve_columns $matrix $columns] {
        set result [dict merge $fixed $setting]
        foreach node [dict keys $index] value $x {
            dict set result $node $value
        }
        lappend results $result
    }
    return $results
}

proc array::voltages {} {
    lindex [solutions [list {}]] 0
}
