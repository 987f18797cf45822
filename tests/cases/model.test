package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts model.tcl]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# A binary ladder with every step at 0.25 LSB and 2 mV of offset.
proc binary {} {
    set parameters [dict create offset 2e-3 pole 1e6 white 1e-15 flicker 1e-13]
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set parameters weight$bit [expr {(1 << $bit) / 1024.0}]
    }
    foreach bit {6 7 8 9} {
        dict set parameters step$bit [expr {0.25 / 1024}]
    }
    return $parameters
}

set centre {6 16 7 16 8 16 9 16}

# TRANSFER

test model-1.1 {a binary ladder gives code times vref / 1024 plus the offset} -body {
    set volts [model::evaluate [binary] $centre {0 1 512 1023} 1.2]
    lmap value $volts code {0 1 512 1023} {near $value [expr {2e-3 + $code * 1.2 / 1024}]}
} -result {1 1 1 1}

# Word 20 on bit 9 adds 4 steps of 0.25 LSB, only to codes with bit 9 set.
test model-1.2 {a trim word moves its own bit by its step, with the sign of the word} -body {
    set up [model::evaluate [binary] {6 16 7 16 8 16 9 20} {511 512} 1.024]
    set down [model::evaluate [binary] {6 16 7 16 8 16 9 12} {511 512} 1.024]
    list [near [lindex $up 0] [expr {2e-3 + 511e-3}]] \
        [near [lindex $up 1] [expr {2e-3 + 513e-3}]] \
        [near [lindex $down 1] [expr {2e-3 + 511e-3}]]
} -result {1 1 1}

test model-1.3 {a missing weight fails} -body {
    model::evaluate [dict remove [binary] weight3] $centre {8} 1.2
} -returnCodes error -match glob -result {*weight3 is missing*}

test model-1.4 {a garbled word fails} -body {
    model::evaluate [binary] {6 16 7 16 8 32 9 16} {8} 1.2
} -returnCodes error -match glob -result {*not 0 to 31*}

test model-1.5 {a code beyond ten bits fails} -body {
    model::evaluate [binary] $centre {1024} 1.2
} -returnCodes error -match glob -result {*not a code*}

# TRIM STEPS

# 31 words of 0.25 LSB at vref 1.024 V span 7.75 mV.
test model-2.1 {a step comes out per word as a fraction of vref} -body {
    set measured [dict create 6 {0 0.060 31 0.06775} 7 {31 0.13575 0 0.128} \
        8 {0 0.256 31 0.264} 9 {0 0.512 31 0.512}]
    set steps [model::steps $measured 1.024]
    list [near [dict get $steps 6] [expr {0.25 / 1024}] 1e-15] \
        [near [dict get $steps 7] [expr {0.25 / 1024}] 1e-15] \
        [near [dict get $steps 8] [expr {8e-3 / 31 / 1.024}] 1e-15] \
        [dict get $steps 9]
} -result {1 1 1 0.0}

test model-2.2 {a falling trim keeps its sign} -body {
    set measured [dict create 6 {0 0.5 31 0.4969} 7 {0 1 31 1} 8 {0 1 31 1} 9 {0 1 31 1}]
    expr {[dict get [model::steps $measured 1.0] 6] < 0}
} -result 1

test model-2.3 {a bit measured at one word fails} -body {
    model::steps [dict create 6 {16 0.06} 7 {0 1 31 1} 8 {0 1 31 1} 9 {0 1 31 1}] 1.2
} -returnCodes error -match glob -result {*bit 6 needs two words*}

test model-2.4 {a non-numeric contribution fails} -body {
    model::steps [dict create 6 {0 0.06 31 nan} 7 {0 1 31 1} 8 {0 1 31 1} 9 {0 1 31 1}] 1.2
} -returnCodes error -match glob -result {*not a finite number*}

# COMPARISON

proc sweep {first last {bump_code -1} {bump 0.0}} {
    set volts [dict create]
    for {set code $first} {$code <= $last} {incr code} {
        dict set volts $code [expr {$code * 1e-3 + ($code == $bump_code ? $bump : 0.0)}]
    }
    return $volts
}

test model-3.1 {the worst difference comes out in LSB with its code} -body {
    lassign [model::compare [sweep 8 1015 700 0.3e-3] [sweep 8 1015] 8 1015 1.024] error code
    list [near $error 0.3 1e-9] $code
} -result {1 700}

test model-3.2 {the worst is found with the sides in either order} -body {
    set a [sweep 8 1015 100 -0.1e-3]
    set b [sweep 8 1015 900 0.2e-3]
    list [lindex [model::compare $a $b 8 1015 1.024] 1] [lindex [model::compare $b $a 8 1015 1.024] 1]
} -result {900 900}

test model-3.3 {a larger error earlier in the sweep wins over a later one} -body {
    set a [dict merge [sweep 8 1015 20 0.4e-3] [dict create 900 [expr {900e-3 + 0.2e-3}]]]
    lindex [model::compare $a [sweep 8 1015] 8 1015 1.024] 1
} -result 20

test model-3.4 {a code missing from one side fails} -body {
    model::compare [dict remove [sweep 8 1015] 512] [sweep 8 1015] 8 1015 1.2
} -returnCodes error -match glob -result {*code 512 is missing from the model sweep*}

test model-3.5 {a garbled value fails} -body {
    model::compare [dict replace [sweep 8 1015] 9 abc] [sweep 8 1015] 8 1015 1.2
} -returnCodes error -match glob -result {*not a finite number*}

# NOISE

proc spectrum {white flicker} {
    set frequencies {}
    set densities {}
    for {set index 0} {$index <= 80} {incr index} {
        set frequency [expr {10 * 10 ** ($index / 20.0)}]
        lappend frequencies $frequency
        lappend densities [expr {sqrt($white + $flicker / $frequency)}]
    }
    list $frequencies $densities
}

test model-4.1 {white and flicker parts are recovered from their sum} -body {
    set fit [model::noise_fit {*}[spectrum 1.4e-15 3e-13]]
    list [near [dict get $fit white] 1.4e-15 1e-21] [near [dict get $fit flicker] 3e-13 1e-19]
} -result {1 1}

test model-4.2 {a white spectrum has no flicker part} -body {
    set fit [model::noise_fit {*}[spectrum 4e-16 0]]
    list [near [dict get $fit white] 4e-16 1e-22] [near [dict get $fit flicker] 0 1e-20]
} -result {1 1}

# 1e-15 V^2/Hz over 99,990 Hz plus 1e-13 * ln(1e4).
test model-4.3 {the band's RMS noise adds both parts} -body {
    set total [model::noise_total 1e-15 1e-13 10 100e3]
    near $total [expr {sqrt(1e-15 * 99990 + 1e-13 * log(1e4))}] 1e-15
} -result 1

test model-4.4 {a negative density fails} -body {
    model::noise_fit {10 100 1000} {1e-7 -1e-8 1e-8}
} -returnCodes error -match glob -result {*positive*}

test model-4.5 {unequal lists fail} -body {
    model::noise_fit {10 100 1000} {1e-7 1e-8}
} -returnCodes error -match glob -result {*one density each*}

# MODEL CARD

test model-5.1 {the card carries every parameter} -body {
    set card [model::card fitted [binary]]
    list [regexp -all {\+ (weight\d|step\d|offset|pole|white|flicker)=} $card] \
        [regexp {\+ weight9=0\.5\n} $card] [string match ".model fitted thistle_dac*" $card]
} -result {18 1 1}

test model-5.2 {a card without a step fails} -body {
    model::card fitted [dict remove [binary] step8]
} -returnCodes error -match glob -result {*step8 is missing*}

cleanupTests
