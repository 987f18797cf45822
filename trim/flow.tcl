package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] calibrate.tcl]

namespace eval trimflow {
    namespace export begin answer run_part sized_repeats record_line decode_record

    variable trimmed {9 8 7 6}
    variable nominal 16
    variable base_code 8
    variable verify_codes {8 63 64 127 128 255 256 511 512 1015}
    variable inl_limit 1.0
    variable dnl_limit 0.75
    variable step_lsb 0.25
    variable overload 9.9e37
    variable most_repeats 64
    variable tolerance 1e-9

    # The largest averaged noise of a setting at which the mean and the worst
    # INL over 500 model draws stay within 0.05 LSB of the noiseless flow's,
    # from the sizing table of the trim flow's record (make trimflow). Single
    # draws lose more, since bit 9's target carries 11.5 times this noise.
    variable sigma_setting 30e-6
    variable serial 0
}

# REPEATS

# Averaging n acquisitions divides the noise by sqrt(n), so n is the smallest
# count that brings the meter's noise under sigma_setting.
proc trimflow::sized_repeats {noise} {
    variable sigma_setting
    variable most_repeats

    if {![calibrate::Finite $noise] || $noise < 0} {
        error "trimflow: meter noise '$noise' is not a non-negative number of volts"
    }
    set repeats [expr {max(1, int(ceil(($noise / $sigma_setting) ** 2 - 1e-9)))}]
    if {$repeats > $most_repeats} {
        error [format "trimflow: meter noise %.3g V rms needs %d acquisitions a setting, over %d" \
            $noise $repeats $most_repeats]
    }
    return $repeats
}

proc trimflow::sizing_note {noise repeats} {
    variable sigma_setting
    format "repeats %d: %.1f uV rms an acquisition, %.1f uV averaged, within the %.1f uV a setting at which the mean and worst INL of 500 model draws stay within 0.05 LSB of the noiseless flow's" \
        $repeats [expr {1e6 * $noise}] [expr {1e6 * $noise / sqrt($repeats)}] [expr {1e6 * $sigma_setting}]
}

# FUSES

# Blow order is trim9_4 first and trim6_0 last.
proc trimflow::fuse_bits {words} {
    variable trimmed
    set bits {}
    foreach bit $trimmed {
        append bits [format %05b [dict get $words $bit]]
    }
    return $bits
}

proc trimflow::record_line {part words bin readings} {
    variable trimmed
    set fields [list $part]
    foreach bit $trimmed {
        lappend fields [dict get $words $bit]
    }
    lappend fields [fuse_bits $words] $bin $readings
    join $fields " "
}

# Words of bits 9 to 6 from the fuse bits of a record line, checked against
# the words that the same line gives.
proc trimflow::decode_record {line} {
    variable trimmed
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 8} {
        error "trimflow: record '$line' has [llength $fields] fields, not 8"
    }
    lassign $fields part word9 word8 word7 word6 fuses bin readings
    if {![regexp {^[01]{20}$} $fuses]} {
        error "trimflow: record of $part has fuses '$fuses', not 20 bits"
    }
    if {$bin ni {pass linearity_fail}} {
        error "trimflow: record of $part has bin '$bin'"
    }
    if {![regexp {^[1-9][0-9]*$} $readings]} {
        error "trimflow: record of $part has readings '$readings'"
    }
    set words [dict create]
    foreach bit $trimmed index {0 1 2 3} written [list $word9 $word8 $word7 $word6] {
        scan [string range $fuses [expr {5 * $index}] [expr {5 * $index + 4}]] %b word
        if {![calibrate::Word $written] || $written != $word} {
            error "trimflow: record of $part gives word $written for bit $bit, but its fuses hold $word"
        }
        dict set words $bit $word
    }
    dict create part $part words $words bin $bin readings $readings
}

# PREDICTION

# Volts of a code relative to code 0 from the search's readings alone, with
# bits 0 to 5 at LSB_ref each. The trimmed bits add their measured
# contributions at the given words.
proc trimflow::Predict {readings lsb_ref words code} {
    set volts [expr {$lsb_ref * ($code & 63)}]
    foreach bit {6 7 8 9} {
        if {($code >> $bit) & 1} {
            set volts [expr {$volts + [Contribution $readings $bit [dict get $words $bit]]}]
        }
    }
    return $volts
}

proc trimflow::Contribution {readings bit word} {
    variable nominal
    variable base_code
    set words [dict create 6 $nominal 7 $nominal 8 $nominal 9 $nominal]
    dict set words $bit $word
    set top [Key $words [expr {$base_code + (1 << $bit)}]]
    set base [Key $words $base_code]
    expr {[dict get $readings $top] - [dict get $readings $base]}
}

# Worst INL and DNL (LSB, endpoint fit over 8 to 1015) of a transfer whose
# bits 0 to 5 are ideal. Within each 64-code block it is then a straight
# line, so the block ends carry the worst of both.
proc trimflow::Figures {volts_of} {
    set codes {8}
    for {set block 0} {$block < 16} {incr block} {
        foreach code [list [expr {64 * $block}] [expr {64 * $block + 63}]] {
            if {$code > 8 && $code < 1015} {
                lappend codes $code
            }
        }
    }
    lappend codes 1015
    set volts [dict create]
    foreach code $codes {
        dict set volts $code [{*}$volts_of $code]
    }
    set lsb [expr {([dict get $volts 1015] - [dict get $volts 8]) / 1007.0}]
    set inl 0.0
    foreach code $codes {
        set line [expr {[dict get $volts 8] + ($code - 8) * $lsb}]
        set inl [expr {max($inl, abs([dict get $volts $code] - $line) / $lsb)}]
    }
    set dnl 0.0
    for {set block 1} {$block < 16} {incr block} {
        set step [expr {([dict get $volts [expr {64 * $block}]] - [dict get $volts [expr {64 * $block - 1}]]) / $lsb}]
        set dnl [expr {max($dnl, abs($step - 1.0))}]
    }
    list $inl $dnl
}

# Each bit's word is chosen alone, so a set with some words back at 16 can
# predict better linearity. Every such set is scored by its worst predicted
# INL, and a set with more words at 16 wins a tie. Score by INL alone: adding
# DNL as a fraction of its limit raised the worst INL of the model's 500-draw
# record from 0.241 to 0.272 LSB, since the prediction takes bits 0 to 5 as
# ideal.
proc trimflow::KeepNominal {readings lsb_ref chosen} {
    variable nominal
    variable tolerance

    set moved [lmap bit {9 8 7 6} {
        if {[dict get $chosen $bit] == $nominal} continue
        set bit
    }]
    set best {}
    for {set mask 0} {$mask < (1 << [llength $moved])} {incr mask} {
        set words $chosen
        set kept 0
        foreach bit $moved index [lsearch -all $moved *] {
            if {($mask >> $index) & 1} {
                dict set words $bit $nominal
                incr kept
            }
        }
        lassign [Figures [list trimflow::Predict $readings $lsb_ref $words]] inl dnl
        set score $inl
        if {$best eq "" || $score < $best_score - $tolerance
                || (abs($score - $best_score) <= $tolerance && $kept > $best_kept)} {
            set best $words
            set best_score $score
            set best_kept $kept
            set best_figures [list $inl $dnl]
        }
    }
    lassign [Figures [list trimflow::Predict $readings $lsb_ref $chosen]] chosen_inl chosen_dnl
    dict create words $best predicted $best_figures chosen [list $chosen_inl $chosen_dnl]
}

# PART

# Settings are keyed by their words of bits 9 to 6 and the code. Code 8 sets
# no trimmed bit, so its reading at words 16 serves every setting of code 8.
proc trimflow::Key {words code} {
    variable nominal
    variable base_code
    variable trimmed
    if {$code == $base_code} {
        return [list $nominal $nominal $nominal $nominal $code]
    }
    list {*}[lmap bit $trimmed {dict get $words $bit}] $code
}

# One averaged reading: the setting is asked for repeats times, each answer
# one acquisition.
proc trimflow::Acquire {state setting} {
    upvar #0 $state part
    set sum 0.0
    for {set count 0} {$count < [dict get $part repeats]} {incr count} {
        set volts [yield [list measure {*}$setting]]
        dict incr part readings
        set sum [expr {$sum + $volts}]
    }
    expr {$sum / [dict get $part repeats]}
}

# Measure callback of calibrate::trim
proc trimflow::Measure {state words codes} {
    upvar #0 $state part
    lmap code $codes {
        set key [Key $words $code]
        if {![dict exists $part search $key]} {
            dict set part search $key [Acquire $state $key]
        }
        dict get $part search $key
    }
}

proc trimflow::Search {state} {
    upvar #0 $state part
    variable nominal

    set result [calibrate::trim [list trimflow::Measure $state]]
    set readings [dict get $part search]
    set centre [lrepeat 4 $nominal]
    set lsb_ref [expr {([dict get $readings [list {*}$centre 127]] - [dict get $readings [list {*}$centre 64]]) / 63.0}]
    foreach bit [dict get $result unreachable] {
        set error [dict get $result error_lsb $bit]
        error [format "bit %d cannot reach its target: word %d leaves it %+.3f LSB_ref away" \
            $bit [dict get $result words $bit] $error]
    }
    set kept [KeepNominal $readings $lsb_ref [dict get $result words]]
    dict set part lsb_ref $lsb_ref
    dict set part chosen [dict get $result words]
    dict set part words [dict get $kept words]
    dict set part predicted [dict get $kept predicted]
    dict set part predicted_chosen [dict get $kept chosen]
}

# Verification runs on the part as fused. Each carry's step is predicted from
# the search's readings at the fused words, and a step further from it than
# one trim step plus four sigma of the readings' noise means that a word or a
# fuse is not as recorded.
proc trimflow::Verify {state} {
    upvar #0 $state part
    variable verify_codes
    variable inl_limit
    variable dnl_limit
    variable step_lsb

    set words [dict get $part words]
    set volts [dict create]
    foreach code $verify_codes {
        dict set volts $code [Acquire $state [list {*}[lmap bit {9 8 7 6} {dict get $words $bit}] $code]]
    }

    set lsb [expr {([dict get $volts 1015] - [dict get $volts 8]) / 1007.0}]
    if {$lsb <= 0} {
        error "code 1015 does not read above code 8 after the fuses are set"
    }
    set inl 0.0
    foreach code $verify_codes {
        set line [expr {[dict get $volts 8] + ($code - 8) * $lsb}]
        set inl [expr {max($inl, abs([dict get $volts $code] - $line) / $lsb)}]
    }

    set readings [dict get $part search]
    set lsb_ref [dict get $part lsb_ref]
    set sigma [expr {[dict get $part noise] / sqrt([dict get $part repeats])}]
    set allowance [expr {$step_lsb + 4.0 * sqrt(12.0) * $sigma / $lsb_ref}]
    set dnl 0.0
    set monotonic 1
    foreach bit {6 7 8 9} {
        set carry [expr {1 << $bit}]
        set step [expr {([dict get $volts $carry] - [dict get $volts [expr {$carry - 1}]]) / $lsb}]
        set expected [expr {([Predict $readings $lsb_ref $words $carry]
            - [Predict $readings $lsb_ref $words [expr {$carry - 1}]]) / $lsb_ref}]
        set measured [expr {$step * $lsb / $lsb_ref}]
        if {abs($measured - $expected) > $allowance} {
            error [format "the carry of bit %d steps %.3f LSB_ref where the trim readings predict %.3f at words %s: a word or fuse is not as recorded" \
                $bit $measured $expected [join [lmap b {9 8 7 6} {dict get $words $b}]]]
        }
        set dnl [expr {max($dnl, abs($step - 1.0))}]
        if {$step <= 0} {
            set monotonic 0
        }
    }
    dict set part inl $inl
    dict set part dnl $dnl
    if {$inl <= $inl_limit && $dnl <= $dnl_limit && $monotonic} {
        dict set part bin pass
    } else {
        dict set part bin linearity_fail
    }
}

# Body of a part's coroutine. Information goes out as events that need no
# answer, and a measure event is answered with one acquisition in volts.
proc trimflow::Run {state} {
    upvar #0 $state part

    yield [list repeats [dict get $part repeats] [sizing_note [dict get $part noise] [dict get $part repeats]]]
    set stage search
    if {[catch {
        Search $state
        set words [dict get $part words]
        yield [list words {*}[lmap bit {9 8 7 6} {dict get $words $bit}] [fuse_bits $words]]
        set stage verification
        Verify $state
    } message]} {
        dict set part bin trim_error
        dict set part reason [regsub {^calibrate: } $message {}]
        dict set part stage $stage
    }
    return [list done]
}

# Start a part. Returns the first event.
proc trimflow::begin {part noise} {
    variable serial
    if {![regexp {^[A-Za-z0-9_.-]+$} $part]} {
        error "trimflow: part id '$part' is not letters, digits, '.', '_' or '-'"
    }
    set repeats [sized_repeats $noise]
    set state ::trimflow::part[incr serial]
    set $state [dict create part $part noise $noise repeats $repeats readings 0 search {} \
        bin "" reason "" stage ""]
    set coroutine ${state}_run
    list $state [coroutine $coroutine trimflow::Run $state]
}

# Feed one event's answer, volts for a measure event and "" otherwise, and
# return the next event.
proc trimflow::answer {state value} {
    ${state}_run $value
}

# Run a whole part with a command that answers each setting (trim9 trim8
# trim7 trim6 code) with one acquisition. Returns the part's outcome.
proc trimflow::run_part {part noise command} {
    lassign [begin $part $noise] state event
    try {
        while {[lindex $event 0] ne "done"} {
            set value ""
            if {[lindex $event 0] eq "measure"} {
                set value [{*}$command [lrange $event 1 end]]
            }
            set event [answer $state $value]
        }
    } on error {message options} {
        finish $state
        return -options $options $message
    }
    finish $state
}

proc trimflow::outcome {state} {
    set $state
}

proc trimflow::abandon {state reason} {
    upvar #0 $state part
    catch {rename ${state}_run {}}
    dict set part bin trim_error
    dict set part reason $reason
    return $part
}

proc trimflow::finish {state} {
    catch {rename ${state}_run {}}
    set outcome [set $state]
    unset $state
    return $outcome
}

# READINGS

# One acquisition in volts, or an error with the reason. A meter reports an
# overload as 9.9e37 or as text.
proc trimflow::Volts {field} {
    variable overload
    if {[regexp -nocase {^[-+]?(ovld|overload|ol)$} $field]} {
        error "reading '$field' is an overload"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $field]} {
        error "reading '$field' is not a number in volts"
    }
    scan $field %f volts
    if {abs($volts) >= $overload} {
        error "reading '$field' is an overload"
    }
    return $volts
}

# A tester answers a request with the reading alone or with the setting
# before it, as in a file of readings. A setting other than the one asked
# for answers no request.
proc trimflow::Answer {text setting} {
    set fields [calibrate::Fields $text]
    if {[string trim $text] eq ""} {
        error "no reading for [join $setting]"
    }
    if {[llength $fields] == 1} {
        return [Volts [lindex $fields 0]]
    }
    if {[llength $fields] != 6} {
        error "'$text' is garbled: [llength $fields] fields, not a reading or trim9 trim8 trim7 trim6 code out_v"
    }
    lassign [calibrate::Reading $fields] words code
    if {[list {*}$words $code] ne $setting} {
        error "'$text' answers no request: the flow asked for [join $setting]"
    }
    Volts [lindex $fields 5]
}

# OUTPUT

proc trimflow::Words {words} {
    join [lmap bit {9 8 7 6} {dict get $words $bit}]
}

# The lines that end a part, and its record where it has one.
proc trimflow::Conclude {outcome output records} {
    variable verify_codes
    set part [dict get $outcome part]
    if {[dict get $outcome bin] eq "trim_error"} {
        puts $output "bin trim_error [dict get $outcome reason]"
        return trim_error
    }

    set chosen [dict get $outcome chosen]
    set words [dict get $outcome words]
    if {$chosen ne $words} {
        set kept [lmap bit {9 8 7 6} {
            if {[dict get $chosen $bit] == [dict get $words $bit]} continue
            set bit
        }]
        lassign [dict get $outcome predicted] inl dnl
        lassign [dict get $outcome predicted_chosen] chosen_inl chosen_dnl
        puts $output [format "kept word 16 on bits %s: predicted INL %.3f and DNL %.3f LSB against %.3f and %.3f with words %s" \
            [join $kept ", "] $inl $dnl $chosen_inl $chosen_dnl [Words $chosen]]
    }
    puts $output [format "verified INL %.3f LSB and DNL %.3f LSB at codes %s, the trimmed bits' carries and the end points, not every code" \
        [dict get $outcome inl] [dict get $outcome dnl] [join $verify_codes ", "]]
    puts $output "bin [dict get $outcome bin]"
    set line [record_line $part $words [dict get $outcome bin] [dict get $outcome readings]]
    puts $output "record $line"
    if {$records ne ""} {
        set new [expr {![file exists $records]}]
        set channel [open $records a]
        if {$new} {
            puts $channel "# part trim9 trim8 trim7 trim6 fuses(trim9_4..trim6_0) bin readings"
        }
        puts $channel $line
        close $channel
    }
    dict get $outcome bin
}

# LINE MODE

# The flow prints one line an event. Only a measure line wants an answer,
# one line from the tester. Parts begin with 'part ID' from the tester.
proc trimflow::Lines {input output records noise} {
    set number 0
    set state ""
    set pending ""
    set bins {}
    set refused 0
    while {1} {
        set count [gets $input text]
        if {$count < 0} {
            break
        }
        incr number

        if {$state eq ""} {
            if {[regexp {^\s*part\s+(\S+)\s*$} $text -> part]} {
                puts $output "part $part"
                lassign [begin $part $noise] state event
                set pending [Drive $state $event $output]
                if {$pending eq ""} {
                    lappend bins [Conclude [finish $state] $output $records]
                    set state ""
                }
            } elseif {[string trim $text] ne ""} {
                puts $output "refused line $number: '$text' answers no request, since no part is open"
                incr refused
            }
            flush $output
            continue
        }

        if {[catch {Answer $text $pending} volts]} {
            lappend bins [Conclude [abandon $state "line $number: $volts"] $output $records]
            finish $state
            set state ""
            flush $output
            continue
        }
        set event [answer $state $volts]
        set pending [Drive $state $event $output]
        if {$pending eq ""} {
            set outcome [finish $state]
            if {[dict get $outcome bin] eq "trim_error"} {
                dict set outcome reason "line $number: [dict get $outcome reason]"
            }
            lappend bins [Conclude $outcome $output $records]
            set state ""
        }
        flush $output
    }

    if {$state ne ""} {
        lappend bins [Conclude [abandon $state "line [incr number]: input ended with no reading for [join $pending]"] \
            $output $records]
        finish $state
    }
    flush $output
    Status $bins $refused
}

# Print information events until a measure event, whose setting is returned,
# or until the part is done ("").
proc trimflow::Drive {state event output} {
    while {1} {
        switch -- [lindex $event 0] {
            measure {
                puts $output [join $event]
                return [lrange $event 1 end]
            }
            repeats {
                puts $output [lindex $event 2]
            }
            words {
                puts $output "words [join [lrange $event 1 4]] fuses [lindex $event 5]"
            }
            done {
                return ""
            }
            default {
                error "trimflow: unknown event '$event'"
            }
        }
        set event [answer $state ""]
    }
}

proc trimflow::Status {bins {refused 0} {incomplete 0}} {
    if {$incomplete} {
        return 3
    }
    foreach bin $bins {
        if {$bin ne "pass"} {
            return 1
        }
    }
    expr {$refused ? 1 : 0}
}

# FILE MODE

# Parts of a file of readings: 'part ID' lines divide it, and readings before
# the first belong to the part named after the file. Every reading of a
# setting is kept with its line.
proc trimflow::ReadFile {path} {
    if {[catch {open $path r} channel]} {
        error "trimflow: $channel"
    }
    set text [read $channel]
    close $channel

    set parts {}
    set part [file rootname [file tail $path]]
    set readings [dict create]
    set problem ""
    set seen 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        if {[regexp {^part\s+(\S+)$} $content -> name]} {
            if {$seen || [dict size $readings] || $problem ne ""} {
                lappend parts [list $part $readings $problem]
            }
            set part $name
            set readings [dict create]
            set problem ""
            set seen 1
            continue
        }
        if {$problem ne ""} {
            continue
        }
        if {[catch {
            set fields [calibrate::Fields $content]
            lassign [calibrate::Reading $fields] words code
            set volts [Volts [lindex $fields 5]]
            dict lappend readings [list {*}$words $code] [list $number $volts]
        } message]} {
            set problem "line $number: $message"
        }
    }
    if {$seen || [dict size $readings] || $problem ne ""} {
        lappend parts [list $part $readings $problem]
    }
    return $parts
}

proc trimflow::FilePart {part readings problem output records noise} {
    variable verify_codes
    puts $output "part $part"
    if {$problem ne ""} {
        lassign [begin $part $noise] state
        Conclude [abandon $state $problem] $output $records
        finish $state
        return trim_error
    }

    lassign [begin $part $noise] state event
    set used [dict create]
    set short {}
    while {1} {
        set setting [Drive $state $event $output]
        if {$setting eq ""} {
            break
        }
        if {![dict exists $readings $setting]} {
            set missing [list $setting]
            if {[dict exists [outcome $state] words]} {
                set words [dict get [outcome $state] words]
                set missing [lmap code $verify_codes {
                    set key [list {*}[lmap bit {9 8 7 6} {dict get $words $bit}] $code]
                    if {[dict exists $readings $key]} continue
                    set key
                }]
            }
            finish $state
            puts $output "incomplete: the file holds no reading of [join [lindex $missing 0]]"
            foreach key $missing {
                puts $output "needs [join $key]"
            }
            return incomplete
        }
        # A trim error names the last line of the setting taken last.
        set sum 0.0
        set last 0
        foreach reading [dict get $readings $setting] {
            lassign $reading number volts
            dict set used $number 1
            set sum [expr {$sum + $volts}]
            set last [expr {max($last, $number)}]
        }
        set count [llength [dict get $readings $setting]]
        if {$count < [dict get [set $state] repeats] && $setting ni $short} {
            lappend short $setting
        }
        set event [answer $state [expr {$sum / $count}]]
    }

    set outcome [finish $state]
    dict set outcome readings [dict size $used]
    if {[llength $short]} {
        puts $output [format "note: %d settings have fewer readings than the %d that the meter noise asks for" \
            [llength $short] [dict get $outcome repeats]]
    }
    if {[dict get $outcome bin] eq "trim_error"} {
        dict set outcome reason "line $last: [dict get $outcome reason]"
    }
    Conclude $outcome $output $records
}

proc trimflow::Files {path output records noise} {
    set bins {}
    set incomplete 0
    foreach entry [ReadFile $path] {
        lassign $entry part readings problem
        set bin [FilePart $part $readings $problem $output $records $noise]
        if {$bin eq "incomplete"} {
            set incomplete 1
        } else {
            lappend bins $bin
        }
    }
    Status $bins 0 $incomplete
}

# ENTRY POINT

proc trimflow::Usage {} {
    return "usage: tclsh trim/flow.tcl ?--noise VOLTS? ?--records FILE? ?READINGS?"
}

proc trimflow::Main {arguments} {
    set noise 0.0
    set records ""
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option in {--noise --records} && [llength $arguments]} {
            set arguments [lassign $arguments value]
            if {$option eq "--noise"} {
                set noise $value
            } else {
                set records $value
            }
        } elseif {![string match -* $option] && $path eq "" && ![llength $arguments]} {
            set path $option
        } else {
            puts stderr [Usage]
            return 2
        }
    }
    if {[catch {sized_repeats $noise} message]} {
        puts stderr $message
        return 2
    }

    fconfigure stdout -buffering line
    if {$path eq ""} {
        return [Lines stdin stdout $records $noise]
    }
    if {[catch {Files $path stdout $records $noise} status]} {
        puts stderr $status
        return 2
    }
    return $status
}

# Run only as a command, so that benches and tests can source this file.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trimflow::Main $::argv]
}
