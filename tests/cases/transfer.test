package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts linearity.tcl]

# TRANSFERS

# A buffer swept from 0 to 1.2 V in 1 mV steps with out = offset + gain * in
# and an optional bend of curve * in^2.
proc buffer {{offset -40e-6} {gain 0.9999} {curve 0.0} {step 1e-3}} {
    set inputs {}
    set outputs {}
    for {set index 0} {$index <= round(1.2 / $step)} {incr index} {
        set input [expr {$index * $step}]
        lappend inputs $input
        lappend outputs [expr {$offset + $gain * $input + $curve * $input * $input}]
    }
    list $inputs $outputs
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

test transfer-1.1 {a straight transfer is exact between grid points} -body {
    lassign [buffer] inputs outputs
    set levels {0.0092358 0.5996759 1.1704123}
    lmap level $levels mapped [linearity::transfer $inputs $outputs $levels] {
        near $mapped [expr {-40e-6 + 0.9999 * $level}]
    }
} -result {1 1 1}

test transfer-1.2 {the offset keeps its sign} -body {
    lassign [buffer 2e-3 1.0] inputs outputs
    near [expr {[lindex [linearity::transfer $inputs $outputs {0.6}] 0] - 0.6}] 2e-3
} -result 1

# Midway between grid points a bend of 0.1 / V errs by 0.1 * (0.5 mV)^2.
test transfer-1.3 {a bend is followed to within its grid error} -body {
    lassign [buffer 0.0 1.0 0.1] inputs outputs
    set level 0.6005
    set mapped [lindex [linearity::transfer $inputs $outputs [list $level]] 0]
    set exact [expr {$level + 0.1 * $level * $level}]
    list [near $mapped $exact 2.6e-8] [near $mapped $exact 2.4e-8]
} -result {1 0}

test transfer-1.4 {levels in either order map alike} -body {
    lassign [buffer] inputs outputs
    set forward [linearity::transfer $inputs $outputs {0.1 0.9}]
    set reverse [linearity::transfer $inputs $outputs {0.9 0.1}]
    expr {$forward eq [lreverse $reverse]}
} -result 1

test transfer-1.5 {the end points of the sweep are inside} -body {
    lassign [buffer] inputs outputs
    llength [linearity::transfer $inputs $outputs {0.0 1.2}]
} -result 2

test transfer-1.6 {an uneven grid is walked to the right pair} -body {
    set mapped [linearity::transfer {0.0 0.1 0.5 1.0} {0.0 0.2 0.6 1.6} {0.3 0.75}]
    list [near [lindex $mapped 0] 0.4] [near [lindex $mapped 1] 1.1]
} -result {1 1}

# BAD INPUT

test transfer-2.1 {a level beyond the sweep fails} -body {
    lassign [buffer] inputs outputs
    linearity::transfer $inputs $outputs {1.25}
} -returnCodes error -match glob -result {*outside the swept transfer*}

test transfer-2.2 {a negative level below the sweep fails} -body {
    lassign [buffer] inputs outputs
    linearity::transfer $inputs $outputs {-0.001}
} -returnCodes error -match glob -result {*outside the swept transfer*}

test transfer-2.3 {inputs out of order fail} -body {
    linearity::transfer {0.0 0.2 0.1} {0.0 0.2 0.1} {0.05}
} -returnCodes error -match glob -result {*not strictly increasing*}

test transfer-2.4 {a garbled output fails} -body {
    linearity::transfer {0.0 0.1 0.2} {0.0 nan 0.2} {0.05}
} -returnCodes error -match glob -result {*not finite*}

test transfer-2.5 {a missing output fails} -body {
    linearity::transfer {0.0 0.1 0.2} {0.0 0.1} {0.05}
} -returnCodes error -match glob -result {*one output each*}

test transfer-2.6 {a non-numeric level fails} -body {
    linearity::transfer {0.0 0.1 0.2} {0.0 0.1 0.2} {0.05 volts}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
