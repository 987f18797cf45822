package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts linearity.tcl]

# SWEEPS

# A healthy sweep of codes first to last: out 1.5 mV above the ladder, 80 uA
# drawn from the supply, which reads negative at the source.
proc sweep {{first 0} {last 1023}} {
    set points {}
    for {set code $first} {$code <= $last} {incr code} {
        set ladder [expr {$code * 1.2 / 1024}]
        lappend points [dict create code $code out [expr {$ladder + 1.5e-3}] ladder $ladder supply -80e-6]
    }
    return $points
}

# Replace fields of the point at position index.
proc spoil {points index args} {
    lset points $index [dict merge [lindex $points $index] $args]
    return $points
}

# SCREEN

test screen-1.1 {a clean sweep passes} -body {
    linearity::screen [sweep]
} -result {}

test screen-1.2 {a false solution from one code to the end fails at each of them} -body {
    # Out jumps to the supply with 0.64 A drawn, and the sweep keeps it.
    set points [sweep 680 700]
    for {set index 14} {$index <= 20} {incr index} {
        set points [spoil $points $index out 3.3 supply -0.64]
    }
    set failures [linearity::screen $points]
    list [lmap failure $failures {lindex $failure 0}] [lindex $failures 0 1]
} -result {{694 695 696 697 698 699 700} {supply -0.64 A, out - ladder 2.49 V}}

test screen-1.3 {supply current alone fails, in either sign} -body {
    set points [spoil [spoil [sweep 0 9] 3 supply -1.2e-3] 7 supply 1.2e-3]
    linearity::screen $points
} -result {{3 {supply -0.0012 A}} {7 {supply 0.0012 A}}}

test screen-1.4 {out off the ladder alone fails, in either sign} -body {
    # A 12 mV departure above and below, and 9 mV which stays inside.
    set points [sweep 0 9]
    set ladder [dict get [lindex $points 2] ladder]
    set points [spoil $points 2 out [expr {$ladder + 12e-3}]]
    set ladder [dict get [lindex $points 5] ladder]
    set points [spoil $points 5 out [expr {$ladder - 12e-3}]]
    set ladder [dict get [lindex $points 8] ladder]
    set points [spoil $points 8 out [expr {$ladder - 9e-3}]]
    lmap failure [linearity::screen $points] {lindex $failure 0}
} -result {2 5}

test screen-1.5 {limits are applied as given} -body {
    # The clean sweep's 1.5 mV and 80 uA fail limits of 1 mV and 50 uA.
    list [llength [linearity::screen [sweep 0 9] 1e-3 1e-3]] \
        [llength [linearity::screen [sweep 0 9] 50e-6 10e-3]]
} -result {10 10}

# SCREEN FAILURES

test screen-2.1 {a missing value fails} -body {
    set points [sweep 0 9]
    lset points 4 [dict remove [lindex $points 4] ladder]
    linearity::screen $points
} -returnCodes error -match glob -result {*swept point has no ladder*}

test screen-2.2 {a garbled value fails} -body {
    set points [sweep 0 9]
    list [catch {linearity::screen [spoil $points 4 out 0.0047V]} one] $one \
        [catch {linearity::screen [spoil $points 4 supply nan]} two] $two \
        [catch {linearity::screen [spoil $points 4 out {}]} three] $three
} -match glob -result {1 {*out '0.0047V', not a finite number*} 1 {*supply 'nan', not a finite number*} 1 {*out '', not a finite number*}}

test screen-2.3 {an empty sweep fails} -body {
    linearity::screen {}
} -returnCodes error -match glob -result {*no swept points*}

test screen-2.4 {a point that is not a dict fails} -body {
    linearity::screen [linsert [sweep 0 3] 2 {code 2 out}]
} -returnCodes error -match glob -result {*not a dict*}

test screen-2.5 {a limit that is not positive fails} -body {
    linearity::screen [sweep 0 3] 0 10e-3
} -returnCodes error -match glob -result {*supply_max must be a positive number*}

# BIAS

test bias-3.1 {bias near nominal is live} -body {
    linearity::bias_live 4.6e-6 4.65e-6
} -result 1

test bias-3.2 {bias at 70% of nominal or off is dead} -body {
    list [linearity::bias_live 3.255e-6 4.65e-6] [linearity::bias_live 0.0 4.65e-6] \
        [linearity::bias_live -1e-9 4.65e-6]
} -result {0 0 0}

test bias-3.3 {the fraction is applied as given} -body {
    list [linearity::bias_live 3.8e-6 4.65e-6] [linearity::bias_live 3.8e-6 4.65e-6 0.9]
} -result {1 0}

test bias-3.4 {a missing or garbled current fails} -body {
    list [catch {linearity::bias_live {} 4.65e-6} one] $one \
        [catch {linearity::bias_live 4.6e-6 4.65uA} two] $two \
        [catch {linearity::bias_live 4.6e-6 0.0} three] $three
} -match glob -result {1 {*ibias is not a finite number*} 1 {*nominal is not a finite number*} 1 {*must be positive*}}

cleanupTests
