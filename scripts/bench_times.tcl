package require Tcl 8.6

namespace eval bench_times {}

# Each run folder of a signoff run holds the cells it was given, written
# first, and the logs and data it wrote until it ended, so the span between
# the oldest and newest file is that run's wall time.
proc bench_times::run_seconds {folder} {
    set times {}
    foreach path [glob -nocomplain -type f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] == 0} {
        error "no files in $folder"
    }
    set times [lsort -integer $times]
    expr {[lindex $times end] - [lindex $times 0]}
}

proc bench_times::report {spec} {
    if {![file isdirectory $spec]} {
        error "no run folders under $spec"
    }
    set lines {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs {}
        set total 0
        set longest 0
        foreach run [glob -nocomplain -type d -directory $bench *] {
            set seconds [run_seconds $run]
            incr total $seconds
            set longest [expr {max($longest, $seconds)}]
            lappend runs $run
        }
        lappend lines [format "%-16s %3d runs, longest %5d s, all together %6d s" \
            [file tail $bench] [llength $runs] $longest $total]
    }
    join $lines \n
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] != 1} {
    puts "bench_times: usage: tclsh scripts/bench_times.tcl build/signoff/NAME/spec"
    exit 1
}
if {[catch {bench_times::report [lindex $argv 0]} text]} {
    puts "bench_times: $text"
    exit 1
}
puts $text
