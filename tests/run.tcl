package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# KNOWN MISSES
set known [dict create]
set misses_file [file join $here known_misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> test reason
        dict set known $test $reason
    }
    close $channel
}

# RUN EACH FILE
# Run every file in its own tclsh so that one file's procs and state cannot
# leak into the next, and read the verdicts from tcltest's verbose output.
set passed 0
set failed {}
foreach test_file [lsort [glob -nocomplain -directory [file join $here cases] *.test]] {
    set name [file tail $test_file]
    set command [list [info nameofexecutable] $test_file -verbose bpe]
    set status [catch {exec {*}$command 2>@1} output]
    set summary 0
    set block {}
    set in_failure 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line]} {
            incr passed
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend block $line
            lappend failed $test
            puts [join $block \n]
            puts ""
            set block {}
            set in_failure 0
        } elseif {[regexp {^==== \S+ .*FAILED$} $line]} {
            set in_failure 1
            lappend block $line
        } elseif {$in_failure} {
            lappend block $line
        } elseif {[regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $line]} {
            set summary 1
        }
    }
    if {$status || !$summary} {
        puts "==== $name did not finish"
        puts $output
        puts ""
        lappend failed $name
    }
}

# VERDICT
set unexpected 0
foreach test $failed {
    if {[dict exists $known $test]} {
        puts "known miss: $test ([dict get $known $test])"
    } else {
        incr unexpected
    }
}
puts "$passed passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
