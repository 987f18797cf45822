package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts bench_times.tcl]

# FOLDERS
# A spec folder with bench wake run at two corners, 30 s and 120 s long, and
# bench noise at one corner, 5 s long.
proc spec_folder {} {
    set spec [makeDirectory spec]
    file delete -force $spec
    foreach {bench corner seconds} {wake tt 30 wake ss_cold 120 noise tt 5} {
        set run [file join $spec $bench $corner]
        file mkdir $run
        foreach {name offset} [list cells.spice 0 run.sp 1 run.log $seconds] {
            set path [file join $run $name]
            close [open $path w]
            file mtime $path [expr {1700000000 + $offset}]
        }
    }
    return $spec
}

test bench_times-1.1 {a run's time is its newest file less its oldest} -body {
    bench_times::run_seconds [file join [spec_folder] wake ss_cold]
} -result 120

test bench_times-1.2 {each bench gives its count, longest and total, in either order of corners} -body {
    split [bench_times::report [spec_folder]] \n
} -result [list \
    "noise              1 runs, longest     5 s, all together      5 s" \
    "wake               2 runs, longest   120 s, all together    150 s"]

test bench_times-1.3 {a missing spec folder fails} -body {
    bench_times::report [file join [temporaryDirectory] nowhere]
} -returnCodes error -match glob -result {no run folders under *nowhere}

test bench_times-1.4 {an empty run folder fails} -body {
    set spec [spec_folder]
    file mkdir [file join $spec function tt]
    bench_times::report $spec
} -returnCodes error -match glob -result {no files in *function*tt}

cleanupTests
