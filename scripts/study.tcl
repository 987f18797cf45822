package require Tcl 8.6
package require math::special

set study_scripts [file dirname [file normalize [info script]]]
source [file join $study_scripts ladder_lengths.tcl]
source [file join [file dirname $study_scripts] trim calibrate.tcl]
source [file join $study_scripts linearity.tcl]

namespace eval study {
    variable root [file dirname $::study_scripts]
    variable matching 0.015                 ;# um, sigma of dR/R times sqrt(W L)
    variable trim_bits {9 8 7 6}
    variable lengths {2 3 4 5 6}
    variable draws 500
    variable first_seed 1
    variable first_code 8
    variable last_code 1015
    variable inl_limit 1.0
    variable dnl_limit 0.75
    variable stretch_limit 0.5
    variable gnuplot gnuplot
    variable factors [dict create]
    variable applied [dict create]
}

# CHECKS

proc study::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "study: $what is not a finite number: '$value'"
    }
    return $value
}

proc study::Positive {value what} {
    if {[Number $value $what] <= 0} {
        error "study: $what must be positive, got $value"
    }
    return $value
}

# calibrate::trim reads words of at most two digits, so 6 bits is the limit.
proc study::Length {nc} {
    if {![regexp {^[1-6]$} $nc]} {
        error "study: a calibration ladder has 1 to 6 bits, got '$nc'"
    }
    return $nc
}

# RESISTOR DRAW
# Each element passes through its draw's factor, keyed by its two nodes, so
# design::build stays as the sizing script wrote it.

if {[info commands ::array::nominal_resistor] eq ""} {
    rename ::array::resistor ::array::nominal_resistor
    proc ::array::resistor {a b ohms} {
        set key [list $a $b]
        if {[dict exists $::study::factors $key]} {
            dict set ::study::applied $key 1
            set ohms [expr {$ohms * [dict get $::study::factors $key]}]
        }
        nominal_resistor $a $b $ohms
    }
}

proc study::sigma {w l} {
    variable matching
    Positive $w "width"
    Positive $l "length"
    expr {$matching / sqrt($w * $l)}
}

# Box-Muller, one value per pair
proc study::gaussian {} {
    set radius [expr {sqrt(-2.0 * log(rand()))}]
    expr {$radius * cos(2.0 * acos(-1.0) * rand())}
}

# rppd units as {{node node} w l}
proc study::units {} {
    set unit_w $design::unit_w
    set unit_l $design::unit_l
    set trim_w $design::trim_w
    set trim_l $design::trim_l
    set units {}

    # main ladder
    foreach key {{st t1} {t1 n0}} {
        lappend units [list $key $unit_w $unit_l]
    }
    for {set k 0} {$k < 10} {incr k} {
        set middle [expr {$k < 6 ? "h$k" : "m$k"}]
        lappend units [list [list s$k $middle] $unit_w $unit_l]
        lappend units [list [list $middle n$k] $unit_w $unit_l]
        if {$k < 9} {
            set l [expr {$k >= 6 ? [dict get $design::series_l $k] : $unit_l}]
            lappend units [list [list n$k n[expr {$k + 1}]] $unit_w $l]
        }
    }

    # attenuators and calibration ladders
    foreach k {6 7 8 9} {
        set bends [dict get $design::attenuator_bends $k]
        set l [expr {($bends + 1) * [design::attenuator_l $k]}]
        lappend units [list [list m$k c${k}_4] $design::attenuator_w $l]
        foreach key [list [list c${k}_t c${k}_u] [list c${k}_u c${k}_0]] {
            lappend units [list $key $trim_w $trim_l]
        }
        for {set j 0} {$j < 5} {incr j} {
            lappend units [list [list c${k}_s$j c${k}_h$j] $trim_w $trim_l]
            lappend units [list [list c${k}_h$j c${k}_$j] $trim_w $trim_l]
            if {$j < 4} {
                lappend units [list [list c${k}_$j c${k}_[expr {$j + 1}]] $trim_w $trim_l]
            }
        }
    }
    return $units
}

# Every element left out of the draw must be a switch or a route, so that a
# resistor added to design::build cannot escape its mismatch unnoticed.
proc study::check_units {units} {
    set drawn [dict create]
    foreach unit $units {
        dict set drawn [lindex $unit 0] 1
    }
    design::build 1023 {6 31 7 31 8 31 9 31}
    set found 0
    foreach element $array::elements {
        lassign $element a b
        if {[dict exists $drawn [list $a $b]]} {
            incr found
        } elseif {!([regexp {^(vref|vrefi|vss)$} $a] || [regexp {^(vref|vrefi|vss)$} $b]
                || [regexp {^s([6-9])$} $a -> bit] && [regexp "^c${bit}_s\[0-4\]\$" $b])} {
            error "study: resistor $a $b is neither drawn nor a switch or route"
        }
    }
    if {$found != [dict size $drawn]} {
        error "study: [expr {[dict size $drawn] - $found}] drawn units are not in the network"
    }
}

proc study::draw {seed units} {
    if {![string is integer -strict $seed]} {
        error "study: seed '$seed' is not an integer"
    }
    expr {srand($seed)}
    set draw [dict create]
    foreach unit $units {
        lassign $unit key w l
        dict set draw $key [expr {1.0 + [sigma $w $l] * [gaussian]}]
    }
    return $draw
}

# NODAL SOLUTION

# Output (V) of one code and words under a draw's factors. Every factor must
# land on an element of the network.
proc study::solve {draw code words} {
    variable factors
    variable applied
    set factors $draw
    set applied [dict create]
    try {
        set volts [design::output $code $words]
        if {[dict size $applied] != [dict size $draw]} {
            set missing [lmap key [dict keys $draw] {
                if {[dict exists $applied $key]} continue
                set key
            }]
            error "study: no resistor between [join [lindex $missing 0] { and }] in the network"
        }
    } finally {
        set factors [dict create]
    }
    return $volts
}

# Bit weights at words 16, fractions of vref. The network is linear and
# V(0) is 0 at any word, so each weight is V(2^bit) / vref.
proc study::weights {draw} {
    set centre {6 16 7 16 8 16 9 16}
    set zero [solve $draw 0 $centre]
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend weights [expr {([solve $draw [expr {1 << $bit}] $centre] - $zero) / $design::vref}]
    }
    return $weights
}

# 5-bit trim steps from words 0 and 31
proc study::steps {draw} {
    set steps [dict create]
    foreach bit {6 7 8 9} {
        set code [expr {1 << $bit}]
        set low [solve $draw $code [dict create 6 16 7 16 8 16 9 16 $bit 0]]
        set high [solve $draw $code [dict create 6 16 7 16 8 16 9 16 $bit 31]]
        dict set steps $bit [expr {($high - $low) / 31.0 / $design::vref}]
    }
    return $steps
}

# Largest gap (LSB_ref) between the network and the sum of its weights at
# the major carries. The bit switches differ between their vref and vss sides,
# so the network does not superpose exactly.
proc study::departure {draw weights} {
    set lsb_ref [expr {[tcl::mathop::+ {*}[lrange $weights 0 5]] / 63.0}]
    set worst 0.0
    foreach code {63 64 127 128 255 256 511 512 682 767 768 1015} {
        set sum 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + [lindex $weights $bit]}]
            }
        }
        set volts [solve $draw $code {6 16 7 16 8 16 9 16}]
        set worst [expr {max($worst, abs($volts / $design::vref - $sum) / $lsb_ref)}]
    }
    return $worst
}

proc study::parameters {draw} {
    dict create weights [weights $draw] steps [steps $draw]
}

# Trimmed bits' errors in LSB_ref
proc study::errors {weights} {
    set lsb_ref [expr {[tcl::mathop::+ {*}[lrange $weights 0 5]] / 63.0}]
    set errors [dict create]
    foreach bit {6 7 8 9} {
        dict set errors $bit [expr {[lindex $weights $bit] / $lsb_ref - (1 << $bit)}]
    }
    return $errors
}

# First-order error sigmas in LSB_ref
proc study::error_sigmas {units {delta 1e-4}} {
    set variance [dict create 6 0.0 7 0.0 8 0.0 9 0.0]
    foreach unit $units {
        lassign $unit key w l
        set up [errors [weights [dict create $key [expr {1.0 + $delta}]]]]
        set down [errors [weights [dict create $key [expr {1.0 - $delta}]]]]
        set spread [sigma $w $l]
        foreach bit {6 7 8 9} {
            set slope [expr {([dict get $up $bit] - [dict get $down $bit]) / (2.0 * $delta)}]
            dict set variance $bit [expr {[dict get $variance $bit] + ($slope * $spread) ** 2}]
        }
    }
    dict map {bit value} $variance {expr {sqrt($value)}}
}

# MODEL
# out = vref * sum over set bits of (weight + step * (word - 16)) with the
# offset at 0, which the endpoint fit removes. An nc-bit ladder keeps the
# attenuator, so its step is the 5-bit step times 32 / 2^nc about 2^(nc - 1).

proc study::contributions {parameters words nc} {
    Length $nc
    set scale [expr {32.0 / (1 << $nc)}]
    set centre [expr {1 << ($nc - 1)}]
    set weights [dict get $parameters weights]
    set steps [dict get $parameters steps]
    set result {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set weight [lindex $weights $bit]
        if {$bit >= 6} {
            set word [dict get $words $bit]
            set weight [expr {$weight + [dict get $steps $bit] * $scale * ($word - $centre)}]
        }
        lappend result [expr {$design::vref * $weight}]
    }
    return $result
}

# Volts of codes 0 to 1023
proc study::levels {contributions} {
    set levels {0.0}
    set top 0
    for {set code 1} {$code < 1024} {incr code} {
        if {$code == (2 << $top)} {
            incr top
        }
        lappend levels [expr {[lindex $levels [expr {$code - (1 << $top)}]] + [lindex $contributions $top]}]
    }
    return $levels
}

# Measure callback of calibrate::trim
proc study::measure {parameters nc words codes} {
    set levels [contributions $parameters $words $nc]
    lmap code $codes {
        set volts 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {($code >> $bit) & 1} {
                set volts [expr {$volts + [lindex $levels $bit]}]
            }
        }
        set volts
    }
}

# CALIBRATION

# Untrimmed bits stay at the centre word. A failed calibration returns its
# error as failure rather than stopping the run.
proc study::trim {parameters count nc} {
    variable trim_bits
    Length $nc
    if {![string is integer -strict $count] || $count < 0 || $count > 4} {
        error "study: the number of trimmed bits is 0 to 4, got '$count'"
    }
    set centre [expr {1 << ($nc - 1)}]
    set words [dict create 6 $centre 7 $centre 8 $centre 9 $centre]
    set outcome [dict create words $words out_of_range {} unreachable {} failure {}]
    if {$count == 0} {
        return $outcome
    }

    set saved [lmap name {trimmed nominal last_word step_lsb} {set ::calibrate::$name}]
    set ::calibrate::trimmed [lrange $trim_bits 0 [expr {$count - 1}]]
    set ::calibrate::nominal $centre
    set ::calibrate::last_word [expr {(1 << $nc) - 1}]
    set ::calibrate::step_lsb [expr {0.25 * 32.0 / (1 << $nc)}]
    try {
        set status [catch {::calibrate::trim [list study::measure $parameters $nc]} result]
    } finally {
        foreach name {trimmed nominal last_word step_lsb} value $saved {
            set ::calibrate::$name $value
        }
    }
    if {$status} {
        dict set outcome failure $result
        return $outcome
    }
    dict set outcome words [dict merge $words [dict get $result words]]
    dict set outcome out_of_range [dict get $result out_of_range]
    dict set outcome unreachable [dict get $result unreachable]
    return $outcome
}

# INL, DNL (LSB, endpoint fit) and monotonicity at the given words. A failed
# calibration counts as infinite INL and DNL, so it misses every row.
proc study::figures {parameters outcome nc} {
    variable first_code
    variable last_code
    if {[dict get $outcome failure] ne ""} {
        return [dict create inl Inf dnl Inf monotonic 0]
    }
    set levels [levels [contributions $parameters [dict get $outcome words] $nc]]
    set volts [dict create]
    for {set code $first_code} {$code <= $last_code} {incr code} {
        dict set volts $code [lindex $levels $code]
    }
    set figures [::linearity::analyse $volts $first_code $last_code $design::vref]
    dict create inl [dict get $figures inl_lsb] dnl [dict get $figures dnl_lsb] \
        monotonic [expr {[dict get $figures step_min_lsb] > 0}]
}

# STATISTICS

proc study::summary {values} {
    if {[catch {llength $values} count] || $count == 0} {
        error "study: no values to summarise"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "study: '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    dict create mean [expr {[tcl::mathop::+ {*}$values] / double($count)}] \
        median $median worst $worst
}

proc study::fraction {values limit} {
    Number $limit "limit"
    if {[llength $values] == 0} {
        error "study: no values to count"
    }
    set met 0
    foreach value $values {
        if {$value <= $limit} {
            incr met
        }
    }
    expr {double($met) / [llength $values]}
}

# BOUNDS

# Gaussian probability within low to high
proc study::within {mean sigma low high} {
    foreach {name value} [list mean $mean sigma $sigma low $low high $high] {
        Number $value $name
    }
    if {$sigma < 0 || $low > $high} {
        error "study: needs sigma >= 0 and low <= high, got $sigma, $low, $high"
    }
    if {$sigma == 0} {
        return [expr {$mean >= $low && $mean <= $high ? 1.0 : 0.0}]
    }
    set scale [expr {$sigma * sqrt(2.0)}]
    expr {0.5 * ([math::special::erf [expr {($high - $mean) / $scale}]]
        - [math::special::erf [expr {($low - $mean) / $scale}]])}
}

# Product over bits of the chance that the correction a bit needs, minus its
# error, lies within the span of its words. Each bit is a dict of mean,
# sigma, low and high, all in LSB.
proc study::yield_bound {bits} {
    set product 1.0
    foreach bit $bits {
        foreach key {mean sigma low high} {
            if {![dict exists $bit $key]} {
                error "study: a bit of the yield bound has no $key: {$bit}"
            }
        }
        set probability [within [dict get $bit mean] [dict get $bit sigma] \
            [expr {-[dict get $bit high]}] [expr {-[dict get $bit low]}]]
        set product [expr {$product * $probability}]
    }
    return $product
}

# Mean INL (LSB) from the paper's equation 14 with count trimmed MSBs, sigma
# for 0.577 T and an nc-bit ladder of step * 2^(5 - nc) LSB. The untrimmed
# bits make a conventional ladder of 10 - count bits, and the floor is 0.297
# (2^-1.75) times the MSB step, as in the paper. nc may be fractional.
proc study::formula {sigma count nc step} {
    Positive $sigma "sigma"
    Positive $step "step"
    Positive $nc "calibration length"
    if {![string is integer -strict $count] || $count < 0 || $count > 4} {
        error "study: the number of trimmed bits is 0 to 4, got '$count'"
    }
    set conventional [expr {$sigma * 2.0 ** (10 - $count)}]
    if {$count == 0} {
        return $conventional
    }
    set floor [expr {2.0 ** -1.75 * $step * 2.0 ** (5 - $nc)}]
    expr {$conventional / (1.0 + $conventional / $floor)}
}

# Equation 13 with the MSB step matched: a paper ladder of NC' bits trims
# the MSB in steps of 2^(9 - NC') LSB, ours in step * 2^(5 - nc).
proc study::criterion {sigma step} {
    Positive $sigma "sigma"
    Positive $step "step"
    set tolerance [expr {sqrt(3.0) * $sigma}]
    expr {7.887 - 10 - log($tolerance) / log(2) - 4 + log($step) / log(2)}
}

# Length where floor meets untrimmed INL
proc study::knee {sigma count step} {
    Positive $sigma "sigma"
    Positive $step "step"
    expr {$count - 6.75 + (log($step) - log($sigma)) / log(2)}
}

# OPTIONS

proc study::options {arguments} {
    variable draws
    variable first_seed
    set result [dict create draws $draws seed $first_seed doc [file join $study::root doc] \
        work [file join $study::root build study]]
    if {[llength $arguments] % 2} {
        error "study: options come in pairs, got '$arguments'\nusage: tclsh scripts/study.tcl ?-draws N? ?-seed S? ?-doc folder? ?-work folder?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -draws {
                if {![string is integer -strict $value] || $value < 1} {
                    error "study: -draws needs a positive integer, got '$value'"
                }
                dict set result draws $value
            }
            -seed {
                if {![string is integer -strict $value] || $value < 0} {
                    error "study: -seed needs an integer 0 or more, got '$value'"
                }
                dict set result seed $value
            }
            -doc - -work {
                dict set result [string range $option 1 end] $value
            }
            default {
                error "study: unknown option '$option'"
            }
        }
    }
    return $result
}

proc study::need_gnuplot {} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} {
        error "study: gnuplot is missing, so doc/study.png cannot be drawn (Debian package gnuplot-nox)"
    }
}

# RUN

proc study::settings {} {
    variable lengths
    set settings [list {0 5}]
    foreach count {1 2 3 4} {
        foreach nc $lengths {
            lappend settings [list $count $nc]
        }
    }
    return $settings
}

proc study::run {options} {
    variable trim_bits
    variable inl_limit
    variable dnl_limit
    variable stretch_limit

    set started [clock milliseconds]
    need_gnuplot
    design::size_series
    set units [units]
    check_units $units

    # nominal design and analytical spread
    set nominal [parameters {}]
    set nominal_weights [dict get $nominal weights]
    set lsb_ref [expr {[tcl::mathop::+ {*}[lrange $nominal_weights 0 5]] / 63.0}]
    set nominal_errors [errors $nominal_weights]
    set sigmas [error_sigmas $units]
    set unit_sigma [sigma $design::unit_w $design::unit_l]
    set msb_step [expr {[dict get $nominal steps 9] / $lsb_ref}]
    set departure [departure {} $nominal_weights]
    puts [format "%d units drawn, main unit sigma %.5f, nominal bit-9 step %.4f LSB" \
        [llength $units] $unit_sigma $msb_step]
    foreach bit $trim_bits {
        puts [format "bit %d  nominal error %+.4f LSB  analytical sigma %.4f LSB" \
            $bit [dict get $nominal_errors $bit] [dict get $sigmas $bit]]
    }

    # draws
    set settings [settings]
    set records [dict create]
    set bit_errors [dict create 6 {} 7 {} 8 {} 9 {}]
    set count [dict get $options draws]
    set first [dict get $options seed]
    for {set index 0} {$index < $count} {incr index} {
        set seed [expr {$first + $index}]
        set parameters [parameters [draw $seed $units]]
        dict for {bit value} [errors [dict get $parameters weights]] {
            dict lappend bit_errors $bit $value
        }
        foreach setting $settings {
            lassign $setting trimmed nc
            set outcome [trim $parameters $trimmed $nc]
            set figures [figures $parameters $outcome $nc]
            dict lappend records $setting [dict merge $outcome $figures [dict create seed $seed]]
        }
        if {($index + 1) % 50 == 0} {
            puts [format "%d draws, %.0f s" [expr {$index + 1}] [expr {([clock milliseconds] - $started) / 1e3}]]
        }
    }

    # figures per setting
    set results [dict create]
    foreach setting $settings {
        lassign $setting trimmed nc
        set draws [dict get $records $setting]
        set inl [lmap record $draws {dict get $record inl}]
        set dnl [lmap record $draws {dict get $record dnl}]
        set misses {}
        set failures 0
        set ends 0
        foreach record $draws {
            if {[dict get $record failure] ne ""} {
                incr failures
                lappend misses [format "seed %d: calibration failed, %s" [dict get $record seed] [dict get $record failure]]
            } elseif {[llength [dict get $record out_of_range]]} {
                incr ends
                set ranges [lmap bit [dict get $record out_of_range] {
                    format "bit %d at word %d" $bit [dict get $record words $bit]
                }]
                lappend misses [format "seed %d: %s" [dict get $record seed] [join $ranges ", "]]
            }
        }
        set scale [expr {32.0 / (1 << $nc)}]
        set centre [expr {1 << ($nc - 1)}]
        set bits [lmap bit [lrange $trim_bits 0 [expr {$trimmed - 1}]] {
            set step [expr {[dict get $nominal steps $bit] / $lsb_ref * $scale}]
            dict create mean [dict get $nominal_errors $bit] sigma [dict get $sigmas $bit] \
                low [expr {-$centre * $step}] high [expr {($centre - 1) * $step}]
        }]
        dict set results $setting [dict create \
            inl [summary $inl] dnl [summary $dnl] \
            inl_met [fraction $inl $inl_limit] dnl_met [fraction $dnl $dnl_limit] \
            stretch_met [fraction $inl $stretch_limit] \
            monotonic [expr {[tcl::mathop::+ {*}[lmap record $draws {dict get $record monotonic}]] / double([llength $draws])}] \
            failures $failures ends $ends \
            in_range [expr {1.0 - double($ends + $failures) / [llength $draws]}] \
            reachable [expr {1.0 - double([llength [lsearch -all -not -exact [lmap record $draws {dict get $record unreachable}] {}]] + $failures) / [llength $draws]}] \
            formula [formula $unit_sigma $trimmed $nc $msb_step] \
            bound [expr {$trimmed ? [yield_bound $bits] : ""}] \
            misses $misses]
    }

    set bit_sigmas [dict map {bit values} $bit_errors {
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        expr {sqrt($sum / max(1, [llength $values] - 1))}
    }]

    set study [dict create options $options results $results settings $settings \
        units $units unit_sigma $unit_sigma msb_step $msb_step lsb_ref $lsb_ref \
        nominal_errors $nominal_errors sigmas $sigmas bit_sigmas $bit_sigmas \
        nominal_steps $nominal departure $departure]
    report $study
    file mkdir [dict get $options work] [dict get $options doc]
    write_records [file join [dict get $options work] draws.csv] $records $settings
    plot $study
    write_page $study
    puts [format "study took %.0f s" [expr {([clock milliseconds] - $started) / 1e3}]]
}

# REPORT

proc study::Setting {trimmed nc} {
    if {$trimmed == 0} {
        return [list 0 -]
    }
    list $trimmed $nc
}

proc study::Share {value} {
    format "%.1f%%" [expr {100.0 * $value}]
}

proc study::report {study} {
    set results [dict get $study results]
    foreach bit {9 8 7 6} {
        puts [format "bit %d error sigma: first-order %.4f LSB, Monte Carlo %.4f LSB" $bit \
            [dict get $study sigmas $bit] [dict get $study bit_sigmas $bit]]
    }
    puts [format "%-3s %-2s  %-22s  %-22s  %6s %6s %6s %6s  %4s  %7s  %7s" M NC \
        "INL mean/median/worst" "DNL mean/median/worst" "INL<=1" "DNL<=.75" "INL<=.5" mono ends formula bound]
    foreach setting [dict get $study settings] {
        lassign $setting trimmed nc
        set row [dict get $results $setting]
        lassign [Setting $trimmed $nc] shown_trimmed shown_nc
        set bound [dict get $row bound]
        puts [format "%-3s %-2s  %6.3f %6.3f %7.3f  %6.3f %6.3f %7.3f  %6s %6s %6s %6s  %4d  %7.3f  %7s" \
            $shown_trimmed $shown_nc \
            {*}[dict values [dict get $row inl]] {*}[dict values [dict get $row dnl]] \
            [Share [dict get $row inl_met]] [Share [dict get $row dnl_met]] \
            [Share [dict get $row stretch_met]] [Share [dict get $row monotonic]] \
            [expr {[dict get $row ends] + [dict get $row failures]}] [dict get $row formula] \
            [if {$bound eq ""} {string cat -} {format %.5f $bound}]]
    }
    foreach setting [dict get $study settings] {
        foreach miss [dict get $results $setting misses] {
            puts "miss at [lindex $setting 0] MSBs, NC [lindex $setting 1]: $miss"
        }
    }
}

proc study::write_records {path records settings} {
    set channel [open $path w]
    puts $channel "trimmed,nc,seed,inl_lsb,dnl_lsb,monotonic,word9,word8,word7,word6,out_of_range,failure"
    foreach setting $settings {
        lassign $setting trimmed nc
        foreach record [dict get $records $setting] {
            set words [dict get $record words]
            puts $channel [join [list $trimmed $nc [dict get $record seed] \
                [format %.5f [dict get $record inl]] [format %.5f [dict get $record dnl]] \
                [dict get $record monotonic] \
                [dict get $words 9] [dict get $words 8] [dict get $words 7] [dict get $words 6] \
                [join [dict get $record out_of_range] " "] \
                [string map {, ";" \n " "} [dict get $record failure]]] ,]
        }
    }
    close $channel
}

# PLOT

proc study::plot {study} {
    variable gnuplot
    variable lengths
    set options [dict get $study options]
    set results [dict get $study results]
    set work [dict get $options work]
    set data [file join $work study.dat]
    set lines [file join $work formula.dat]
    set script [file join $work study.gp]
    set image [file join [dict get $options doc] study.png]
    set count [dict get $options draws]
    set first [dict get $options seed]

    # Monte Carlo means, one column per number of trimmed MSBs
    set channel [open $data w]
    puts $channel "# nc  mean INL (LSB) with 0 1 2 3 4 trimmed MSBs"
    foreach nc $lengths {
        set row [list $nc [dict get $results {0 5} inl mean]]
        foreach trimmed {1 2 3 4} {
            lappend row [dict get $results [list $trimmed $nc] inl mean]
        }
        puts $channel [join $row " "]
    }
    close $channel

    set channel [open $lines w]
    puts $channel "# nc  formula INL (LSB) with 0 1 2 3 4 trimmed MSBs"
    set low [lindex $lengths 0]
    set high [lindex $lengths end]
    for {set i 0} {$i <= 40} {incr i} {
        set nc [expr {$low + ($high - $low) * $i / 40.0}]
        set row [list $nc]
        foreach trimmed {0 1 2 3 4} {
            lappend row [formula [dict get $study unit_sigma] $trimmed $nc [dict get $study msb_step]]
        }
        puts $channel [join $row " "]
    }
    close $channel

    set colours {#000000 #1b9e77 #d95f02 #7570b3 #e7298a}
    set plots {}
    foreach trimmed {0 1 2 3 4} colour $colours {
        set column [expr {$trimmed + 2}]
        set name [expr {$trimmed == 0 ? "uncalibrated" : $trimmed == 1 ? "1 MSB" : "$trimmed MSBs"}]
        lappend plots "'$data' using 1:$column with linespoints lw 1 pt 7 ps 1.2 lc rgb '$colour' title '$name, Monte Carlo'"
        lappend plots "'$lines' using 1:$column with lines lw 2 dt 2 lc rgb '$colour' title '$name, formula'"
    }
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 800,500 font 'Sans,10'" \
        "set output '$image'" \
        "set title 'Mean INL after calibration, model over $count resistor draws (seeds $first to [expr {$first + $count - 1}]), make study'" \
        "set xlabel 'calibration ladder bits NC'" \
        "set ylabel 'mean INL (LSB)'" \
        "set logscale y" \
        "set yrange \[0.02:3\]" \
        "set ytics (0.02, 0.05, 0.1, 0.2, 0.5, 1, 2)" \
        "set xtics 1" \
        "set grid" \
        "set key outside right" \
        "plot [join $plots {, }]"] \n]
    close $channel

    file delete $image
    if {[catch {exec {*}[auto_execok $gnuplot] $script 2>@1} output]} {
        error "study: gnuplot failed: $output"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "study: gnuplot wrote no $image"
    }
}

# PAGE

proc study::Lsb {value} {
    format %.3f $value
}

proc study::Percent {value {places 1}} {
    format "%.${places}f%%" [expr {100.0 * $value}]
}

proc study::Sentence {items {conjunction and}} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] $conjunction [lindex $items end]"
}

proc study::write_page {study} {
    variable lengths
    variable inl_limit
    variable dnl_limit
    variable stretch_limit
    set options [dict get $study options]
    set results [dict get $study results]
    set count [dict get $options draws]
    set first [dict get $options seed]
    set last [expr {$first + $count - 1}]
    set unit_sigma [dict get $study unit_sigma]
    set msb_step [dict get $study msb_step]
    set built [dict get $results {4 5}]
    set failed [tcl::mathop::+ {*}[lmap setting [dict get $study settings] {dict get $results $setting failures}]]
    set plain [dict get $results {0 5}]

    lappend out "# Calibration-length study" ""
    lappend out "This page and doc/study.png are generated by `make study`, which runs `tclsh scripts/study.tcl`. Every figure on it comes from one run of $count resistor draws, seeds $first to $last." ""
    lappend out "We studied how the INL and DNL after calibration depend on the calibration length, that is the number of trimmed MSBs (0 to 4) and the bits NC of each calibration ladder. The built design trims bits 9 to 6 with 5-bit ladders. The study computes the equations of the Verilog-A model in Tcl, out = offset + V(vref, vss) times the sum over set bits of (weight + step \u00d7 (word \u2212 16)), and does not run the compiled model." ""

    # METHOD
    lappend out "## Method" ""
    lappend out "- Each draw is seeded by `expr {srand(seed)}` and gives every rppd unit of the array its own factor 1 + sigma \u00d7 z, with z a Box-Muller Gaussian and sigma the kit's matching, 0.015 um / sqrt(W L)."
    lappend out "- The factors multiply the elements of the nodal network in scripts/ladder_lengths.tcl, with its series resistors sized as the layout uses them, switches and routes at their nominal values. Each R of the main ladder is one unit and each 2R two (a trimmed leg's halves are one unit each), and every unit is drawn on its own."
    lappend out [format "- From each draw we take the model's parameters. The ten weights are V(2^bit) / vref of the nodal solution at words 16, and each trim step comes from words 0 and 31. The model sums the weights, while the nominal network departs from that sum by up to %.3f LSB at its major carries, since each bit switch differs between its vref and vss sides." [dict get $study departure]]
    lappend out "- Each setting is calibrated by calibrate::trim of trim/calibrate.tcl, whose measure evaluates the model at the words and codes it asks for. Bits that are not trimmed stay at their centre word. An NC-bit ladder keeps the attenuator, so its span stays near 8 LSB, its step is the 5-bit step times 32 / 2^NC and its words run from 0 to 2^NC \u2212 1 about 2^(NC \u2212 1)."
    lappend out "- INL and DNL are endpoint-fit over codes $study::first_code to $study::last_code by linearity::analyse of scripts/linearity.tcl, with vref at $design::vref V and the offset at 0. A draw is monotonic when its smallest step is above 0."
    lappend out "- No draw is dropped. A word at 0 or at the top of its ladder is counted as out of range and its draw stays in every figure. A calibration that fails counts as infinite INL and DNL, and [expr {$failed ? "$failed calibrations failed in this run" : "none failed in this run"}]."
    lappend out ""

    set kinds [dict create]
    foreach kind [list "main ladder unit (R)" "series resistor n6 to n7" "series resistor n7 to n8" \
            "series resistor n8 to n9" "attenuator of bit 9" "attenuator of bit 8" "attenuator of bit 7" \
            "attenuator of bit 6" "calibration ladder unit (4R)"] {
        dict set kinds $kind {}
    }
    foreach unit [dict get $study units] {
        lassign $unit key w l
        lassign $key a b
        if {[regexp {^c\d_} $a] && [regexp {^c\d_} $b]} {
            set kind "calibration ladder unit (4R)"
        } elseif {[regexp {^m(\d)$} $a -> bit] && [regexp {^c\d_4$} $b]} {
            set kind "attenuator of bit $bit"
        } elseif {[regexp {^n([6-8])$} $a -> bit]} {
            set kind "series resistor n$bit to n[expr {$bit + 1}]"
        } else {
            set kind "main ladder unit (R)"
        }
        dict lappend kinds $kind [list $w $l]
    }
    lappend out "| Unit | Count | W (um) | L (um) | Sigma of dR/R |" "|---|---|---|---|---|"
    dict for {kind sizes} $kinds {
        if {[llength [lsort -unique $sizes]] != 1} {
            error "study: the units of '$kind' differ in size"
        }
        lassign [lindex $sizes 0] w l
        lappend out [format "| %s | %d | %.1f | %.2f | %.3f%% |" $kind [llength $sizes] $w $l [expr {100.0 * [sigma $w $l]}]]
    }
    lappend out ""

    # RESULTS
    lappend out "## Results" ""
    lappend out "INL and DNL are in LSB after calibration. The row without trimmed MSBs is the uncalibrated ladder. The limits are the specification's INL of $inl_limit LSB and DNL of $dnl_limit LSB, and its stretch INL of $stretch_limit LSB." ""
    lappend out "| Trimmed MSBs | NC | Bit-9 step (LSB) | INL mean | INL median | INL worst | DNL mean | DNL median | DNL worst | INL \u2264 $inl_limit | DNL \u2264 $dnl_limit | INL \u2264 $stretch_limit | Monotonic |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach setting [dict get $study settings] {
        lassign $setting trimmed nc
        set row [dict get $results $setting]
        if {$trimmed == 0} {
            set shown [list none none \u2212]
        } else {
            set shown [list $trimmed $nc [format %.4g [expr {$msb_step * 2.0 ** (5 - $nc)}]]]
        }
        lappend out "| [join $shown { | }] | [join [lmap value [dict values [dict get $row inl]] {Lsb $value}] { | }] | [join [lmap value [dict values [dict get $row dnl]] {Lsb $value}] { | }] | [Percent [dict get $row inl_met]] | [Percent [dict get $row dnl_met]] | [Percent [dict get $row stretch_met]] | [Percent [dict get $row monotonic]] |"
    }
    lappend out ""
    lappend out {![Mean INL after calibration against calibration length](study.png)} ""
    lappend out "The figure plots the mean INL after calibration of this run against NC, as points for each number of trimmed MSBs, and the adapted formula below as dashed lines. The uncalibrated mean is drawn at every NC." ""

    # BOUNDS
    lappend out "## Bounds" ""
    lappend out "The yield bound is the probability that every trimmed bit's error falls inside its trim span. Each bit's error is its distance from its share of LSB_ref, 2^bit \u00d7 (V(127) \u2212 V(64)) / 63. We take its sigma by first-order propagation through the nodal network, from the sensitivity of the bit's weight and of LSB_ref to every unit, times that unit's sigma, summed root-square. Its mean is the nominal design's error. The span runs from word 0 to the top word, at the nominal design's step from its words 0 and 31. We multiply the bits' Gaussian probabilities, which assumes the errors are independent. The MSB's calibration sets the targets of the other bits, and we neglect its rounding there." ""
    lappend out "| Bit | Nominal error (LSB) | Sigma, first order (LSB) | Sigma, Monte Carlo (LSB) | 5-bit span (LSB) |" "|---|---|---|---|---|"
    set steps [dict get $study nominal_steps steps]
    foreach bit {9 8 7 6} {
        set step [expr {[dict get $steps $bit] / [dict get $study lsb_ref]}]
        lappend out [format "| %d | %+.3f | %.3f | %.3f | %+.2f to %+.2f |" $bit \
            [dict get $study nominal_errors $bit] [dict get $study sigmas $bit] \
            [dict get $study bit_sigmas $bit] [expr {-16 * $step}] [expr {15 * $step}]]
    }
    lappend out ""

    lappend out "The mean-INL formula is equation 14 of \"A Digitally Calibrated R-2R Ladder Architecture for High Performance Digital-to-Analog Converters\" (section VI), 0.577 T 2^NR / (1 + 0.577 T 2^(NC + 2.75)). The paper trims every bit and each of its calibration ladders spans its bit's whole reference. Its formula joins the conventional ladder's mean INL, 0.577 T 2^NR (its equation 6), to a floor of 2^(NR \u2212 NC \u2212 2.75), which is 0.297 times its MSB trim step of 2^(NR \u2212 NC \u2212 1) LSB. We keep the form and put in our own two terms:" ""
    lappend out "- The floor is 0.297 times our bit-9 step of [format %.4f $msb_step] \u00d7 2^(5 \u2212 NC) LSB, since the attenuator stays."
    lappend out "- The conventional term is that of the untrimmed bits, which form a conventional ladder of 10 \u2212 M bits, so it is 0.577 T 2^(10 \u2212 M) for M trimmed MSBs."
    lappend out "- We read 0.577 T as the sigma of one resistor, since 0.577 = 1/sqrt(3) is the sigma of a uniform spread over \u00b1T. We put in the main unit's sigma, [format %.3f%% [expr {100.0 * $unit_sigma}]], so T = [format %.3f%% [expr {100.0 * sqrt(3.0) * $unit_sigma}]], inside the paper's range of 0.1% to 2%."
    lappend out ""
    lappend out [format "Equation 13, NC \u2265 7.887 \u2212 NR \u2212 log2(T), carries over by matching the MSB step. A paper ladder of NC' bits trims the MSB in steps of 2^(9 \u2212 NC') LSB and ours in %.4f \u00d7 2^(5 \u2212 NC) LSB, so NC' = NC + %.2f and the criterion becomes NC \u2265 %.2f. Every length studied meets it, because the attenuation already makes one step small next to the errors it corrects. At NR = 10 the paper's criterion falls where its floor is about 1.1 times the uncalibrated INL. In the adapted formula the floor meets the untrimmed bits' INL at NC = %s for 1 to 4 trimmed MSBs, and a longer ladder buys little beyond that." \
        $msb_step [expr {4 - log($msb_step) / log(2)}] [criterion $unit_sigma $msb_step] \
        [Sentence [lmap trimmed {1 2 3 4} {format %.1f [knee $unit_sigma $trimmed $msb_step]}]]]
    lappend out ""
    lappend out "The Monte Carlo columns count the draws with no word at an end (in range) and the draws whose every target lies within the span of the measured words (reachable), as calibrate::trim reports them."
    lappend out ""
    lappend out "| Trimmed MSBs | NC | Mean INL, Monte Carlo | Mean INL, formula | Draws with a word at an end | In range, Monte Carlo | Reachable, Monte Carlo | Yield bound |"
    lappend out "|---|---|---|---|---|---|---|---|"
    foreach setting [dict get $study settings] {
        lassign $setting trimmed nc
        set row [dict get $results $setting]
        set ends [expr {[dict get $row ends] + [dict get $row failures]}]
        if {$trimmed == 0} {
            lappend out "| none | none | [Lsb [dict get $row inl mean]] | [Lsb [dict get $row formula]] | \u2212 | \u2212 | \u2212 | \u2212 |"
        } else {
            lappend out "| $trimmed | $nc | [Lsb [dict get $row inl mean]] | [Lsb [dict get $row formula]] | $ends of $count | [Percent [dict get $row in_range]] | [Percent [dict get $row reachable]] | [Percent [dict get $row bound] 3] |"
        }
    }
    lappend out ""

    # FINDINGS
    lappend out "## What the numbers show" ""
    set low [lindex $lengths 0]
    set high [lindex $lengths end]
    set lines {}
    lappend lines [format "Without calibration the mean INL is %s LSB and the worst %s LSB, and %s of draws meet the DNL limit." \
        [Lsb [dict get $plain inl mean]] [Lsb [dict get $plain inl worst]] [Percent [dict get $plain dnl_met]]]
    lappend lines [format "The built design, four MSBs with NC = 5, gives a mean INL of %s LSB, a worst INL of %s LSB and a worst DNL of %s LSB. It meets the INL limit in %s of draws, the DNL limit in %s and the stretch INL in %s, and it is monotonic in %s." \
        [Lsb [dict get $built inl mean]] [Lsb [dict get $built inl worst]] [Lsb [dict get $built dnl worst]] \
        [Percent [dict get $built inl_met]] [Percent [dict get $built dnl_met]] \
        [Percent [dict get $built stretch_met]] [Percent [dict get $built monotonic]]]
    set falls [lmap trimmed {1 2 3 4} {
        format "%s to %s LSB with %d" [Lsb [dict get $results [list $trimmed $low] inl mean]] \
            [Lsb [dict get $results [list $trimmed $high] inl mean]] $trimmed
    }]
    lappend lines "From NC = $low to NC = $high the mean INL goes from [Sentence $falls] trimmed MSBs. With fewer trimmed bits the largest untrimmed bit sets the INL whatever the ladder's length."
    lappend out [join $lines " "] ""

    set lines {}
    set full [lmap trimmed {1 2 3 4} {
        set shortest ""
        foreach nc $lengths {
            set row [dict get $results [list $trimmed $nc]]
            if {[dict get $row inl_met] == 1 && [dict get $row dnl_met] == 1 && [dict get $row stretch_met] == 1} {
                set shortest $nc
                break
            }
        }
        if {$shortest eq ""} continue
        format "NC = %d with %d trimmed MSBs" $shortest $trimmed
    }]
    if {[llength $full]} {
        lappend lines "The shortest ladder at which every draw meets the INL, DNL and stretch INL rows is [Sentence $full]."
    } else {
        lappend lines "No setting meets the INL, DNL and stretch INL rows in every draw."
    }
    set never [lmap trimmed {1 2 3 4} {
        set met 0
        foreach nc $lengths {
            set row [dict get $results [list $trimmed $nc]]
            if {[dict get $row inl_met] == 1 && [dict get $row dnl_met] == 1 && [dict get $row stretch_met] == 1} {
                set met 1
            }
        }
        if {$met} continue
        set trimmed
    }]
    if {[llength $never] && [llength $full]} {
        lappend lines "With [Sentence $never or] trimmed MSBs no length studied does."
    }
    set same [lmap nc $lengths {
        set three [dict get $results [list 3 $nc]]
        set four [dict get $results [list 4 $nc]]
        if {[dict get $three inl] ne [dict get $four inl] || [dict get $three dnl] ne [dict get $four dnl]} continue
        set nc
    }]
    if {[llength $same]} {
        lappend lines [format "At NC = %s the rows of 3 and 4 trimmed MSBs are equal, since a step of 1 LSB or more is coarse next to bit 6's error of %.2f LSB sigma." \
            [Sentence $same] [dict get $study bit_sigmas 6]]
    }
    set worse [lmap nc $lengths {
        if {[dict get $results [list 1 $nc] inl worst] <= [dict get $plain inl worst]} continue
        set nc
    }]
    if {[llength $worse]} {
        lappend lines [format "Trimming bit 9 alone leaves bit 8's error of %.2f LSB sigma in place, and at NC = %s its worst INL is larger than without calibration." \
            [dict get $study bit_sigmas 8] [Sentence $worse]]
    }
    lappend out [join $lines " "] ""

    set lines {}
    set ratio [expr {[dict get $plain formula] / [dict get $plain inl mean]}]
    lappend lines [format "The formula and the Monte Carlo disagree. Without calibration equation 6 gives %s LSB, %.1f times the Monte Carlo's mean." \
        [Lsb [dict get $plain formula]] $ratio]
    lappend lines "Part of that gap is that each of our 2R legs is two units, with 1/sqrt(2) of a unit's spread, where the paper gives every R and 2R one tolerance. We have not traced the rest, which may lie in how the paper takes its INL."
    set ratio [expr {[dict get $built inl mean] / [dict get $built formula]}]
    lappend lines [format "After calibration the formula errs the other way. At the built design it gives %s LSB, and the Monte Carlo's mean is %.1f times that." \
        [Lsb [dict get $built formula]] $ratio]
    lappend lines "In the paper each bit's step scales with its weight, so the MSB's rounding sets the floor, whereas our four trimmed bits share one step of a quarter LSB and their four roundings add. Equation 14 also joins its two terms like resistors in parallel and so falls below both, while here the untrimmed bits' errors and the rounding are both present."
    lappend out [join $lines " "] ""

    set lines {}
    set coarse {}
    foreach setting [dict get $study settings] {
        lassign $setting trimmed nc
        if {$trimmed && [dict get $results $setting ends] + [dict get $results $setting failures]} {
            dict lappend coarse $nc $trimmed
        }
    }
    set bounds [lmap setting [dict get $study settings] {
        if {[lindex $setting 0] == 0} continue
        dict get $results $setting bound
    }]
    lappend lines [format "The yield bound lies between %s and %s over the settings." \
        [Percent [tcl::mathfunc::min {*}$bounds] 3] [Percent [tcl::mathfunc::max {*}$bounds] 3]]
    set loosest [lindex [lsort -real -index 1 [lmap setting [dict get $study settings] {
        if {[lindex $setting 0] == 0} continue
        list $setting [dict get $results $setting bound]
    }]] 0 0]
    lassign $loosest trimmed nc
    lappend lines [format "The reachable fraction is what the bound predicts, and at its lowest point, %d trimmed MSBs with NC = %d, it is %s against a bound of %s." \
        $trimmed $nc [Percent [dict get $results $loosest reachable]] [Percent [dict get $results $loosest bound] 3]]
    if {[dict size $coarse] == 0} {
        lappend lines "No draw put a word at an end of its ladder."
    } else {
        lappend lines "Words at an end of the ladder appear only at NC = [Sentence [lsort -integer [dict keys $coarse]]]. The bound counts a bit as in range while its correction lies inside the span, but calibrate::trim reports an end word as soon as the target is within half a step of that end, so with coarse steps the Monte Carlo's in-range fraction falls below the bound."
    }
    if {[dict get $built failures] + [dict get $built ends] == 0} {
        lappend lines "At the built design no draw failed calibration or ended at a word at an end."
    }
    lappend out [join $lines " "] ""

    lappend out "`make study` prints every draw that put a word at an end, with its seed, and writes each draw's figures and words to build/study/draws.csv, which is not kept."
    if {[llength [dict get $built misses]]} {
        lappend out "" "At the built design these draws missed:" ""
        foreach miss [dict get $built misses] {
            lappend out "- $miss"
        }
    }

    set channel [open [file join [dict get $options doc] study.md] w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $out \n]
    close $channel
}

if {[info script] eq $::argv0} {
    if {[catch {study::run [study::options $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
