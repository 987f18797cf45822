package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $project scripts plots.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc rows {header lines} {
    join [concat [list $header] $lines] \n
}

# A buffer of gain 0.9999 and offset -40 uV, swept as the bench sweeps it.
proc buffer_file {path} {
    set lines {}
    for {set index 0} {$index <= 4804} {incr index} {
        set input [expr {-1e-3 + $index * 0.25e-3}]
        lappend lines [format "%.12e %.12e %.12e" $input $input [expr {-40e-6 + 0.9999 * $input}]]
    }
    write $path [rows " v-sweep v(inp) v(out)" $lines]
}

# A ladder sweep with errors (code -> LSB), written from code 1023 down.
proc sweep_file {path {errors {}}} {
    set lsb [expr {1.2 / 1024}]
    set lines {}
    for {set code 1023} {$code >= 0} {incr code -1} {
        set level $code
        if {[dict exists $errors $code]} {
            set level [expr {$level + [dict get $errors $code]}]
        }
        lappend lines [format "%d %d %.12e" $code $code [expr {$level * $lsb}]]
    }
    write $path [rows " v-sweep v(codeval) v(ladder)" $lines]
}

proc command_log {path words inl dnl {inl_uncal {}} {dnl_uncal {}}} {
    if {$inl_uncal eq ""} {
        set inl_uncal $inl
        set dnl_uncal $dnl
    }
    set lines [list "inl_lsb = $inl" "dnl_lsb = $dnl" "inl_uncal_lsb = $inl_uncal" "dnl_uncal_lsb = $dnl_uncal"]
    foreach bit {6 7 8 9} word $words {
        lappend lines "word$bit = $word"
    }
    write $path [join $lines \n]\n
}

# One code half an LSB high, every word 16.
proc nominal_folder {name} {
    set path [folder $name]
    buffer_file [file join $path buffer.txt]
    sweep_file [file join $path calibrated.txt] {300 0.5}
    command_log [file join $path command.log] {16 16 16 16} 0.5 0.5
    return $path
}

# TABLES AND FIGURES

test table-1.1 {columns are read by name} -body {
    set path [file join [folder table] data.txt]
    write $path [rows " time v(out) ibias" {"0 1.0 2e-6" "1e-9 1.5 3e-6"}]
    set table [plots::Table $path]
    list [plots::Column $table v(out)] [plots::Column $table ibias]
} -result {{1.0 1.5} {2e-6 3e-6}}

test table-2.1 {a missing file fails} -body {
    plots::Table [file join $scratch nowhere.txt]
} -returnCodes error -match glob -result {*nowhere.txt is missing}

test table-2.2 {a short row fails} -body {
    set path [file join [folder table] data.txt]
    write $path [rows " time v(out)" {"0 1.0" "1e-9 1.5" "2e-9"}]
    plots::Table $path
} -returnCodes error -match glob -result {*line 4 has 1 values for 2 columns*}

test table-2.3 {a value that is not a number fails} -body {
    set path [file join [folder table] data.txt]
    write $path [rows " time v(out)" {"0 1.0" "1e-9 nan"}]
    plots::Table $path
} -returnCodes error -match glob -result {*'nan', not a finite number}

test table-2.4 {a file without column names fails} -body {
    set path [file join [folder table] data.txt]
    write $path [join {"0 1.0" "1e-9 1.5" "2e-9 1.6"} \n]
    plots::Table $path
} -returnCodes error -match glob -result {*no row of column names}

test table-2.5 {an absent column fails} -body {
    set path [file join [folder table] data.txt]
    write $path [rows " time v(out)" {"0 1.0" "1e-9 1.5"}]
    plots::Column [plots::Table $path] ibias
} -returnCodes error -match glob -result {*has no column ibias}

test figures-1.1 {a deck's echoed figures are read among ngspice's lines} -body {
    set path [file join [folder log] run.log]
    write $path [join {
        "final               =  1.179685e+00 from=  7.500000e-05 to=  8.000000e-05"
        "No. of Data Rows : 1907"
        "bias_start_us = 0.22682"
        "wake_us = 0.97763"} \n]
    set figures [plots::LogFigures $path]
    list [dict get $figures wake_us] [dict get $figures bias_start_us] [dict exists $figures final]
} -result {0.97763 0.22682 0}

test figures-2.1 {a withheld figure fails} -body {
    set path [file join [folder log] run.log]
    write $path "ibias_ua = 0.1\nerror: bias current under 80% of nominal, wake_us withheld\n"
    plots::LogFigures $path
} -returnCodes error -match glob -result {*reports 'error: bias current*}

test figures-2.2 {a command log with a line that is not a figure fails} -body {
    set path [file join [folder log] command.log]
    write $path "inl_lsb = 0.2\nlinearity: ngspice ended\n"
    plots::Figures $path
} -returnCodes error -match glob -result {*line 2 is not a figure*}

test figures-2.3 {a figure the plot needs and the log lacks fails} -body {
    set path [file join [folder log] run.log]
    write $path "ibias_ua = 4.7\n"
    plots::Need [plots::LogFigures $path] noise_uv $path
} -returnCodes error -match glob -result {*has no figure noise_uv}

# WORST SAMPLE

test worst-1.1 {the larger value second} -body {
    plots::Worst {tt_sample_1 0.12 tt_sample_2 0.23}
} -result tt_sample_2

test worst-1.2 {the larger value first} -body {
    plots::Worst {tt_sample_1 0.23 tt_sample_2 0.12}
} -result tt_sample_1

test worst-1.3 {a tie keeps the earlier} -body {
    plots::Worst {tt_sample_3 0.2 tt_sample_4 0.2}
} -result tt_sample_3

test worst-2.1 {nothing to pick from fails} -body {
    plots::Worst {}
} -returnCodes error -match glob -result {no values*}

proc samples {values} {
    set spec [folder spec]
    foreach {number inl} $values {
        command_log [file join $spec linearity tt_sample_$number command.log] {16 16 16 16} $inl 0.1
    }
    return $spec
}

test worst-1.4 {samples are taken in number order, sample 10 worse} -body {
    plots::WorstSample [samples {2 0.12 10 0.23 11 0.2}]
} -result tt_sample_10

test worst-1.5 {samples are taken in number order, sample 2 worse} -body {
    plots::WorstSample [samples {2 0.23 10 0.12 11 0.2}]
} -result tt_sample_2

test worst-1.6 {a tie goes to the lower number, not the first in text order} -body {
    plots::WorstSample [samples {2 0.2 10 0.2}]
} -result tt_sample_2

test worst-2.2 {a sample without a log fails} -body {
    set spec [samples {2 0.2}]
    file mkdir [file join $spec linearity tt_sample_3]
    plots::WorstSample $spec
} -returnCodes error -match glob -result {*tt_sample_3/command.log is missing}

test worst-2.3 {a run without samples fails} -body {
    plots::WorstSample [folder spec]
} -returnCodes error -match glob -result {*holds no tt_sample_N folder}

# LINEARITY

test linearity-1.1 {every word 16: one sweep, half an LSB at code 300} -body {
    set result [plots::Linearity [nominal_folder linearity]]
    set calibrated [dict get $result calibrated]
    list [dict get $result same] [format %.6f [dict get $calibrated inl_lsb]] \
        [format %.6f [dict get $calibrated inl 300]] [format %.6f [dict get $calibrated dnl 301]] \
        [format %.6f [dict get $calibrated inl 500]] [expr {[dict get $result uncalibrated] eq $calibrated}]
} -result {1 0.500000 0.500000 -0.500000 0.000000 1}

test linearity-1.2 {trimmed words: the two sweeps stay apart} -body {
    set path [folder linearity]
    buffer_file [file join $path buffer.txt]
    sweep_file [file join $path calibrated.txt] {300 -0.25}
    sweep_file [file join $path uncalibrated.txt] {700 1.5}
    command_log [file join $path command.log] {17 16 16 18} 0.25 0.25 1.5 1.5
    set result [plots::Linearity $path]
    list [dict get $result same] [dict get $result words] \
        [format %.6f [dict get $result calibrated inl 300]] \
        [format %.6f [dict get $result uncalibrated inl 700]] \
        [format %.6f [dict get $result uncalibrated dnl_lsb]]
} -result {0 {17 16 16 18} -0.250000 1.500000 1.500000}

test linearity-2.1 {a printed INL of half the data's fails} -body {
    set path [nominal_folder linearity]
    command_log [file join $path command.log] {16 16 16 16} 0.25 0.5
    plots::Linearity $path
} -returnCodes error -match glob -result {worst |INL|, calibrated, from the data of*is 0.5 LSB, the bench printed 0.25}

test linearity-2.2 {a printed uncalibrated DNL that disagrees fails} -body {
    set path [folder linearity]
    buffer_file [file join $path buffer.txt]
    sweep_file [file join $path calibrated.txt] {300 -0.25}
    sweep_file [file join $path uncalibrated.txt] {700 1.5}
    command_log [file join $path command.log] {17 16 16 18} 0.25 0.25 1.5 0.75
    plots::Linearity $path
} -returnCodes error -match glob -result {worst |DNL|, uncalibrated,*printed 0.75}

test linearity-2.3 {no uncalibrated sweep with trimmed words fails} -body {
    set path [nominal_folder linearity]
    command_log [file join $path command.log] {16 16 17 16} 0.5 0.5
    plots::Linearity $path
} -returnCodes error -match glob -result {*uncalibrated.txt is missing, and the words 16 16 17 16 are not all 16}

test linearity-2.4 {a missing buffer transfer fails} -body {
    set path [nominal_folder linearity]
    file delete [file join $path buffer.txt]
    plots::Linearity $path
} -returnCodes error -match glob -result {*buffer.txt is missing}

test linearity-2.5 {a code swept twice fails} -body {
    set path [nominal_folder linearity]
    set channel [open [file join $path calibrated.txt] a]
    puts $channel "\n5 5 5.859375e-03"
    close $channel
    plots::Linearity $path
} -returnCodes error -match glob -result {*sweeps code 5 twice}

test linearity-2.6 {a ladder level beyond the buffer's sweep fails} -body {
    set path [nominal_folder linearity]
    sweep_file [file join $path calibrated.txt] {1023 2.0}
    plots::Linearity $path
} -returnCodes error -match glob -result {*outside the swept transfer*}

# NOISE

proc decade_grid {low high {points 50}} {
    set grid {}
    set steps [expr {round($points * log10(double($high) / $low))}]
    for {set index 0} {$index <= $steps} {incr index} {
        lappend grid [expr {$low * pow(10.0, double($index) / $points)}]
    }
    return $grid
}

test noise-1.1 {a white density integrates over the band} -body {
    set frequencies [decade_grid 10 100e3]
    set densities [lmap frequency $frequencies {expr {10e-9}}]
    near [plots::RmsNoise $frequencies $densities] [expr {10e-9 * sqrt(100e3 - 10)}] 1e-15
} -result 1

test noise-1.2 {a flicker density integrates to its logarithm} -body {
    set frequencies [decade_grid 10 100e3]
    set densities [lmap frequency $frequencies {expr {sqrt(1e-12 / $frequency)}}]
    near [plots::RmsNoise $frequencies $densities] [expr {sqrt(1e-12 * log(1e4))}] 1e-15
} -result 1

test noise-1.3 {a density falling as 1/f integrates to its reciprocal} -body {
    set frequencies [decade_grid 10 100e3]
    set densities [lmap frequency $frequencies {expr {1e-6 / $frequency}}]
    near [plots::RmsNoise $frequencies $densities] [expr {1e-6 * sqrt(1.0 / 10 - 1.0 / 100e3)}] 1e-15
} -result 1

test noise-2.1 {frequencies out of order fail} -body {
    plots::RmsNoise {10 100 50} {1e-8 1e-8 1e-8}
} -returnCodes error -match glob -result {*not increasing at 100, 50 Hz}

test noise-2.2 {a negative density fails} -body {
    plots::RmsNoise {10 100} {1e-8 -1e-8}
} -returnCodes error -match glob -result {*density '-1e-8' at 100 Hz*}

proc noise_folder {printed {low 10} {high 100e3}} {
    set path [folder noise]
    set frequencies [decade_grid $low $high]
    write [file join $path noise_spectrum.txt] [rows " frequency onoise_spectrum" \
        [lmap frequency $frequencies {format "%.10e 4.0e-8" $frequency}]]
    write [file join $path run.log] "ibias_ua = 4.7\nnoise_uv = $printed\n"
    return $path
}

test noise-1.4 {the spectrum agrees with the bench's figure} -body {
    set printed [format %.6g [expr {1e6 * 4e-8 * sqrt(100e3 - 10)}]]
    set result [plots::Noise [noise_folder $printed]]
    list [dict get $result noise_uv] [near [dict get $result rms_uv] $printed 1e-4]
} -result {12.6485 1}

test noise-2.3 {a spectrum of half the printed noise fails} -body {
    plots::Noise [noise_folder 25.297]
} -returnCodes error -match glob -result {*integrates to 12.65 uV, the bench printed 25.3 uV}

test noise-2.4 {a spectrum short of 100 kHz fails} -body {
    plots::Noise [noise_folder 12.6485 10 10e3]
} -returnCodes error -match glob -result {*ends at 10000 Hz, not at 100000 Hz}

test noise-2.5 {a run whose bias was dead fails} -body {
    set path [noise_folder 12.6485]
    write [file join $path run.log] "error: bias or buffer not live at the operating point, noise_uv withheld\n"
    plots::Noise $path
} -returnCodes error -match glob -result {*reports 'error: bias or buffer*}

# WAKE

# pd falls from 3.3 V at 20 us over 10 ns, out follows shape (us after 20.01 us -> V).
proc waveform {shape} {
    set times {}
    set outs {}
    set pds {}
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend pds [expr {$index <= 2000 ? 3.3 : 0.0}]
        set after [expr {($time - 20.01e-6) * 1e6}]
        lappend outs [expr {$after <= 0 ? 0.0 : [apply [list x $shape] $after]}]
    }
    list $times $outs $pds
}

test wake-1.1 {a rising exponential settles through the band's lower edge} -body {
    lassign [waveform {expr {1.2 * (1.0 - exp(-$x / 0.1))}}] times outs pds
    lassign [plots::Settling $times $outs $pds 1.2] release settled final
    list [near $release 20.005e-6 1e-15] [near $final 1.2 1e-12] \
        [near [expr {($settled - $release) * 1e6}] [expr {0.005 + 0.1 * log(2048)}] 1e-3]
} -result {1 1 1}

test wake-1.2 {an overshoot settles through the band's upper edge} -body {
    lassign [waveform {expr {1.2 + 0.1 * exp(-$x / 0.1)}}] times outs pds
    lassign [plots::Settling $times $outs $pds 1.2] release settled
    near [expr {($settled - $release) * 1e6}] [expr {0.005 + 0.1 * log(0.1 / (0.5 * 1.2 / 1024))}] 1e-3
} -result 1

test wake-2.1 {out still moving at the end fails} -body {
    lassign [waveform {expr {1e-3 * $x}}] times outs pds
    plots::Settling $times $outs $pds 1.2
} -returnCodes error -match glob -result {*outside the final band at the last point}

test wake-2.2 {pd that never falls fails} -body {
    lassign [waveform {expr {1.2}}] times outs pds
    plots::Settling $times $outs [lrepeat [llength $times] 3.3] 1.2
} -returnCodes error -match glob -result {pd never falls*}

test wake-2.3 {a printed wake time twice the waveform's fails} -body {
    set path [folder wake]
    lassign [waveform {expr {1.2 * (1.0 - exp(-$x / 0.1))}}] times outs pds
    write [file join $path wake_transient.txt] [rows " time v(out) ibias v(pd)" \
        [lmap time $times out $outs pd $pds {format "%.10e %.10e 4.7e-6 %g" $time $out $pd}]]
    write [file join $path run.sp] "title\n.param vdd=3.3\n.param vref=1.2\n.end\n"
    write [file join $path run.log] "bias_start_us = 0.2\nwake_us = 1.535\n"
    plots::Wake $path
} -returnCodes error -match glob -result {*settles 0.767? us after release, the bench printed 1.535 us}

# LOOP

# A loop gain of 40 dB at 1 kHz falling 20 dB a decade, unity at 100 kHz.
proc loop_gain {phase_at_unity} {
    set frequencies [decade_grid 10 1e9 40]
    set gains [lmap frequency $frequencies {expr {40.0 - 20.0 * log10($frequency / 1e3)}}]
    set phases [lmap frequency $frequencies {
        expr {-90.0 + ($phase_at_unity + 90.0) * log10($frequency / 1e3) / 2.0}
    }]
    list $frequencies $gains $phases
}

test loop-1.1 {45 degrees of margin at 100 kHz} -body {
    lassign [plots::Margin {*}[loop_gain -135.0]] unity margin
    list [near $unity 1e5 1e-3] [near $margin 45.0 1e-6]
} -result {1 1}

test loop-1.2 {60 degrees of margin, not 120} -body {
    lassign [plots::Margin {*}[loop_gain -120.0]] unity margin
    near $margin 60.0 1e-6
} -result 1

test loop-2.1 {a gain that never falls through 0 dB fails} -body {
    lassign [loop_gain -135.0] frequencies gains phases
    plots::Margin $frequencies [lmap gain $gains {expr {$gain + 200.0}}] $phases
} -returnCodes error -match glob -result {*never falls through 0 dB}

# STEPS

# Out in LSB of 1.2 V / 1024 on one part of a run: before the step up at
# 1 us, after it, or after the step down at 7 us. Out approaches each code
# from the level before with its tau, or with an offset in LSB given as its
# jump, out leaps to the code plus that offset and the offset dies with tau.
proc step_level {part time low high tau_up tau_down jump_up jump_down} {
    switch $part {
        0 {
            return $low
        }
        1 {
            set x [expr {($time - 1e-6) / $tau_up}]
            if {$jump_up eq ""} {
                return [expr {$high - ($high - $low) * exp(-$x)}]
            }
            return [expr {$high + $jump_up * exp(-$x)}]
        }
        2 {
            set x [expr {($time - 7e-6) / $tau_down}]
            if {$jump_down eq ""} {
                set start [step_level 1 7e-6 $low $high $tau_up $tau_down $jump_up $jump_down]
                return [expr {$low + ($start - $low) * exp(-$x)}]
            }
            return [expr {$low + $jump_down * exp(-$x)}]
        }
    }
}

# A run on 5 ns points to 13 us, with a point 1 ps before each edge that
# ends the part before it, so that out steps within 1 ps.
proc step_wave {low high tau_up tau_down {jump_up {}} {jump_down {}}} {
    set lsb [expr {1.2 / 1024}]
    set times {}
    set outs {}
    for {set index 0} {$index <= 2600} {incr index} {
        set time [expr {$index * 5e-9}]
        set part [expr {$index < 200 ? 0 : ($index < 1400 ? 1 : 2)}]
        if {$index == 200 || $index == 1400} {
            set before [expr {$time - 1e-12}]
            lappend times $before
            lappend outs [expr {$lsb * [step_level [expr {$part - 1}] $before $low $high $tau_up $tau_down $jump_up $jump_down]}]
        }
        lappend times $time
        lappend outs [expr {$lsb * [step_level $part $time $low $high $tau_up $tau_down $jump_up $jump_down]}]
    }
    list $times $outs
}

proc step_file {path wave} {
    lassign $wave times outs
    write $path [rows " time              v(out)" \
        [lmap time $times out $outs {format "%.10e %.10e" $time $out}]]
}

# Settling of a step of span LSB with tau (s), in us.
proc step_settle {span tau} {
    expr {1e6 * $tau * log($span / 0.5)}
}

# Area of a jump of size LSB dying with tau over 2 us, in nV s.
proc step_area {size tau} {
    expr {1e9 * abs($size) * 1.2 / 1024 * $tau * (1.0 - exp(-2e-6 / $tau))}
}

# A step run whose taus and carry jumps are given, printing its own figures
# unless printed overrides some.
proc step_folder {taus jumps {printed {}}} {
    set path [folder step]
    lassign $taus up256 down256 up8 down8
    lassign $jumps carry_up carry_down
    step_file [file join $path step_256_768.txt] [step_wave 256 768 $up256 $down256]
    step_file [file join $path step_8_1015.txt] [step_wave 8 1015 $up8 $down8]
    step_file [file join $path step_511_512.txt] [step_wave 511 512 0.1e-6 0.1e-6 $carry_up $carry_down]
    write [file join $path run.sp] "title\n.param vdd=3.3\n.param vref=1.2\n.end\n"

    set figures [dict create \
        settle_256_768_us [step_settle 512 $up256] \
        settle_768_256_us [step_settle 512 $down256] \
        settle_8_1015_us [step_settle 1007 $up8] \
        settle_1015_8_us [step_settle 1007 $down8] \
        glitch_511_512_nvs [step_area $carry_up 0.1e-6] \
        glitch_512_511_nvs [step_area $carry_down 0.1e-6]]
    dict set figures settle_us [expr {max([dict get $figures settle_256_768_us], [dict get $figures settle_768_256_us])}]
    dict set figures settle_fs_us [expr {max([dict get $figures settle_8_1015_us], [dict get $figures settle_1015_8_us])}]
    dict set figures glitch_nvs [expr {max([dict get $figures glitch_511_512_nvs], [dict get $figures glitch_512_511_nvs])}]
    set lines {"ibias_ua = 4.73654" "level_error_share = 0.534935"}
    dict for {name value} [dict merge $figures $printed] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    write [file join $path run.log] [join $lines \n]\n
    return $path
}

test settle-1.1 {a rising exponential settles through the band's lower edge} -body {
    lassign [step_wave 256 768 0.1e-6 0.1e-6] times outs
    set settled [plots::Settle $times $outs 1e-6 7e-6 [expr {768 * 1.2 / 1024}] [expr {1.2 / 1024}]]
    near [expr {1e6 * ($settled - 1e-6)}] [expr {0.1 * log(1024)}] 1e-4
} -result 1

test settle-1.2 {an overshoot settles through the band's upper edge} -body {
    lassign [step_wave 256 768 0.1e-6 0.1e-6 40] times outs
    set settled [plots::Settle $times $outs 1e-6 7e-6 [expr {768 * 1.2 / 1024}] [expr {1.2 / 1024}]]
    near [expr {1e6 * ($settled - 1e-6)}] [expr {0.1 * log(80)}] 1e-4
} -result 1

test settle-1.3 {out that never leaves the band settles at the edge} -body {
    lassign [step_wave 256 768 0.1e-6 0.1e-6 0.25] times outs
    plots::Settle $times $outs 1e-6 7e-6 [expr {768 * 1.2 / 1024}] [expr {1.2 / 1024}]
} -result 1e-6

test settle-2.1 {out outside the band at the end of the step fails} -body {
    lassign [step_wave 256 768 3e-6 0.1e-6] times outs
    plots::Settle $times $outs 1e-6 7e-6 [expr {768 * 1.2 / 1024}] [expr {1.2 / 1024}]
} -returnCodes error -match glob -result {out is outside the 0.5 LSB band at 7e-6 s*}

test glitch-1.1 {a jump above the final value gives its area} -body {
    lassign [step_wave 511 512 0.1e-6 0.1e-6 4 -2] times outs
    set area [plots::Glitch $times $outs [expr {512 * 1.2 / 1024}] 1e-6 3e-6]
    near [expr {1e9 * $area}] [step_area 4 0.1e-6] 2e-3
} -result 1

test glitch-1.2 {a jump below the final value counts as much as one above} -body {
    lassign [step_wave 511 512 0.1e-6 0.1e-6 4 -2] times outs
    set area [plots::Glitch $times $outs [expr {511 * 1.2 / 1024}] 7e-6 9e-6]
    near [expr {1e9 * $area}] [step_area 2 0.1e-6] 1e-3
} -result 1

test steps-1.1 {each step and its worst agree with the bench, the way up slower} -body {
    set result [plots::Steps [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2}]]
    list [format %.3f [lindex [dict get $result 256 settles] 0]] \
        [format %.3f [lindex [dict get $result 256 settles] 1]] \
        [format %.3f [lindex [dict get $result 8 settles] 1]] \
        [format %.4f [lindex [dict get $result 511 glitches] 1]] \
        [format %.4f [lindex [dict get $result 256 finals] 0]]
} -result [list [format %.3f [step_settle 512 0.2e-6]] [format %.3f [step_settle 512 0.1e-6]] \
    [format %.3f [step_settle 1007 0.3e-6]] [format %.4f [step_area 2 0.1e-6]] [format %.4f [expr {768 * 1.2 / 1024}]]]

test steps-1.2 {the way down slower} -body {
    set result [plots::Steps [step_folder {0.1e-6 0.2e-6 0.3e-6 0.15e-6} {-2 4}]]
    list [expr {[lindex [dict get $result 256 settles] 1] > [lindex [dict get $result 256 settles] 0]}] \
        [expr {[lindex [dict get $result 8 settles] 0] > [lindex [dict get $result 8 settles] 1]}] \
        [expr {[lindex [dict get $result 511 glitches] 1] > [lindex [dict get $result 511 glitches] 0]}]
} -result {1 1 1}

test steps-2.1 {a settle_us of the faster way fails} -body {
    plots::Steps [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2} [dict create settle_us [step_settle 512 0.1e-6]]]
} -returnCodes error -match glob -result {settle_us from the curve of * is 1.386* us, the bench printed 0.693147 us}

test steps-2.2 {a band of a whole LSB fails} -body {
    plots::Steps [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2} \
        [dict create settle_256_768_us [expr {1e6 * 0.2e-6 * log(512)}]]]
} -returnCodes error -match glob -result {settle_256_768_us from the curve of *step_256_768.txt is 1.386* us, the bench printed 1.24766 us}

test steps-2.3 {a glitch printed at twice its area fails} -body {
    plots::Steps [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2} \
        [dict create glitch_511_512_nvs [expr {2 * [step_area 4 0.1e-6]}]]]
} -returnCodes error -match glob -result {glitch_511_512_nvs from the curve of *step_511_512.txt is 0.4688* nV s, the bench printed 0.9375 nV s}

test steps-2.4 {a glitch below the final value printed as its area above fails} -body {
    plots::Steps [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2} [dict create glitch_512_511_nvs 0]]
} -returnCodes error -match glob -result {glitch_512_511_nvs from the curve of *is 0.234* nV s, the bench printed 0 nV s}

test steps-2.5 {a missing waveform fails} -body {
    set path [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2}]
    file delete [file join $path step_8_1015.txt]
    plots::Steps $path
} -returnCodes error -match glob -result {*step_8_1015.txt is missing}

test steps-2.6 {a garbled line fails} -body {
    set path [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2}]
    set file [file join $path step_256_768.txt]
    set lines [split [plots::Read $file] \n]
    lset lines 500 "2.4950000000e-06 8.99e-01e"
    write $file [join $lines \n]
    plots::Steps $path
} -returnCodes error -match glob -result {*step_256_768.txt line 501 has '8.99e-01e', not a finite number}

test steps-2.7 {a waveform cut short fails} -body {
    set path [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2}]
    set file [file join $path step_511_512.txt]
    write $file [join [lrange [split [plots::Read $file] \n] 0 2003] \n]
    plots::Steps $path
} -returnCodes error -match glob -result {*step_511_512.txt ends at 1e-05 s, before the run's end at 1.3e-05 s}

test steps-2.8 {a withheld figure fails} -body {
    set path [step_folder {0.2e-6 0.1e-6 0.15e-6 0.3e-6} {4 -2}]
    write [file join $path run.log] "ibias_ua = 0.1\nerror: bias current under 80% of nominal, step figures withheld\n"
    plots::Steps $path
} -returnCodes error -match glob -result {*reports 'error: bias current under 80%*}

# SUPPLY REJECTION

# 80 dB falling 20 dB a decade above 10 kHz, on the bench's grid.
proc rejection_curve {} {
    set frequencies [decade_grid 10 10e6 40]
    set rejections [lmap frequency $frequencies {expr {80.0 - 20.0 * log10(1.0 + $frequency / 10e3)}}]
    list $frequencies $rejections
}

proc rejection_folder {{printed {}}} {
    set path [folder psrr]
    lassign [rejection_curve] frequencies rejections
    write [file join $path psrr_code512.txt] [rows " frequency         rejection" \
        [lmap frequency $frequencies rejection $rejections {format "%.10e %.10e" $frequency $rejection}]]
    set figures [dict create]
    foreach {name frequency} {1k 1e3 100k 1e5 1m 1e6} {
        dict set figures psrr_${name}_code512_db [expr {80.0 - 20.0 * log10(1.0 + $frequency / 10e3)}]
    }
    dict set figures psrr_min_code512_db [expr {80.0 - 20.0 * log10(1.0 + 10e6 / 10e3)}]
    set lines {"code 512: ibias 4.7 uA, out - ladder 0.01 mV"}
    dict for {name value} [dict merge $figures $printed] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    write [file join $path run.log] [join $lines \n]\n
    return $path
}

test at-1.1 {a value between points is linear in frequency} -body {
    plots::At {1e3 2e3 4e3} {60.0 70.0 50.0} 1.5e3
} -result 65.0

test at-2.1 {a frequency beyond the curve fails} -body {
    plots::At {1e3 2e3 4e3} {60.0 70.0 50.0} 1e5
} -returnCodes error -result {the rejection curve runs from 1000 to 4000 Hz, not through 100000 Hz}

test rejection-1.1 {the curve at 100 kHz agrees with the bench} -body {
    set result [plots::Rejection [rejection_folder]]
    list [dict get $result 100k] [dict get $result lowest]
} -result {59.1721 19.9913}

test rejection-2.1 {a rejection printed with its sign swapped fails} -body {
    plots::Rejection [rejection_folder [dict create psrr_100k_code512_db -59.1721]]
} -returnCodes error -match glob -result {psrr_100k_code512_db from the curve of *psrr_code512.txt is 59.1721 dB, the bench printed -59.1721 dB}

test rejection-2.2 {a rejection printed at twice the curve's fails} -body {
    plots::Rejection [rejection_folder [dict create psrr_100k_code512_db 118.344]]
} -returnCodes error -match glob -result {psrr_100k_code512_db from the curve of * is 59.1721 dB, the bench printed 118.344 dB}

test rejection-2.3 {a missing curve fails} -body {
    set path [rejection_folder]
    file delete [file join $path psrr_code512.txt]
    plots::Rejection $path
} -returnCodes error -match glob -result {*psrr_code512.txt is missing}

test rejection-2.4 {a garbled line fails} -body {
    set path [rejection_folder]
    set file [file join $path psrr_code512.txt]
    set lines [split [plots::Read $file] \n]
    lset lines 161 "1.0000000000e+05"
    write $file [join $lines \n]
    plots::Rejection $path
} -returnCodes error -match glob -result {*psrr_code512.txt line 162 has 1 values for 2 columns*}

test rejection-2.5 {a curve that stops short of 1 MHz fails} -body {
    set path [rejection_folder]
    set file [file join $path psrr_code512.txt]
    write $file [join [lrange [split [plots::Read $file] \n] 0 161] \n]
    plots::Rejection $path
} -returnCodes error -match glob -result {the rejection curve runs from 10 to 100000 Hz, not through 1e+06 Hz}

test rejection-2.6 {a lowest rejection the curve does not reach fails} -body {
    plots::Rejection [rejection_folder [dict create psrr_min_code512_db 38.874]]
} -returnCodes error -match glob -result {psrr_min_code512_db from the curve of * is 19.9913 dB, the bench printed 38.874 dB}

# RUN NAMES

# The cells file as signoff writes it, the given cells marked extracted.
proc cells_file {path extracted} {
    set lines {"* The cells of bench noise"}
    foreach cell $extracted {
        lappend lines "* thistle_$cell, extracted by the project"
    }
    foreach cell {core buffer bias} {
        lappend lines "* thistle_$cell" ".subckt thistle_$cell vdd vss" ".ends thistle_$cell"
    }
    write $path [join $lines \n]\n
}

test caption-1.1 {a signoff run is named by its configuration} -body {
    set top [folder thistle]
    write [file join $top report.json] "{\"name\": \"thistle\", \"verdict\": \"OPEN\"}"
    set run [file join $top spec noise tt]
    cells_file [file join $run cells.spice] core
    plots::Caption $run
} -result {signoff run signoff/thistle.toml, tt, extracted core, schematic buffer and bias}

test caption-1.2 {a signoff sim is named by its folder, and schematic cells say so} -body {
    set top [folder plots.noise]
    set run [file join $top spec noise tt]
    cells_file [file join $run cells.spice] {}
    plots::Caption $run
} -result "signoff sim into $scratch/plots.noise, tt, schematic core, buffer and bias"

test caption-1.3 {an extracted core and bias with a schematic buffer} -body {
    set run [file join [folder plots.step] spec step tt]
    cells_file [file join $run cells.spice] {core bias}
    plots::Cells $run
} -result {extracted core and bias, schematic buffer}

test caption-1.4 {every cell extracted} -body {
    set run [file join [folder plots.step] spec step tt]
    cells_file [file join $run cells.spice] {core buffer bias}
    plots::Cells $run
} -result {extracted core, buffer and bias}

test caption-2.1 {a garbled report fails} -body {
    set top [folder thistle]
    write [file join $top report.json] "\{\"verdict\": "
    set run [file join $top spec noise tt]
    cells_file [file join $run cells.spice] {}
    plots::Caption $run
} -returnCodes error -match glob -result {*not a signoff report with a name}

test caption-2.2 {a cells file without the bias fails} -body {
    set run [file join [folder plots.step] spec step tt]
    write [file join $run cells.spice] "* thistle_core, extracted by the project\n* thistle_core\n* thistle_buffer\n"
    plots::Cells $run
} -returnCodes error -match glob -result {*cells.spice holds no cell thistle_bias}

# TOOLS AND ARGUMENTS

test tools-1.1 {a missing gnuplot fails} -setup {
    set saved $env(PATH)
    set env(PATH) [folder empty]
    array unset ::auto_execs
} -body {
    plots::Gnuplot
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {gnuplot is not installed (Debian package gnuplot-nox)}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] [file join $::project scripts plots.tcl] {*}$args} output]
    list $status $output
}

test tools-2.1 {a missing spec folder fails} -body {
    run_script [file join $scratch nowhere]
} -match glob -result {1 {plots: *nowhere is not a spec folder of a signoff run*}}

test tools-2.2 {an unknown option fails} -body {
    run_script [folder spec] --colour blue
} -match glob -result {1 {plots: usage: *}}

test tools-2.3 {a spec folder without the tt linearity run fails} -body {
    set spec [samples {2 0.2}]
    run_script $spec
} -match glob -result {1 {plots: */linearity/tt is missing*}}

test tools-2.4 {a spec folder without the step run fails before drawing} -body {
    set spec [samples {2 0.2}]
    foreach bench {linearity/tt noise/tt wake/tt loop/tt psrr/tt} {
        file mkdir [file join $spec $bench]
    }
    set out [folder images]
    list [run_script $spec --out $out] [glob -nocomplain -directory $out *]
} -match glob -result {{1 {plots: */step/tt is missing*}} {}}

file delete -force $scratch
cleanupTests
