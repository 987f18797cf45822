package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts study.tcl]
design::size_series

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc spread {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Binary weights with 0.25 LSB steps, bit 9 moved by error LSB.
proc binary {{error 0.0}} {
    set weights [lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {(1 << $bit) / 1024.0}}]
    lset weights 9 [expr {[lindex $weights 9] + $error / 1024.0}]
    dict create weights $weights steps [dict create 6 [expr {0.25 / 1024}] 7 [expr {0.25 / 1024}] \
        8 [expr {0.25 / 1024}] 9 [expr {0.25 / 1024}]]
}

# DRAW

test gaussian-moments {20000 draws have mean 0 and sigma 1} -body {
    expr {srand(12345)}
    lassign [spread [lmap i [lrepeat 20000 0] {study::gaussian}]] mean sigma
    list [near $mean 0.0 0.025] [near $sigma 1.0 0.02]
} -result {1 1}

test unit-sigma {quadrupling the area halves the sigma} -body {
    list [near [study::sigma 1.0 100.0] 0.0015 1e-12] \
        [near [study::sigma 2.0 200.0] 0.00075 1e-12] \
        [near [study::sigma 0.5 100.0] [expr {0.0015 * sqrt(2.0)}] 1e-12]
} -result {1 1 1}

test draw-spread {each unit's factor spreads by its own sigma} -body {
    set units {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend units [list [list a$i b$i] 1.0 [expr {$i % 2 ? 100.0 : 400.0}]]
    }
    set draw [study::draw 7 $units]
    set narrow {}
    set wide {}
    dict for {key factor} $draw {
        if {[string range [lindex $key 0] 1 end] % 2} {
            lappend wide [expr {($factor - 1.0) / 0.0015}]
        } else {
            lappend narrow [expr {($factor - 1.0) / 0.00075}]
        }
    }
    list [near [lindex [spread $wide] 1] 1.0 0.05] [near [lindex [spread $narrow] 1] 1.0 0.05] \
        [expr {$draw eq [study::draw 7 $units]}] [expr {$draw eq [study::draw 8 $units]}]
} -result {1 1 1 0}

test units-cover-network {every drawn unit is in the network and every other element is a switch or route} -body {
    set units [study::units]
    study::check_units $units
    llength $units
} -result 99

# NODAL SOLUTION

test leg-sign {a longer lower half of leg 9 lightens bit 9 by a quarter of its change} -body {
    set nominal [lindex [study::weights {}] 9]
    set heavy [lindex [study::weights [dict create {s9 m9} 1.01]] 9]
    near [expr {$heavy / $nominal - 1.0}] -0.0025 0.0004
} -result 1

test error-sigma {first-order sigma is slope times sigma, and two halves of a leg add root-square} -body {
    set l $design::unit_l
    set up [dict get [study::errors [study::weights [dict create {s9 m9} 1.01]]] 9]
    set down [dict get [study::errors [study::weights [dict create {s9 m9} 0.99]]] 9]
    set expected [expr {abs($up - $down) / 0.02 * [study::sigma 1.0 $l]}]
    set one [dict get [study::error_sigmas [list [list {s9 m9} 1.0 $l]]] 9]
    set two [dict get [study::error_sigmas [list [list {s9 m9} 1.0 $l] [list {m9 n9} 1.0 $l]]] 9]
    list [near $one $expected [expr {0.001 * $expected}]] [near [expr {$two / $one}] [expr {sqrt(2.0)}] 0.03]
} -result {1 1}

test departure-known {weights with bit 9 two LSB heavy depart from the network by two LSB} -body {
    set weights [study::weights {}]
    set lsb_ref [expr {[tcl::mathop::+ {*}[lrange $weights 0 5]] / 63.0}]
    set nominal [study::departure {} $weights]
    lset weights 9 [expr {[lindex $weights 9] + 2.0 * $lsb_ref}]
    list [expr {$nominal < 0.06}] [near [study::departure {} $weights] 2.0 0.06]
} -result {1 1}

test nominal-step {the 5-bit step of bit 9 is near a quarter LSB} -body {
    near [expr {[dict get [study::steps {}] 9] * 1024}] 0.25 0.005
} -result 1

test nominal-words {without mismatch the calibration keeps every word at 16} -body {
    set outcome [study::trim [study::parameters {}] 4 5]
    list [dict get $outcome words] [dict get $outcome out_of_range] [dict get $outcome failure]
} -result {{6 16 7 16 8 16 9 16} {} {}}

# MODEL AND CALIBRATION

test length-scaling {word 0 sits 16 steps of the 5-bit ladder low at every length} -body {
    set parameters [binary]
    set five [lindex [study::contributions $parameters {6 16 7 16 8 16 9 0} 5] 9]
    set three [lindex [study::contributions $parameters {6 4 7 4 8 4 9 0} 3] 9]
    set six [lindex [study::contributions $parameters {6 32 7 32 8 32 9 63} 6] 9]
    list [near $three $five 1e-15] [near [expr {($six - 0.6) * 1024 / 1.2}] [expr {31 * 0.125}] 1e-9]
} -result {1 1}

test heavy-msb {bit 9 one LSB heavy is trimmed four steps down at NC 5 and one at NC 3} -body {
    set five [study::trim [binary 1.0] 1 5]
    set three [study::trim [binary 1.0] 1 3]
    set light [study::trim [binary -1.0] 1 5]
    list [dict get $five words 9] [dict get $three words 9] [dict get $light words 9] \
        [dict get $five words 8] $::calibrate::trimmed $::calibrate::last_word
} -result {12 3 20 16 {9 8 7 6} 31}

test end-word {an error beyond the span leaves the word at an end and reports it} -body {
    set outcome [study::trim [binary 6.0] 1 5]
    list [dict get $outcome words 9] [dict get $outcome out_of_range] [dict get $outcome unreachable]
} -result {0 9 9}

test binary-linearity {binary weights give no INL or DNL, and an untrimmed MSB error shows} -body {
    set clean [study::figures [binary] [study::trim [binary] 0 5] 5]
    set heavy [study::figures [binary 1.0] [study::trim [binary 1.0] 0 5] 5]
    list [near [dict get $clean inl] 0.0 1e-9] [dict get $clean monotonic] \
        [near [dict get $heavy dnl] 1.0 0.01] [near [dict get $heavy inl] 0.5 0.01]
} -result {1 1 1 1}

# STATISTICS

test worst-forward {the worst is the largest, in forward order} -body {
    study::summary {0.2 0.9 0.4}
} -result {mean 0.5 median 0.4 worst 0.9}

test worst-reverse {the worst is the largest, in reverse order} -body {
    study::summary {0.4 0.9 0.2}
} -result {mean 0.5 median 0.4 worst 0.9}

test median-even {an even count takes the middle pair's mean} -body {
    dict get [study::summary {0.1 0.4 0.3 0.2}] median
} -result 0.25

test failure-worst {a failed calibration is the worst} -body {
    dict get [study::summary {0.3 Inf 0.1}] worst
} -result Inf

test fraction-limit {a value on the limit meets it} -body {
    study::fraction {0.5 1.0 1.5} 1.0
} -result 0.6666666666666666

# BOUNDS

test yield-certain {a sigma near 0 inside the span gives 1} -body {
    list [study::within 0.0 1e-12 -4.0 4.0] [study::within 0.0 0.0 -4.0 4.0]
} -result {1.0 1.0}

test yield-one-sigma {a span of one sigma each side gives 0.683 a bit} -body {
    set bit {mean 0.0 sigma 0.5 low -0.5 high 0.5}
    list [near [study::yield_bound [list $bit]] 0.6827 1e-4] \
        [near [study::yield_bound [list $bit $bit]] [expr {0.6827 ** 2}] 1e-4]
} -result {1 1}

test yield-sign {a heavy bit needs a negative correction} -body {
    list [study::yield_bound {{mean 3.0 sigma 0.01 low -4.0 high 1.0}}] \
        [study::yield_bound {{mean -3.0 sigma 0.01 low -4.0 high 1.0}}] \
        [near [study::within 1.0 1.0 0.0 10.0] 0.8413 1e-4]
} -result {1.0 0.0 1}

test formula-point {equation 14 adapted at sigma 0.2%, four MSBs, NC 5, step 0.25 LSB} -body {
    list [near [study::formula 0.002 4 5 0.25] 0.047022 1e-6] [study::formula 0.002 0 5 0.25]
} -result {1 2.048}

test criterion-paper {with the paper's own MSB step the criterion is equation 13 at NR 10} -body {
    near [study::criterion [expr {0.01 / sqrt(3.0)}] 16.0] 4.531 1e-3
} -result 1

test knee-halves {at the knee the formula is half the untrimmed ladder's INL} -body {
    set nc [study::knee 0.002 4 0.25]
    near [study::formula 0.002 4 $nc 0.25] [expr {0.002 * 64 / 2}] 1e-12
} -result 1

# MISSING AND GARBLED INPUT

test garbled-sigma {a length that is not a positive number fails} -body {
    list [catch {study::sigma 1.0 abc} message] $message [catch {study::sigma 0 90.0}]
} -result {1 {study: length is not a finite number: 'abc'} 1}

test garbled-summary {an empty or garbled list fails} -body {
    list [catch {study::summary {}}] [catch {study::summary {0.1 x}} message] $message [catch {study::fraction {} 1.0}]
} -result {1 1 {study: 'x' is not a number} 1}

test garbled-bound {a negative sigma or a missing key fails} -body {
    list [catch {study::within 0.0 -1.0 -1.0 1.0}] \
        [catch {study::yield_bound {{mean 0.0 sigma 1.0 low -1.0}}} message] $message
} -result {1 1 {study: a bit of the yield bound has no high: {mean 0.0 sigma 1.0 low -1.0}}}

test missing-resistor {a factor with no resistor in the network fails} -body {
    list [catch {study::weights [dict create {s9 m10} 1.01]} message] $message
} -result {1 {study: no resistor between s9 and m10 in the network}}

test garbled-options {a bad, unknown or unpaired option fails} -body {
    list [catch {study::options {-draws x}}] [catch {study::options {-draws 0}}] \
        [catch {study::options {-colour red}}] [catch {study::options {-draws}}] \
        [dict get [study::options {-draws 20 -seed 3}] draws]
} -result {1 1 1 1 20}

test garbled-length {a calibration ladder length or a trimmed count out of range fails} -body {
    list [catch {study::trim [binary] 5 5}] [catch {study::trim [binary] 1 x}] \
        [catch {study::formula 0.002 4 0 0.25}] [catch {study::draw x {}}]
} -result {1 1 1 1}

test missing-gnuplot {a missing gnuplot fails with its name} -body {
    set saved $study::gnuplot
    set study::gnuplot no_such_gnuplot_here
    set status [catch {study::need_gnuplot} message]
    set study::gnuplot $saved
    list $status [string match "*gnuplot is missing*" $message]
} -result {1 1}

cleanupTests
