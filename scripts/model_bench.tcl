package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity_bench.tcl]
source [file join $root scripts model.tcl]

namespace eval model_bench {
    variable root $::root
    variable osdi [file join $::root build model thistle_dac.osdi]
    variable first 8
    variable last 1015
    variable kinds {}
    variable centre {6 16 7 16 8 16 9 16}
    # Words away from 16 on every trimmed bit, both directions, so that the
    # comparison leans on each fitted trim step.
    variable test {6 12 7 20 8 10 9 22}
    variable step_words {0 31}
    variable code 512
    variable band {10 100e3}
    variable bias_fraction 0.8
    variable follow_max 5e-3
}

# BLOCKS: CORE AND BUFFER

# Contribution of one trimmed bit (V at the ladder node) at each of the
# step words, the other words at 16, from codes 8 and 8 + 2^bit.
proc model_bench::Contributions {bit} {
    variable centre
    variable step_words
    variable first

    set measured {}
    foreach word $step_words {
        set words [dict replace $centre $bit $word]
        bench::Idle
        bench::Words $words
        set codes [list $first [expr {$first + (1 << $bit)}]]
        bench::Spice "alter vslot0 dc=[lindex $codes 0]"
        bench::Spice "alter vslot1 dc=[lindex $codes 1]"
        bench::Spice "dc vselect 0 1 1"
        set points [bench::Points step$bit.$word]
        bench::Expect $points $codes "trim step of bit $bit, word $word"
        bench::Live $points "trim step of bit $bit, word $word"
        lassign [lmap point $points {dict get $point ladder}] base top
        lappend measured $word [expr {$top - $base}]
    }
    return $measured
}

# Buffer offset at midscale, out - in from its swept transfer.
proc model_bench::Offset {transfer vref} {
    lassign $transfer inputs outputs
    set middle [expr {$vref / 2.0}]
    expr {[lindex [linearity::transfer $inputs $outputs [list $middle]] 0] - $middle}
}

# BLOCKS: LOOP AND NOISE

proc model_bench::WriteSmallSignal {path header netlist} {
    variable code

    set deck [list \
        "thistle-trim model bench, buffer loop and output noise" \
        "" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $bench::root benches dac_pins.spice]" \
        ".include [bench::Routes]" \
        "" \
        "* SUPPLY, POWER-DOWN AND CODE" \
        "vsupply vdd 0 {vdd}" \
        "vrefsource vrefpin 0 {vref}" \
        "vpd pdsource 0 0" \
        "vcode codeval 0 $code" \
        "" \
        "* BLOCKS" \
        "* Wired as in thistle_dac, with a series source from the buffer's out to" \
        "* its fb pin that breaks the loop for ac and is a short at DC and for .noise." \
        "xcore vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9" \
        "+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4" \
        "+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core" \
        "xamp vdd vssanalog ladder fb out pd ibias thistle_buffer" \
        "xbias vdd vssanalog pd ibias thistle_bias" \
        "rroutevssanalog vssanalog 0 {route_vss_analog_ohm}" \
        "cibias ibias 0 20f" \
        "vinject fb out dc 0 ac 0" \
        ".end"]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Value of 'name = number' among ngspice's lines.
proc model_bench::Read {lines name} {
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value] && [linearity::Finite $value]} {
            return $value
        }
    }
    error "ngspice printed no value for $name"
}

# Unity-gain frequency of the loop and the output noise at one code, from an
# operating point whose bias and tracking are checked first.
proc model_bench::SmallSignal {directory header netlist} {
    variable band
    variable bias_fraction
    variable follow_max

    set deck [file join $directory small_signal.sp]
    WriteSmallSignal $deck $header $netlist
    bench::Start $directory $deck
    bench::Spice "op"
    set lines [bench::Spice "print (v(xbias.rtop)-v(xbias.rbot))*(-i(vreplica)) 0.1965e-3*v(kelvin)*(-i(vreplica)) v(out)-v(ladder)"]
    set values {}
    foreach line $lines {
        if {[regexp {=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 3} {
        error "small-signal operating point: expected three values, got {$lines}"
    }
    lassign $values ibias nominal follow
    if {![linearity::bias_live $ibias $nominal $bias_fraction]} {
        error [format "small-signal operating point: bias %.3g uA, under %.0f%% of %.3g uA" \
            [expr {1e6 * $ibias}] [expr {100 * $bias_fraction}] [expr {1e6 * $nominal}]]
    }
    if {abs($follow) > $follow_max} {
        error [format "small-signal operating point: out - ladder is %.3g mV" [expr {1e3 * $follow}]]
    }

    bench::Spice "alter @vinject\[acmag\] = 1"
    bench::Spice "ac dec 40 10 1g"
    bench::Spice "let gain = -v(out)/v(fb)"
    bench::Spice "let gain_db = vdb(gain)"
    set unity [Read [bench::Spice "meas ac unity when gain_db=0 fall=1"] unity]

    bench::Spice "alter @vinject\[acmag\] = 0"
    bench::Spice "alter @vrefsource\[acmag\] = 1"
    lassign $band low high
    bench::Spice "noise v(out) vrefsource dec 20 $low $high"
    set file [file join $directory noise_spectrum.txt]
    file delete $file
    bench::Spice "setplot previous"
    bench::Spice "wrdata $file onoise_spectrum"
    bench::Spice "setplot next"
    set total [Read [bench::Spice "print onoise_total"] onoise_total]
    bench::Stop

    set frequencies {}
    set densities {}
    set channel [open $file r]
    foreach row [lrange [split [string trim [read $channel]] \n] 1 end] {
        if {[llength $row] != 2} {
            close $channel
            error "noise spectrum has a garbled row: '$row'"
        }
        lappend frequencies [lindex $row 0]
        lappend densities [lindex $row 1]
    }
    close $channel
    dict create unity $unity total $total frequencies $frequencies densities $densities
}

# MODEL

proc model_bench::WriteModel {path header parameters sweeps} {
    variable first
    variable last

    set deck [list \
        "thistle-trim model bench, the Verilog-A model" \
        "" \
        ".include $header" \
        ".include [file join $bench::root benches dac_pins.spice]" \
        ".include [bench::Routes]" \
        "" \
        "vsupply vdd 0 {vdd}" \
        "vrefsource vrefpin 0 {vref}" \
        "vpd pdsource 0 0" \
        "vcode codeval 0 $first" \
        "" \
        "ndac vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9" \
        "+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4" \
        "+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac_fitted" \
        [model::card thistle_dac_fitted $parameters] \
        ".end"]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# The compiled model's output over codes first to last at each set of words,
# then its noise at the small-signal code.
proc model_bench::Model {directory header parameters sweeps} {
    variable osdi
    variable first
    variable last
    variable code
    variable band

    set deck [file join $directory model.sp]
    WriteModel $deck $header $parameters $sweeps
    bench::Start $directory $deck [list $osdi]

    set results [dict create]
    foreach {name words} $sweeps {
        bench::Words $words
        bench::Spice "dc vcode $first $last 1"
        set points [bench::Points model_$name {v(codeval) v(out)} {code out}]
        set expected {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend expected $index
        }
        bench::Expect $points $expected "model sweep $name"
        dict set results $name [bench::Volts $points]
    }

    bench::Spice "alter vcode dc=$code"
    bench::Spice "op"
    bench::Spice "alter @vrefsource\[acmag\] = 1"
    lassign $band low high
    bench::Spice "noise v(out) vrefsource dec 20 $low $high"
    dict set results noise [Read [bench::Spice "print onoise_total"] onoise_total]
    bench::Stop
    return $results
}

# MAIN

proc model_bench::Run {} {
    variable centre
    variable test
    variable first
    variable last
    variable band
    variable osdi

    set directory [bench::Setting SIGNOFF_DIR 0]
    set header [bench::Setting SIGNOFF_HEADER 0]
    set netlist [bench::Setting SIGNOFF_NETLIST 0]
    set vdd [bench::Setting SIGNOFF_VDD]
    set temp [bench::Setting SIGNOFF_TEMP]
    set vref [bench::Setting SIGNOFF_VREF]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "$file is missing"
        }
    }
    if {![file readable $osdi]} {
        error "$osdi is missing; run make model"
    }
    variable kinds [Extracted $netlist]
    set extracted [dict get $kinds thistle_core]

    # core and buffer at the corner
    set stripped [dc_netlist::write $netlist [file join $directory cells_dc.spice] {thistle_core thistle_buffer thistle_bias}]
    set deck [file join $directory transistors.sp]
    bench::WriteDeck $deck $header $stripped
    set start [clock milliseconds]
    bench::Start $directory $deck
    bench::Spice "save [join $bench::probes]"
    bench::Condition $vdd $temp
    bench::Link apart

    set fit_ladder [bench::Sweep $centre fit]
    set measured [dict create]
    foreach bit {6 7 8 9} {
        dict set measured $bit [Contributions $bit]
    }
    set transfer [bench::Buffer $vref]
    set test_ladder [bench::Sweep $test test]
    set fit_out [bench::Combine $fit_ladder $transfer fit]
    set test_out [bench::Combine $test_ladder $transfer test]
    set agreement [bench::Agreement $test $test_out $vref]
    bench::Stop
    set swept [clock milliseconds]

    # parameters from the blocks
    set ladder_volts [dict create]
    foreach point $fit_ladder {
        dict set ladder_volts [dict get $point code] [dict get $point ladder]
    }
    set fit [linearity::weights $ladder_volts $first $last $vref]
    set parameters [dict create]
    dict for {bit weight} [dict get $fit weights] {
        dict set parameters weight$bit [expr {$weight / 1024.0}]
    }
    dict for {bit step} [model::steps $measured $vref] {
        dict set parameters step$bit $step
    }
    set buffer_offset [Offset $transfer $vref]
    dict set parameters offset [expr {1e-3 * [dict get $fit offset_mv] + $buffer_offset}]

    set small [SmallSignal $directory $header $netlist]
    dict set parameters pole [dict get $small unity]
    set noise [model::noise_fit [dict get $small frequencies] [dict get $small densities]]
    dict set parameters white [dict get $noise white]
    dict set parameters flicker [dict get $noise flicker]
    set measured_small [clock milliseconds]

    # the model's own calibration, then every sweep on the compiled model
    set calibration [calibrate::trim [list model_bench::Measure $parameters $vref]]
    set words [dict get $calibration words]
    set model [Model $directory $header $parameters [list centre $centre test $test calibrated $words]]
    set finished [clock milliseconds]

    lassign [model::compare [dict get $model centre] [bench::Volts $fit_out] $first $last $vref] error_centre code_centre
    lassign [model::compare [dict get $model test] [bench::Volts $test_out] $first $last $vref] error_test code_test
    set calibrated [linearity::analyse [dict get $model calibrated] $first $last $vref]
    set raw [linearity::analyse [dict get $model centre] $first $last $vref]
    lassign $band low high

    set figures [list \
        error_lsb [expr {max($error_centre, $error_test)}] \
        error_centre_lsb $error_centre error_centre_code $code_centre \
        error_test_lsb $error_test error_test_code $code_test \
        core_extracted $extracted \
        fit_residual_lsb [dict get $fit residual_lsb] \
        agreement_lsb $agreement]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend figures weight${bit}_lsb [expr {1024.0 * [dict get $parameters weight$bit]}]
    }
    set steps {}
    foreach bit {6 7 8 9} {
        set step [expr {1024.0 * [dict get $parameters step$bit]}]
        lappend steps $step
        lappend figures step${bit}_lsb $step
    }
    lappend figures trim_step_min_lsb [tcl::mathfunc::min {*}$steps] \
        trim_step_max_lsb [tcl::mathfunc::max {*}$steps] \
        offset_mv [expr {1e3 * [dict get $parameters offset]}] \
        buffer_offset_mv [expr {1e3 * $buffer_offset}] \
        pole_khz [expr {1e-3 * [dict get $parameters pole]}] \
        white_nv [expr {1e9 * sqrt([dict get $parameters white])}] \
        flicker_corner_hz [expr {[dict get $parameters white] > 0 ? [dict get $parameters flicker] / [dict get $parameters white] : 0}] \
        noise_uv [expr {1e6 * [dict get $small total]}] \
        noise_fit_uv [expr {1e6 * [model::noise_total [dict get $parameters white] [dict get $parameters flicker] $low $high]}] \
        model_noise_uv [expr {1e6 * [dict get $model noise]}]
    foreach bit {6 7 8 9} {
        lappend figures model_word$bit [dict get $words $bit]
    }
    lappend figures model_inl_lsb [dict get $calibrated inl_lsb] model_dnl_lsb [dict get $calibrated dnl_lsb] \
        model_inl_uncal_lsb [dict get $raw inl_lsb] model_dnl_uncal_lsb [dict get $raw dnl_lsb] \
        model_gain_error_pct [dict get $raw gain_error_pct] \
        transistors_s [expr {($swept - $start) / 1e3}] \
        small_signal_s [expr {($measured_small - $swept) / 1e3}] \
        model_s [expr {($finished - $measured_small) / 1e3}]

    bench::Checked $figures
}

# Measure callback of calibrate::trim on the model's equations, which the
# compiled model then checks over the whole sweep.
proc model_bench::Measure {parameters vref words codes} {
    model::evaluate $parameters $words $codes $vref
}

# signoff heads an extracted cell's netlist with this line. The answer is a
# dictionary of each block's 1 (extracted) or 0 (schematic).
proc model_bench::Extracted {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set kinds {}
    foreach cell {thistle_core thistle_buffer thistle_bias} {
        if {![regexp -line "^\\.subckt\\s+$cell\\s" $text]} {
            error "$netlist holds no $cell"
        }
        dict set kinds $cell [expr {[string first "* $cell, extracted by the project" $text] >= 0}]
    }
    return $kinds
}

if {[catch {model_bench::Run} figures]} {
    bench::Stop
    puts "model: $figures"
    puts "model: no figure printed"
    exit 1
}
bench::Print $figures
set sides {}
foreach {cell drawn} $model_bench::kinds {
    lappend sides "$cell [expr {$drawn ? {extracted} : {schematic}}]"
}
puts "model: transistor side [join $sides {, }]"
