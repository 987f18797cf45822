package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set flow [file join $root trim flow.tcl]
set linear_file [file join $root tests cases contributions_linear.txt]
source $flow

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trimflow_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# LADDER MODEL

# Bit k weighs 2^k LSB, times gain on bits 6 to 9, plus its error (LSB). Bits
# 6 to 9 also move step LSB a word away from 16 (one step for all, or a dict
# by bit), or by their list of 32 offsets (LSB) in response. Words are listed
# trim9 first.
proc spec {args} {
    dict merge {offset 0.004 gain 1.0 step 0.25 error {} response {}} $args
}

proc ladder {spec words code} {
    set lsb [expr {1.2 / 1024}]
    set volts [dict get $spec offset]
    for {set bit 0} {$bit < 10} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            continue
        }
        set weight [expr {double(1 << $bit)}]
        if {$bit >= 6} {
            set word [lindex $words [expr {9 - $bit}]]
            set weight [expr {$weight * [dict get $spec gain]}]
            set step [dict get $spec step]
            if {[llength $step] > 1} {
                set step [dict get $step $bit]
            }
            if {[dict exists $spec response $bit]} {
                set weight [expr {$weight + [lindex [dict get $spec response $bit] $word]}]
            } else {
                set weight [expr {$weight + $step * ($word - 16)}]
            }
        }
        if {[dict exists $spec error $bit]} {
            set weight [expr {$weight + [dict get $spec error $bit]}]
        }
        set volts [expr {$volts + $weight * $lsb}]
    }
    return $volts
}

# The linear model of tests/cases/contributions_linear.txt, as in calibrate.test.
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

# MSB 1.0 LSB heavy: 513 + 0.25 (w - 16) = 512 gives word 12. Bit 8 0.5 LSB
# light gives 18, bit 7 0.75 heavy 13, bit 6 1.25 light 21. Each target sits
# on a word, half a step from the next decision.
set mismatch [spec error {9 1.0 8 -0.5 7 0.75 6 -1.25}]

# The search of mismatch reads 7 settings at words 16, then words 0 and 31 of
# each bit and the word that interpolation puts on its target, 19 in all, and
# verification adds 10.
set mismatch_readings 29

# Words 12 18 13 21 blow 01100, 10010, 01101 and 10101, trim9_4 first.
set mismatch_record "12 18 13 21 01100100100110110101"

# The MSB aims at 512 LSB_ref, which carries the noise of codes 64 and 127
# times 512 / 63, 0.2 LSB at 20 uV a setting, so noise picks the MSB word of
# a 0.25 LSB step. For noise, the MSB moves 2 LSB a word, which leaves its
# target 5 sigma from the next decision at 20 uV and 3 sigma at 0.84 of the
# flow's sigma_setting a setting, and the words are again 12 18 13 21.
set broad [spec step {9 2.0 8 0.25 7 0.25 6 0.25} error {9 8.0 8 -0.5 7 0.75 6 -1.25}]

# With noise no reading lands on a target, so the search measures a neighbour
# of every bit's word too, four settings more.
set broad_readings 33

# SEEDED METER

proc gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(6.283185307179586 * rand())}
}

# TESTERS

# A tester is a command prefix that gets the setting of a measure line, the
# phase (search, or verification once the words are out) and the count of
# measure lines of the part so far, and returns the line to send. A break
# ends the input there.
proc reply {model setting phase count} {
    format %.15g [{*}$model [lrange $setting 0 3] [lindex $setting 4]]
}

set mismatch_tester [list reply [list ladder $mismatch]]

proc noisy {model sigma setting phase count} {
    format %.9f [expr {[{*}$model [lrange $setting 0 3] [lindex $setting 4]] + $sigma * [gaussian]}]
}

proc echoed {model setting phase count} {
    format "%s %.15g" [join $setting] [{*}$model [lrange $setting 0 3] [lindex $setting 4]]
}

# The answer to measure line at replaced by text.
proc spoiled {at text tester setting phase count} {
    if {$count == $at} {
        return $text
    }
    {*}$tester $setting $phase $count
}

proc cut {at tester setting phase count} {
    if {$count == $at} {
        return -code break
    }
    {*}$tester $setting $phase $count
}

# Verification readings with the word of one bit replaced, as a fuse blown
# wrongly would leave it.
proc misblown {bit word tester setting phase count} {
    if {$phase eq "verification"} {
        lset setting [expr {9 - $bit}] $word
    }
    {*}$tester $setting $phase $count
}

# SESSIONS

# Run the flow in line mode with the arguments and return its exit status
# and every line it printed. Each entry is {part ID tester}, or {line TEXT}
# for a line sent with no part open.
proc session {arguments entries} {
    set channel [open |[list [info nameofexecutable] $::flow {*}$arguments 2>@1] r+]
    fconfigure $channel -buffering line
    set transcript {}
    set ended 0
    foreach entry $entries {
        lassign $entry kind value tester
        puts $channel [expr {$kind eq "part" ? "part $value" : $value}]
        if {$kind eq "line"} {
            if {[string trim $value] ne ""} {
                gets $channel line
                lappend transcript $line
            }
            continue
        }
        set phase search
        set count 0
        while {[gets $channel line] >= 0} {
            lappend transcript $line
            if {[string match "words *" $line]} {
                set phase verification
            } elseif {[string match "measure *" $line]} {
                incr count
                if {[catch {{*}$tester [lrange $line 1 end] $phase $count} text] == 3} {
                    set ended 1
                    break
                }
                puts $channel $text
            } elseif {[regexp {^(record |bin trim_error)} $line]} {
                break
            }
        }
        if {$ended} {
            break
        }
    }

    chan close $channel write
    while {[gets $channel line] >= 0} {
        lappend transcript $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "flow.tcl did not run: $message"
        }
        set status [lindex $code 2]
    }
    list $status $transcript
}

# Exit status and merged output lines of the flow run on arguments.
proc entry {args} {
    set status [catch {exec [info nameofexecutable] $::flow {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "flow.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

proc matching {transcript pattern} {
    lsearch -all -inline -glob $transcript $pattern
}

proc first {transcript pattern} {
    lindex [matching $transcript $pattern] 0
}

proc measures {transcript} {
    lmap line [matching $transcript "measure *"] {lrange $line 1 end}
}

# Words, bin, count of measure lines and record line of a one-part transcript.
proc outcome {transcript} {
    list [lrange [first $transcript "words *"] 1 4] [first $transcript "bin *"] \
        [llength [measures $transcript]] [first $transcript "record *"]
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set header "# part trim9 trim8 trim7 trim6 fuses(trim9_4..trim6_0) bin readings\n"
set held "B0 12 18 13 21 01100100100110110101 pass 29\n"

# READING FILES

# The settings of the printed plan with the model's readings, and the
# verification settings at words, to 1 nV.
proc plan_lines {model} {
    set lines {}
    foreach line [split [calibrate::Plan] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend lines [format "%s %.9f" $line [{*}$model [lrange $line 0 3] [lindex $line 4]]]
    }
    return $lines
}

proc verification_lines {model words {format %.9f}} {
    lmap code $trimflow::verify_codes {
        format "%s %d $format" [join $words] $code [{*}$model $words $code]
    }
}

# FLOW

test flow-1.1 {mismatched ladder comes back through the line protocol} -body {
    lassign [session {} [list [list part A1 $mismatch_tester]]] status transcript
    list $status [lindex $transcript 0] [string range [lindex $transcript 1] 0 8] {*}[outcome $transcript]
} -result [list 0 {part A1} {repeats 1} {12 18 13 21} {bin pass} $mismatch_readings \
    "record A1 $mismatch_record pass $mismatch_readings"]

test flow-1.2 {the words line carries the fuses, and verification asks at the words} -body {
    lassign [session {} [list [list part A1 $mismatch_tester]]] status transcript
    set verification [lrange [measures $transcript] end-9 end]
    list [first $transcript "words *"] [lsort -unique [lmap setting $verification {lrange $setting 0 3}]] \
        [lmap setting $verification {lindex $setting 4}] \
        [first $transcript "verified *"] [llength [matching $transcript "kept *"]]
} -result {{words 12 18 13 21 fuses 01100100100110110101} {{12 18 13 21}} {8 63 64 127 128 255 256 511 512 1015} {verified INL 0.000 LSB and DNL 0.000 LSB at codes 8, 63, 64, 127, 128, 255, 256, 511, 512, 1015, the trimmed bits' carries and the end points, not every code} 0}

test flow-1.3 {a negative step mirrors the words about 16} -body {
    # Words 20 14 19 11 blow 10100, 01110, 10011 and 01011.
    set model [list ladder [dict replace $mismatch step -0.25]]
    lassign [session {} [list [list part A2 [list reply $model]]]] status transcript
    list $status {*}[outcome $transcript]
} -result [list 0 {20 14 19 11} {bin pass} $mismatch_readings \
    "record A2 20 14 19 11 10100011101001101011 pass $mismatch_readings"]

test flow-1.4 {the linear model answered with the setting before each reading} -body {
    # Words 7 17 11 17 blow 00111, 10001, 01011 and 10001.
    lassign [session {} [list [list part L1 [list echoed [list tester_out $linear]]]]] status transcript
    list $status {*}[outcome $transcript]
} -result {0 {7 17 11 17} {bin pass} 31 {record L1 7 17 11 17 00111100010101110001 pass 31}}

test flow-1.5 {a new records file gets the header, then one line a part} -body {
    set records [file join $scratch flow_new_records.txt]
    file delete $records
    set tester $mismatch_tester
    lassign [session [list --records $records] [list [list part A1 $tester] [list part A2 $tester]]] status
    list $status [contents $records]
} -result [list 0 "${header}A1 $mismatch_record pass $mismatch_readings\nA2 $mismatch_record pass $mismatch_readings\n"]

test flow-1.6 {sourcing the flow runs nothing} -body {
    set probe [write probe.tcl [join [list "set argv0 other.tcl" "set argv {}" \
        [list source $flow] "puts \[info procs trimflow::Main\]"] \n]]
    exec [info nameofexecutable] $probe
} -result {::trimflow::Main}

# METER NOISE

test flow-2.1 {seeded 20 uV meter noise gives the same words and record} -body {
    expr {srand(20250611)}
    lassign [session {--noise 20e-6} \
        [list [list part N1 [list noisy [list ladder $broad] 20e-6]]]] status transcript
    list $status [string range [lindex $transcript 1] 0 8] {*}[outcome $transcript]
} -result [list 0 {repeats 1} {12 18 13 21} {bin pass} $broad_readings \
    "record N1 $mismatch_record pass $broad_readings"]

test flow-2.2 {noise of 1.45 sigma_setting asks every setting three times in a row} -body {
    # 1.45^2 = 2.1, so three acquisitions bring it to 0.84 sigma_setting.
    expr {srand(7)}
    set noise [expr {1.45 * $trimflow::sigma_setting}]
    lassign [session [list --noise $noise] \
        [list [list part N2 [list noisy [list ladder $broad] $noise]]]] status transcript
    set settings [measures $transcript]
    set runs {}
    foreach {one two three} $settings {
        lappend runs [expr {$one eq $two && $two eq $three}]
    }
    list $status [lsort -unique $runs] [llength [lsort -unique $settings]] \
        [lindex $transcript 1] {*}[outcome $transcript]
} -result [list 0 1 $broad_readings \
    [format "repeats 3: %.1f uV rms an acquisition, %.1f uV averaged, within the %.1f uV a setting at which the mean and worst INL of 500 model draws stay within 0.05 LSB of the noiseless flow's" \
        [expr {1.45e6 * $trimflow::sigma_setting}] [expr {1.45e6 * $trimflow::sigma_setting / sqrt(3)}] \
        [expr {1e6 * $trimflow::sigma_setting}]] \
    {12 18 13 21} {bin pass} [expr {3 * $broad_readings}] \
    "record N2 $mismatch_record pass [expr {3 * $broad_readings}]"]

# FILE MODE

test file-1.1 {the model of this file reproduces its readings} -body {
    set lines [lmap line [split [string trimright [contents $linear_file] \n] \n] {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    set model [lmap line $lines {
        format "%s %.6f" [lrange $line 0 4] [tester_out $linear [lrange $line 0 3] [lindex $line 4]]
    }]
    list [llength $lines] [expr {$lines eq $model}]
} -result {255 1}

test file-1.2 {the 255-setting plan gives the words, then lacks the verification} -body {
    set records [file join $scratch file_unwritten.txt]
    lassign [entry --records $records $linear_file] status lines
    list $status [lindex $lines 0] [first $lines "words *"] [llength [measures $lines]] \
        [matching $lines "incomplete*"] [matching $lines "needs *"] [file exists $records]
} -result {3 {part contributions_linear} {words 7 17 11 17 fuses 00111100010101110001} 22 {{incomplete: the file holds no reading of 7 17 11 17 8}} {{needs 7 17 11 17 8} {needs 7 17 11 17 63} {needs 7 17 11 17 64} {needs 7 17 11 17 127} {needs 7 17 11 17 128} {needs 7 17 11 17 255} {needs 7 17 11 17 256} {needs 7 17 11 17 511} {needs 7 17 11 17 512} {needs 7 17 11 17 1015}} 0}

set linear_verified [string cat [contents $linear_file] \
    [join [verification_lines [list tester_out $linear] {7 17 11 17} %.6f] \n] \n]

test file-1.3 {with the verification readings the part passes with the known record} -body {
    set records [file join $scratch file_records.txt]
    file delete $records
    lassign [entry --records $records [write file_verified.txt "part L1\n$linear_verified"]] status lines
    list $status [first $lines "bin *"] [first $lines "record *"] [contents $records]
} -result [list 0 {bin pass} {record L1 7 17 11 17 00111100010101110001 pass 31} \
    "${header}L1 7 17 11 17 00111100010101110001 pass 31\n"]

test file-1.4 {repeated readings of a setting are averaged} -body {
    # Bit 9 aims at 510.976 LSB. Words 6, 7 and 8 read 510.80, 511.03 and
    # 511.26. Word 7 read 0.45 LSB (0.527 mV) high would leave word 6 nearer,
    # and read as much low word 8, while the mean of the two is the file's
    # reading. A part trimmed to 6 or 8 then lacks its verification readings.
    set pair "7 16 16 16 520 0.611847\n7 16 16 16 520 0.610793"
    set runs [lmap {name text} [list \
        pair [string map [list "7 16 16 16 520 0.611320" $pair] $linear_verified] \
        high [string map {"7 16 16 16 520 0.611320" "7 16 16 16 520 0.611847"} $linear_verified] \
        low [string map {"7 16 16 16 520 0.611320" "7 16 16 16 520 0.610793"} $linear_verified]] {
        lassign [entry [write file_$name.txt "part L1\n$text"]] status lines
        list $status [lindex [first $lines "words *"] 1] [first $lines "record *"]
    }]
} -result {{0 7 {record L1 7 17 11 17 00111100010101110001 pass 32}} {3 6 {}} {3 8 {}}}

test file-1.5 {settings with fewer readings than the noise asks for are noted} -body {
    lassign [entry --noise [expr {1.45 * $trimflow::sigma_setting}] [write file_noted.txt "part L1\n$linear_verified"]] status lines
    list $status [first $lines "note:*"] [first $lines "record *"]
} -result {0 {note: 31 settings have fewer readings than the 3 that the meter noise asks for} {record L1 7 17 11 17 00111100010101110001 pass 31}}

test file-1.6 {readings before any part line belong to the part named after the file} -body {
    set path [write file_named.txt $linear_verified]
    lassign [entry $path] status lines
    list $status [lindex $lines 0] [first $lines "record *"]
} -result {0 {part file_named} {record file_named 7 17 11 17 00111100010101110001 pass 31}}

# BAD INPUT, LINE MODE

# Parts G1 and G3 of the mismatched ladder either side of part B answered by
# tester, against a records file that holds one line already. Returns the
# exit status, the bin lines and the file's text, and leaves the lines the
# flow printed for part B in bad_transcript.
proc between {tester} {
    set records [write between_records.txt "$::header$::held"]
    set entries [list [list part G1 $::mismatch_tester] [list part B $tester] [list part G3 $::mismatch_tester]]
    lassign [session [list --records $records] $entries] status transcript
    set start [lsearch -exact $transcript "part B"]
    set end [lsearch -start [expr {$start + 1}] -glob $transcript "part *"]
    set ::bad_transcript [lrange $transcript $start [expr {$end < 0 ? "end" : $end - 1}]]
    list $status [matching $transcript "bin *"] [contents $records]
}

# Input line of the answer to part B's measure line count. Line numbers run
# through the whole input, and part G1 takes its part line and one line a
# reading.
proc bad_line {count} {
    expr {1 + $::mismatch_readings + 1 + $count}
}

set good_records [string cat $header $held \
    "G1 $mismatch_record pass $mismatch_readings\n" "G3 $mismatch_record pass $mismatch_readings\n"]

test bad-1.1 {a blank line for a reading ends the part} -body {
    set result [between [list spoiled 3 "" $mismatch_tester]]
    list {*}$result [first $bad_transcript "record *"]
} -result [list 1 [list {bin pass} "bin trim_error line [bad_line 3]: no reading for 16 16 16 16 8" {bin pass}] \
    $good_records {}]

test bad-1.2 {input ending mid-part ends the part} -body {
    # Four readings of part B come in, so the missing one would be the next line.
    set records [write between_records.txt "$header$held"]
    lassign [session [list --records $records] [list [list part G1 $mismatch_tester] \
        [list part B [list cut 5 $mismatch_tester]]]] status transcript
    list $status [matching $transcript "bin *"] [contents $records]
} -result [list 1 [list {bin pass} "bin trim_error line [bad_line 5]: input ended with no reading for 16 16 16 16 264"] \
    "$header${held}G1 $mismatch_record pass $mismatch_readings\n"]

test bad-1.3 {a garbled reading ends the part} -body {
    list [between [list spoiled 2 "16 16 16 16 127" $mismatch_tester]] \
        [lindex [between [list spoiled 2 "16 16 16 16 127 0.1 0.1" $mismatch_tester]] 1 1]
} -result [list [list 1 [list {bin pass} "bin trim_error line [bad_line 2]: '16 16 16 16 127' is garbled: 5 fields, not a reading or trim9 trim8 trim7 trim6 code out_v" {bin pass}] $good_records] \
    "bin trim_error line [bad_line 2]: '16 16 16 16 127 0.1 0.1' is garbled: 7 fields, not a reading or trim9 trim8 trim7 trim6 code out_v"]

test bad-1.4 {a non-numeric reading ends the part} -body {
    list [between [list spoiled 12 "0.6113V" $mismatch_tester]] \
        [lindex [between [list spoiled 12 "nan" $mismatch_tester]] 1 1] \
        [lindex [between [list spoiled 12 "0x10" $mismatch_tester]] 1 1]
} -result [list [list 1 [list {bin pass} "bin trim_error line [bad_line 12]: reading '0.6113V' is not a number in volts" {bin pass}] $good_records] \
    "bin trim_error line [bad_line 12]: reading 'nan' is not a number in volts" \
    "bin trim_error line [bad_line 12]: reading '0x10' is not a number in volts"]

test bad-1.5 {an overload ends the part} -body {
    list [between [list spoiled 25 "OVLD" $mismatch_tester]] \
        [lindex [between [list spoiled 25 "9.9E37" $mismatch_tester]] 1 1] \
        [lindex [between [list spoiled 25 "-9.9e+37" $mismatch_tester]] 1 1]
} -result [list [list 1 [list {bin pass} "bin trim_error line [bad_line 25]: reading 'OVLD' is an overload" {bin pass}] $good_records] \
    "bin trim_error line [bad_line 25]: reading '9.9E37' is an overload" \
    "bin trim_error line [bad_line 25]: reading '-9.9e+37' is an overload"]

test bad-1.6 {a six-field answer with another setting ends the part} -body {
    between [list spoiled 2 "16 16 16 16 64 0.077748" $mismatch_tester]
} -result [list 1 [list {bin pass} "bin trim_error line [bad_line 2]: '16 16 16 16 64 0.077748' answers no request: the flow asked for 16 16 16 16 127" {bin pass}] $good_records]

test bad-1.7 {a reading before any part is refused, and the parts after it run} -body {
    set records [write between_records.txt "$header$held"]
    lassign [session [list --records $records] [list {line 0.077748} {line ""} \
        [list part G1 $mismatch_tester] [list part G3 $mismatch_tester]]] status transcript
    list $status [lindex $transcript 0] [matching $transcript "bin *"] [contents $records]
} -result [list 1 {refused line 1: '0.077748' answers no request, since no part is open} {{bin pass} {bin pass}} $good_records]

# BAD TRIM RESPONSE, BOTH MODES

# Bit 8 climbs to word 20 and then falls, so word 31 reads below word 16.
set kinked {}
for {set word 0} {$word < 32} {incr word} {
    lappend kinked [expr {$word <= 20 ? 0.25 * ($word - 16) : 1.0 - 0.5 * ($word - 20)}]
}

# Bit 6 moves 0.003 LSB a word, 0.093 LSB from word 0 to 31.
set weak {}
for {set word 0} {$word < 32} {incr word} {
    lappend weak [expr {0.003 * ($word - 16)}]
}

# MSB 4.5 LSB heavy is 512.5 LSB at word 0, half an LSB above its target.
# Full scale 1025 LSB then puts bits 8, 7 and 6 on words 19, 13 and 21.
set responses [dict create \
    kinked [spec error {9 1.0 8 -0.5 7 0.75 6 -1.25} response [list 8 $kinked]] \
    weak [spec error {9 1.0 8 -0.5 7 0.75 6 -1.25} response [list 6 $weak]] \
    unreachable [spec error {9 4.5 8 -0.6 7 0.8 6 -1.3}]]

set response_reasons {
    kinked {bit8 trim response is not monotonic between words 16 and 31}
    weak {bit6 trim response spans 0.093 LSB_ref from word 0 to 31, under half a step}
    unreachable {bit 9 cannot reach its target: word 0 leaves it +0.500 LSB_ref away}
}

# The last setting each search asks for: the one that shows the fault, or
# for the unreachable MSB the last word of bit 6 that brackets its target.
set response_settings {
    kinked {16 31 16 16 264}
    weak {16 16 16 31 72}
    unreachable {16 16 16 22 72}
}

# A file of parts G1, B and G3, B's readings from model. Returns its path
# and the line of each setting of part B.
proc parts_file {name model} {
    set good [join [concat [plan_lines [list ladder $::mismatch]] \
        [verification_lines [list ladder $::mismatch] {12 18 13 21}]] \n]
    set text "part G1\n$good\npart B\n[join [plan_lines [list ladder $model]] \n]\npart G3\n$good\n"
    set lines [split $text \n]
    set start [lsearch -exact $lines "part B"]
    set end [lsearch -exact $lines "part G3"]
    set numbers [dict create]
    for {set index $start} {$index < $end} {incr index} {
        dict set numbers [lrange [lindex $lines $index] 0 4] [expr {$index + 1}]
    }
    list [write $name $text] $numbers
}

test bad-2.1 {line mode: a bad trim response ends the part at the line that shows it} -body {
    dict map {name model} $responses {
        set result [between [list reply [list ladder $model]]]
        set settings [measures $bad_transcript]
        list {*}$result [llength $settings] [lindex $settings end] [first $bad_transcript "record *"]
    }
} -result [list \
    kinked [list 1 [list {bin pass} "bin trim_error line [bad_line 12]: [dict get $response_reasons kinked]" {bin pass}] $good_records 12 [dict get $response_settings kinked] {}] \
    weak [list 1 [list {bin pass} "bin trim_error line [bad_line 18]: [dict get $response_reasons weak]" {bin pass}] $good_records 18 [dict get $response_settings weak] {}] \
    unreachable [list 1 [list {bin pass} "bin trim_error line [bad_line 21]: [dict get $response_reasons unreachable]" {bin pass}] $good_records 21 [dict get $response_settings unreachable] {}]]

test bad-2.2 {file mode: a bad trim response ends the part with its reason} -body {
    dict map {name model} $responses {
        lassign [parts_file file_$name.txt $model] path
        set records [write between_records.txt "$header$held"]
        lassign [entry --records $records $path] status output
        list $status [matching $output "bin *"] [expr {[contents $records] eq $good_records}]
    }
} -match glob -result [list \
    kinked [list 1 [list {bin pass} "bin trim_error line *: [dict get $response_reasons kinked]" {bin pass}] 1] \
    weak [list 1 [list {bin pass} "bin trim_error line *: [dict get $response_reasons weak]" {bin pass}] 1] \
    unreachable [list 1 [list {bin pass} "bin trim_error line *: [dict get $response_reasons unreachable]" {bin pass}] 1]]

test bad-2.3 {file mode: a bad line ends its part with the line and reason} -body {
    # Part G1 takes its part line, 255 of the plan and 10 of verification, so
    # code 127 of part B is line 269.
    set good [join [concat [plan_lines [list ladder $mismatch]] \
        [verification_lines [list ladder $mismatch] {12 18 13 21}]] \n]
    set bad [regsub -line {^(16 16 16 16 127) \S+$} $good {\1 9.9E37}]
    set text "part G1\n$good\npart B\n$bad\npart G3\n$good\n"
    set records [write between_records.txt "$header$held"]
    lassign [entry --records $records [write file_overload.txt $text]] status output
    list $status [matching $output "bin *"] [expr {[contents $records] eq $good_records}]
} -result {1 {{bin pass} {bin trim_error line 269: reading '9.9E37' is an overload} {bin pass}} 1}

# The line named should be that of the reading the search took last. For
# the kinked bit 8 that is word 31 of bit 8, not the later line of code 72 at
# words 16 that the search read first.
test bad-2.4 {file mode names the line of the last reading the search took, as line mode does} -body {
    dict map {name model} $responses {
        lassign [parts_file file_$name.txt $model] path numbers
        lassign [entry $path] status output
        regexp {^bin trim_error line (\d+):} [lindex [matching $output "bin *"] 1] -> line
        list $line [dict get $numbers [dict get $response_settings $name]]
    }
} -result {kinked {396 396} weak {522 522} unreachable {504 504}}

# FUSE RECORDS

# Each word is 5 bits, most significant first, and the words go trim9 to
# trim6. By hand: 7 = 00111, 17 = 10001, 11 = 01011, 12 = 01100, 18 = 10010,
# 13 = 01101, 21 = 10101, 1 = 00001, 2 = 00010, 4 = 00100, 24 = 11000,
# 0 = 00000, 31 = 11111.
test fuse-1.1 {fuse bits of known words} -body {
    lmap words {{9 7 8 17 7 11 6 17} {9 12 8 18 7 13 6 21} {6 24 7 4 8 2 9 1} {9 0 8 31 7 0 6 31}} {
        trimflow::fuse_bits $words
    }
} -result {00111100010101110001 01100100100110110101 00001000100010011000 00000111110000011111}

test fuse-1.2 {record line of known words} -body {
    list [trimflow::record_line P7 {9 7 8 17 7 11 6 17} pass 31] \
        [trimflow::record_line Q-2.b {6 24 7 4 8 2 9 1} linearity_fail 87]
} -result {{P7 7 17 11 17 00111100010101110001 pass 31} {Q-2.b 1 2 4 24 00001000100010011000 linearity_fail 87}}

test fuse-1.3 {decoding a typed record gives its words from the fuses} -body {
    set record [trimflow::decode_record "Q-2.b 1 2 4 24 00001000100010011000 linearity_fail 87"]
    list [dict get $record part] [lmap bit {9 8 7 6} {dict get $record words $bit}] \
        [dict get $record bin] [dict get $record readings]
} -result {Q-2.b {1 2 4 24} linearity_fail 87}

test fuse-1.4 {a record whose fuses disagree with its words is refused} -body {
    # The fuses of 7 17 11 17 in reverse, trim6_0 first: bit 9 reads 10001.
    list [catch {trimflow::decode_record "P7 7 17 11 17 10001110101000111100 pass 31"} one] $one \
        [catch {trimflow::decode_record "P7 7 17 11 16 00111100010101110001 pass 31"} two] $two
} -result {1 {trimflow: record of P7 gives word 7 for bit 9, but its fuses hold 17} 1 {trimflow: record of P7 gives word 16 for bit 6, but its fuses hold 17}}

test fuse-1.5 {a record with a wrong field count is refused} -body {
    list [catch {trimflow::decode_record "P7 7 17 11 17 00111100010101110001 pass"} one] $one \
        [catch {trimflow::decode_record "P7 7 17 11 17 00111100010101110001 pass 31 1"} two] $two
} -result {1 {trimflow: record 'P7 7 17 11 17 00111100010101110001 pass' has 7 fields, not 8} 1 {trimflow: record 'P7 7 17 11 17 00111100010101110001 pass 31 1' has 9 fields, not 8}}

test fuse-1.6 {a record with a bad bin, fuses or count is refused} -body {
    lmap record {
        {P7 7 17 11 17 00111100010101110001 trim_error 31}
        {P7 7 17 11 17 00111100010101110001 PASS 31}
        {P7 7 17 11 17 0011110001010111000 pass 31}
        {P7 7 17 11 17 00111100010101110001 pass 031}
    } {
        catch {trimflow::decode_record $record} message
        set message
    }
} -result {{trimflow: record of P7 has bin 'trim_error'} {trimflow: record of P7 has bin 'PASS'} {trimflow: record of P7 has fuses '0011110001010111000', not 20 bits} {trimflow: record of P7 has readings '031'}}

test fuse-1.7 {every word of every bit survives writing and reading} -body {
    set wrong {}
    for {set word 0} {$word < 32} {incr word} {
        foreach bit {9 8 7 6} {
            set words [dict create 9 16 8 16 7 16 6 16]
            dict set words $bit $word
            set back [trimflow::decode_record [trimflow::record_line P $words pass 29]]
            if {[dict get $back words] ne $words} {
                lappend wrong $bit $word
            }
        }
    }
    set wrong
} -result {}

# REPEATS

test repeats-1.1 {repeats on either side of sqrt(n) steps} -body {
    set sigma $trimflow::sigma_setting
    lmap factor {0.0 0.5 1.0 1.001 1.414 1.415 1.999 2.0 2.001 3.0 3.001 7.999 8.0} {
        trimflow::sized_repeats [expr {$factor * $sigma}]
    }
} -result {1 1 1 2 2 3 4 4 5 9 10 64 64}

test repeats-1.2 {noise needing more than 64 acquisitions fails} -body {
    trimflow::sized_repeats [expr {8.001 * $trimflow::sigma_setting}]
} -returnCodes error -match glob -result {trimflow: meter noise * V rms needs 65 acquisitions a setting, over 64}

test repeats-1.3 {negative or non-numeric noise fails} -body {
    lmap noise {-1e-6 abc 20uV {} NaN Inf} {
        list [catch {trimflow::sized_repeats $noise} message] $message
    }
} -result {{1 {trimflow: meter noise '-1e-6' is not a non-negative number of volts}} {1 {trimflow: meter noise 'abc' is not a non-negative number of volts}} {1 {trimflow: meter noise '20uV' is not a non-negative number of volts}} {1 {trimflow: meter noise '' is not a non-negative number of volts}} {1 {trimflow: meter noise 'NaN' is not a non-negative number of volts}} {1 {trimflow: meter noise 'Inf' is not a non-negative number of volts}}}

test repeats-1.4 {bad noise or arguments on the command line exit with 2} -body {
    list [entry --noise -1e-6] [entry --noise abc $linear_file] [entry --records] [entry a.txt b.txt]
} -result {{2 {{trimflow: meter noise '-1e-6' is not a non-negative number of volts}}} {2 {{trimflow: meter noise 'abc' is not a non-negative number of volts}}} {2 {{usage: tclsh trim/flow.tcl ?--noise VOLTS? ?--records FILE? ?READINGS?}}} {2 {{usage: tclsh trim/flow.tcl ?--noise VOLTS? ?--records FILE? ?READINGS?}}}}

# VERIFICATION

test verify-1.1 {a fuse word two steps off the recorded word is caught} -body {
    # trim8_1 left unblown reads word 16 for 18, so bit 8 is 0.5 LSB light
    # and its carry steps 0.5 LSB where the readings predict 1.
    lassign [session {} [list [list part V1 [list misblown 8 16 $mismatch_tester]]]] status transcript
    list $status [first $transcript "bin *"] [first $transcript "record *"]
} -result [list 1 [format "bin trim_error line %d: the carry of bit 8 steps 0.500 LSB_ref where the trim readings predict 1.000 at words 12 18 13 21: a word or fuse is not as recorded" \
    [expr {1 + $mismatch_readings}]] {}]

test verify-1.2 {with noise a word four steps off is caught, one step off is not} -body {
    # At 20 uV a setting the allowance is 0.25 + 4 sqrt(12) 20 uV / LSB_ref,
    # 0.487 LSB. trim6_2 unblown reads 17 for 21, and the carry of bit 6
    # steps 0 LSB where 1 is predicted. trim6_0 unblown reads 20, a 0.25 LSB
    # slip of the carries of bits 6 and 7, and the part bins on its linearity.
    expr {srand(11)}
    set noisy [list noisy [list ladder $broad] 20e-6]
    lassign [session {--noise 20e-6} [list [list part V2 [list misblown 6 17 $noisy]]]] far_status far
    lassign [session {--noise 20e-6} [list [list part V3 [list misblown 6 20 $noisy]]]] near_status near
    set pattern {^bin trim_error line (\d+): the carry of bit 6 steps (\S+) LSB_ref where the trim readings predict (\S+) at words 12 18 13 21: a word or fuse is not as recorded$}
    set caught [regexp $pattern [first $far "bin *"] -> line measured predicted]
    regexp {DNL (\S+) LSB} [first $near "verified *"] -> dnl
    list $far_status $caught $line [expr {abs($measured) < 0.1}] [expr {abs($predicted - 1.0) < 0.1}] \
        $near_status [first $near "bin *"] [expr {abs($dnl - 0.25) < 0.1}]
} -result [list 1 1 [expr {1 + $broad_readings}] 1 1 0 {bin pass} 1]

test verify-1.3 {bit 3 heavy by 3 LSB bins linearity_fail} -body {
    # LSB_ref is (63 + 3) / 63 LSB, and bits 6 to 9 follow it (gain 66 / 63)
    # with the usual mismatch, so the words are 12 18 13 21 and every carry
    # steps 66 / 63 LSB as predicted. Code 8 reads 11 LSB and code 1015,
    # without bit 3, reads 960 x 66 / 63 + 55 LSB, so the end points' line
    # rises 1.04242 LSB a code. Code 63 reads 66 LSB against 68.33 on that
    # line, 2.238 LSB low.
    set model [list ladder [spec gain [expr {66.0 / 63}] error {3 3.0 9 1.0 8 -0.5 7 0.75 6 -1.25}]]
    lassign [session {} [list [list part H1 [list reply $model]]]] status transcript
    list $status [first $transcript "verified *"] {*}[outcome $transcript]
} -result [list 1 {verified INL 2.238 LSB and DNL 0.005 LSB at codes 8, 63, 64, 127, 128, 255, 256, 511, 512, 1015, the trimmed bits' carries and the end points, not every code} \
    {12 18 13 21} {bin linearity_fail} $mismatch_readings "record H1 $mismatch_record linearity_fail $mismatch_readings"]

test verify-1.4 {bit 3 heavy with bits 6 to 9 at their weights puts the MSB out of reach} -body {
    # The MSB aims at 512 x 66 / 63 = 536.4 LSB, and word 31 reaches 515.75.
    # The search reads all its 21 settings before the flow finds it out of
    # reach, so the last of them, line 22, is named.
    lassign [session {} [list [list part H2 [list reply [list ladder [spec error {3 3.0}]]]]]] status transcript
    list $status [first $transcript "bin *"]
} -result {1 {bin trim_error line 22: bit 9 cannot reach its target: word 31 leaves it -19.693 LSB_ref away}}

# KEEP WORD 16

test keep-1.1 {word 16 is kept where the chosen MSB word predicts a worse carry} -body {
    # At word 16 the MSB is 512.13 LSB, 0.13 from its target, so word 15
    # (511.88) is chosen. Bits 8, 7 and 6 stay on 16, 0.06, 0.04 and 0.03
    # heavy, and the bits below the MSB sum to 511.13 LSB. Word 15 makes its
    # carry 0.75 LSB, DNL 0.25, where word 16 makes it 1.0 and leaves the
    # carry of bit 6 with the worst DNL, 0.03.
    set model [list ladder [spec error {9 0.13 8 0.06 7 0.04 6 0.03}]]
    lassign [session {} [list [list part K1 [list reply $model]]]] status transcript
    list $status [first $transcript "kept *"] [lsort -unique [lmap setting [lrange [measures $transcript] end-9 end] {lrange $setting 0 3}]] \
        {*}[outcome $transcript]
} -result [list 0 {kept word 16 on bits 9: predicted INL 0.022 and DNL 0.030 LSB against 0.126 and 0.250 with words 15 16 16 16} \
    {{16 16 16 16}} {16 16 16 16} {bin pass} $mismatch_readings "record K1 16 16 16 16 10000100001000010000 pass $mismatch_readings"]

test keep-1.2 {the chosen MSB word stays where word 16 predicts worse} -body {
    # The MSB alone is 0.13 LSB heavy. Word 15 leaves its carry 0.12 LSB
    # short and word 16 0.13 long, so 15 stays.
    set model [list ladder [spec error {9 0.13}]]
    lassign [session {} [list [list part K2 [list reply $model]]]] status transcript
    set outcome [trimflow::run_part K2 0 [list apply {{model setting} {
        {*}$model [lrange $setting 0 3] [lindex $setting 4]
    }} $model]]
    set nominal [trimflow::Figures [list trimflow::Predict [dict get $outcome search] \
        [dict get $outcome lsb_ref] {9 16 8 16 7 16 6 16}]]
    list $status [matching $transcript "kept *"] \
        [lmap figure [dict get $outcome predicted] {format %.3f $figure}] \
        [lmap figure $nominal {format %.3f $figure}] {*}[outcome $transcript]
} -result [list 0 {} {0.060 0.120} {0.065 0.130} {15 16 16 16} {bin pass} $mismatch_readings \
    "record K2 15 16 16 16 01111100001000010000 pass $mismatch_readings"]

file delete -force $scratch

cleanupTests
