package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts trimflow_record.tcl]
design::size_series

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Binary weights with 0.25 LSB steps, bit 9 moved by error LSB.
proc binary {{error 0.0}} {
    set weights [lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {(1 << $bit) / 1024.0}}]
    lset weights 9 [expr {[lindex $weights 9] + $error / 1024.0}]
    dict create weights $weights steps [dict create 6 [expr {0.25 / 1024}] 7 [expr {0.25 / 1024}] \
        8 [expr {0.25 / 1024}] 9 [expr {0.25 / 1024}]]
}

# One draw of a flow run, reduced to what gather reads
proc run {words inl {dnl 0.1}} {
    if {$words eq ""} {
        return {words {}}
    }
    dict create words $words figures [dict create inl $inl dnl $dnl]
}

proc record {reference reference_inl nominal_inl sized} {
    dict create nominal [dict create inl $nominal_inl dnl 0.5] \
        flow [dict create 0.0 [run $reference $reference_inl]] sizing [dict create 10e-6 $sized]
}

# METER NOISE

test splitmix-known {seed 0 gives SplitMix64's published first output} -body {
    flowrecord::seed_noise 0
    format %llx [flowrecord::Next]
} -result e220a8397b1dcdaf

test uniform-known {seed 1 gives its first uniform} -body {
    flowrecord::seed_noise 1
    near [flowrecord::uniform] 0.566561575172281 1e-15
} -result 1

test normal-known {seed 1 gives both halves of its first two pairs} -body {
    flowrecord::seed_noise 1
    set values [lmap i {1 2 3 4} {flowrecord::normal}]
    lmap value $values expected {-0.028249746095854695 -1.065617648414326 -0.22791952286763517 0.08309416847150097} {
        near $value $expected 1e-14
    }
} -result {1 1 1 1}

test normal-moments {20000 values have mean 0 and sigma 1} -body {
    flowrecord::seed_noise 12345
    set values [lmap i [lrepeat 20000 0] {flowrecord::normal}]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list [near $mean 0.0 0.025] [near [expr {sqrt($sum / 19999.0)}] 1.0 0.02]
} -result {1 1}

test reseed-clears {reseeding repeats the stream and drops a held half} -body {
    flowrecord::seed_noise 7
    set first [flowrecord::normal]
    flowrecord::seed_noise 7
    set again [flowrecord::normal]
    flowrecord::seed_noise 8
    list [expr {$first == $again}] [expr {$first != [flowrecord::normal]}]
} -result {1 1}

test noise-seed {each run of a draw has its own seed} -body {
    list [flowrecord::noise_seed 3 500 20e-6] [flowrecord::noise_seed 3 0 100e-6] [flowrecord::noise_seed 500 200 0.0]
} -result {3520 3100 500200}

test acquire-noise {an acquisition is the model's reading plus the noise times the seed's Gaussian} -body {
    set parameters [binary]
    set clean [flowrecord::acquire $parameters 0.0 {16 16 16 16 520}]
    flowrecord::seed_noise 1
    set noisy [flowrecord::acquire $parameters 20e-6 {16 16 16 16 520}]
    list [near $clean [expr {520 * 1.2 / 1024}] 1e-12] \
        [near [expr {$noisy - $clean}] [expr {20e-6 * -0.028249746095854695}] 1e-15]
} -result {1 1}

# STATISTICS

test summary-forward {mean and worst, the worst last} -body {
    set result [flowrecord::summary {0.1 0.2 0.6}]
    list [near [dict get $result mean] 0.3 1e-12] [dict get $result worst]
} -result {1 0.6}

test summary-reverse {the worst is the largest, first in the list} -body {
    dict get [flowrecord::summary {0.6 0.2 0.1}] worst
} -result 0.6

test summary-negative {the worst excess is the most positive, not the largest in size} -body {
    list [dict get [flowrecord::summary {-0.3 0.1}] worst] [dict get [flowrecord::summary {0.1 -0.3}] worst]
} -result {0.1 0.1}

test excess-sign {an INL above the reference is a positive excess} -body {
    lmap value [flowrecord::excesses {0.30 0.10} {0.10 0.30}] {format %.2f $value}
} -result {0.20 -0.20}

test count-worse {only a value above its own reference counts} -body {
    list [flowrecord::count_worse {0.3 0.1 0.2} {0.1 0.3 0.2}] [flowrecord::count_worse {0.1 0.3 0.2} {0.3 0.1 0.2}]
} -result {1 1}

test count-over {a value on the limit is within it} -body {
    flowrecord::count_over {0.04 0.05 0.06 0.2 -0.3} 0.05
} -result 2

test tally-order {bins are counted, most frequent first, in either input order} -body {
    list [flowrecord::tally {pass trim_error pass linearity_fail pass}] \
        [flowrecord::tally {linearity_fail pass trim_error pass pass}] [flowrecord::tally {}]
} -result {{pass 3 linearity_fail 1 trim_error 1} {pass 3 linearity_fail 1 trim_error 1} {}}

test moved-bits {bits whose words differ, in either order} -body {
    list [flowrecord::moved {9 16 8 16 7 16 6 16} {9 15 8 16 7 17 6 16}] \
        [flowrecord::moved {6 17 7 16 8 16 9 15} {9 16 8 16 7 16 6 16}] \
        [flowrecord::moved {9 16 8 16 7 16 6 16} {6 16 7 16 8 16 9 16}]
} -result {{9 7} {9 6} {}}

test reason-kinds {numbers become n and the named bit stays} -body {
    list [flowrecord::reason_kind "bit9 trim response is not monotonic between words 14 and 15"] \
        [flowrecord::reason_kind "bit 9 cannot reach its target: word 31 leaves it +0.512 LSB_ref away"] \
        [flowrecord::reason_kind "the carry of bit 8 steps -1.25e-1 LSB_ref where the trim readings predict 0.980 at words 16 15 16 16"]
} -result {{bit9 trim response is not monotonic between words n and n} {bit 9 cannot reach its target: word n leaves it n LSB_ref away} {the carry of bit 8 steps n LSB_ref where the trim readings predict n at words n n n n}}

test largest-within {the largest level with every level below it within the limit, rows in either order} -body {
    set rows [list {level 10e-6 shift 0.03 wordless 0} {level 20e-6 shift 0.05 wordless 0} \
        {level 30e-6 shift 0.06 wordless 0} {level 40e-6 shift 0.04 wordless 0}]
    list [flowrecord::largest_within $rows 0.05] [flowrecord::largest_within [lreverse $rows] 0.05]
} -result {20e-6 20e-6}

test largest-wordless {a draw without words misses the rule, whatever the shift} -body {
    list [flowrecord::largest_within {{level 10e-6 shift 0.01 wordless 1} {level 20e-6 shift 0.01 wordless 0}} 0.05] \
        [flowrecord::largest_within {{level 10e-6 shift "" wordless 0}} 0.05]
} -result {{} {}}

test gather-counts {excess, wordless draws and moved words against the noiseless flow} -body {
    set same {9 16 8 16 7 16 6 16}
    set records [list \
        [record $same 0.10 0.40 [run $same 0.10]] \
        [record $same 0.20 0.15 [run {9 15 8 16 7 16 6 16} 0.26]] \
        [record $same 0.30 0.40 [run {9 16 8 17 7 16 6 16} 0.25]] \
        [record $same 0.10 0.40 [run {} {}]]]
    set result [flowrecord::gather $records {sizing 10e-6}]
    list [dict get $result count] [dict get $result wordless] [dict get $result other] [dict get $result msb] \
        [format %.3f [dict get $result excess worst]] [format %.3f [dict get $result excess mean]] \
        [dict get $result over] [dict get $result worse] [dict get $result inl worst]
} -result {3 1 2 1 0.060 0.003 1 1 0.26}

# Noiseless INL 0.10, 0.20 and 0.30 against 0.12, 0.26 and 0.25 under noise:
# the means differ by +0.01 and the worsts by -0.04, so the shift is the
# mean's. With 0.40 in place of 0.25 the worst moves by +0.10 and wins.
test gather-shift {the shift is the larger of the mean's and the worst's, in either order} -body {
    set same {9 16 8 16 7 16 6 16}
    set shifts {}
    foreach last {0.25 0.40} {
        set records [list [record $same 0.10 0.4 [run $same 0.12]] [record $same 0.20 0.4 [run $same 0.26]] \
            [record $same 0.30 0.4 [run $same $last]]]
        lappend shifts [format %.3f [dict get [flowrecord::gather $records {sizing 10e-6}] shift]] \
            [format %.3f [dict get [flowrecord::gather [lreverse $records] {sizing 10e-6}] shift]]
    }
    return $shifts
} -result {0.010 0.010 0.100 0.100}

# FLOW AND PLAN

test plan-settings {the plan's settings are read whole} -body {
    set settings [flowrecord::plan_settings]
    list [llength $settings] [llength [lsort -unique $settings]] [lindex $settings 0] [lindex $settings end]
} -result {255 255 {16 16 16 16 64} {16 16 16 31 72}}

# The search reads 7 settings at words 16, words 0, 31 and 12 of bit 9 and
# words 0 and 31 of the others, and verification reads 10 more.
test heavy-msb {flow and plan trim bit 9 one LSB heavy four steps down} -body {
    set flowrecord::memo [dict create]
    set parameters [binary 1.0]
    set flow [flowrecord::flow 1 $parameters 0.0]
    set plan [flowrecord::plan $parameters 0.0 [flowrecord::plan_settings] [makeFile {} plan_readings.txt]]
    list [dict get $flow words] [dict get $flow bin] [dict get $flow readings] [dict get $flow changed] \
        [dict get $plan words] [near [dict get $flow figures inl] [dict get $plan figures inl] 1e-12]
} -cleanup {
    removeFile plan_readings.txt
} -result {{9 12 8 16 7 16 6 16} pass 26 0 {9 12 8 16 7 16 6 16} 1}

test plan-noisy {at 100 uV one acquisition a setting leaves the plan without words} -body {
    set flowrecord::memo [dict create]
    flowrecord::seed_noise 1600
    set plan [flowrecord::plan [binary 1.0] 100e-6 [flowrecord::plan_settings] [makeFile {} plan_readings.txt]]
    list [dict get $plan words] [string match "*not monotonic*" [dict get $plan reason]]
} -cleanup {
    removeFile plan_readings.txt
} -result {{} 1}

test sized-flow {the sizing run takes one acquisition a setting and restores the sizing} -body {
    set flowrecord::memo [dict create]
    set saved $trimflow::sigma_setting
    flowrecord::seed_noise 1
    set result [flowrecord::sized_flow 1 [binary 1.0] 50e-6]
    set failed [catch {flowrecord::sized_flow 1 {weights {}} 50e-6}]
    list [dict get $result repeats] [dict get $result bin] $failed [expr {$trimflow::sigma_setting == $saved}]
} -result {1 pass 1 1}

test refusals {a meter noise that needs more than the flow's repeats is refused} -body {
    set saved $trimflow::sigma_setting
    set trimflow::sigma_setting 10e-6
    try {
        flowrecord::refusals {0.0 20e-6 100e-6}
    } finally {
        set trimflow::sigma_setting $saved
    }
} -result {100e-6 {meter noise 0.0001 V rms needs 100 acquisitions a setting, over 64}}

test one-draw {on draw 1 the noiseless flow chooses the study's words} -body {
    set units [study::units]
    set settings [flowrecord::plan_settings]
    set record [flowrecord::draw 1 $units $settings [makeFile {} plan_readings.txt] {}]
    set parameters [study::parameters [study::draw 1 $units]]
    set study [study::trim $parameters 4 5]
    set outcome [trimflow::run_part seed1 0.0 [list flowrecord::acquire $parameters 0.0]]
    list [expr {[flowrecord::moved [dict get $study words] [dict get $outcome chosen]] eq ""}] \
        [expr {[dict get $record flow 0.0 words] eq [dict get $outcome words]}] \
        [near [dict get $record nominal inl] [dict get [study::figures $parameters [dict create words {6 16 7 16 8 16 9 16} failure {}] 5] inl] 1e-12] \
        [dict get $record sizing 10e-6 repeats] \
        [expr {[dict get $record flow 100e-6 repeats] == [trimflow::sized_repeats 100e-6]}]
} -cleanup {
    removeFile plan_readings.txt
} -result {1 1 1 1 1}

# MISSING AND GARBLED INPUT

test garbled-seed {a seed that is not a non-negative integer fails} -body {
    list [catch {flowrecord::seed_noise x} message] $message [catch {flowrecord::seed_noise -1}] \
        [catch {flowrecord::seed_noise {}}]
} -result {1 {flowrecord: noise seed 'x' is not a non-negative integer} 1 1}

test garbled-summary {an empty, garbled or NaN list fails} -body {
    list [catch {flowrecord::summary {}} message] $message \
        [catch {flowrecord::summary {0.1 x}} message] $message [catch {flowrecord::summary {0.1 NaN}}]
} -result {1 {flowrecord: no values to summarise} 1 {flowrecord: values holds 'x', which is not a number} 1}

test garbled-pairs {lists of unequal length or garbled values fail} -body {
    list [catch {flowrecord::excesses {0.1 0.2} {0.1}} message] $message \
        [catch {flowrecord::count_worse {0.1} {y}}] [catch {flowrecord::count_over {0.1} {}}] \
        [catch {flowrecord::tally "\{pass"}]
} -result {1 {flowrecord: 2 values against 1 references} 1 1 1}

test garbled-words {a missing bit or a word that is not 0 to 31 fails} -body {
    list [catch {flowrecord::moved {9 16 8 16 7 16} {9 16 8 16 7 16 6 16}} message] $message \
        [catch {flowrecord::moved {9 16 8 16 7 16 6 16} {9 08 8 16 7 16 6 16}}] \
        [catch {flowrecord::moved {9 16 8 16 7 16 6 32} {9 16 8 16 7 16 6 16}}]
} -result {1 {flowrecord: reference gives no trim word for bit 6: '9 16 8 16 7 16'} 1 1}

test garbled-rows {a sizing row without its keys or with a garbled worst fails} -body {
    list [catch {flowrecord::largest_within {{level 10e-6 shift 0.01}} 0.05} message] $message \
        [catch {flowrecord::largest_within {{level 10e-6 shift abc wordless 0}} 0.05}] \
        [catch {flowrecord::largest_within {{level 10e-6 shift 0.01 wordless -1}} 0.05}] \
        [catch {flowrecord::largest_within {{level 10e-6 shift 0.01 wordless 0}} {}}]
} -result {1 {flowrecord: a sizing row has no wordless: 'level 10e-6 shift 0.01'} 1 1 1}

test missing-noiseless {a draw whose noiseless flow gives no words fails the record} -body {
    set records [list [dict create nominal {inl 0.4 dnl 0.5} flow {0.0 {words {}}} sizing {10e-6 {words {9 16 8 16 7 16 6 16} figures {inl 0.1 dnl 0.1}}}]]
    catch {flowrecord::gather $records {sizing 10e-6}}
} -result 1

cleanupTests
