package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity.tcl]

namespace eval plots {
    variable root $::root
    variable first 8
    variable last 1015
    variable nominal_word 16
    variable loop_codes {8 512 1015}
    variable lsb_tolerance 1e-4
    variable noise_tolerance 0.005  ;# fraction of noise_uv
    variable wake_tolerance 0.005   ;# us
    variable margin_tolerance 0.01  ;# deg
    variable step_runs {256 768 8 1015}
    variable carry {511 512}
    variable step_edges {1e-6 7e-6 13e-6}
    variable glitch_window 2e-6
    variable psrr_points {1k 1e3 100k 1e5 1m 1e6}

    # The bench's measures and these checks interpolate between the same
    # points. A settling crossing taken one 5 ns step away misses by five
    # times its tolerance. The two glitch sums differed by 0.1% at tt, and
    # the rejection grid holds a point at each frequency read.
    variable settle_tolerance 0.001 ;# us
    variable glitch_tolerance 0.01  ;# fraction of the printed area
    variable psrr_tolerance 0.01    ;# dB
    variable terminal {pngcairo size 800,500 font "Sans,10"}
    variable command "tclsh scripts/plots.tcl"
}

# READING

proc plots::Read {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A wrdata file with vector names: a dict of column name to its values.
proc plots::Table {path} {
    set rows [split [string trim [Read $path]] \n]
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] rows, not a header and two or more points"
    }
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $names] < 2 || [linearity::Finite [lindex $names 0]]} {
        error "$path has no row of column names"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $names]} {
            error "$path line $number has [llength $values] values for [llength $names] columns: '$row'"
        }
        set index 0
        foreach value $values {
            if {![linearity::Finite $value]} {
                error "$path line $number has '$value', not a finite number"
            }
            lset columns $index end+1 [expr {double($value)}]
            incr index
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        if {[dict exists $table $name]} {
            error "$path names column $name twice"
        }
        dict set table $name $column
    }
    dict set table {} $path
    return $table
}

proc plots::Column {table name} {
    if {![dict exists $table $name]} {
        error "[dict get $table {}] has no column $name"
    }
    dict get $table $name
}

# A command bench's log holds nothing but "name = number" lines.
proc plots::Figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![linearity::Finite $value]} {
            error "$path line $number is not a figure: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A deck's log: the echoed figures among ngspice's own lines. A withheld
# figure or an ngspice error voids the folder.
proc plots::LogFigures {path} {
    set figures [dict create]
    foreach line [split [Read $path] \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$path reports '[string trim $line]'"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![linearity::Finite $value]} {
                error "$path gives $name as '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc plots::Need {figures names path} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path has no figure $name"
        }
    }
}

# The value of a .param line in a run's deck.
proc plots::Parameter {path name} {
    foreach line [split [Read $path] \n] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> value] && [linearity::Finite $value]} {
            return $value
        }
    }
    error "$path sets no numeric parameter $name"
}

# RUN NAMES

# signoff run leaves report.json beside spec/, signoff sim does not.
proc plots::Origin {folder} {
    variable root
    set real [file dirname [file normalize [file join $folder cells.spice]]]
    set top [file dirname [file dirname [file dirname $real]]]
    set report [file join $top report.json]
    if {[file exists $report]} {
        if {[catch {json::json2dict [Read $report]} content] || ![dict exists $content name]} {
            error "$report is not a signoff report with a name"
        }
        set name [dict get $content name]
        set configuration [file join signoff $name.toml]
        if {[file exists [file join $root $configuration]]} {
            return "signoff run $configuration"
        }
        return "signoff run of configuration $name"
    }

    return "signoff sim into [Shown $top]"
}

# A path under the project, relative to its root.
proc plots::Shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# signoff heads each cell of cells.spice with its name, and an extracted
# cell with a line of its own above that.
proc plots::Cells {folder} {
    set path [file join $folder cells.spice]
    set text [Read $path]
    set extracted {}
    set schematic {}
    foreach cell {core buffer bias} {
        if {![regexp -line "^\\* thistle_$cell\\s*$" $text]} {
            error "$path holds no cell thistle_$cell"
        }
        if {[regexp -line "^\\* thistle_$cell, extracted" $text]} {
            lappend extracted $cell
        } else {
            lappend schematic $cell
        }
    }
    set parts {}
    foreach {kind cells} [list extracted $extracted schematic $schematic] {
        if {[llength $cells] == 1} {
            lappend parts "$kind $cells"
        } elseif {[llength $cells] > 1} {
            lappend parts "$kind [join [lrange $cells 0 end-1] ", "] and [lindex $cells end]"
        }
    }
    join $parts ", "
}

proc plots::Caption {folder} {
    join [list [Origin $folder] [file tail $folder] [Cells $folder]] ", "
}

# WORST SAMPLE

# Largest value of {name value ...}, the earlier name on a tie.
proc plots::Worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no values to pick the worst from"
    }
    set worst {}
    foreach {name value} $pairs {
        if {![linearity::Finite $value]} {
            error "$name has '$value', not a number"
        }
        if {$worst eq "" || $value > $largest} {
            set worst $name
            set largest $value
        }
    }
    return $worst
}

# The mismatch sample of highest calibrated INL, the lower number on a tie.
proc plots::WorstSample {spec} {
    set numbers {}
    foreach folder [glob -nocomplain -types d -directory [file join $spec linearity] tt_sample_*] {
        if {[regexp {^tt_sample_([1-9][0-9]*)$} [file tail $folder] -> number]} {
            lappend numbers $number
        }
    }
    if {[llength $numbers] == 0} {
        error "[file join $spec linearity] holds no tt_sample_N folder"
    }

    set pairs {}
    foreach number [lsort -integer $numbers] {
        set log [file join $spec linearity tt_sample_$number command.log]
        set figures [Figures $log]
        Need $figures inl_lsb $log
        lappend pairs tt_sample_$number [dict get $figures inl_lsb]
    }
    Worst $pairs
}

# LINEARITY

# Out at each code of one sweep, as Combine in the linearity bench makes it.
proc plots::Sweep {path inputs outputs} {
    set table [Table $path]
    set codes {}
    foreach value [Column $table v(codeval)] {
        if {abs($value - round($value)) > 1e-6} {
            error "$path has a code source at $value, not an integer"
        }
        lappend codes [expr {round($value)}]
    }
    set outs [linearity::transfer $inputs $outputs [Column $table v(ladder)]]

    set volts [dict create]
    foreach code $codes out $outs {
        if {[dict exists $volts $code]} {
            error "$path sweeps code $code twice"
        }
        dict set volts $code $out
    }
    return $volts
}

proc plots::Agree {value printed name path} {
    variable lsb_tolerance
    if {abs($value - $printed) > $lsb_tolerance} {
        error [format "%s from the data of %s is %.6g LSB, the bench printed %.6g" $name $path $value $printed]
    }
}

proc plots::Linearity {folder} {
    variable first
    variable last
    variable nominal_word

    set log [file join $folder command.log]
    set figures [Figures $log]
    Need $figures {inl_lsb dnl_lsb inl_uncal_lsb dnl_uncal_lsb word6 word7 word8 word9} $log
    set words [lmap bit {6 7 8 9} {dict get $figures word$bit}]

    set buffer [Table [file join $folder buffer.txt]]
    set inputs [Column $buffer v(inp)]
    set outputs [Column $buffer v(out)]

    set result [dict create words $words]
    set uncalibrated [file join $folder uncalibrated.txt]
    foreach {sweep name suffix} {calibrated calibrated {} uncalibrated uncalibrated _uncal} {
        set path [file join $folder $name.txt]
        if {$sweep eq "uncalibrated" && ![file exists $path]} {
            if {$words ne [lrepeat 4 $nominal_word]} {
                error "$path is missing, and the words $words are not all $nominal_word"
            }
            set path [file join $folder calibrated.txt]
        }
        set fit [linearity::profile [Sweep $path $inputs $outputs] $first $last]
        set inl [lindex [linearity::Worst [dict get $fit inl]] 0]
        set dnl [lindex [linearity::Worst [dict get $fit dnl]] 0]
        Agree $inl [dict get $figures inl${suffix}_lsb] "worst |INL|, $sweep," $path
        Agree $dnl [dict get $figures dnl${suffix}_lsb] "worst |DNL|, $sweep," $path
        dict set result $sweep [dict create inl [dict get $fit inl] dnl [dict get $fit dnl] \
            inl_lsb $inl dnl_lsb $dnl]
    }
    dict set result same [expr {![file exists $uncalibrated]}]
    return $result
}

# NOISE

# Root of the integrated square of densities (per root hertz), with the
# density taken as a power of frequency between points, which is how ngspice
# integrates onoise_total.
proc plots::RmsNoise {frequencies densities} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "the spectrum needs two or more frequencies with one density each"
    }
    foreach frequency $frequencies density $densities {
        if {![linearity::Finite $frequency] || $frequency <= 0} {
            error "the spectrum has frequency '$frequency', not a positive number"
        }
        if {![linearity::Finite $density] || $density < 0} {
            error "the spectrum has density '$density' at $frequency Hz, not a number of zero or more"
        }
    }

    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        if {$f2 <= $f1} {
            error "spectrum frequencies are not increasing at $f1, $f2 Hz"
        }
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        if {$p1 == 0.0 || $p2 == 0.0} {
            set part [expr {0.5 * ($p1 + $p2) * ($f2 - $f1)}]
        } else {
            set ratio [expr {$f2 / $f1}]
            set exponent [expr {log($p2 / $p1) / log($ratio)}]
            if {abs($exponent + 1.0) < 1e-9} {
                set part [expr {$p1 * $f1 * log($ratio)}]
            } else {
                set part [expr {$p1 * $f1 * (pow($ratio, $exponent + 1.0) - 1.0) / ($exponent + 1.0)}]
            }
        }
        set total [expr {$total + $part}]
    }
    expr {sqrt($total)}
}

proc plots::Noise {folder} {
    variable noise_tolerance

    set log [file join $folder run.log]
    set figures [LogFigures $log]
    Need $figures noise_uv $log

    set path [file join $folder noise_spectrum.txt]
    set table [Table $path]
    set frequencies [Column $table frequency]
    set densities [Column $table onoise_spectrum]
    foreach {end wanted} [list [lindex $frequencies 0] 10.0 [lindex $frequencies end] 100e3] {
        if {abs($end / $wanted - 1.0) > 1e-3} {
            error [format "%s ends at %g Hz, not at %g Hz" $path $end $wanted]
        }
    }

    set rms [expr {1e6 * [RmsNoise $frequencies $densities]}]
    set printed [dict get $figures noise_uv]
    if {abs($rms / $printed - 1.0) > $noise_tolerance} {
        error [format "the spectrum of %s integrates to %.4g uV, the bench printed %.4g uV" $path $rms $printed]
    }
    dict create frequencies $frequencies densities $densities noise_uv $printed rms_uv $rms
}

# WAKE

# Time-weighted mean of a waveform from start to stop, as meas avg takes it.
proc plots::Average {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the waveform does not cover $start to $stop s"
    }
    set area 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set low [expr {max($t1, $start)}]
        set high [expr {min($t2, $stop)}]
        if {$high <= $low} {
            continue
        }
        set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
        set a [expr {$v1 + $slope * ($low - $t1)}]
        set b [expr {$v1 + $slope * ($high - $t1)}]
        set area [expr {$area + 0.5 * ($a + $b) * ($high - $low)}]
    }
    expr {$area / ($stop - $start)}
}

# Time at which value crosses level between two points.
proc plots::Cross {t1 t2 v1 v2 level} {
    expr {$t1 + ($level - $v1) * ($t2 - $t1) / ($v2 - $v1)}
}

# Release is pd falling through half its starting level. Settling is the last
# time out enters the band of half an LSB about its mean over the final 5 us.
# Returns {release settled final} in seconds and volts.
proc plots::Settling {times outs pds vref} {
    set count [llength $times]
    if {$count < 2 || [llength $outs] != $count || [llength $pds] != $count} {
        error "the wake waveform needs two or more points of time, out and pd"
    }
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] {
        if {$t2 <= $t1} {
            error "wake times are not increasing at $t1, $t2 s"
        }
    }

    set half [expr {0.5 * [lindex $pds 0]}]
    set release {}
    for {set index 1} {$index < $count} {incr index} {
        set p1 [lindex $pds [expr {$index - 1}]]
        set p2 [lindex $pds $index]
        if {$p1 > $half && $p2 <= $half} {
            set release [Cross [lindex $times [expr {$index - 1}]] [lindex $times $index] $p1 $p2 $half]
            break
        }
    }
    if {$release eq ""} {
        error "pd never falls through half its starting level"
    }

    set stop [lindex $times end]
    set final [Average $times $outs [expr {$stop - 5e-6}] $stop]
    set band [expr {0.5 * $vref / 1024.0}]
    set low [expr {$final - $band}]
    set high [expr {$final + $band}]

    set outside {}
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $outs $index]
        if {[lindex $times $index] >= $release && ($value < $low || $value > $high)} {
            set outside $index
        }
    }
    if {$outside eq ""} {
        error "out never leaves the final band after pd release"
    }
    if {$outside == $count - 1} {
        error "out is outside the final band at the last point"
    }

    set next [expr {$outside + 1}]
    set v1 [lindex $outs $outside]
    set edge [expr {$v1 < $low ? $low : $high}]
    set settled [Cross [lindex $times $outside] [lindex $times $next] $v1 [lindex $outs $next] $edge]
    list $release $settled $final
}

proc plots::Wake {folder} {
    variable wake_tolerance

    set log [file join $folder run.log]
    set figures [LogFigures $log]
    Need $figures {wake_us bias_start_us} $log
    set vref [Parameter [file join $folder run.sp] vref]

    set table [Table [file join $folder wake_transient.txt]]
    set times [Column $table time]
    set outs [Column $table v(out)]
    set currents [Column $table ibias]
    lassign [Settling $times $outs [Column $table v(pd)] $vref] release settled final

    set wake [expr {1e6 * ($settled - $release)}]
    set printed [dict get $figures wake_us]
    if {abs($wake - $printed) > $wake_tolerance} {
        error [format "the waveform of %s settles %.4g us after release, the bench printed %.4g us" \
            $folder $wake $printed]
    }
    dict create times $times outs $outs currents $currents release $release final $final \
        wake_us $printed bias_start_us [dict get $figures bias_start_us]
}

# LOOP

# Unity-gain frequency (first fall through 0 dB) and phase margin, both by
# linear interpolation in frequency as meas ac takes them.
proc plots::Margin {frequencies gains phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count || [llength $phases] != $count} {
        error "the loop gain needs two or more frequencies with one gain and phase each"
    }
    for {set index 1} {$index < $count} {incr index} {
        set previous [expr {$index - 1}]
        set g1 [lindex $gains $previous]
        set g2 [lindex $gains $index]
        if {$g1 > 0.0 && $g2 <= 0.0} {
            set f1 [lindex $frequencies $previous]
            set f2 [lindex $frequencies $index]
            set unity [Cross $f1 $f2 $g1 $g2 0.0]
            set p1 [lindex $phases $previous]
            set p2 [lindex $phases $index]
            set phase [expr {$p1 + ($unity - $f1) * ($p2 - $p1) / ($f2 - $f1)}]
            return [list $unity [expr {180.0 + $phase}]]
        }
    }
    error "the loop gain never falls through 0 dB"
}

proc plots::Loop {folder} {
    variable loop_codes
    variable margin_tolerance

    set log [file join $folder run.log]
    set figures [LogFigures $log]
    set result [dict create]
    foreach code $loop_codes {
        Need $figures pm_code$code $log
        set table [Table [file join $folder loop_code$code.txt]]
        set frequencies [Column $table frequency]
        set gains [Column $table gain_db]
        set phases [Column $table gain_phase]
        lassign [Margin $frequencies $gains $phases] unity margin
        set printed [dict get $figures pm_code$code]
        if {abs($margin - $printed) > $margin_tolerance} {
            error [format "the loop gain of %s at code %d gives %.4g deg of margin, the bench printed %.4g deg" \
                $folder $code $margin $printed]
        }
        dict set result $code [dict create frequencies $frequencies gains $gains phases $phases \
            unity $unity margin $printed]
    }
    return $result
}

# STEPS

proc plots::Increasing {scale values what} {
    set count [llength $scale]
    if {$count < 2 || [llength $values] != $count} {
        error "$what needs two or more points with one value each"
    }
    foreach x1 [lrange $scale 0 end-1] x2 [lrange $scale 1 end] {
        if {$x2 <= $x1} {
            error "$what does not increase at $x1, $x2"
        }
    }
}

# Settling of the step at edge, as the bench measures it: the last time out
# crosses an edge of the band of half an LSB about final before finish, or
# the step's edge when no point from it lies outside the band.
proc plots::Settle {times outs edge finish final lsb} {
    set band [expr {0.5 * $lsb}]
    set low [expr {$final - $band}]
    set high [expr {$final + $band}]

    set last {}
    set outside {}
    set index 0
    foreach time $times value $outs {
        if {$time >= $edge && $time <= $finish} {
            set last $index
            if {$value < $low || $value > $high} {
                set outside $index
            }
        }
        incr index
    }
    if {$last eq ""} {
        error "the waveform holds no point from $edge to $finish s"
    }
    if {$outside eq ""} {
        return $edge
    }
    if {$outside == $last} {
        error "out is outside the 0.5 LSB band at $finish s, the end of the step at $edge s"
    }

    set next [expr {$outside + 1}]
    set v1 [lindex $outs $outside]
    set level [expr {$v1 < $low ? $low : $high}]
    Cross [lindex $times $outside] [lindex $times $next] $v1 [lindex $outs $next] $level
}

# Larger of the areas of out above and below final from start to stop. Each
# is the trapezoid sum of the deviation clipped to its sign at every point,
# as the bench integrates its clipped vectors.
proc plots::Glitch {times outs final start stop} {
    set above [lmap value $outs {expr {max($value - $final, 0.0)}}]
    set below [lmap value $outs {expr {max($final - $value, 0.0)}}]
    set span [expr {$stop - $start}]
    expr {$span * max([Average $times $above $start $stop], [Average $times $below $start $stop])}
}

proc plots::Agrees {figures name value tolerance unit path} {
    set printed [dict get $figures $name]
    if {abs($value - $printed) > $tolerance} {
        error [format "%s from the curve of %s is %.6g %s, the bench printed %.6g %s" \
            $name $path $value $unit $printed $unit]
    }
}

# Each run steps up at the first edge and back at the second, and holds each
# code until the next edge. The final value of a step is out's mean over the
# last microsecond of its code.
proc plots::Steps {folder} {
    variable step_runs
    variable carry
    variable step_edges
    variable glitch_window
    variable settle_tolerance
    variable glitch_tolerance

    set log [file join $folder run.log]
    set figures [LogFigures $log]
    Need $figures {settle_us settle_fs_us glitch_nvs} $log
    set lsb [expr {[Parameter [file join $folder run.sp] vref] / 1024.0}]
    lassign $step_edges up down stop

    set result [dict create lsb $lsb]
    foreach {low high} [concat $step_runs $carry] {
        set path [file join $folder step_${low}_$high.txt]
        set table [Table $path]
        set times [Column $table time]
        set outs [Column $table v(out)]
        Increasing $times $outs $path
        if {[lindex $times end] < $stop} {
            error [format "%s ends at %g s, before the run's end at %g s" $path [lindex $times end] $stop]
        }
        set finals [list [Average $times $outs [expr {$down - 1e-6}] $down] \
            [Average $times $outs [expr {$stop - 1e-6}] $stop]]
        set names [list ${low}_$high ${high}_$low]
        set run [dict create times $times outs $outs finals $finals]

        if {[list $low $high] eq $carry} {
            set areas {}
            foreach name $names edge [list $up $down] final $finals {
                set figure glitch_${name}_nvs
                Need $figures $figure $log
                set area [expr {1e9 * [Glitch $times $outs $final $edge [expr {$edge + $glitch_window}]]}]
                Agrees $figures $figure $area [expr {$glitch_tolerance * abs([dict get $figures $figure])}] "nV s" $path
                lappend areas $area
            }
            dict set run glitches $areas
        } else {
            set settles {}
            foreach name $names edge [list $up $down] finish [list $down $stop] final $finals {
                set figure settle_${name}_us
                Need $figures $figure $log
                set settle [expr {1e6 * ([Settle $times $outs $edge $finish $final $lsb] - $edge)}]
                Agrees $figures $figure $settle $settle_tolerance us $path
                lappend settles $settle
            }
            dict set run settles $settles
        }
        dict set result $low $run
    }

    # worst of each pair
    set settle [tcl::mathfunc::max {*}[dict get $result [lindex $step_runs 0] settles]]
    set settle_fs [tcl::mathfunc::max {*}[dict get $result [lindex $step_runs 2] settles]]
    set glitch [tcl::mathfunc::max {*}[dict get $result [lindex $carry 0] glitches]]
    Agrees $figures settle_us $settle $settle_tolerance us $folder
    Agrees $figures settle_fs_us $settle_fs $settle_tolerance us $folder
    Agrees $figures glitch_nvs $glitch [expr {$glitch_tolerance * abs([dict get $figures glitch_nvs])}] "nV s" $folder
    return $result
}

# SUPPLY REJECTION

# A curve's value at frequency, linear in frequency between its points.
proc plots::At {frequencies values frequency} {
    Increasing $frequencies $values "the rejection curve"
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error [format "the rejection curve runs from %g to %g Hz, not through %g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $frequency]
    }
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        if {$frequency <= $f2} {
            return [expr {$v1 + ($frequency - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
        }
    }
}

proc plots::Rejection {folder} {
    variable psrr_points
    variable psrr_tolerance

    set log [file join $folder run.log]
    set figures [LogFigures $log]
    set path [file join $folder psrr_code512.txt]
    set table [Table $path]
    set frequencies [Column $table frequency]
    set rejections [Column $table rejection]

    set result [dict create frequencies $frequencies rejections $rejections]
    foreach {name frequency} $psrr_points {
        set figure psrr_${name}_code512_db
        Need $figures $figure $log
        Agrees $figures $figure [At $frequencies $rejections $frequency] $psrr_tolerance dB $path
        dict set result $name [dict get $figures $figure]
    }
    Need $figures psrr_min_code512_db $log
    Agrees $figures psrr_min_code512_db [tcl::mathfunc::min {*}$rejections] $psrr_tolerance dB $path
    dict set result lowest [dict get $figures psrr_min_code512_db]
    return $result
}

# GNUPLOT

proc plots::Gnuplot {} {
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    return $program
}

proc plots::Quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::Block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.8g $value}]]
    }
    lappend lines EOD
    join $lines \n
}

# Dict of code to error as rows of two.
proc plots::Rows {errors} {
    lmap code [lsort -integer [dict keys $errors]] {list $code [dict get $errors $code]}
}

proc plots::Head {title} {
    join [list \
        "set encoding utf8" \
        "set grid" \
        "set key top right box opaque noenhanced" \
        "set multiplot title [Quote $title] noenhanced"] \n
}

# Set just before the last plot, so that it is drawn once.
proc plots::Footer {caption} {
    variable command
    return "set label 100 [Quote "$caption. Generated by $command."] at screen 0.01, screen 0.025 font \"Sans,8\" noenhanced"
}

proc plots::Panels {top bottom footer} {
    join [list \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.97" \
        "set tmargin at screen 0.89" \
        "set bmargin at screen 0.54" \
        "set format x \"\"" \
        $top \
        "set tmargin at screen 0.50" \
        "set bmargin at screen 0.15" \
        "set format x" \
        $footer \
        $bottom \
        "unset multiplot" \
        "unset output"] \n
}

proc plots::Render {path script} {
    variable terminal

    set program [Gnuplot]
    set part $path.part
    file delete $part
    set script [join [list \
        "set terminal $terminal" \
        "set output [Quote $part]" \
        $script] \n]
    if {[catch {exec $program << $script} message]} {
        file delete $part
        error "gnuplot failed on [file tail $path]: $message"
    }
    if {![file exists $part] || [file size $part] == 0} {
        error "gnuplot wrote no image for [file tail $path]"
    }
    set channel [open $part rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        file delete $part
        error "gnuplot wrote [file tail $path] but not as a PNG"
    }
    file rename -force $part $path
}

# PLOTS

proc plots::LinearityPlot {path folder result} {
    variable first
    variable last
    variable nominal_word

    set calibrated [dict get $result calibrated]
    set uncalibrated [dict get $result uncalibrated]
    set words [join [dict get $result words] ", "]
    set after [format "after calibration, words %s, worst %.3f LSB" $words [dict get $calibrated inl_lsb]]
    set before [format "before calibration, every word %d, worst %.3f LSB" $nominal_word [dict get $uncalibrated inl_lsb]]
    set after_dnl [format "after, worst %.3f LSB" [dict get $calibrated dnl_lsb]]
    set before_dnl [format "before, worst %.3f LSB" [dict get $uncalibrated dnl_lsb]]
    if {[dict get $result same]} {
        set inl_plot "plot \$inl_after with lines lw 1.2 lc rgb \"#1f5fa8\" title [Quote "every word $nominal_word, so before and after are one sweep, worst [format %.3f [dict get $calibrated inl_lsb]] LSB"]"
        set dnl_plot "plot \$dnl_after with lines lw 1.2 lc rgb \"#1f5fa8\" title [Quote [format "worst %.3f LSB" [dict get $calibrated dnl_lsb]]]"
    } else {
        set inl_plot "plot \$inl_before with lines lw 1 lc rgb \"#b0b0b0\" title [Quote $before], \$inl_after with lines lw 1.2 lc rgb \"#1f5fa8\" title [Quote $after]"
        set dnl_plot "plot \$dnl_before with lines lw 1 lc rgb \"#b0b0b0\" title [Quote $before_dnl], \$dnl_after with lines lw 1.2 lc rgb \"#1f5fa8\" title [Quote $after_dnl]"
    }

    set script [join [list \
        [Block inl_after [Rows [dict get $calibrated inl]]] \
        [Block dnl_after [Rows [dict get $calibrated dnl]]] \
        [Block inl_before [Rows [dict get $uncalibrated inl]]] \
        [Block dnl_before [Rows [dict get $uncalibrated dnl]]] \
        [Head "INL and DNL at [file tail $folder], endpoint fit over codes $first to $last"] \
        "set xrange \[$first:$last\]" \
        "set xtics 128" \
        "set offsets 0, 0, graph 0.3, 0" \
        [Panels \
            "set ylabel \"INL (LSB)\"\n$inl_plot" \
            "set xlabel \"code\"\nset ylabel \"DNL (LSB)\"\n$dnl_plot" \
            [Footer [Caption $folder]]]] \n]
    Render $path $script
}

proc plots::NoisePlot {path folder result} {
    set rows [lmap frequency [dict get $result frequencies] density [dict get $result densities] {
        list $frequency $density
    }]
    set title [format "output noise density at code 512, %.1f uV rms from 10 Hz to 100 kHz" \
        [dict get $result noise_uv]]
    set script [join [list \
        [Block spectrum $rows] \
        [Head "Output noise at [file tail $folder], noiseless reference"] \
        "set lmargin at screen 0.12" \
        "set rmargin at screen 0.97" \
        "set tmargin at screen 0.89" \
        "set bmargin at screen 0.15" \
        "set logscale xy" \
        "set xrange \[10:100000\]" \
        "set format x \"10^{%L}\"" \
        "set format y \"10^{%L}\"" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"output noise (V/√Hz)\"" \
        [Footer [Caption $folder]] \
        "plot \$spectrum with lines lw 1.5 lc rgb \"#1f5fa8\" title [Quote $title]" \
        "unset multiplot" \
        "unset output"] \n]
    Render $path $script
}

proc plots::WakePlot {path folder result} {
    set release [dict get $result release]
    set rows [lmap time [dict get $result times] out [dict get $result outs] current [dict get $result currents] {
        list [expr {1e6 * ($time - $release)}] $out [expr {1e6 * $current}]
    }]
    set wake [dict get $result wake_us]
    set start [dict get $result bias_start_us]
    set stop [expr {max(3.0, ceil(2.0 * $wake))}]

    set script [join [list \
        [Block wake $rows] \
        [Head "Wake-up from pd release at code 1023, [file tail $folder]"] \
        "set xrange \[-0.5:$stop\]" \
        "set key bottom right" \
        "set arrow 1 from $wake, graph 0 to $wake, graph 1 nohead dt 2 lc rgb \"#c03030\"" \
        [Panels \
            "set ylabel \"out (V)\"\nplot \$wake using 1:2 with lines lw 1.5 lc rgb \"#1f5fa8\" title [Quote [format "out, within 0.5 LSB of its final value %.3f us after release" $wake]]" \
            "set xlabel \"time from pd release (us)\"\nset ylabel \"bias current (uA)\"\nset arrow 1 from $start, graph 0 to $start, graph 1 nohead dt 2 lc rgb \"#c03030\"\nplot \$wake using 1:3 with lines lw 1.5 lc rgb \"#2a8a3a\" title [Quote [format "ibias, at 95%% of its final value %.3f us after release" $start]]" \
            [Footer [Caption $folder]]]] \n]
    Render $path $script
}

proc plots::LoopPlot {path folder result} {
    variable loop_codes

    set blocks {}
    set gains {}
    set phases {}
    set styles {8 "lw 1 dt 2 lc rgb \"#2a8a3a\"" 512 "lw 1.8 lc rgb \"#1f5fa8\"" 1015 "lw 1 dt 4 lc rgb \"#c03030\""}
    foreach code $loop_codes {
        set curve [dict get $result $code]
        lappend blocks [Block code$code [lmap frequency [dict get $curve frequencies] \
            gain [dict get $curve gains] phase [dict get $curve phases] {list $frequency $gain $phase}]]
        set style [dict get $styles $code]
        lappend gains "\$code$code using 1:2 with lines $style title [Quote [format "code %d, unity gain at %.2f MHz" $code [expr {1e-6 * [dict get $curve unity]}]]]"
        lappend phases "\$code$code using 1:3 with lines $style title [Quote [format "code %d, phase margin %.1f deg" $code [dict get $curve margin]]]"
    }

    set script [join [list \
        {*}$blocks \
        [Head "Buffer loop gain into 10 pF at [file tail $folder]"] \
        "set logscale x" \
        "set xrange \[10:1e9\]" \
        "set key bottom left box opaque" \
        [Panels \
            "set ylabel \"gain (dB)\"\nset ytics 40\nplot [join $gains ", "]" \
            "set format x \"10^{%L}\"\nset xlabel \"frequency (Hz)\"\nset ylabel \"phase (deg)\"\nset ytics 90\nplot [join $phases ", "]" \
            [Footer [Caption $folder]]]] \n]
    Render $path $script
}

proc plots::StepPlot {path folder result} {
    variable step_runs
    variable carry
    variable step_edges
    variable glitch_window

    set blocks {}
    set levels {}
    set styles [list [lindex $step_runs 0] "lw 1.5 lc rgb \"#1f5fa8\"" [lindex $step_runs 2] "lw 1.2 lc rgb \"#2a8a3a\""]
    foreach {low high} $step_runs {
        set run [dict get $result $low]
        lappend blocks [Block run$low [lmap time [dict get $run times] out [dict get $run outs] {
            list [expr {1e6 * $time}] $out
        }]]
        lassign [dict get $run settles] rise fall
        set title [format "%d to %d and back, within 0.5 LSB after %.3f and %.3f us" $low $high $rise $fall]
        lappend levels "\$run$low with lines [dict get $styles $low] title [Quote $title]"
    }

    lassign $carry low high
    set run [dict get $result $low]
    set deviations {}
    set styles [list "lw 1.5 lc rgb \"#c03030\"" "lw 1.5 dt 2 lc rgb \"#7a3aa0\""]
    foreach edge [lrange $step_edges 0 1] final [dict get $run finals] area [dict get $run glitches] \
            block {carry_up carry_down} name [list "$low to $high" "$high to $low"] style $styles {
        set rows {}
        foreach time [dict get $run times] out [dict get $run outs] {
            if {$time >= $edge && $time <= $edge + $glitch_window} {
                lappend rows [list [expr {1e6 * ($time - $edge)}] [expr {1e3 * ($out - $final)}]]
            }
        }
        lappend blocks [Block $block $rows]
        lappend deviations "\$$block with lines $style title [Quote [format "%s, glitch %.3f nV s" $name $area]]"
    }

    set script [join [list \
        {*}$blocks \
        [Head "Code steps into 10 pF at [file tail $folder]"] \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.97" \
        "set tmargin at screen 0.89" \
        "set bmargin at screen 0.59" \
        "set xrange \[0:[expr {1e6 * [lindex $step_edges 2]}]\]" \
        "set key top right" \
        "set offsets 0, 0, graph 0.5, 0" \
        "set xlabel \"time (us)\" offset 0, 0.5" \
        "set ylabel \"out (V)\"" \
        "plot [join $levels ", "]" \
        "set tmargin at screen 0.45" \
        "set bmargin at screen 0.15" \
        "set xrange \[0:[expr {1e6 * $glitch_window}]\]" \
        "set offsets 0, 0, 0, 0" \
        "set xlabel \"time from the carry's code edge (us)\" offset 0, 0.5" \
        "set ylabel \"out less final (mV)\"" \
        [Footer [Caption $folder]] \
        "plot [join $deviations ", "]" \
        "unset multiplot" \
        "unset output"] \n]
    Render $path $script
}

proc plots::RejectionPlot {path folder result} {
    set rows [lmap frequency [dict get $result frequencies] rejection [dict get $result rejections] {
        list $frequency $rejection
    }]
    set frequencies [dict get $result frequencies]
    set title [format "code 512, %.1f dB at 1 kHz, %.1f dB at 100 kHz, %.1f dB at 1 MHz, lowest %.1f dB" \
        [dict get $result 1k] [dict get $result 100k] [dict get $result 1m] [dict get $result lowest]]
    set script [join [list \
        [Block rejection $rows] \
        [Head "Supply rejection, vdd to out, at [file tail $folder]"] \
        "set lmargin at screen 0.10" \
        "set rmargin at screen 0.97" \
        "set tmargin at screen 0.89" \
        "set bmargin at screen 0.15" \
        "set logscale x" \
        "set xrange \[[lindex $frequencies 0]:[lindex $frequencies end]\]" \
        "set format x \"10^{%L}\"" \
        "set key top right" \
        "set offsets 0, 0, graph 0.15, 0" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"rejection (dB)\"" \
        [Footer [Caption $folder]] \
        "plot \$rejection with lines lw 1.5 lc rgb \"#1f5fa8\" title [Quote $title]" \
        "unset multiplot" \
        "unset output"] \n]
    Render $path $script
}

# MAIN

proc plots::Usage {} {
    error "usage: tclsh scripts/plots.tcl SPEC_FOLDER ?--sample N? ?--out FOLDER?"
}

proc plots::Main {arguments} {
    variable root
    variable command

    if {[llength $arguments] % 2 == 0} {
        Usage
    }
    set spec [lindex $arguments 0]
    set sample {}
    set out [file join $root doc plots]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option eq "--sample" && [regexp {^(?:tt_sample_)?([1-9][0-9]*)$} $value -> number]} {
            set sample tt_sample_$number
        } elseif {$option eq "--out" && $value ne ""} {
            set out $value
        } else {
            Usage
        }
    }
    if {![file isdirectory $spec]} {
        error "$spec is not a spec folder of a signoff run"
    }
    append command " [Shown $spec]"
    if {$sample ne ""} {
        append command " --sample [string range $sample 10 end]"
    }
    if {$sample eq ""} {
        set sample [WorstSample $spec]
    }

    # data and checks
    set folders [dict create \
        linearity_tt [file join $spec linearity tt] \
        linearity_sample [file join $spec linearity $sample] \
        noise [file join $spec noise tt] \
        wake [file join $spec wake tt] \
        loop [file join $spec loop tt] \
        step [file join $spec step tt] \
        psrr [file join $spec psrr tt]]
    dict for {name folder} $folders {
        if {![file isdirectory $folder]} {
            error "$folder is missing"
        }
    }
    set results [dict create \
        linearity_tt [Linearity [dict get $folders linearity_tt]] \
        linearity_sample [Linearity [dict get $folders linearity_sample]] \
        noise [Noise [dict get $folders noise]] \
        wake [Wake [dict get $folders wake]] \
        loop [Loop [dict get $folders loop]] \
        step [Steps [dict get $folders step]] \
        psrr [Rejection [dict get $folders psrr]]]

    # captions, so that a run that cannot be named stops before any image
    set captions [dict map {name folder} $folders {Caption $folder}]

    # images
    Gnuplot
    file mkdir $out
    foreach {name draw} {linearity_tt LinearityPlot linearity_sample LinearityPlot noise NoisePlot wake WakePlot loop LoopPlot step StepPlot psrr RejectionPlot} {
        set path [file join $out $name.png]
        $draw $path [dict get $folders $name] [dict get $results $name]
        puts "[Shown $path]: [dict get $captions $name]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::Main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
