package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] trim calibrate.tcl]

# LADDER MODEL

# Bit k weighs 2^k LSB, less the fraction light on bits 0 to 5, plus its
# error (LSB) and, on bits 6 to 9, step LSB per word away from 16. response
# replaces the step of a bit by a list of 32 offsets in LSB, one per word.
proc spec {args} {
    dict merge {offset 0.004 light 0.0 step 0.25 error {} response {}} $args
}

proc ladder {spec words code} {
    set lsb [expr {1.2 / 1024}]
    set volts [dict get $spec offset]
    for {set bit 0} {$bit < 10} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            continue
        }
        set weight [expr {double(1 << $bit)}]
        if {$bit < 6} {
            set weight [expr {$weight * (1.0 - [dict get $spec light])}]
        } elseif {[dict exists $spec response $bit]} {
            set weight [expr {$weight + [lindex [dict get $spec response $bit] [dict get $words $bit]]}]
        } else {
            set weight [expr {$weight + [dict get $spec step] * ([dict get $words $bit] - 16)}]
        }
        if {[dict exists $spec error $bit]} {
            set weight [expr {$weight + [dict get $spec error $bit]}]
        }
        set volts [expr {$volts + $weight * $lsb}]
    }
    return $volts
}

proc answer {spec words codes} {
    lmap code $codes {ladder $spec $words $code}
}

# Every word of every bit, measured as trim measures, bits and words in
# forward (9 to 6, 0 to 31) or reverse order.
proc table {spec {order forward}} {
    set centre {6 16 7 16 8 16 9 16}
    set lsb_ref [expr {([ladder $spec $centre 127] - [ladder $spec $centre 64]) / 63.0}]
    set bits {9 8 7 6}
    set words {}
    for {set word 0} {$word < 32} {incr word} {
        lappend words $word
    }
    if {$order eq "reverse"} {
        set bits [lreverse $bits]
        set words [lreverse $words]
    }
    set table [dict create]
    if {$order eq "forward"} {
        dict set table lsb_ref $lsb_ref
    }
    foreach bit $bits {
        foreach word $words {
            set setting [dict replace $centre $bit $word]
            dict set table bit$bit $word \
                [expr {[ladder $spec $setting [expr {8 + (1 << $bit)}]] - [ladder $spec $setting 8]}]
        }
    }
    if {$order eq "reverse"} {
        dict set table lsb_ref $lsb_ref
    }
    return $table
}

proc words {result} {
    lmap bit {9 8 7 6} {dict get $result words $bit}
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# MSB 1.0 LSB heavy: 513 + 0.25 (w - 16) = 512 gives word 12. Bit 8 0.5 LSB
# light gives 18, bit 7 0.75 heavy 13, bit 6 1.25 light 21. A step of -0.25
# mirrors them about 16.
set mismatch {9 1.0 8 -0.5 7 0.75 6 -1.25}
set lsb [expr {1.2 / 1024}]

# CHOOSE

test choose-1.1 {mismatched ladder, positive step, lands on whole words} -body {
    set result [calibrate::choose [table [spec error $mismatch]]]
    list [words $result] [near [dict get $result full_scale] [expr {1024 * $lsb}] 1e-12] \
        [lmap bit {9 8 7 6} {near [dict get $result error_lsb $bit] 0.0}] \
        [dict get $result out_of_range] [dict get $result unreachable]
} -result {{12 18 13 21} 1 {1 1 1 1} {} {}}

test choose-1.2 {mismatched ladder, negative step} -body {
    words [calibrate::choose [table [spec error $mismatch step -0.25]]]
} -result {20 14 19 11}

test choose-1.3 {step size comes from the measurements} -body {
    # 513 + 0.2 (w - 16) = 512 gives 11, not the 12 a 0.25 step would.
    words [calibrate::choose [table [spec error {9 1.0} step 0.2]]]
} -result {11 16 16 16}

test choose-1.4 {exact ladder returns words 16} -body {
    set up [calibrate::choose [table [spec]]]
    set down [calibrate::choose [table [spec step -0.25]]]
    list [words $up] [words $down] [near [dict get $up full_scale] 1.2 1e-12]
} -result {{16 16 16 16} {16 16 16 16} 1}

test choose-1.5 {untrimmed bits 0.5% light pull every word down} -body {
    # LSB_ref is 0.995 LSB, so the MSB target is 509.44 LSB and
    # 512 + 0.25 (w - 16) = 509.44 gives w = 5.76, word 6 (10 down, 509.5 LSB).
    # Full scale is 1019 LSB. Bit 8 aims at 254.75 and lands on 11 (error 0).
    # Bit 7, 0.1 LSB heavy, aims at 127.375 from 128.1, w = 13.1, word 13
    # (127.35). Bit 6 aims at 63.6875, w = 14.75, word 15 (63.75).
    set result [calibrate::choose [table [spec light 0.005 error {7 0.1}]]]
    list [words $result] \
        [near [dict get $result full_scale] [expr {1019 * $lsb}] 1e-12] \
        [near [dict get $result error_lsb 9] [expr {0.06 / 0.995}]] \
        [near [dict get $result error_lsb 8] 0.0] \
        [near [dict get $result error_lsb 7] [expr {-0.025 / 0.995}]] \
        [near [dict get $result error_lsb 6] [expr {0.0625 / 0.995}]]
} -result {{6 11 13 15} 1 1 1 1 1}

test choose-1.6 {other bits follow twice the calibrated MSB, not LSB_ref} -body {
    # MSB 1.1 heavy: word 12 leaves it at 512.1, full scale 1024.2, so bit 8
    # aims at 256.05. Bit 8 is 256.145 at word 16 (0.095 off) and 255.895 at
    # 15 (0.155 off), so 16 wins. Aiming at 256 LSB_ref would pick 15.
    words [calibrate::choose [table [spec error {9 1.1 8 0.145}]]]
} -result {12 16 16 16}

test choose-1.7 {bits and words in either order give one answer} -body {
    # LSB_ref 0.997 LSB puts the MSB target at 510.464, word 6 (510.5), full
    # scale 1021. Bit 8 aims at 255.25, word 15. Bit 7 aims at 127.625 from
    # 128.75, a tie between 11 and 12 that goes to 12. Bit 6 aims at 63.8125
    # from 62.75, w = 20.25, word 20.
    set forward [calibrate::choose [table [spec error $mismatch light 0.003]]]
    set reverse [calibrate::choose [table [spec error $mismatch light 0.003] reverse]]
    list [words $forward] [expr {$forward eq $reverse}]
} -result {{6 15 12 20} 1}

test choose-1.8 {an exact tie goes to the word nearer 16 in either order} -body {
    # Word w gives 500.25 + 0.5 w, so 23 and 24 sit 0.25 either side of 512.
    set up {}
    set down {}
    for {set word 0} {$word < 32} {incr word} {
        lappend up $word [expr {500.25 + 0.5 * $word}]
    }
    foreach {word value} [lreverse $up] {
        lappend down $value $word
    }
    set small {}
    for {set word 0} {$word < 32} {incr word} {
        lappend small $word [expr {100.0 + $word}]
    }
    set forward [dict create lsb_ref 1.0 bit9 $up bit8 $small bit7 $small bit6 $small]
    set reverse [dict create bit6 $small bit7 $small bit8 $small bit9 $down lsb_ref 1.0]
    list [dict get [calibrate::choose $forward] words 9] [dict get [calibrate::choose $reverse] words 9]
} -result {23 23}

test choose-1.9 {a target outside the span is unreachable and lands on an end} -body {
    # MSB 5 LSB heavy, beyond the 4 LSB reach down, stops at 513 on word 0.
    # Full scale 1026 sends bit 8 to 256.5 (word 18) and bit 7 to 128.25
    # (word 17). Bit 6, 5 LSB light, cannot climb from 59 to 64.125.
    set result [calibrate::choose [table [spec error {9 5.0 6 -5.0}]]]
    list [words $result] [dict get $result out_of_range] [dict get $result unreachable]
} -result {{0 18 17 31} {9 6} {9 6}}

test choose-1.10 {word on an end but reachable is out of range only} -body {
    # MSB 4.0 heavy reaches 512 exactly at word 0.
    set result [calibrate::choose [table [spec error {9 4.0}]]]
    list [words $result] [dict get $result out_of_range] [dict get $result unreachable]
} -result {{0 16 16 16} 9 {}}

test choose-1.11 {a partial table picks among the words it holds} -body {
    set full [table [spec error $mismatch]]
    set partial [dict create lsb_ref [dict get $full lsb_ref]]
    foreach {bit keep} {9 {0 11 12 13 31} 8 {0 31} 7 {13 14} 6 {0 16 20 22 31}} {
        foreach word $keep {
            dict set partial bit$bit $word [dict get $full bit$bit $word]
        }
    }
    words [calibrate::choose $partial]
} -result {12 31 13 20}

# CHOOSE FAILURES

proc broken {path value} {
    set table [table [spec error $::mismatch]]
    dict set table {*}$path $value
    calibrate::choose $table
}

test choose-2.1 {missing bit fails} -body {
    calibrate::choose [dict remove [table [spec]] bit7]
} -returnCodes error -match glob -result {*missing 'bit7'*}

test choose-2.2 {missing lsb_ref fails} -body {
    calibrate::choose [dict remove [table [spec]] lsb_ref]
} -returnCodes error -match glob -result {*missing 'lsb_ref'*}

test choose-2.3 {a bit with one word fails} -body {
    set table [table [spec]]
    dict set table bit8 {16 0.3}
    calibrate::choose $table
} -returnCodes error -match glob -result {*bit8 needs at least two*}

test choose-2.4 {non-numeric contribution fails} -body {
    broken {bit9 12} 0.6V
} -returnCodes error -match glob -result {*bit9 word 12*not a finite number*}

test choose-2.5 {non-finite contribution fails} -body {
    list [catch {broken {bit8 3} NaN} one] [catch {broken {bit8 3} Inf} two] $one
} -match glob -result {1 1 *bit8 word 3*not a finite number*}

test choose-2.6 {lsb_ref not positive fails} -body {
    list [catch {broken lsb_ref 0} one] [catch {broken lsb_ref -1e-3} two] $one $two
} -match glob -result {1 1 *lsb_ref must be positive* *lsb_ref must be positive*}

test choose-2.7 {contribution not positive fails} -body {
    broken {bit6 0} -0.01
} -returnCodes error -match glob -result {*bit6 word 0 contribution must be positive*}

test choose-2.8 {non-monotonic response fails} -body {
    set table [table [spec]]
    dict set table bit7 20 [dict get $table bit7 10]
    calibrate::choose $table
} -returnCodes error -match glob -result {*bit7 trim response is not monotonic*}

test choose-2.9 {a flat step fails as non-monotonic} -body {
    set table [table [spec]]
    dict set table bit7 21 [dict get $table bit7 20]
    calibrate::choose $table
} -returnCodes error -match glob -result {*bit7 trim response is not monotonic between words 20 and 21*}

test choose-2.10 {a span under half a step fails} -body {
    # Word w gives 64 + 0.003 w LSB, 0.093 LSB end to end.
    set table [table [spec]]
    set weak {}
    for {set word 0} {$word < 32} {incr word} {
        lappend weak $word [expr {(64 + 0.003 * $word) * [dict get $table lsb_ref]}]
    }
    dict set table bit6 $weak
    calibrate::choose $table
} -returnCodes error -match glob -result {*bit6 trim response spans 0.093 LSB_ref*under half a step*}

test choose-2.11 {a key that is not a trim word fails} -body {
    list [catch {broken {bit9 32} 0.61} one] [catch {broken {bit9 016} 0.61} two] \
        [catch {broken {bit9 x} 0.61} three] $one
} -match glob -result {1 1 1 *'32', which is not a trim word*}

test choose-2.12 {an unexpected key fails} -body {
    broken bit5 {16 0.0375}
} -returnCodes error -match glob -result {*unexpected key 'bit5'*}

test choose-2.13 {a repeated key fails} -body {
    set table [table [spec]]
    calibrate::choose [concat $table [list bit9 [dict get $table bit9]]]
} -returnCodes error -match glob -result {*table repeats a key*}

test choose-2.14 {a table that is not a dict fails} -body {
    calibrate::choose {lsb_ref 1e-3 bit9}
} -returnCodes error -match glob -result {*table is not a dict*}

# TRIM

proc counted {log spec words codes} {
    upvar #0 $log calls
    lappend calls [list $words $codes]
    answer $spec $words $codes
}

test trim-3.1 {mismatched ladder recovers the words, either step sign} -body {
    set up [calibrate::trim [list answer [spec error $mismatch]]]
    set down [calibrate::trim [list answer [spec error $mismatch step -0.25]]]
    list [words $up] [dict get $up calls] [words $down] [dict get $down calls]
} -result {{12 18 13 21} 13 {20 14 19 11} 13}

test trim-3.2 {exact ladder returns words 16 in nine calls} -body {
    set result [calibrate::trim [list answer [spec]]]
    list [words $result] [dict get $result calls] [dict get $result out_of_range]
} -result {{16 16 16 16} 9 {}}

test trim-3.3 {untrimmed bits 0.5% light, as choose-1.5} -body {
    set result [calibrate::trim [list answer [spec light 0.005 error {7 0.1}]]]
    list [words $result] [near [dict get $result full_scale] [expr {1019 * $lsb}] 1e-12]
} -result {{6 11 13 15} 1}

test trim-3.4 {trim agrees with choose on the full table} -body {
    # Uneven monotonic responses, so that interpolation misses the answer.
    set bent {}
    for {set word 0} {$word < 32} {incr word} {
        lappend bent [expr {0.004 * ($word - 16) ** 3 / 16.0 + 0.05 * ($word - 16)}]
    }
    set cases [list \
        [spec error {9 2.3 8 -1.7 7 0.9 6 -0.4} light 0.002] \
        [spec error {9 -3.1 8 2.2 7 -0.6 6 1.4} step -0.27 offset -0.02] \
        [spec error {9 0.8 8 -0.3 7 0.2} response [list 9 $bent 8 $bent 7 $bent 6 $bent]] \
        [spec error {9 -0.6 6 0.35} light -0.004 step 0.31]]
    lmap case $cases {
        set trimmed [calibrate::trim [list answer $case]]
        set chosen [calibrate::choose [table $case]]
        list [expr {[words $trimmed] eq [words $chosen]}] \
            [expr {[dict get $trimmed calls] <= 1 + 4 * 31}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test trim-3.5 {in-range codes, one word off 16 a call} -body {
    set ::log {}
    calibrate::trim [list counted ::log [spec error $mismatch offset 0.05]]
    set codes_ok 1
    set words_ok 1
    foreach call $::log {
        lassign $call words codes
        foreach code $codes {
            if {$code < 8 || $code > 1015} {
                set codes_ok 0
            }
        }
        set moved 0
        dict for {bit word} $words {
            if {$word != 16} {
                incr moved
            }
        }
        if {$moved > 1 || [lsort -integer [dict keys $words]] ne {6 7 8 9}} {
            set words_ok 0
        }
    }
    list [llength $::log] $codes_ok $words_ok [lindex $::log 0 1]
} -result {13 1 1 {64 127 8 520 264 136 72}}

test trim-3.6 {buffer offset cancels} -body {
    lmap offset {-0.03 0.0 0.08} {
        words [calibrate::trim [list answer [spec error $mismatch offset $offset]]]
    }
} -result {{12 18 13 21} {12 18 13 21} {12 18 13 21}}

# TRIM FAILURES

# Answers from the model, with call number "at" replaced by a script's result.
proc spoiled {log at script spec words codes} {
    upvar #0 $log calls
    incr calls
    set volts [answer $spec $words $codes]
    if {$calls == $at} {
        set volts [apply [list volts $script] $volts]
    }
    return $volts
}

proc spoil {at script} {
    set ::count 0
    calibrate::trim [list spoiled ::count $at $script [spec error $::mismatch]]
}

test trim-4.1 {missing measurement fails} -body {
    spoil 3 {lreplace $volts 1 1 {}}
} -returnCodes error -match glob -result {*measure left code 520 empty*}

test trim-4.2 {garbled answer fails} -body {
    spoil 1 {string cat "\{" $volts}
} -returnCodes error -match glob -result {*measure answered a malformed list*}

test trim-4.3 {non-numeric measurement fails} -body {
    list [catch {spoil 2 {lreplace $volts 0 0 0.0093V}} one] $one \
        [catch {spoil 5 {lreplace $volts 1 1 nan}} two] $two
} -match glob -result {1 {*answered '0.0093V' for code 8*not a finite number} 1 {*answered 'nan' for code 264*}}

test trim-4.4 {wrong count of values fails} -body {
    list [catch {spoil 1 {lrange $volts 0 end-1}} one] $one \
        [catch {spoil 4 {concat $volts 0.1}} two] $two
} -match glob -result {1 {*measure answered 6 values for 7 codes*} 1 {*measure answered 3 values for 2 codes*}}

test trim-4.5 {non-monotonic trim response fails} -body {
    # Bit 8 climbs to word 20 and then falls, so word 31 sits below word 16.
    set kinked {}
    for {set word 0} {$word < 32} {incr word} {
        lappend kinked [expr {$word <= 20 ? 0.25 * ($word - 16) : 1.0 - 0.5 * ($word - 20)}]
    }
    calibrate::trim [list answer [spec error $mismatch response [list 8 $kinked]]]
} -returnCodes error -match glob -result {*bit8 trim response is not monotonic*}

test trim-4.6 {codes swapped in the answer fail} -body {
    spoil 1 {lreplace $volts 0 1 [lindex $volts 1] [lindex $volts 0]}
} -returnCodes error -match glob -result {*V(127) - V(64) is not positive*}

test trim-4.7 {a dead trim fails} -body {
    calibrate::trim [list answer [spec step 0.001]]
} -returnCodes error -match glob -result {*bit9 trim response spans*under half a step*}

# TESTER MODEL

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root trim calibrate.tcl]
set linear_file [file join $root tests cases contributions_linear.txt]

# out = offset + LSB x the weights of the bits set, LSB = 1.2 V / 1024. Bits
# 0 to 5 weigh (1 - light) 2^bit LSB. Bits 6 to 9 weigh their word-16 weight
# plus step LSB per word away from 16.
set linear {
    offset 0.0031 light 0.002
    weight {6 63.7 7 128.9 8 255.3 9 513.1}
    step {6 0.26 7 0.24 8 0.27 9 0.23}
}

proc tester_out {model words code} {
    set lsb [expr {1.2 / 1024}]
    set volts [dict get $model offset]
    for {set bit 0} {$bit < 10} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            continue
        }
        if {$bit < 6} {
            set weight [expr {(1.0 - [dict get $model light]) * (1 << $bit)}]
        } else {
            set word [lindex $words [expr {9 - $bit}]]
            set weight [expr {[dict get $model weight $bit] + [dict get $model step $bit] * ($word - 16)}]
        }
        set volts [expr {$volts + $weight * $lsb}]
    }
    return $volts
}

# The settings of the printed plan, each with the model's out to 1 uV.
proc tester_table {model} {
    set lines {}
    foreach line [split [calibrate::Plan] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [lrange $line 0 3]
        set code [lindex $line 4]
        lappend lines [format "%s %.6f" $line [tester_out $model $words $code]]
    }
    return $lines
}

# COMMAND LINE

set scratch {}

proc lines_of {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc data_lines {lines} {
    lmap line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set line
    }
}

proc write_lines {lines} {
    set channel [file tempfile path calibrate_entry.txt]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    lappend ::scratch $path
    return $path
}

# Exit status and merged stdout and stderr of the command.
proc entry {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "calibrate.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# The linear table with its lines passed through script (lines in, lines out).
proc edited {script} {
    entry [write_lines [apply [list lines $script] [lines_of $::linear_file]]]
}

proc line_number {pattern} {
    expr {[lsearch -regexp [lines_of $::linear_file] $pattern] + 1}
}

proc without {lines pattern} {
    lsearch -all -inline -not -regexp $lines $pattern
}

proc report {text} {
    set report [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d)\s+(\d+)\s+([01]{5})\s+([-+][0-9.]+) LSB_ref$} $line -> bit word fuses error]} {
            dict set report words $bit $word
            dict set report fuses $bit $fuses
            dict set report error $bit $error
        } elseif {[regexp {^lsb_ref\s+(\S+) mV} $line -> value]} {
            dict set report lsb_ref_mv $value
        } elseif {[regexp {^full scale\s+(\S+) V, (\S+) LSB_ref$} $line -> volts lsbs]} {
            dict set report full_scale_v $volts
            dict set report full_scale_lsb $lsbs
        } elseif {[regexp {^(out of range|unreachable)\s+(.*)$} $line -> key value]} {
            dict set report $key $value
        } elseif {[regexp {^measurements\s+(\d+)$} $line -> count]} {
            dict set report count $count
        }
    }
    return $report
}

proc report_words {report} {
    lmap bit {9 8 7 6} {dict get $report words $bit}
}

test entry-1.1 {the linear table is the model's, at every setting of the plan} -body {
    set lines [lines_of $linear_file]
    list [string match "# Generated by*" [lindex $lines 0]] \
        [expr {[data_lines $lines] eq [tester_table $linear]}] [llength [data_lines $lines]]
} -result {1 1 255}

test entry-1.2 {linear model gives the words worked by hand} -body {
    # LSB_ref is 0.998 LSB, so bit 9 aims at 510.976 LSB: 513.1 + 0.23 (w - 16)
    # gives w = 6.77, word 7 (511.03) against 6 (510.80). Full scale is
    # 1022.06 LSB. Bit 8 aims at 255.515 from 255.3 + 0.27 (w - 16), w = 16.80,
    # word 17 (255.57). Bit 7 aims at 127.7575 from 128.9 + 0.24 (w - 16),
    # w = 11.24, word 11 (127.70). Bit 6 aims at 63.87875 from 63.7 + 0.26
    # (w - 16), w = 16.69, word 17 (63.96). Errors are 0.054, 0.055, -0.0575
    # and 0.08125 LSB, over 0.998 for LSB_ref. The file's 1 uV rounding moves
    # LSB_ref by up to 32 nV, and so the errors by up to 0.005 LSB.
    lassign [entry $linear_file] status output
    set result [report $output]
    set errors [lmap bit {9 8 7 6} hand {0.05411 0.05511 -0.05762 0.08141} {
        near [dict get $result error $bit] $hand 0.005
    }]
    list $status [report_words $result] [lmap bit {9 8 7 6} {dict get $result fuses $bit}] $errors \
        [near [dict get $result lsb_ref_mv] [expr {0.998 * 1200 / 1024}] 3.2e-5] \
        [near [dict get $result full_scale_v] [expr {1022.06 * 1.2 / 1024}] 4e-6] \
        [near [dict get $result full_scale_lsb] [expr {1022.06 / 0.998}] 0.01] \
        [dict get $result count] [dict get $result {out of range}] [dict get $result unreachable]
} -result {0 {7 17 11 17} {00111 10001 01011 10001} {1 1 1 1} 1 1 1 255 none none}

test entry-1.3 {shuffled lines give the same report} -body {
    set lines [lines_of $linear_file]
    expr {srand(20250611)}
    for {set index [expr {[llength $lines] - 1}]} {$index > 0} {incr index -1} {
        set other [expr {int(rand() * ($index + 1))}]
        set swap [lindex $lines $index]
        lset lines $index [lindex $lines $other]
        lset lines $other $swap
    }
    set shuffled [entry [write_lines $lines]]
    list [expr {$shuffled eq [entry $linear_file]}] [expr {$lines ne [lines_of $linear_file]}] \
        [report_words [report [lindex $shuffled 1]]]
} -result {1 1 {7 17 11 17}}

test entry-1.4 {commas, tabs, comments and leading zeros read alike} -body {
    set plain [entry $linear_file]
    set commas [edited {lmap line $lines {regsub -all { } $line {, }}}]
    set tabs [edited {lmap line $lines {
        if {[string index $line 0] eq "#"} {set line} else {string cat "\t" [regsub -all { } $line "\t"] "  # bench 3"}
    }}]
    set zeros [edited {lmap line $lines {regsub -all {(^| )([0-9]) } $line {\10\2 }}}]
    list [expr {$commas eq $plain}] [expr {$tabs eq $plain}] [expr {$zeros eq $plain}]
} -result {1 1 1}

test entry-1.5 {a negative step mirrors the words about 16} -body {
    set model [dict replace $linear step {6 -0.26 7 -0.24 8 -0.27 9 -0.23}]
    lassign [entry [write_lines [tester_table $model]]] status output
    list $status [report_words [report $output]]
} -result {0 {25 15 21 15}}

test entry-1.6 {a table of the bracketing words alone gives the same words} -body {
    # Words 0, 16 and 31 of each bit, and the two words either side of its target.
    set keep {9 {0 6 7 16 31} 8 {0 16 17 31} 7 {0 11 12 16 31} 6 {0 16 17 31}}
    set lines [lmap line [data_lines [lines_of $linear_file]] {
        set moved [lsearch -all -not -exact [lrange $line 0 3] 16]
        if {$moved ne ""} {
            set bit [expr {9 - $moved}]
            if {[lindex $line $moved] ni [dict get $keep $bit]} {
                continue
            }
        }
        set line
    }]
    lassign [entry [write_lines $lines]] status output
    list $status [llength $lines] [report_words [report $output]] [dict get [report $output] count]
} -result {0 35 {7 17 11 17} 35}

test entry-1.7 {a bit beyond its trim is reported out of range and unreachable} -body {
    # Bit 9 at 518 LSB cannot come down to 510.976 within 16 x 0.23 LSB.
    set model [dict replace $linear weight {6 63.7 7 128.9 8 255.3 9 518.0}]
    lassign [entry [write_lines [tester_table $model]]] status output
    set result [report $output]
    list $status [dict get $result words 9] [dict get $result {out of range}] [dict get $result unreachable]
} -result {0 0 {bit 9 (word 0)} {bit 9}}

test entry-1.8 {the plan says it is generated and lists distinct settings} -body {
    lassign [entry --plan] status output
    set lines [split [string trimright $output \n] \n]
    set settings [data_lines $lines]
    list $status [lindex $lines 0] [llength $settings] [llength [lsort -unique $settings]] \
        [lrange $settings 0 4] [lindex $settings end]
} -result {0 {# Generated by tclsh trim/calibrate.tcl --plan.} 255 255 {{16 16 16 16 64} {16 16 16 16 127} {16 16 16 16 8} {0 16 16 16 8} {0 16 16 16 520}} {16 16 16 31 72}}

test entry-1.9 {sourcing the file runs nothing} -body {
    set probe [write_lines [list "set argv0 other.tcl" "set argv --plan" \
        [list source $script] "puts \[info procs calibrate::Main\]"]]
    exec [info nameofexecutable] $probe
} -result {::calibrate::Main}

# COMMAND LINE FAILURES

test entry-2.1 {a missing file fails} -body {
    entry [file join $root tests cases no_such_table.txt]
} -match glob -result {1 {calibrate: couldn't open "*no_such_table.txt": no such file or directory}}

test entry-2.2 {garbled lines fail, naming the line} -body {
    set line [line_number {^16 16 16 16 127 }]
    list $line \
        [edited {lreplace $lines 7 7 "16 16 16 16 127"}] \
        [edited {lreplace $lines 7 7 "16 16 16 16 127 0.151644 0.151644"}] \
        [edited {lreplace $lines 7 7 "16,16,16,16,127,"}] \
        [string match "*line 8: trim9 '\{16' is not a whole number" \
            [lindex [edited {lreplace $lines 7 7 "\{16 16 16 16 127 0.151644"}] 1]]
} -match glob -result {8 {1 {*calibrate_entry*.txt line 8: has 5 fields, not the 6 of trim9 trim8 trim7 trim6 code out_v}} {1 {*line 8: has 7 fields*}} {1 {*line 8: out_v '' is not a number in volts}} 1}

test entry-2.3 {non-numeric fields fail, naming the line} -body {
    set line [line_number {^16 16 16 16 127 }]
    list $line \
        [edited {lreplace $lines 7 7 "16 16 16 16 127 0.151644V"}] \
        [edited {lreplace $lines 7 7 "16 16 16 16 127 nan"}] \
        [edited {lreplace $lines 7 7 "16 16 16 16 127 0x10"}] \
        [edited {lreplace $lines 7 7 "16 1O 16 16 127 0.151644"}] \
        [edited {lreplace $lines 7 7 "16 16 16 16 127.0 0.151644"}]
} -match glob -result {8 {1 {*line 8: out_v '0.151644V' is not a number in volts}} {1 {*line 8: out_v 'nan'*}} {1 {*line 8: out_v '0x10'*}} {1 {*line 8: trim8 '1O' is not a whole number}} {1 {*line 8: code '127.0' is not a whole number}}}

test entry-2.4 {a word or code out of range fails, naming the line} -body {
    set line [line_number {^31 16 16 16 520 }]
    list $line \
        [edited [format {lreplace $lines %1$d %1$d "32 16 16 16 520 0.6"} [expr {$line - 1}]]] \
        [edited {lreplace $lines 7 7 "16 16 16 -1 127 0.151644"}] \
        [edited {lreplace $lines 7 7 "16 16 16 16 1024 0.151644"}]
} -match glob -result {72 {1 {*line 72: trim9 32 is out of range 0 to 31}} {1 {*line 8: trim6 '-1' is not a whole number}} {1 {*line 8: code 1024 is out of range 0 to 1023}}}

test entry-2.5 {a missing code 64, 127 or 8 at words 16 fails} -body {
    lmap code {64 127 8} {
        edited [format {without $lines "^16 16 16 16 %d "} $code]
    }
} -match glob -result {{1 {*: no code 64 with every word at 16}} {1 {*: no code 127 with every word at 16}} {1 {*: no code 8 with every word at 16}}}

test entry-2.6 {a bit with fewer than two words fails} -body {
    list [edited {without $lines {^16 16 (\d|1[0-57-9]|2\d|3[01]) 16 }}] \
        [edited {without [without $lines {^16 16 (\d|1[0-57-9]|2\d|3[01]) 16 }] {^16 16 16 16 136 }}]
} -match glob -result {{1 {*: bit 7 needs at least two measured words, but has only word 16}} {1 {*: bit 7 needs at least two measured words, but has none}}}

test entry-2.7 {a measurement without its partner code fails, naming the line} -body {
    list [line_number {^7 16 16 16 520 }] [edited {without $lines {^7 16 16 16 8 }}] \
        [line_number {^7 16 16 16 8 }] [edited {without $lines {^7 16 16 16 520 }}]
} -match glob -result {25 {1 {*line 24: code 520 at words 7 16 16 16 has no code 8 beside it}} 24 {1 {*line 24: code 8 at words 7 16 16 16 has no code 520 beside it}}}

test entry-2.8 {a repeated setting fails, naming both lines} -body {
    edited {linsert $lines end "16 16 16 16 64 0.077951"}
} -match glob -result {1 {*line 262: repeats the setting of line 7}}

test entry-2.9 {a setting the calibration cannot use fails, naming the line} -body {
    list [edited {linsert $lines end "7 17 16 16 8 0.0125"}] \
        [edited {linsert $lines end "16 16 16 16 300 0.35"}] \
        [edited {linsert $lines end "16 16 16 17 64 0.078"}] \
        [edited {linsert $lines end "16 16 16 17 520 0.6"}]
} -match glob -result {{1 {*line 262: moves the words of bits 9, 8, but only one word may leave 16}} {1 {*line 262: code 300 is not one the calibration uses (8, 64, 72, 127, 136, 264, 520)}} {1 {*line 262: code 64 is measured with every word at 16}} {1 {*line 262: code 520 measures bit 9, but the word of bit 6 is moved}}}

test entry-2.10 {codes 64 and 127 swapped fail, naming both lines} -body {
    edited {
        set low [lsearch -regexp $lines {^16 16 16 16 64 }]
        set high [lsearch -regexp $lines {^16 16 16 16 127 }]
        lreplace [lreplace $lines $low $low [string map {" 127 " " 64 "} [lindex $lines $high]]] \
            $high $high [string map {" 64 " " 127 "} [lindex $lines $low]]
    }
} -match glob -result {1 {*lines 7 and 8: code 127 does not read above code 64}}

test entry-2.11 {a response choose refuses fails with the file named} -body {
    # Word 20 of bit 8 reads 10 mV low, below word 19.
    edited {lmap line $lines {
        if {[regexp {^16 20 16 16 264 (\S+)$} $line -> volts]} {
            set line "16 20 16 16 264 [expr {$volts - 0.01}]"
        }
        set line
    }}
} -match glob -result {1 {calibrate: *calibrate_entry*.txt: bit8 trim response is not monotonic between words 19 and 20}}

test entry-2.12 {wrong arguments print the usage and fail} -body {
    list [entry] [entry a.txt b.txt] [entry --table]
} -result {{2 {usage: tclsh trim/calibrate.tcl FILE | --plan}} {2 {usage: tclsh trim/calibrate.tcl FILE | --plan}} {2 {usage: tclsh trim/calibrate.tcl FILE | --plan}}}

foreach path $scratch {
    file delete $path
}

cleanupTests
