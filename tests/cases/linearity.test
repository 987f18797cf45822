package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts linearity.tcl]

# SWEEPS

set lsb [expr {1.2 / 1024}]

# A line through offset (V) with slope gain x LSB, plus errors (code -> LSB).
proc ramp {{errors {}} {offset 0.0} {gain 1.0}} {
    set volts [dict create]
    for {set code 0} {$code < 1024} {incr code} {
        set level [expr {$code * $gain}]
        if {[dict exists $errors $code]} {
            set level [expr {$level + [dict get $errors $code]}]
        }
        dict set volts $code [expr {$offset + $level * $::lsb}]
    }
    return $volts
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc figures {result} {
    lmap key {inl_lsb dnl_lsb step_min_lsb} {format %.6f [dict get $result $key]}
}

# ANALYSE

test analyse-1.1 {perfect ramp} -body {
    set result [linearity::analyse [ramp]]
    list [figures $result] [near [dict get $result offset_mv] 0.0] \
        [near [dict get $result gain_error_pct] 0.0]
} -result {{0.000000 0.000000 1.000000} 1 1}

test analyse-1.2 {one code half an LSB high} -body {
    set sweep [ramp {500 0.5}]
    set result [linearity::analyse $sweep]
    set fit [linearity::profile $sweep]
    list [figures $result] [dict get $result inl_code] \
        [format %.6f [dict get $fit inl 500]] \
        [format %.6f [dict get $fit dnl 500]] [format %.6f [dict get $fit dnl 501]] \
        [format %.6f [dict get $fit dnl 502]]
} -result {{0.500000 0.500000 0.500000} 500 0.500000 0.500000 -0.500000 0.000000}

test analyse-1.3 {larger negative error found after a positive one} -body {
    # DNL is +0.3 into 300, -0.3 into 301, -0.4 into 700, +0.2 into 701 and 702.
    set result [linearity::analyse [ramp {300 0.3 700 -0.4 701 -0.2}]]
    list [figures $result] [dict get $result inl_code] [dict get $result dnl_code]
} -result {{0.400000 0.400000 0.600000} 700 700}

test analyse-1.4 {larger negative error found before a positive one} -body {
    set result [linearity::analyse [ramp {300 -0.4 301 -0.2 700 0.3}]]
    list [figures $result] [dict get $result inl_code] [dict get $result dnl_code]
} -result {{0.400000 0.400000 0.600000} 300 300}

test analyse-1.5 {larger positive error found before a negative one} -body {
    set result [linearity::analyse [ramp {300 0.5 700 -0.3}]]
    list [format %.6f [dict get $result inl_lsb]] [dict get $result inl_code]
} -result {0.500000 300}

test analyse-1.6 {non-monotonic step} -body {
    # Code 500 is 1.5 LSB low, so the step into it is -0.5 LSB.
    set result [linearity::analyse [ramp {500 -1.5}]]
    list [figures $result] [dict get $result inl_code]
} -result {{1.500000 1.500000 -0.500000} 500}

test analyse-1.7 {offset and gain error of a known line} -body {
    # -2 mV at code 0 with 1.005 LSB a code, fitted between codes 8 and 1015.
    set result [linearity::analyse [ramp {} -0.002 1.005]]
    list [near [dict get $result offset_mv] -2.0] [near [dict get $result gain_error_pct] 0.5] \
        [figures $result]
} -result {1 1 {0.000000 0.000000 1.000000}}

test analyse-1.8 {gain error is taken against vref} -body {
    # The same sweep read against a 1.25 V reference is 4% low.
    set result [linearity::analyse [ramp] 8 1015 1.25]
    near [dict get $result gain_error_pct] -4.0
} -result 1

test analyse-1.9 {fit ends follow first and last} -body {
    # Codes below 8 are 3 LSB high. A fit from code 0 tilts and sees them.
    set errors {}
    for {set code 0} {$code < 8} {incr code} {
        lappend errors $code 3.0
    }
    set sweep [ramp $errors]
    list [figures [linearity::analyse $sweep]] [dict get [linearity::analyse $sweep 0 1023] dnl_code]
} -result {{0.000000 0.000000 1.000000} 8}

test analyse-1.10 {a sweep of codes 8 to 1015 only is enough} -body {
    set sweep [dict filter [ramp] script {code volts} {expr {$code >= 8 && $code <= 1015}}]
    figures [linearity::analyse $sweep]
} -result {0.000000 0.000000 1.000000}

# ANALYSE FAILURES

test analyse-2.1 {missing code fails} -body {
    linearity::analyse [dict remove [ramp] 400]
} -returnCodes error -match glob -result {*code 400 is missing*}

test analyse-2.2 {non-numeric value fails} -body {
    set sweep [ramp]
    dict set sweep 123 0.14V
    list [catch {linearity::analyse $sweep} one] $one \
        [catch {linearity::analyse [dict replace $sweep 123 NaN]} two] $two
} -match glob -result {1 {*code 123 is not a finite number*} 1 {*code 123 is not a finite number*}}

test analyse-2.3 {falling end points fail} -body {
    set sweep [dict create]
    dict for {code volts} [ramp] {
        dict set sweep $code [expr {1.2 - $volts}]
    }
    linearity::analyse $sweep
} -returnCodes error -match glob -result {*end points are not increasing*}

test analyse-2.4 {a key that is not a code fails} -body {
    linearity::analyse [dict replace [ramp] 1024 1.2]
} -returnCodes error -match glob -result {*'1024' is not a code*}

test analyse-2.5 {first not below last fails} -body {
    linearity::analyse [ramp] 600 600
} -returnCodes error -match glob -result {*first code 600 is not below last code 600*}

# WEIGHTS

# Bit k weighs 2^k plus its error (LSB), over an offset in V.
proc ladder {errors offset {coupling 0.0}} {
    set volts [dict create]
    for {set code 0} {$code < 1024} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {($code >> $bit) & 1} {
                set level [expr {$level + (1 << $bit) + [lindex $errors $bit]}]
            }
        }
        if {($code & 0x300) == 0x300} {
            set level [expr {$level + $coupling}]
        }
        dict set volts $code [expr {$offset + $level * $::lsb}]
    }
    return $volts
}

set errors {0.01 -0.02 0.03 -0.05 0.08 -0.13 0.21 -0.34 0.55 -0.89}

test weights-3.1 {known weights and offset come back} -body {
    set fit [linearity::weights [ladder $errors 0.0031]]
    set recovered {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend recovered [near [dict get $fit weights $bit] [expr {(1 << $bit) + [lindex $errors $bit]}] 1e-8]
    }
    list $recovered [near [dict get $fit offset_mv] 3.1 1e-8] [expr {[dict get $fit residual_lsb] < 1e-8}]
} -result {{1 1 1 1 1 1 1 1 1 1} 1 1}

test weights-3.2 {weights are in LSB of vref / 1024} -body {
    # The same volts read against 0.6 V double every weight.
    set fit [linearity::weights [ladder $errors 0.0] 8 1015 0.6]
    list [format %.6f [dict get $fit weights 9]] [format %.6f [dict get $fit weights 0]]
} -result {1022.220000 2.020000}

test weights-3.3 {weights come from the whole sweep, not single-bit codes} -body {
    # Codes with bits 8 and 9 both set sit 0.2 LSB high. Over a full binary
    # sweep the fit splits that into +0.1 on each bit, -0.05 on the offset,
    # and +-0.05 of residual.
    set fit [linearity::weights [ladder [lrepeat 10 0.0] 0.0 0.2] 0 1023]
    list [format %.4f [dict get $fit weights 9]] [format %.4f [dict get $fit weights 8]] \
        [format %.4f [dict get $fit weights 7]] \
        [format %.4f [expr {[dict get $fit offset_mv] / 1e3 / $lsb}]] \
        [format %.4f [dict get $fit residual_lsb]]
} -result {512.1000 256.1000 128.0000 -0.0500 0.0500}

test weights-3.4 {codes that leave a bit constant fail} -body {
    linearity::weights [ramp] 8 15
} -returnCodes error -match glob -result {*do not separate every bit weight*}

test weights-3.5 {missing code fails} -body {
    linearity::weights [dict remove [ramp] 777]
} -returnCodes error -match glob -result {*code 777 is missing*}

cleanupTests
