package require Tcl 8.6

namespace eval calibrate {
    namespace export choose trim

    variable trimmed {9 8 7 6}
    variable nominal 16
    variable last_word 31
    variable step_lsb 0.25
    variable first_code 8
    variable last_code 1015
    variable base_code 8
    variable max_calls_per_bit 32
    variable tolerance_lsb 1e-9
}

# CHECKS

proc calibrate::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value)}} magnitude]} {
        return 0
    }
    expr {$magnitude < Inf}
}

# Refuse leading zeros, which Tcl 8.6 reads as octal.
proc calibrate::Word {word} {
    variable last_word
    expr {[regexp {^(0|[1-9][0-9]{0,5})$} $word] && $word <= $last_word}
}

# A dict built from a string keeps the last of two equal keys, which would
# make the answer depend on entry order, so refuse duplicates outright.
proc calibrate::Entries {value what} {
    if {[catch {dict size $value} size]} {
        error "calibrate: $what is not a dict"
    }
    if {2 * $size != [llength $value]} {
        error "calibrate: $what repeats a key"
    }
    return $size
}

# The nominal step sets only the limit for a dead trim. Slope and sign are
# always taken from the measured words.
proc calibrate::CheckResponse {bit pairs lsb_ref} {
    variable step_lsb

    if {[llength $pairs] < 2} {
        error "calibrate: bit$bit needs at least two measured words, got [llength $pairs]"
    }

    set direction 0
    foreach previous [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $previous word_a value_a
        lassign $next word_b value_b
        set sign [expr {$value_b > $value_a ? 1 : ($value_b < $value_a ? -1 : 0)}]
        if {$sign == 0 || ($direction != 0 && $sign != $direction)} {
            error "calibrate: bit$bit trim response is not monotonic between words $word_a and $word_b"
        }
        set direction $sign
    }

    set span [expr {abs([lindex $pairs end 1] - [lindex $pairs 0 1])}]
    if {$span < 0.5 * $step_lsb * $lsb_ref} {
        error [format "calibrate: bit%d trim response spans %.4g LSB_ref from word %d to %d, under half a step" \
            $bit [expr {$span / $lsb_ref}] [lindex $pairs 0 0] [lindex $pairs end 0]]
    }
}

# Return lsb_ref and, per bit, its {word contribution} pairs sorted by word.
proc calibrate::ReadTable {table} {
    variable trimmed

    Entries $table table
    set expected [list lsb_ref]
    foreach bit $trimmed {
        lappend expected bit$bit
    }
    foreach key [dict keys $table] {
        if {$key ni $expected} {
            error "calibrate: table has an unexpected key '$key'"
        }
    }
    foreach key $expected {
        if {![dict exists $table $key]} {
            error "calibrate: table is missing '$key'"
        }
    }

    set lsb_ref [dict get $table lsb_ref]
    if {![Finite $lsb_ref]} {
        error "calibrate: lsb_ref is not a finite number: '$lsb_ref'"
    }
    if {$lsb_ref <= 0} {
        error "calibrate: lsb_ref must be positive, got $lsb_ref"
    }

    set responses [dict create]
    foreach bit $trimmed {
        set measured [dict get $table bit$bit]
        Entries $measured "bit$bit"
        set pairs {}
        dict for {word value} $measured {
            if {![Word $word]} {
                error "calibrate: bit$bit has '$word', which is not a trim word 0 to $calibrate::last_word"
            }
            if {![Finite $value]} {
                error "calibrate: bit$bit word $word contribution is not a finite number: '$value'"
            }
            if {$value <= 0} {
                error "calibrate: bit$bit word $word contribution must be positive, got $value"
            }
            lappend pairs [list $word [expr {double($value)}]]
        }
        set pairs [lsort -integer -index 0 $pairs]
        CheckResponse $bit $pairs $lsb_ref
        dict set responses $bit $pairs
    }
    list $lsb_ref $responses
}

# SELECTION

# Distances within tolerance count as a tie, so that rounding in the
# differences cannot decide it. Ties go to the word nearer the nominal one,
# then to the lower word.
proc calibrate::Nearest {pairs target tolerance} {
    variable nominal
    set best {}
    foreach pair $pairs {
        lassign $pair word value
        set distance [expr {abs($value - $target)}]
        set offset [expr {abs($word - $nominal)}]
        if {$best eq "" || $distance < $best_distance - $tolerance
                || (abs($distance - $best_distance) <= $tolerance && $offset < $best_offset)} {
            set best $word
            set best_distance $distance
            set best_offset $offset
        }
    }
    return $best
}

proc calibrate::Value {pairs word} {
    foreach pair $pairs {
        if {[lindex $pair 0] == $word} {
            return [lindex $pair 1]
        }
    }
    error "calibrate: word $word was not measured"
}

# Takes lsb_ref (V) and bit9, bit8, bit7 and bit6, each a dict of trim word
# (0 to 31, plain decimal) to that bit's measured contribution (V). A bit may
# hold any two or more words. The nearest is picked among the words given, so
# it is the best of all 32 only if the words either side of the target are
# in the table, as trim arranges. The span of the given words decides
# whether a target counts as unreachable.
proc calibrate::choose {table} {
    variable trimmed
    variable last_word
    variable tolerance_lsb

    lassign [ReadTable $table] lsb_ref responses
    set tolerance [expr {$tolerance_lsb * $lsb_ref}]

    set msb [lindex $trimmed 0]
    set targets [dict create $msb [expr {512.0 * $lsb_ref}]]
    set pairs [dict get $responses $msb]
    set msb_word [Nearest $pairs [dict get $targets $msb] $tolerance]
    set full_scale [expr {2.0 * [Value $pairs $msb_word]}]
    foreach bit [lrange $trimmed 1 end] {
        dict set targets $bit [expr {$full_scale * (1 << $bit) / 1024.0}]
    }

    set words [dict create]
    set contribution [dict create]
    set error_lsb [dict create]
    set out_of_range {}
    set unreachable {}
    foreach bit $trimmed {
        set pairs [dict get $responses $bit]
        set target [dict get $targets $bit]
        set word [Nearest $pairs $target $tolerance]
        set value [Value $pairs $word]
        dict set words $bit $word
        dict set contribution $bit $value
        dict set error_lsb $bit [expr {($value - $target) / $lsb_ref}]
        if {$word == 0 || $word == $last_word} {
            lappend out_of_range $bit
        }
        set ends [list [lindex $pairs 0 1] [lindex $pairs end 1]]
        if {$target < [tcl::mathfunc::min {*}$ends] - $tolerance
                || $target > [tcl::mathfunc::max {*}$ends] + $tolerance} {
            lappend unreachable $bit
        }
    }

    dict create words $words contribution $contribution error_lsb $error_lsb \
        out_of_range $out_of_range unreachable $unreachable full_scale $full_scale
}

# MEASUREMENT

proc calibrate::Measure {measure words codes counter} {
    upvar 1 $counter calls
    variable first_code
    variable last_code

    foreach code $codes {
        if {$code < $first_code || $code > $last_code} {
            error "calibrate: code $code is outside $first_code to $last_code"
        }
    }

    incr calls
    set answer [{*}$measure $words $codes]
    if {[catch {llength $answer} count]} {
        error "calibrate: measure answered a malformed list for words {$words}: $answer"
    }
    if {$count != [llength $codes]} {
        error "calibrate: measure answered $count values for [llength $codes] codes, words {$words}"
    }
    foreach code $codes value $answer {
        if {$value eq ""} {
            error "calibrate: measure left code $code empty, words {$words}"
        }
        if {![Finite $value]} {
            error "calibrate: measure answered '$value' for code $code, words {$words}, not a finite number"
        }
    }
    return $answer
}

# Next word to measure, or "" once the nearest word is settled: the target
# sits on a measured value, between two adjacent measured words, or beyond
# the measured span.
proc calibrate::NextWord {pairs target tolerance} {
    foreach pair $pairs {
        if {abs([lindex $pair 1] - $target) <= $tolerance} {
            return ""
        }
    }
    foreach lower [lrange $pairs 0 end-1] upper [lrange $pairs 1 end] {
        lassign $lower word_a value_a
        lassign $upper word_b value_b
        if {($target - $value_a) * ($target - $value_b) < 0} {
            if {$word_b - $word_a == 1} {
                return ""
            }
            set guess [expr {round($word_a + ($target - $value_a) / ($value_b - $value_a) * ($word_b - $word_a))}]
            return [expr {min(max($guess, $word_a + 1), $word_b - 1)}]
        }
    }
    return ""
}

proc calibrate::Pairs {table bit lsb_ref} {
    set pairs [lsort -integer -index 0 [lmap {word value} [dict get $table bit$bit] {list $word $value}]]
    CheckResponse $bit $pairs $lsb_ref
    return $pairs
}

# Contribution of one bit at one word, the other words at 16.
proc calibrate::Sample {measure bit word counter} {
    upvar 1 $counter calls
    variable nominal
    variable base_code

    set words [dict create 6 $nominal 7 $nominal 8 $nominal 9 $nominal]
    dict set words $bit $word
    set codes [list $base_code [expr {$base_code + (1 << $bit)}]]
    lassign [Measure $measure $words $codes calls] v_base v_bit
    expr {$v_bit - $v_base}
}

# One call at all words 16 gives LSB_ref and every bit at word 16. Each bit
# then gets words 0 and 31, and then the word that interpolation between the
# bracketing measured words predicts, until adjacent words bracket the target
# (usually the predicted word and one neighbour). Bits go MSB first, since the
# other targets follow the calibrated MSB. Every call holds the other words
# at 16 and measures code 8 and code 8 + 2^bit. A bit costs 2 to 4 calls on a
# near-linear response and never more than 31, so a draw costs 9 to 17 calls
# as a rule and at most 125.
proc calibrate::trim {measure} {
    variable trimmed
    variable nominal
    variable last_word
    variable base_code
    variable max_calls_per_bit
    variable tolerance_lsb

    set calls 0

    # scale and word 16
    set centre [dict create 6 $nominal 7 $nominal 8 $nominal 9 $nominal]
    set codes [list 64 127 $base_code]
    foreach bit $trimmed {
        lappend codes [expr {$base_code + (1 << $bit)}]
    }
    set volts [lassign [Measure $measure $centre $codes calls] v64 v127 v_base]
    set lsb_ref [expr {($v127 - $v64) / 63.0}]
    if {$lsb_ref <= 0} {
        error "calibrate: V(127) - V(64) is not positive, LSB_ref $lsb_ref"
    }
    set tolerance [expr {$tolerance_lsb * $lsb_ref}]
    set table [dict create lsb_ref $lsb_ref]
    foreach bit $trimmed v_bit $volts {
        dict set table bit$bit $nominal [expr {$v_bit - $v_base}]
    }

    # words per bit
    set msb [lindex $trimmed 0]
    set extra_limit [expr {$max_calls_per_bit - 3}]
    foreach bit $trimmed {
        foreach word [list 0 $last_word] {
            dict set table bit$bit $word [Sample $measure $bit $word calls]
        }

        if {$bit == $msb} {
            set target [expr {512.0 * $lsb_ref}]
        } else {
            set target [expr {$full_scale * (1 << $bit) / 1024.0}]
        }

        set pairs [Pairs $table $bit $lsb_ref]
        set word [NextWord $pairs $target $tolerance]
        for {set extra 0} {$word ne "" && $extra < $extra_limit} {incr extra} {
            dict set table bit$bit $word [Sample $measure $bit $word calls]
            set pairs [Pairs $table $bit $lsb_ref]
            set word [NextWord $pairs $target $tolerance]
        }
        if {$word ne ""} {
            error "calibrate: bit$bit not bracketed within $max_calls_per_bit calls"
        }

        if {$bit == $msb} {
            set full_scale [expr {2.0 * [Value $pairs [Nearest $pairs $target $tolerance]]}]
        }
    }

    set result [choose $table]
    dict set result calls $calls
    return $result
}

# MEASUREMENT FILE

# A tester logs one line per measurement at 3.3 V and 27 C, the four trim
# words in the order of bits 9, 8, 7 and 6, the code, then out in volts:
#
#   # trim9 trim8 trim7 trim6 code out_v
#   16 16 16 16 64 0.077748
#   16 16 16 16 127 0.151429
#   7 16 16 16 8 0.012456
#   7 16 16 16 520 0.611320
#
# Spaces, tabs or commas separate the fields, and # starts a comment. Words
# (0 to 31) and codes (0 to 1023) are plain decimal integers. Lines may come
# in any order. Codes 64, 127 and 8 are measured with every word at 16, and
# the contribution of a bit at a word is the difference of codes 8 + 2^bit
# and 8 with that word set and the others at 16. Any other setting is refused,
# since calibrate::choose has no use for it.

proc calibrate::Fields {text} {
    if {[string first , $text] >= 0} {
        return [lmap field [split $text ,] {string trim $field}]
    }
    regexp -all -inline {\S+} $text
}

# Return words (bits 9 to 6), code and volts of one line, or fail with the
# reason. scan reads leading zeros as decimal, where expr would read octal.
proc calibrate::Reading {fields} {
    variable last_word

    if {[llength $fields] != 6} {
        error "has [llength $fields] fields, not the 6 of trim9 trim8 trim7 trim6 code out_v"
    }
    set words {}
    foreach name {trim9 trim8 trim7 trim6 code} field [lrange $fields 0 4] {
        set limit [expr {$name eq "code" ? 1023 : $last_word}]
        if {![regexp {^[0-9]{1,6}$} $field]} {
            error "$name '$field' is not a whole number"
        }
        scan $field %d value
        if {$value > $limit} {
            error "$name $value is out of range 0 to $limit"
        }
        lappend words $value
    }
    set code [lindex $words end]
    set field [lindex $fields 5]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $field]} {
        error "out_v '$field' is not a number in volts"
    }
    scan $field %f volts
    list [lrange $words 0 3] $code $volts
}

# The bit whose word a setting moves, "" when every word is at 16, or an
# error when a line cannot serve the calibration.
proc calibrate::Moved {words code} {
    variable trimmed
    variable nominal
    variable base_code

    set moved {}
    foreach bit $trimmed word $words {
        if {$word != $nominal} {
            lappend moved $bit
        }
    }
    if {[llength $moved] > 1} {
        error "moves the words of bits [join $moved {, }], but only one word may leave $nominal"
    }

    set measures [dict create]
    foreach bit $trimmed {
        dict set measures [expr {$base_code + (1 << $bit)}] $bit
    }
    if {$code in {64 127}} {
        if {$moved ne ""} {
            error "code $code is measured with every word at $nominal"
        }
    } elseif {$code != $base_code && ![dict exists $measures $code]} {
        set codes [lsort -integer [concat 64 127 $base_code [dict keys $measures]]]
        error "code $code is not one the calibration uses ([join $codes {, }])"
    } elseif {$code != $base_code && $moved ne "" && [dict get $measures $code] != $moved} {
        error "code $code measures bit [dict get $measures $code], but the word of bit $moved is moved"
    }
    return $moved
}

# Return the table for choose and the count of measurements. Every failure
# names the file and, where there is one, the line.
proc calibrate::ReadMeasurements {path} {
    variable trimmed
    variable nominal
    variable last_word
    variable base_code

    if {[catch {open $path r} channel]} {
        error "calibrate: $channel"
    }
    set text [read $channel]
    close $channel

    # lines
    set readings [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        if {[catch {
            lassign [Reading [Fields $content]] words code volts
            Moved $words $code
        } message]} {
            error "calibrate: $path line $number: $message"
        }
        set key [list $words $code]
        if {[dict exists $readings $key]} {
            error "calibrate: $path line $number: repeats the setting of line [lindex [dict get $readings $key] 0]"
        }
        dict set readings $key [list $number $volts]
    }

    # scale
    set centre [lrepeat 4 $nominal]
    set at_centre [dict create]
    foreach code [list 64 127 $base_code] {
        if {![dict exists $readings [list $centre $code]]} {
            error "calibrate: $path: no code $code with every word at $nominal"
        }
        dict set at_centre $code [dict get $readings [list $centre $code]]
    }
    lassign [dict get $at_centre 64] line_64 v64
    lassign [dict get $at_centre 127] line_127 v127
    set lsb_ref [expr {($v127 - $v64) / 63.0}]
    if {$lsb_ref <= 0} {
        error "calibrate: $path lines $line_64 and $line_127: code 127 does not read above code 64"
    }

    # contributions
    set table [dict create lsb_ref $lsb_ref]
    set index 0
    foreach bit $trimmed {
        set code [expr {$base_code + (1 << $bit)}]
        set measured {}
        for {set word 0} {$word <= $last_word} {incr word} {
            set words [lreplace $centre $index $index $word]
            set base [list $words $base_code]
            set top [list $words $code]
            if {[dict exists $readings $top] && [dict exists $readings $base]} {
                lappend measured $word \
                    [expr {[lindex [dict get $readings $top] 1] - [lindex [dict get $readings $base] 1]}]
            } elseif {[dict exists $readings $top]} {
                error "calibrate: $path line [lindex [dict get $readings $top] 0]: code $code at words [join $words] has no code $base_code beside it"
            } elseif {[dict exists $readings $base] && $word != $nominal} {
                error "calibrate: $path line [lindex [dict get $readings $base] 0]: code $base_code at words [join $words] has no code $code beside it"
            }
        }
        if {[dict size $measured] == 1} {
            error "calibrate: $path: bit $bit needs at least two measured words, but has only word [dict keys $measured]"
        } elseif {[dict size $measured] == 0} {
            error "calibrate: $path: bit $bit needs at least two measured words, but has none"
        }
        dict set table bit$bit $measured
        incr index
    }

    list $table [dict size $readings]
}

# RESULT

proc calibrate::Report {result lsb_ref count} {
    variable trimmed

    set full_scale [dict get $result full_scale]
    set lines {}
    lappend lines [format "measurements  %d" $count]
    lappend lines [format "lsb_ref       %.6f mV, from codes 64 and 127" [expr {1e3 * $lsb_ref}]]
    lappend lines [format "full scale    %.6f V, %.3f LSB_ref" $full_scale [expr {$full_scale / $lsb_ref}]]
    lappend lines ""
    lappend lines "bit  word  fuses 4..0  error"
    foreach bit $trimmed {
        set word [dict get $result words $bit]
        lappend lines [format "%3d  %4d  %10s  %+.3f LSB_ref" $bit $word \
            [format %05b $word] [dict get $result error_lsb $bit]]
    }
    lappend lines ""
    set ends [lmap bit [dict get $result out_of_range] {
        format "bit %d (word %d)" $bit [dict get $result words $bit]
    }]
    lappend lines "out of range  [expr {$ends eq "" ? "none" : [join $ends {, }]}]"
    set unreachable [lmap bit [dict get $result unreachable] {format "bit %d" $bit}]
    lappend lines "unreachable   [expr {$unreachable eq "" ? "none" : [join $unreachable {, }]}]"
    return "[join $lines \n]\n"
}

proc calibrate::Calibrate {path} {
    lassign [ReadMeasurements $path] table count
    if {[catch {choose $table} result]} {
        regsub {^calibrate: } $result {} message
        error "calibrate: $path: $message"
    }
    Report $result [dict get $table lsb_ref] $count
}

# MEASUREMENT PLAN

proc calibrate::Plan {} {
    variable trimmed
    variable nominal
    variable last_word
    variable base_code

    set centre [lrepeat 4 $nominal]
    set settings [list [list {*}$centre 64] [list {*}$centre 127] [list {*}$centre $base_code]]
    set index 0
    foreach bit $trimmed {
        for {set word 0} {$word <= $last_word} {incr word} {
            set words [lreplace $centre $index $index $word]
            if {$word != $nominal} {
                lappend settings [list {*}$words $base_code]
            }
            lappend settings [list {*}$words [expr {$base_code + (1 << $bit)}]]
        }
        incr index
    }

    set lines [list \
        "# Generated by tclsh trim/calibrate.tcl --plan." \
        "# Measure out at 3.3 V and 27 C for each setting below and append it in volts" \
        "# as a sixth field, then run tclsh trim/calibrate.tcl FILE." \
        "#" \
        "# Every word 0 to 31 of every trimmed bit is measured, so the plan can run" \
        "# blind: 4 bits x 32 words x 2 codes, plus codes 64 and 127, with the one" \
        "# code 8 line at words 16 serving every bit, [llength $settings] settings in all." \
        "# A shorter plan measures words 0, 16 and 31 of a bit, then words towards its" \
        "# target until two adjacent words bracket it, as calibrate::trim does. It needs" \
        "# the readings as they come, and the MSB first, since the other targets follow" \
        "# the calibrated MSB." \
        "#" \
        "# trim9 trim8 trim7 trim6 code"]
    foreach setting $settings {
        lappend lines [join $setting]
    }
    return "[join $lines \n]\n"
}

# ENTRY POINT

proc calibrate::Main {arguments} {
    set argument [lindex $arguments 0]
    if {$argument eq "--plan" && [llength $arguments] == 1} {
        puts -nonewline [Plan]
        return 0
    }
    if {[llength $arguments] != 1 || [string match -* $argument]} {
        puts stderr "usage: tclsh trim/calibrate.tcl FILE | --plan"
        return 2
    }

    if {[catch {Calibrate $argument} text]} {
        puts stderr $text
        return 1
    }
    puts -nonewline $text
    return 0
}

# Run only as a command, so that benches and tests can source this file.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [calibrate::Main $::argv]
}
