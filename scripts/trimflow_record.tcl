package require Tcl 8.6

set record_scripts [file dirname [file normalize [info script]]]
source [file join $record_scripts study.tcl]
source [file join [file dirname $record_scripts] trim flow.tcl]

namespace eval flowrecord {
    variable root [file dirname $::record_scripts]
    variable draws 500
    variable first_seed 1
    variable nc 5
    variable noises {0.0 20e-6 100e-6}
    variable levels {10e-6 20e-6 30e-6 40e-6 50e-6 60e-6 80e-6 100e-6}
    variable excess_limit 0.05

    # Noise seeds are 1000 times the draw's seed plus an offset for the run
    # and the noise in uV, so that every run of every draw has its own stream.
    variable flow_offset 0
    variable sizing_offset 200
    variable plan_offset 500

    variable state 0
    variable spare {}

    # figures of the current draw, by words
    variable memo [dict create]
}

# METER NOISE
# SplitMix64 gives the uniforms, and Box-Muller turns each pair into two
# Gaussians. It keeps its own state, so rand() and the resistor draws that
# study::draw seeds through srand() are left alone.

proc flowrecord::seed_noise {seed} {
    variable state
    variable spare
    if {![string is wideinteger -strict $seed] || $seed < 0} {
        error "flowrecord: noise seed '$seed' is not a non-negative integer"
    }
    set state $seed
    set spare {}
}

proc flowrecord::Next {} {
    variable state
    set state [expr {($state + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    expr {$z ^ ($z >> 31)}
}

# Open interval, so that the logarithm below never sees 0
proc flowrecord::uniform {} {
    expr {(([Next] >> 11) + 0.5) / 9007199254740992.0}
}

proc flowrecord::normal {} {
    variable spare
    if {$spare ne ""} {
        set value $spare
        set spare {}
        return $value
    }
    set radius [expr {sqrt(-2.0 * log([uniform]))}]
    set angle [expr {2.0 * acos(-1.0) * [uniform]}]
    set spare [expr {$radius * sin($angle)}]
    expr {$radius * cos($angle)}
}

proc flowrecord::noise_seed {seed offset noise} {
    expr {1000 * $seed + $offset + round(1e6 * $noise)}
}

# STATISTICS

proc flowrecord::Values {values what} {
    if {[catch {llength $values} count]} {
        error "flowrecord: $what is not a list"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "flowrecord: $what holds '$value', which is not a number"
        }
    }
    return $count
}

proc flowrecord::summary {values} {
    if {[Values $values values] == 0} {
        error "flowrecord: no values to summarise"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    dict create mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] worst $worst
}

proc flowrecord::Pairs {values references} {
    set count [Values $values values]
    if {[Values $references references] != $count} {
        error "flowrecord: $count values against [llength $references] references"
    }
    return $count
}

# INL over the reference's on the same draw, positive where worse
proc flowrecord::excesses {values references} {
    Pairs $values $references
    lmap value $values reference $references {expr {$value - $reference}}
}

proc flowrecord::count_worse {values references} {
    Pairs $values $references
    set worse 0
    foreach value $values reference $references {
        if {$value > $reference} {
            incr worse
        }
    }
    return $worse
}

proc flowrecord::count_over {values limit} {
    Values $values values
    Values [list $limit] limit
    set over 0
    foreach value $values {
        if {$value > $limit} {
            incr over
        }
    }
    return $over
}

# Occurrences of each item, most frequent first, ties in name order
proc flowrecord::tally {items} {
    if {[catch {llength $items}]} {
        error "flowrecord: items are not a list"
    }
    set counts [dict create]
    foreach item $items {
        dict incr counts $item
    }
    lsort -integer -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 $counts]
}

# Bits whose words differ between two sets of words
proc flowrecord::moved {reference words} {
    set bits {}
    foreach bit {9 8 7 6} {
        foreach {name value} [list reference $reference words $words] {
            if {[catch {dict get $value $bit} word] || ![calibrate::Word $word]} {
                error "flowrecord: $name gives no trim word for bit $bit: '$value'"
            }
        }
        if {[dict get $reference $bit] != [dict get $words $bit]} {
            lappend bits $bit
        }
    }
    return $bits
}

# Numbers in a reason become 'n', so that reasons of one kind count together,
# but the bit a reason names is kept.
proc flowrecord::reason_kind {reason} {
    set kind ""
    set rest $reason
    while {[regexp -indices {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $rest span]} {
        lassign $span start end
        set before [string range $rest 0 [expr {$start - 1}]]
        set number [string range $rest $start $end]
        if {[regexp {\mbit ?$} $before] && [regexp {^[6-9]$} $number]} {
            append kind $before $number
        } else {
            append kind $before n
        }
        set rest [string range $rest [expr {$end + 1}] end]
    }
    append kind $rest
}

# The largest level that, with every level below it, gives every draw words
# and keeps the shift within the limit. Each row is a dict of level, shift
# (LSB, the larger of the mean and the worst INL over the draws less the
# noiseless flow's, "" with no words on any draw) and wordless (draws without
# words). Returns "" when the lowest level already misses.
proc flowrecord::largest_within {rows limit} {
    Values [list $limit] limit
    set checked {}
    foreach row $rows {
        foreach key {level shift wordless} {
            if {[catch {dict get $row $key} value]} {
                error "flowrecord: a sizing row has no $key: '$row'"
            }
        }
        set level [dict get $row level]
        set shift [dict get $row shift]
        Values [list $level] level
        if {$shift ne ""} {
            Values [list $shift] shift
        }
        if {![string is integer -strict [dict get $row wordless]] || [dict get $row wordless] < 0} {
            error "flowrecord: a sizing row's count of draws without words is '[dict get $row wordless]'"
        }
        set met [expr {$shift ne "" && [dict get $row wordless] == 0 && $shift <= $limit}]
        lappend checked [list $level $met]
    }
    set best ""
    foreach pair [lsort -real -index 0 $checked] {
        lassign $pair level met
        if {!$met} {
            break
        }
        set best $level
    }
    return $best
}

# MODEL

proc flowrecord::Words {setting} {
    dict create 9 [lindex $setting 0] 8 [lindex $setting 1] 7 [lindex $setting 2] 6 [lindex $setting 3]
}

# One acquisition of a setting (trim9 trim8 trim7 trim6 code)
proc flowrecord::acquire {parameters noise setting} {
    variable nc
    set volts [lindex [study::measure $parameters $nc [Words $setting] [list [lindex $setting 4]]] 0]
    if {$noise > 0} {
        set volts [expr {$volts + $noise * [normal]}]
    }
    return $volts
}

proc flowrecord::figures {parameters words} {
    variable nc
    variable memo
    set key [lmap bit {9 8 7 6} {dict get $words $bit}]
    if {![dict exists $memo $key]} {
        dict set memo $key [study::figures $parameters [dict create words $words failure {}] $nc]
    }
    dict get $memo $key
}

# RUNS

proc flowrecord::flow {seed parameters noise} {
    set outcome [trimflow::run_part seed$seed $noise [list flowrecord::acquire $parameters $noise]]
    set result [dict create readings [dict get $outcome readings] repeats [dict get $outcome repeats] \
        bin [dict get $outcome bin] reason [dict get $outcome reason] words {} changed 0]
    if {[dict exists $outcome words]} {
        set words [dict get $outcome words]
        dict set result words $words
        dict set result changed [expr {[llength [moved [dict get $outcome chosen] $words]] > 0}]
        dict set result figures [figures $parameters $words]
    }
    return $result
}

# Repeats are forced to 1 by sizing the flow for the level itself.
proc flowrecord::sized_flow {seed parameters level} {
    set saved $trimflow::sigma_setting
    set trimflow::sigma_setting $level
    try {
        set result [flow $seed $parameters $level]
    } finally {
        set trimflow::sigma_setting $saved
    }
    if {[dict get $result repeats] != 1} {
        error "flowrecord: the flow took [dict get $result repeats] acquisitions a setting at level $level"
    }
    return $result
}

proc flowrecord::plan_settings {} {
    set settings {}
    foreach line [split [calibrate::Plan] \n] {
        set content [string trim [lindex [split $line #] 0]]
        if {$content eq ""} {
            continue
        }
        if {![regexp {^\d+ \d+ \d+ \d+ \d+$} $content]} {
            error "flowrecord: plan line '$line' is not trim9 trim8 trim7 trim6 code"
        }
        lappend settings $content
    }
    if {[llength $settings] == 0} {
        error "flowrecord: the plan holds no setting"
    }
    return $settings
}

# The plan's readings go through calibrate.tcl's own reader, by way of a
# scratch file, before calibrate::choose.
proc flowrecord::plan {parameters noise settings scratch} {
    set channel [open $scratch w]
    foreach setting $settings {
        puts $channel [format "%s %.17g" $setting [acquire $parameters $noise $setting]]
    }
    close $channel
    lassign [calibrate::ReadMeasurements $scratch] table count
    if {$count != [llength $settings]} {
        error "flowrecord: the reader took $count of the plan's [llength $settings] readings"
    }
    if {[catch {calibrate::choose $table} result]} {
        return [dict create words {} reason [regsub {^calibrate: } $result {}]]
    }
    dict create words [dict get $result words] reason "" figures [figures $parameters [dict get $result words]]
}

# DRAW

proc flowrecord::draw {seed units settings scratch refused} {
    variable noises
    variable levels
    variable memo
    variable flow_offset
    variable sizing_offset
    variable plan_offset

    set memo [dict create]
    set parameters [study::parameters [study::draw $seed $units]]
    set record [dict create seed $seed]
    dict set record nominal [figures $parameters {9 16 8 16 7 16 6 16}]

    foreach noise $noises {
        if {![dict exists $refused $noise]} {
            seed_noise [noise_seed $seed $flow_offset $noise]
            dict set record flow $noise [flow $seed $parameters $noise]
        }
        seed_noise [noise_seed $seed $plan_offset $noise]
        dict set record plan $noise [plan $parameters $noise $settings $scratch]
    }
    if {[dict get $record flow 0.0 words] eq ""} {
        error "flowrecord: the noiseless flow gives seed $seed no words: [dict get $record flow 0.0 reason]"
    }
    foreach level $levels {
        seed_noise [noise_seed $seed $sizing_offset $level]
        dict set record sizing $level [sized_flow $seed $parameters $level]
    }
    return $record
}

# RECORD

# Figures of the runs that gave words, with the excess of their INL over the
# noiseless flow's and the count of runs without words.
proc flowrecord::gather {records path} {
    set inl {}
    set dnl {}
    set reference {}
    set nominal {}
    set wordless 0
    set other 0
    set msb 0
    foreach record $records {
        set run [dict get $record {*}$path]
        if {[dict get $run words] eq ""} {
            incr wordless
            continue
        }
        lappend inl [dict get $run figures inl]
        lappend dnl [dict get $run figures dnl]
        lappend reference [dict get $record flow 0.0 figures inl]
        lappend nominal [dict get $record nominal inl]
        set bits [moved [dict get $record flow 0.0 words] [dict get $run words]]
        if {[llength $bits]} {
            incr other
        }
        if {9 in $bits} {
            incr msb
        }
    }
    set result [dict create count [llength $inl] wordless $wordless other $other msb $msb]
    if {[llength $inl]} {
        set excess [excesses $inl $reference]
        dict set result inl [summary $inl]
        dict set result dnl [summary $dnl]
        dict set result excess [summary $excess]
        dict set result reference [summary $reference]
        dict set result shift [expr {max([dict get $result inl mean] - [dict get $result reference mean],
            [dict get $result inl worst] - [dict get $result reference worst])}]
        dict set result over [count_over $excess $flowrecord::excess_limit]
        dict set result worse [count_worse $inl $nominal]
    }
    return $result
}

proc flowrecord::summarise {records refused} {
    variable noises
    variable levels
    variable excess_limit

    set result [dict create]
    foreach noise $noises {
        set row [gather $records [list plan $noise]]
        dict set row reasons [tally [lmap record $records {
            set reason [dict get $record plan $noise reason]
            if {$reason eq ""} continue
            reason_kind $reason
        }]]
        dict set result plan $noise $row

        if {[dict exists $refused $noise]} {
            dict set result flow $noise [dict create refused [dict get $refused $noise] reasons {}]
            continue
        }
        set runs [lmap record $records {dict get $record flow $noise}]
        set row [gather $records [list flow $noise]]
        dict set row readings [summary [lmap run $runs {dict get $run readings}]]
        dict set row repeats [lsort -unique [lmap run $runs {dict get $run repeats}]]
        dict set row bins [tally [lmap run $runs {dict get $run bin}]]
        dict set row reasons [tally [lmap run $runs {
            if {[dict get $run bin] ne "trim_error"} continue
            reason_kind [dict get $run reason]
        }]]
        dict set row changed [tcl::mathop::+ {*}[lmap run $runs {dict get $run changed}]]
        dict set result flow $noise $row
    }
    dict set result nominal inl [summary [lmap record $records {dict get $record nominal inl}]]
    dict set result nominal dnl [summary [lmap record $records {dict get $record nominal dnl}]]

    set rows {}
    foreach level $levels {
        set row [gather $records [list sizing $level]]
        set runs [lmap record $records {dict get $record sizing $level}]
        dict set row reasons [tally [lmap run $runs {
            if {[dict get $run bin] ne "trim_error"} continue
            reason_kind [dict get $run reason]
        }]]
        dict set result sizing $level $row
        lappend rows [dict create level $level wordless [dict get $row wordless] \
            shift [expr {[dict exists $row shift] ? [dict get $row shift] : ""}]]
    }
    dict set result sigma_setting [largest_within $rows $excess_limit]
    return $result
}

# PAGE

proc flowrecord::Lsb {value} {
    format %.3f $value
}

proc flowrecord::Signed {value} {
    string map {- \u2212} [format %+.3f $value]
}

proc flowrecord::Microvolts {volts} {
    format %.0f [expr {1e6 * $volts}]
}

proc flowrecord::Reasons {lines what pairs} {
    upvar 1 $lines out
    dict for {kind count} $pairs {
        lappend out "- $what: $count \u00d7 \"$kind\""
    }
}

# What the flow makes of each meter noise with sigma_setting at level
proc flowrecord::Sizing {level noises} {
    set saved $trimflow::sigma_setting
    set trimflow::sigma_setting $level
    try {
        set repeats {}
        set taken {}
        set refuses {}
        foreach noise $noises {
            if {[catch {trimflow::sized_repeats $noise} count]} {
                lappend refuses [Microvolts $noise]
            } else {
                lappend repeats $count
                lappend taken [Microvolts $noise]
            }
        }
    } finally {
        set trimflow::sigma_setting $saved
    }
    set lines {}
    if {[llength $taken]} {
        lappend lines "With it the flow takes [study::Sentence $repeats] acquisitions a setting at meter noise [study::Sentence $taken] uV rms."
    }
    if {[llength $refuses]} {
        lappend lines "It refuses a meter of [study::Sentence $refuses or] uV rms, which would need more than its $trimflow::most_repeats acquisitions a setting."
    }
    join $lines " "
}

proc flowrecord::write_page {summary options} {
    variable noises
    variable levels
    variable excess_limit
    variable nc

    set count [dict get $options draws]
    set first [dict get $options seed]
    set last [expr {$first + $count - 1}]
    set settings [dict get $options settings]
    set sigma $trimflow::sigma_setting
    set chosen [dict get $summary sigma_setting]
    set measured [lmap noise $noises {
        if {[dict exists $summary flow $noise refused]} continue
        set noise
    }]

    lappend out "# Production trim flow record" ""
    lappend out "This page is generated by `make trimflow`, which runs `tclsh scripts/trimflow_record.tcl`. Every figure on it comes from one run over $count resistor draws, seeds $first to $last, with the meter noise seeded as the method gives." ""
    lappend out "The production flow of trim/flow.tcl trims bits 9 to 6 of a part. It drives the search of calibrate::trim, averaging a number of acquisitions for every setting it reads, keeps word 16 on any bit where that predicts better linearity, and verifies the part as fused at ten codes before it bins it. We ran it over the resistor draws of the calibration-length study to see how many acquisitions it takes, how close its words come to those of the full plan and of a noiseless meter, and how much averaging the meter's noise needs." ""

    # METHOD
    lappend out "## Method" ""
    lappend out "- Each draw is study::draw of scripts/study.tcl with the study's seeds, and its model parameters come from study::parameters once a draw. A reading is study::measure at NC = $nc, the model's equations without the compiled model."
    lappend out "- Every acquisition adds the meter noise times a Gaussian from SplitMix64 and Box-Muller, seeded per run and draw. On the draw of seed s at meter noise N uV rms the flow takes noise seed 1000 s + N, the plan 1000 s + 500 + N and the sizing run 1000 s + 200 + N. The generator keeps its own state, so the resistor draws are those of the study."
    lappend out "- The flow runs through trimflow::run_part with its own sizing, trimflow::sigma_setting at [Microvolts $sigma] uV. [Sizing $sigma $noises]"
    lappend out "- The plan is the $settings settings of calibrate::Plan, read with one acquisition each at the same meter noise. Its readings pass through calibrate.tcl's own reader, and its words are calibrate::choose on the whole table."
    lappend out "- INL and DNL are the model's, endpoint-fit over codes $study::first_code to $study::last_code by linearity::analyse (through study::figures) at the words a run gives. They are not the flow's verified figures, which see ten codes."
    lappend out "- The excess of a run is its INL less the INL of the noiseless flow's words on the same draw. A run that gives no words is left out of the INL columns and counted in its own column."
    lappend out ""

    # ACQUISITIONS
    lappend out "## Flow at the production sizing" ""
    lappend out "| Meter noise (uV rms) | Acquisitions a setting | Acquisitions a part, mean | Acquisitions a part, worst |" "|---|---|---|---|"
    foreach noise $noises {
        set row [dict get $summary flow $noise]
        if {[dict exists $row refused]} {
            lappend out "| [Microvolts $noise] | refused | \u2212 | \u2212 |"
            continue
        }
        lappend out [format "| %s | %s | %.1f | %d |" [Microvolts $noise] [join [dict get $row repeats] /] \
            [dict get $row readings mean] [dict get $row readings worst]]
    }
    lappend out ""
    foreach noise $noises {
        if {[dict exists $summary flow $noise refused]} {
            lappend out "The flow refuses a meter of [Microvolts $noise] uV rms: [dict get $summary flow $noise refused]." ""
        }
    }

    # LINEARITY
    lappend out "INL and DNL are in LSB. The plan's row at 0 uV is the noiseless plan." ""
    lappend out "| Meter noise (uV rms) | Words from | INL mean | INL worst | DNL mean | DNL worst | Draws without words |" "|---|---|---|---|---|---|---|"
    foreach noise $noises {
        foreach {kind name} {flow "flow" plan "plan, one acquisition a setting"} {
            set row [dict get $summary $kind $noise]
            set wordless [expr {[dict exists $row refused] ? "refused" : [dict get $row wordless]}]
            lappend out [format "| %s | %s | %s | %s | %s | %s | %s |" [Microvolts $noise] $name \
                [Figure $row {inl mean}] [Figure $row {inl worst}] \
                [Figure $row {dnl mean}] [Figure $row {dnl worst}] $wordless]
        }
    }
    set row [dict get $summary nominal]
    lappend out [format "| any | words 16 | %s | %s | %s | %s | 0 |" \
        [Figure $row {inl mean}] [Figure $row {inl worst}] [Figure $row {dnl mean}] [Figure $row {dnl worst}]]
    lappend out ""

    # BINS
    lappend out "The excess is in LSB, over the noiseless flow's INL on the same draw." ""
    lappend out "| Meter noise (uV rms) | pass | linearity_fail | trim_error | Keep-16 rule changed the words | INL worse than words 16 | Excess mean | Excess worst |" "|---|---|---|---|---|---|---|---|"
    foreach noise $measured {
        set row [dict get $summary flow $noise]
        set bins [dict get $row bins]
        lappend out [format "| %s | %d | %d | %d | %d | %s | %s | %s |" [Microvolts $noise] \
            [Count $bins pass] [Count $bins linearity_fail] [Count $bins trim_error] \
            [dict get $row changed] [Figure $row worse {format %d}] \
            [Figure $row {excess mean} flowrecord::Signed] [Figure $row {excess worst} flowrecord::Signed]]
    }
    lappend out ""

    set reasons {}
    foreach noise $noises {
        Reasons reasons "flow at [Microvolts $noise] uV" [dict get $summary flow $noise reasons]
        Reasons reasons "plan at [Microvolts $noise] uV" [dict get $summary plan $noise reasons]
    }
    if {[llength $reasons]} {
        lappend out "These are the reasons of the runs that gave no words or binned trim_error, with their numbers shown as n." "" {*}$reasons ""
    } else {
        lappend out "No flow binned trim_error and every plan gave words." ""
    }

    # SIZING
    lappend out "## Sizing" ""
    lappend out [format "Here the flow takes one acquisition a setting, sized for the level itself, so the level is the averaged noise of a setting. A level meets the rule when every draw gets words and the mean and the worst INL over the draws exceed the noiseless flow's mean and worst on the same draws by at most %s LSB, the larger of the two being the shift. The excess of single draws is given beside it. No level keeps every draw within %s LSB, for the reason given at the end of this page." $excess_limit $excess_limit] ""
    set reference [dict get $summary flow 0.0]
    lappend out [format "The noiseless flow leaves a mean INL of %s LSB and a worst of %s LSB. INL, shift and excess are in LSB." \
        [Figure $reference {inl mean}] [Figure $reference {inl worst}]] ""
    lappend out "| Averaged noise (uV rms) | INL mean | INL worst | Shift | Excess mean | Excess worst | Draws over $excess_limit LSB | Draws with other words | Draws with another bit-9 word | Draws without words |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach level $levels {
        set row [dict get $summary sizing $level]
        lappend out [format "| %s | %s | %s | %s | %s | %s | %s | %d | %d | %d |" [Microvolts $level] \
            [Figure $row {inl mean}] [Figure $row {inl worst}] [Figure $row shift flowrecord::Signed] \
            [Figure $row {excess mean} flowrecord::Signed] [Figure $row {excess worst} flowrecord::Signed] \
            [Figure $row over {format %d}] [dict get $row other] [dict get $row msb] [dict get $row wordless]]
    }
    lappend out ""
    set reasons {}
    foreach level $levels {
        Reasons reasons "[Microvolts $level] uV" [dict get $summary sizing $level reasons]
    }
    if {[llength $reasons]} {
        lappend out "The sizing runs that gave no words or binned trim_error gave these reasons." "" {*}$reasons ""
    }
    if {$chosen eq ""} {
        lappend out "No level studied meets the rule, so this record gives no value for trimflow::sigma_setting." ""
    } else {
        lappend out "The largest level that meets the rule, with every level below it, is [Microvolts $chosen] uV, the value for trimflow::sigma_setting. [Sizing $chosen [lrange $noises 1 end]]" ""
        if {abs($chosen - $sigma) > 1e-12} {
            lappend out "This run sized the flow at [Microvolts $sigma] uV, so the tables above hold for that value and not for [Microvolts $chosen] uV." ""
        }
    }

    # FINDINGS
    lappend out "## What the numbers show" ""
    set shown [lmap noise $measured {Microvolts $noise}]
    set lines {}
    lappend lines [format "A part takes on average %s acquisitions at meter noise %s uV rms, where the plan reads %d settings." \
        [study::Sentence [lmap noise $measured {format %.1f [dict get $summary flow $noise readings mean]}]] \
        [study::Sentence $shown] $settings]
    set gaps {}
    foreach noise $measured {
        set flow [dict get $summary flow $noise]
        set plan [dict get $summary plan $noise]
        if {[dict exists $flow inl] && [dict exists $plan inl]} {
            lappend gaps [expr {abs([dict get $flow inl mean] - [dict get $plan inl mean])}]
        }
    }
    if {[llength $gaps]} {
        lappend lines "Where both give words, the flow's mean INL is within [Lsb [tcl::mathfunc::max {*}$gaps]] LSB of the plan's."
    }
    set flow [dict get $summary flow 0.0]
    set plan [dict get $summary plan 0.0]
    if {[dict exists $flow inl] && [dict exists $plan inl]} {
        lappend lines [format "Without noise the flow's worst INL is %s LSB and the plan's %s LSB. The plan has no keep-16 rule, and the rule's prediction takes bits 0 to 5 as ideal." \
            [Lsb [dict get $flow inl worst]] [Lsb [dict get $plan inl worst]]]
    }
    set failing [lmap noise $noises {
        set wordless [dict get $summary plan $noise wordless]
        if {$wordless == 0} continue
        format "%d draws at %s uV" $wordless [Microvolts $noise]
    }]
    if {[llength $failing]} {
        lappend lines "The plan with one acquisition a setting gives no words on [study::Sentence $failing], since calibrate::choose refuses a response that is not monotonic from word to word."
    }
    lappend out [join $lines " "] ""

    set lines {}
    lappend lines [format "Words 16 leave a mean INL of %s LSB and a worst of %s LSB." \
        [Lsb [dict get $summary nominal inl mean]] [Lsb [dict get $summary nominal inl worst]]]
    lappend lines [format "The flow's words leave the INL worse than words 16 on %s of the %d draws at meter noise %s uV rms, and the keep-16 rule changed the words on %s." \
        [study::Sentence [lmap noise $measured {Figure [dict get $summary flow $noise] worse {format %d}}]] $count \
        [study::Sentence $shown] [study::Sentence [lmap noise $measured {dict get $summary flow $noise changed}]]]
    lappend out [join $lines " "] ""

    set lines {}
    set means [lmap level $levels {
        if {![dict exists $summary sizing $level excess]} continue
        dict get $summary sizing $level excess mean
    }]
    if {[llength $means] == [llength $levels]} {
        set verb [expr {$means eq [lsort -real $means] ? "grows with the averaged noise" : "goes"}]
        lappend lines [format "The mean excess %s from %s LSB at %s uV to %s LSB at %s uV." $verb \
            [Signed [lindex $means 0]] [Microvolts [lindex $levels 0]] \
            [Signed [lindex $means end]] [Microvolts [lindex $levels end]]]
    }
    set low [dict get $summary sizing [lindex $levels 0]]
    if {[dict exists $low excess]} {
        lappend lines [format "At %s uV the worst excess is %s LSB and %d draws exceed %s LSB. There %d draws get other words than the noiseless flow's, %d of them another bit-9 word." \
            [Microvolts [lindex $levels 0]] [Signed [dict get $low excess worst]] [dict get $low over] $excess_limit \
            [dict get $low other] [dict get $low msb]]
    }
    lappend lines "The search sets bit 9's target at 512 LSB_ref, with LSB_ref from codes 64 and 127 alone, so the target carries [format %.1f [expr {512.0 / 63.0 * sqrt(2.0)}]] times the averaged noise of one setting. The other bits' targets follow the word chosen for bit 9."
    lappend out [join $lines " "] ""

    set channel [open [file join [dict get $options doc] trimflow.md] w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $out \n]
    close $channel
}

# ENTRY POINT

proc flowrecord::report {summary} {
    variable noises
    variable levels
    foreach noise $noises {
        set row [dict get $summary flow $noise]
        if {[dict exists $row refused]} {
            puts [format "flow at %3s uV: refused, %s" [Microvolts $noise] [dict get $row refused]]
            continue
        }
        puts [format "flow at %3s uV: repeats %s, acquisitions mean %.1f worst %d, INL mean %s worst %s, bins %s, keep-16 changed %d" \
            [Microvolts $noise] [join [dict get $row repeats] /] [dict get $row readings mean] [dict get $row readings worst] \
            [Figure $row {inl mean}] [Figure $row {inl worst}] [dict get $row bins] [dict get $row changed]]
    }
    foreach level $levels {
        set row [dict get $summary sizing $level]
        puts [format "sizing %3s uV: shift %s, excess mean %s worst %s, draws without words %d" [Microvolts $level] \
            [Figure $row shift] [Figure $row {excess mean}] [Figure $row {excess worst}] [dict get $row wordless]]
    }
    set chosen [dict get $summary sigma_setting]
    puts "trimflow::sigma_setting [expr {$chosen eq "" ? "none" : "[Microvolts $chosen]e-6"}]"
}

# Meter noises whose repeats the flow refuses, with its message
proc flowrecord::refusals {noises} {
    set refused [dict create]
    foreach noise $noises {
        if {[catch {trimflow::sized_repeats $noise} message]} {
            dict set refused $noise [regsub {^trimflow: } $message {}]
        }
    }
    return $refused
}

proc flowrecord::run {} {
    variable noises
    variable draws
    variable first_seed
    variable root

    set started [clock milliseconds]
    design::size_series
    set units [study::units]
    study::check_units $units
    set settings [plan_settings]
    set refused [refusals $noises]
    set work [file join $root build trimflow]
    file mkdir $work
    set scratch [file join $work plan_readings.txt]

    set records {}
    for {set index 0} {$index < $draws} {incr index} {
        lappend records [draw [expr {$first_seed + $index}] $units $settings $scratch $refused]
        if {($index + 1) % 50 == 0} {
            puts [format "%d draws, %.0f s" [expr {$index + 1}] [expr {([clock milliseconds] - $started) / 1e3}]]
        }
    }
    file delete $scratch

    set summary [summarise $records $refused]
    report $summary
    write_page $summary [dict create draws $draws seed $first_seed settings [llength $settings] \
        doc [file join $root doc]]
    puts [format "record took %.0f s" [expr {([clock milliseconds] - $started) / 1e3}]]
    if {[dict get $summary sigma_setting] eq ""} {
        puts stderr "flowrecord: no level studied keeps the mean and worst INL within $flowrecord::excess_limit LSB of the noiseless flow's, so there is no value for trimflow::sigma_setting (doc/trimflow.md is written)"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flowrecord::run} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
