package require Tcl 8.6

namespace eval routes {
    variable shared_max 1.0
    variable spread_max 0.5
    variable shared {vref_shared vss_shared}
    variable groups [dict create \
        vref {vref_bit0 vref_bit1 vref_bit2 vref_bit3 vref_bit4 vref_bit5 vref_bit6 vref_bit7 vref_bit8 vref_bit9 vref_term} \
        vss {vss_bit0 vss_bit1 vss_bit2 vss_bit3 vss_bit4 vss_bit5 vss_bit6 vss_bit7 vss_bit8 vss_bit9 vss_term} \
        leg {leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 leg8 leg9 leg_term}]
}

# READ
# One route a line, NAME OHMS; comment lines start with '*' or '#'.
proc routes::parse {text} {
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        if {[llength $line] != 2} {
            error "route line $number is not NAME OHMS: '$line'"
        }
        lassign $line name ohms
        if {![string is double -strict $ohms] || [string tolower $ohms] in {nan -nan inf -inf}
                || $ohms < 0} {
            error "route $name has '$ohms', not a resistance"
        }
        if {[dict exists $table $name]} {
            error "route $name is given twice"
        }
        dict set table $name $ohms
    }
    return $table
}

proc routes::read_file {path} {
    if {![file readable $path]} {
        error "no route report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse $text
}

# CHECK
# Returns a list of failures, each {NAME text}; an empty list passes.
proc routes::check {table} {
    variable shared_max
    variable spread_max
    variable shared
    variable groups

    foreach name [concat $shared {*}[dict values $groups]] {
        if {![dict exists $table $name]} {
            error "route $name is missing from the report"
        }
    }

    set failures {}
    foreach name $shared {
        set ohms [dict get $table $name]
        if {$ohms > $shared_max} {
            lappend failures [list $name [format "%.3f ohm, over %.1f ohm" $ohms $shared_max]]
        }
    }
    dict for {group names} $groups {
        lassign [spread $table $names] low high
        if {[dict get $table $high] - [dict get $table $low] > $spread_max} {
            lappend failures [list $group [format "%s %.3f ohm against %s %.3f ohm, over %.1f ohm apart" \
                $high [dict get $table $high] $low [dict get $table $low] $spread_max]]
        }
    }
    return $failures
}

# The macro's report gives the shared routes from its own pins to the
# core's star points, which take the place of the core's.
proc routes::with_macro {core macro} {
    variable shared
    foreach name $shared {
        if {![dict exists $macro $name]} {
            error "route $name is missing from the macro's report"
        }
        dict set core $name [dict get $macro $name]
    }
    return $core
}

# Lowest and highest route of a group, by name.
proc routes::spread {table names} {
    set low [lindex $names 0]
    set high $low
    foreach name $names {
        if {[dict get $table $name] < [dict get $table $low]} {
            set low $name
        }
        if {[dict get $table $name] > [dict get $table $high]} {
            set high $name
        }
    }
    list $low $high
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh scripts/routes.tcl CORE_ROUTES.txt \[MACRO_ROUTES.txt\]"
        exit 2
    }
    if {[catch {
        set table [routes::read_file [lindex $argv 0]]
        if {[llength $argv] == 2} {
            set table [routes::with_macro $table [routes::read_file [lindex $argv 1]]]
        }
        routes::check $table
    } failures]} {
        puts stderr "routes: $failures"
        exit 1
    }
    foreach name {vref_shared vss_shared} {
        puts [format "%s = %.4f" $name [dict get $table $name]]
    }
    foreach failure $failures {
        puts "route failure: [join $failure {: }]"
    }
    if {[llength $failures]} {
        exit 1
    }
    puts "routes within 1 ohm shared and 0.5 ohm apart"
}
