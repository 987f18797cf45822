package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim flow.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts dc_netlist.tcl]

namespace eval bench {
    variable root $::root
    variable trim_vdd 3.3
    variable trim_temp 27
    variable nominal_word 16
    variable slots 10
    variable supply_max 1e-3
    variable follow_max 10e-3
    variable bias_fraction 0.8
    variable switch_bit 9
    variable order gray
    variable at output
    variable marker 0
    variable calls 0
    variable meter_noise 20e-6
    variable readings [dict create]
    variable pipe {}
    variable log {}
    variable buffer_low -1e-3
    variable buffer_step 0.25e-3
    variable check_codes {8 64 127 341 512 682 960 1015}
    variable check_max_lsb 0.05
    variable probes [list \
        v(codeval) v(out) v(ladder) v(inp) i(vsupply) \
        v(xbias.rtop) v(xbias.rbot) i(vreplica) v(kelvin) \
        v(vrefpin) v(vrefroute) v(vref) v(xcore.s$switch_bit)]
}

# Sweep in code order with --order natural, for timing against Gray order.
# With --at ladder the figures are the core's own, at its ladder node, for a
# configuration that holds thistle_core alone; the buffer and bias then come
# from their schematics.
# The model bench sources this file for its procedures alone.
set bench::main [expr {[info script] eq $::argv0}]
if {$bench::main} {
    foreach {option value} $argv {
        if {$option eq "--order" && $value in {gray natural}} {
            set bench::order $value
        } elseif {$option eq "--at" && $value in {output ladder}} {
            set bench::at $value
        } else {
            puts "linearity: usage: tclsh scripts/linearity_bench.tcl ?--order gray|natural? ?--at output|ladder?"
            exit 1
        }
    }
}

# SETTINGS

proc bench::Setting {name {numeric 1}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    set value $::env($name)
    if {$numeric && ![linearity::Finite $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# DECK

# Code k of a Gray sequence has bit b = floor((k + 2^b) / 2^(b+1)) mod 2.
proc bench::GrayExpression {node} {
    set terms {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set half [expr {1 << $bit}]
        set period [expr {2 << $bit}]
        set double [expr {4 << $bit}]
        lappend terms "$half*(floor((v($node)+$half+0.5)/$period)-2*floor((v($node)+$half+0.5)/$double))"
    }
    join $terms +
}

# The code is the sum of three integer sources, only one of which is non-zero
# in an analysis: vnatural for a sweep in code order, vgray for a sweep in Gray
# order, and vselect picking one of the slot sources that hold a trim call's
# codes.
# The drawn core's shared vref and vss routes, from the layout script's
# report. Extraction keeps capacitance only, so these go in series with the
# core's pins here.
proc bench::Routes {} {
    variable root

    set path [file join $root build layout thistle_dac_routes.spice]
    if {![file readable $path]} {
        error "no route report at $path; run make layout"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach name {route_vref_ohm route_vss_ohm route_vss_analog_ohm} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "route report $path gives no value for $name"
        }
    }
    return $path
}

proc bench::WriteDeck {path header netlist} {
    variable root
    variable slots
    variable at

    set routes [Routes]
    # The core's own configuration lists the core alone, so its neighbours
    # come from their own drawn blocks' extractions, without capacitors.
    set schematics {}
    if {$at eq "ladder"} {
        foreach cell {thistle_buffer thistle_bias} {
            set extracted [file join $root build extracted ${cell}_merged.spice]
            set stripped [dc_netlist::write $extracted [file join [file dirname $path] ${cell}_dc.spice] $cell]
            lappend schematics ".include $stripped"
        }
    }

    set selected {}
    set sources {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend sources "vslot$slot slot$slot 0 0"
        lappend selected "v(slot$slot)*u(0.5-abs(v(select)-$slot))"
    }

    set deck [list \
        "thistle-trim linearity, trimmed at 3.3 V and 27 C, swept at the corner" \
        "" \
        ".include $header" \
        ".include $netlist" \
        {*}$schematics \
        ".include [file join $root benches dac_pins.spice]" \
        ".include $routes" \
        "" \
        "* SUPPLY AND POWER-DOWN" \
        "vsupply vdd 0 {vdd}" \
        "vrefsource vrefpin 0 {vref}" \
        "vpd pdsource 0 0" \
        "" \
        "* CODE" \
        "vnatural natural 0 0" \
        "vgray grayindex 0 0" \
        "vselect select 0 0" \
        {*}$sources \
        "bcodeval codeval 0 v=v(natural)+[GrayExpression grayindex]+[join $selected +]" \
        "" \
        "* BLOCKS" \
        "* Wired as in thistle_dac, except that the buffer's input meets the ladder" \
        "* through rlink and a drive source through rdrive, one of them 1 ohm and" \
        "* the other 1 Tohm, so that the core and the buffer can be swept apart." \
        "xcore vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9" \
        "+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4" \
        "+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core" \
        "xbuffer vdd vssanalog inp out out pd ibias thistle_buffer" \
        "xbias vdd vssanalog pd ibias thistle_bias" \
        "rroutevssanalog vssanalog 0 {route_vss_analog_ohm}" \
        "cibias ibias 0 20f" \
        "rlink ladder inp 1" \
        "rdrive drive inp 1e12" \
        "vdrive drive 0 0.6" \
        ".end"]

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# NGSPICE

proc bench::Start {directory deck {extra {}}} {
    variable pipe
    variable log

    set log [open [file join $directory ngspice.log] w]
    set pipe [open |[list stdbuf -oL ngspice -p 2>@1] r+]
    fconfigure $pipe -buffering line -translation lf

    set models [file join [Setting PDK_ROOT 0] ihp-sg13g2 libs.tech ngspice osdi]
    Spice "set num_threads=1"
    Spice "set noaskquit"
    Spice "set norefvalue"
    Spice "set wr_singlescale"
    Spice "set wr_vecnames"
    Spice "set numdgt=12"
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        set file [file join $models $library.osdi]
        if {![file readable $file]} {
            error "OSDI library $file is missing"
        }
        Spice "osdi $file"
    }
    foreach file $extra {
        if {![file readable $file]} {
            error "OSDI library $file is missing"
        }
        Spice "osdi $file"
    }
    Spice "cd $directory"
    Spice "source $deck"
}

proc bench::Stop {} {
    variable pipe
    variable log
    if {$pipe ne ""} {
        catch {puts $pipe quit; flush $pipe}
        catch {read $pipe}
        catch {close $pipe}
        set pipe {}
    }
    if {$log ne ""} {
        close $log
        set log {}
    }
}

# Send one command, then an echoed marker, and return what came before the
# marker. ngspice reports most failures only as text, so any line that reads
# like an error ends the run. Prompt lines repeat the command and are skipped.
# Gmin and source stepping notes, the r3_cmc model's vmax warnings and
# singular-matrix warnings come from Newton iterations that ngspice then
# completes, and the data check catches an analysis that did not.
proc bench::Spice {command} {
    variable pipe
    variable log
    variable marker

    set tag "@@done [incr marker]"
    puts $pipe $command
    puts $pipe "echo $tag"
    flush $pipe

    set lines {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq $tag} {
            break
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            continue
        }
        lappend lines $line
    }
    flush $log

    foreach line $lines {
        if {[regexp {stepping|^OSDI\(debug\).*WARNING|^Warning: singular matrix} $line]} {
            continue
        }
        if {[regexp -nocase {error|abort|fail|iteration limit|too small|no such|not found|cannot|can't|unknown|\mnan\M} $line]} {
            error "ngspice, on '$command': $line"
        }
    }
    return $lines
}

# Read the vectors of the last analysis into one dict a point.
proc bench::Points {name {probes {}} {keys {code out ladder inp supply rtop rbot replica kelvin source pin vref_side node}}} {
    variable log
    if {$probes eq ""} {
        set probes $bench::probes
    }

    set file [file join $::env(SIGNOFF_DIR) $name.txt]
    file delete $file
    Spice "wrdata $file [join $probes]"
    if {![file readable $file]} {
        error "ngspice wrote no data for $name"
    }
    set channel [open $file r]
    set rows [split [string trim [read $channel]] \n]
    close $channel

    set names [lrange [lindex $rows 0] 1 end]
    if {$names ne $probes} {
        error "data of $name has columns {$names}, expected {$probes}"
    }
    set points {}
    foreach row [lrange $rows 1 end] {
        set values [lrange $row 1 end]
        if {[llength $values] != [llength $keys]} {
            error "data of $name has a garbled row: '$row'"
        }
        set point [dict create]
        foreach key $keys value $values {
            if {![linearity::Finite $value]} {
                error "data of $name has '$value' for $key: '$row'"
            }
            dict set point $key $value
        }
        set code [dict get $point code]
        if {abs($code - round($code)) > 1e-6} {
            error "data of $name has a code source at $code, not an integer"
        }
        dict set point code [expr {round($code)}]
        lappend points $point
    }
    return $points
}

# CHECKS

proc bench::Bias {point} {
    set current [expr {-[dict get $point replica]}]
    set ibias [expr {([dict get $point rtop] - [dict get $point rbot]) * $current}]
    set nominal [expr {0.1965e-3 * [dict get $point kelvin] * $current}]
    list $ibias $nominal
}

# Each .dc starts from its own operating point, so the bias is checked at the
# first point of every analysis, and every point is screened.
proc bench::Expect {points expected what} {
    set codes [lmap point $points {dict get $point code}]
    if {$codes ne $expected} {
        error "$what swept codes [lrange $codes 0 5]... ([llength $codes]), expected [lrange $expected 0 5]... ([llength $expected])"
    }
}

proc bench::Live {points what} {
    variable bias_fraction

    lassign [Bias [lindex $points 0]] ibias nominal
    if {![linearity::bias_live $ibias $nominal $bias_fraction]} {
        error [format "%s: bias %.3g uA, under %.0f%% of its nominal %.3g uA" \
            $what [expr {$ibias * 1e6}] [expr {100 * $bias_fraction}] [expr {$nominal * 1e6}]]
    }
}

proc bench::Screen {points what} {
    variable supply_max
    variable follow_max

    set failures [linearity::screen $points $supply_max $follow_max]
    if {[llength $failures]} {
        set lines [lmap failure $failures {join $failure ": "}]
        error "$what failed the point screen at [llength $failures] points:\n  [join $lines "\n  "]"
    }
}

# CONDITIONS

# alterparam and reset rebuild the circuit for the new supply, including the
# pin levels, and keep the run's mismatch draw.
# A reset restores the deck's options, so the temperature and the shunt are
# set again after it. The 1 Tohm shunt from every node to ground gives the
# rppd models' inner nodes a path at DC. Without it one mismatch sample's
# sweep on the extracted core met singular matrices at those nodes and had
# not finished after 20 minutes. A bound over the ladder's nodes puts the
# shunts' error at the ladder node under 20 uV, 0.02 LSB.
proc bench::Condition {vdd temp} {
    Spice "alterparam vdd=$vdd"
    Spice "reset"
    Spice "option temp=$temp"
    Spice "option rshunt=1e12"
}

# Whole circuit, or the core and the buffer apart.
proc bench::Link {mode} {
    if {$mode eq "whole"} {
        Spice "alter rlink resistance=1"
        Spice "alter rdrive resistance=1e12"
    } else {
        Spice "alter rlink resistance=1e12"
        Spice "alter rdrive resistance=1"
    }
}

proc bench::Words {words} {
    foreach bit {6 7 8 9} {
        set word [dict get $words $bit]
        if {![string is integer -strict $word] || $word < 0 || $word > 31} {
            error "word $word for bit $bit is not a trim word"
        }
        Spice "alter vword$bit dc=$word"
    }
}

proc bench::Idle {} {
    variable slots
    Spice "alter vnatural dc=0"
    Spice "alter vgray dc=0"
    Spice "alter vselect dc=0"
    for {set slot 0} {$slot < $slots} {incr slot} {
        Spice "alter vslot$slot dc=0"
    }
}

# TRIM

# Measure callback of calibrate::trim: one .dc of vselect over the slots.
proc bench::Measure {words codes} {
    variable slots
    variable calls

    set count [llength $codes]
    if {$count == 0 || $count > $slots} {
        error "a trim call asked for $count codes, the deck has $slots slots"
    }
    Words $words
    set slot 0
    foreach code $codes {
        Spice "alter vslot$slot dc=$code"
        incr slot
    }
    Spice "dc vselect 0 [expr {$count - 1}] 1"
    set points [Points trim[incr calls]]
    Expect $points $codes "trim call $calls"
    Live $points "trim call $calls"
    Screen $points "trim call $calls"
    lmap point $points {dict get $point out}
}

# PRODUCTION TRIM

# Box-Muller, one value per pair
proc bench::Gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(2.0 * acos(-1.0) * rand())}
}

# Settings are simulated once and kept, and each acquisition adds its own
# meter noise. A .dc's first point costs as much as several further points,
# so the codes that the flow asks for at one set of words are simulated
# together: the scale and every trimmed bit's code at words 16, and the
# verification codes at the fused words.
proc bench::Acquire {setting fused} {
    variable readings
    variable meter_noise
    variable nominal_word

    if {![dict exists $readings $setting]} {
        set words [lrange $setting 0 3]
        set codes [list [lindex $setting 4]]
        if {$words eq [lrepeat 4 $nominal_word]} {
            set base $calibrate::base_code
            set codes [lsort -unique -integer [concat $codes 64 127 $base \
                [lmap bit $calibrate::trimmed {expr {$base + (1 << $bit)}}]]]
        } elseif {$words eq $fused} {
            set codes [lsort -unique -integer [concat $codes $trimflow::verify_codes]]
        }
        set codes [lmap code $codes {
            if {[dict exists $readings [list {*}$words $code]]} continue
            set code
        }]
        set volts [Measure [dict create 9 [lindex $words 0] 8 [lindex $words 1] 7 [lindex $words 2] 6 [lindex $words 3]] $codes]
        foreach code $codes value $volts {
            dict set readings [list {*}$words $code] $value
        }
    }
    expr {[dict get $readings $setting] + $meter_noise * [Gaussian]}
}

# Run the production flow as its own process and answer it line by line as a
# tester would. The words come from the fuse record that it writes.
proc bench::Production {directory part} {
    variable root
    variable meter_noise

    set records [file join $directory fuses.txt]
    file delete $records
    set command [list [info nameofexecutable] [file join $root trim flow.tcl] \
        --noise $meter_noise --records $records]
    set flow [open |[concat $command [list 2>@1]] r+]
    fconfigure $flow -buffering line -translation lf
    set log [open [file join $directory trimflow.log] w]
    puts $flow "part $part"

    set fused ""
    set outcome [dict create]
    try {
        while {[gets $flow line] >= 0} {
            puts $log $line
            if {[regexp {^measure ((?:\d+ ){4}\d+)$} $line -> setting]} {
                puts $flow [format %.9e [Acquire $setting $fused]]
            } elseif {[regexp {^words ((?:\d+ ){3}\d+) fuses} $line -> words]} {
                set fused $words
            } elseif {[regexp {^verified INL (\S+) LSB and DNL (\S+) LSB} $line -> inl dnl]} {
                dict set outcome verify_inl_lsb $inl
                dict set outcome verify_dnl_lsb $dnl
            } elseif {[regexp {^kept word 16 on bits (.*?):} $line -> bits]} {
                dict set outcome kept [llength [split $bits ,]]
            } elseif {[regexp {^bin (\S+)(.*)$} $line -> bin reason]} {
                dict set outcome bin $bin
                if {$bin eq "trim_error"} {
                    error "the trim flow binned the part as trim_error:$reason"
                }
                close $flow w
            }
        }
    } finally {
        catch {close $flow}
        close $log
    }
    if {![dict exists $outcome bin]} {
        error "the trim flow ended without a bin; see trimflow.log"
    }

    if {![file readable $records]} {
        error "the trim flow wrote no fuse record"
    }
    set channel [open $records r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^#}]
    close $channel
    if {[llength $lines] != 1} {
        error "the fuse record holds [llength $lines] parts, not 1"
    }
    set record [trimflow::decode_record [lindex $lines 0]]
    if {[dict get $record part] ne $part} {
        error "the fuse record is of part [dict get $record part], not $part"
    }
    dict merge $outcome $record
}

# SWEEP

# Ladder voltage of every code, with the buffer's input held by vdrive.
proc bench::Sweep {words name} {
    variable order

    Idle
    Words $words
    if {$order eq "gray"} {
        Spice "dc vgray 0 1023 1"
        set expected {}
        for {set index 0} {$index < 1024} {incr index} {
            lappend expected [expr {$index ^ ($index >> 1)}]
        }
    } else {
        Spice "dc vnatural 0 1023 1"
        set expected {}
        for {set code 0} {$code <= 1023} {incr code} {
            lappend expected $code
        }
    }
    set points [Points $name]
    Expect $points $expected $name
    Live $points $name
    return $points
}

# DC transfer of the buffer with its bias, from just below 0 V to vref, so
# that code 0 lies inside it.
proc bench::Buffer {vref} {
    variable buffer_low
    variable buffer_step

    Idle
    Spice "dc vdrive $buffer_low $vref $buffer_step"
    set points [Points buffer]
    set count [expr {round(($vref - $buffer_low) / $buffer_step) + 1}]
    if {[llength $points] != $count} {
        error "buffer sweep gave [llength $points] points, expected $count"
    }
    Live $points buffer

    # screened as a sweep whose ladder is the buffer's input
    set index 0
    set screened [lmap point $points {
        dict create code [incr index] out [dict get $point out] ladder [dict get $point inp] \
            supply [dict get $point supply]
    }]
    Screen $screened buffer
    list [lmap point $points {dict get $point inp}] [lmap point $points {dict get $point out}]
}

# The buffer's input draws no current, so out at a code is the buffer's
# transfer at that code's ladder voltage.
proc bench::Combine {points transfer what} {
    lassign $transfer inputs outputs
    set levels [lmap point $points {dict get $point ladder}]
    set combined [lmap point $points out [linearity::transfer $inputs $outputs $levels] {
        dict replace $point out $out
    }]
    Screen $combined $what
    return $combined
}

# The core's own points: the ladder node stands in for out, and the screen
# still bounds the supply current.
proc bench::AtLadder {points what} {
    set own [lmap point $points {dict replace $point out [dict get $point ladder]}]
    Screen $own $what
    return $own
}

# Whole-circuit points at a few codes against the combined sweep.
proc bench::Agreement {words combined vref} {
    variable check_codes
    variable check_max_lsb

    Link whole
    Idle
    Words $words
    set slot 0
    foreach code $check_codes {
        Spice "alter vslot$slot dc=$code"
        incr slot
    }
    Spice "dc vselect 0 [expr {[llength $check_codes] - 1}] 1"
    set points [Points agreement]
    Expect $points $check_codes agreement
    Live $points agreement
    Screen $points agreement

    set split [Volts $combined]
    set worst 0.0
    foreach point $points {
        set apart [dict get $split [dict get $point code]]
        set worst [expr {max($worst, abs([dict get $point out] - $apart) / ($vref / 1024.0))}]
    }
    if {$worst > $check_max_lsb} {
        error [format "the core and buffer swept apart differ from the whole circuit by %.3g LSB, over %.3g" \
            $worst $check_max_lsb]
    }
    return $worst
}

proc bench::Volts {points} {
    set volts [dict create]
    foreach point $points {
        dict set volts [dict get $point code] [dict get $point out]
    }
    return $volts
}

# On-resistance of the vref-side gate of one bit switch, from its drop and the
# reference current in the 1 ohm source resistor. At code 512 every path from
# vref runs through that gate, the bit's own calibration ladder included.
proc bench::Switch {points bit} {
    set on {}
    foreach point $points {
        if {[dict get $point code] == 512} {
            set on $point
        }
    }
    if {$on eq ""} {
        error "code 512 is missing from the sweep"
    }

    set current [expr {[dict get $on source] - [dict get $on pin]}]
    if {$current <= 0} {
        error "bit $bit switch current with the bit on is $current A, not positive"
    }
    expr {([dict get $on vref_side] - [dict get $on node]) / $current}
}

# MAIN

proc bench::Run {} {
    variable trim_vdd
    variable trim_temp
    variable nominal_word
    variable switch_bit
    variable probes
    variable calls
    variable at

    set directory [Setting SIGNOFF_DIR 0]
    set header [Setting SIGNOFF_HEADER 0]
    set netlist [Setting SIGNOFF_NETLIST 0]
    set vdd [Setting SIGNOFF_VDD]
    set temp [Setting SIGNOFF_TEMP]
    set vref [Setting SIGNOFF_VREF]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "$file is missing"
        }
    }

    set cells {thistle_core thistle_buffer thistle_bias}
    if {$at eq "ladder"} {
        set cells {thistle_core}
    }
    set netlist [dc_netlist::write $netlist [file join $directory cells_dc.spice] $cells]
    set deck [file join $directory linearity.sp]
    WriteDeck $deck $header $netlist
    set figures {}

    set start [clock milliseconds]
    Start $directory $deck
    Spice "save [join $probes]"
    set loaded [clock milliseconds]

    # production trim with meter noise
    Condition $trim_vdd $trim_temp
    Link whole
    Idle
    # A mismatch sample seeds the meter's noise with its own seed, and the
    # nominal run, which has none, with 0.
    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed [Setting SIGNOFF_SEED]
    }
    if {![string is wide -strict $seed]} {
        error "SIGNOFF_SEED is not an integer: '$seed'"
    }
    expr {srand($seed % 2147483647 + 1)}
    set trim [Production $directory [Setting SIGNOFF_CORNER 0]_$seed]
    set trimmed [clock milliseconds]
    set words [dict get $trim words]

    # core and buffer apart at the corner
    Condition $vdd $temp
    Link apart
    set ladder [Sweep $words calibrated]
    set swept [clock milliseconds]
    if {$at eq "ladder"} {
        set transfer {}
        set calibrated [AtLadder $ladder calibrated]
    } else {
        set transfer [Buffer $vref]
        set calibrated [Combine $ladder $transfer calibrated]
    }
    set buffered [clock milliseconds]

    # A .dc starts from its own operating point, so a second sweep at the same
    # words would repeat the first exactly.
    set centre [dict create 6 $nominal_word 7 $nominal_word 8 $nominal_word 9 $nominal_word]
    set repeat 1
    foreach bit {6 7 8 9} {
        if {[dict get $words $bit] != $nominal_word} {
            set repeat 0
        }
    }
    if {$repeat} {
        set uncalibrated $calibrated
    } elseif {$at eq "ladder"} {
        set uncalibrated [AtLadder [Sweep $centre uncalibrated] uncalibrated]
    } else {
        set uncalibrated [Combine [Sweep $centre uncalibrated] $transfer uncalibrated]
    }
    set finished [clock milliseconds]

    # whole circuit at a few codes
    if {$at eq "output"} {
        set agreement [Agreement $words $calibrated $vref]
    }
    set checked [clock milliseconds]
    Stop

    # figures
    set fit [linearity::analyse [Volts $calibrated] 8 1015 $vref]
    set raw [linearity::analyse [Volts $uncalibrated] 8 1015 $vref]
    set weights [dict get [linearity::weights [Volts $uncalibrated] 8 1015 $vref] weights]
    set vref_side [Switch $calibrated $switch_bit]
    lassign [Bias [lindex $calibrated 0]] ibias nominal
    set follow 0.0
    foreach point $calibrated {
        set follow [expr {max($follow, abs([dict get $point out] - [dict get $point ladder]))}]
    }

    lappend figures inl_lsb [dict get $fit inl_lsb] dnl_lsb [dict get $fit dnl_lsb] \
        step_min_lsb [dict get $fit step_min_lsb] \
        inl_uncal_lsb [dict get $raw inl_lsb] dnl_uncal_lsb [dict get $raw dnl_lsb] \
        step_min_uncal_lsb [dict get $raw step_min_lsb]
    foreach bit {6 7 8 9} {
        lappend figures word$bit [dict get $words $bit]
    }
    foreach bit {6 7 8 9} {
        lappend figures weight${bit}_lsb [dict get $weights $bit]
    }
    set ends 0
    foreach bit {6 7 8 9} {
        if {[dict get $words $bit] in {0 31}} {
            incr ends
        }
    }
    lappend figures readings [dict get $trim readings] meter_seed $seed \
        verify_inl_lsb [dict get $trim verify_inl_lsb] verify_dnl_lsb [dict get $trim verify_dnl_lsb] \
        trim_pass [expr {[dict get $trim bin] eq "pass"}] \
        kept_nominal [expr {[dict exists $trim kept] ? [dict get $trim kept] : 0}]
    lappend figures words_out_of_range $ends \
        switch_vref_ohm $vref_side \
        offset_mv [dict get $fit offset_mv] gain_error_pct [dict get $fit gain_error_pct] \
        ibias_ua [expr {1e6 * $ibias}] ibias_nominal_ua [expr {1e6 * $nominal}] \
        trim_simulations $calls \
        load_s [expr {($loaded - $start) / 1e3}] \
        trim_s [expr {($trimmed - $loaded) / 1e3}] \
        sweep_s [expr {($swept - $trimmed) / 1e3}] \
        sweep_uncal_s [expr {($finished - $buffered) / 1e3}]
    if {$at eq "output"} {
        lappend figures follow_max_mv [expr {1e3 * $follow}] \
            agreement_lsb $agreement \
            buffer_s [expr {($buffered - $swept) / 1e3}] \
            agreement_s [expr {($checked - $finished) / 1e3}]
    }

    Checked $figures
}

proc bench::Checked {figures} {
    foreach {name value} $figures {
        if {![linearity::Finite $value]} {
            error "figure $name is not a number: '$value'"
        }
    }
    return $figures
}

proc bench::Print {figures} {
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {$bench::main} {
    if {[catch {bench::Run} figures]} {
        bench::Stop
        puts "linearity: $figures"
        puts "linearity: no figure printed"
        exit 1
    }
    bench::Print $figures
}
