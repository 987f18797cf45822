package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts routes.tcl]

# TABLES

# Every route at a known value: shared 0.4 and 0.3 ohm, branches 2.0 ohm,
# legs 1.0 ohm.
proc table {args} {
    set lines {"* route report"}
    lappend lines "vref_shared 0.4" "vss_shared 0.3"
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        lappend lines "vref_bit$bit 2.0" "vss_bit$bit 2.0" "leg$bit 1.0"
    }
    lappend lines "vref_term 2.0" "vss_term 2.0" "leg_term 1.0"
    set table [routes::parse [join $lines \n]]
    dict merge $table $args
}

# PARSE

test routes-1.1 {a report reads back its values} -body {
    set table [table]
    list [dict size $table] [dict get $table vref_shared] [dict get $table leg_term]
} -result {35 0.4 1.0}

test routes-1.2 {a garbled line fails} -body {
    routes::parse "vref_shared 0.4 ohm"
} -returnCodes error -result {route line 1 is not NAME OHMS: 'vref_shared 0.4 ohm'}

test routes-1.3 {a value that is no number fails} -body {
    routes::parse "vss_shared nan"
} -returnCodes error -result {route vss_shared has 'nan', not a resistance}

test routes-1.4 {a negative resistance fails} -body {
    routes::parse "leg3 -0.2"
} -returnCodes error -result {route leg3 has '-0.2', not a resistance}

test routes-1.5 {a route given twice fails} -body {
    routes::parse "leg3 1.0\nleg3 1.1"
} -returnCodes error -result {route leg3 is given twice}

test routes-1.6 {a missing report fails} -body {
    routes::read_file /nonexistent/thistle_core_routes.txt
} -returnCodes error -result {no route report at /nonexistent/thistle_core_routes.txt}

# CHECK

test routes-2.1 {routes within their limits pass} -body {
    routes::check [table]
} -result {}

test routes-2.2 {a missing route fails} -body {
    routes::check [dict remove [table] vss_bit7]
} -returnCodes error -result {route vss_bit7 is missing from the report}

test routes-2.3 {a shared route just over 1 ohm fails, one at 1 ohm passes} -body {
    list [routes::check [table vref_shared 1.0]] [routes::check [table vref_shared 1.05]]
} -result {{} {{vref_shared {1.050 ohm, over 1.0 ohm}}}}

test routes-2.4 {a shared vss route of 2 ohm fails} -body {
    routes::check [table vss_shared 2.0]
} -result {{vss_shared {2.000 ohm, over 1.0 ohm}}}

test routes-2.5 {two legs 0.6 ohm apart fail, whichever is the higher} -body {
    list [routes::check [table leg2 1.6]] [routes::check [table leg2 0.4]]
} -result {{{leg {leg2 1.600 ohm against leg0 1.000 ohm, over 0.5 ohm apart}}} {{leg {leg0 1.000 ohm against leg2 0.400 ohm, over 0.5 ohm apart}}}}

test routes-2.6 {the widest pair of a group is named, in either order} -body {
    list [routes::check [table vref_bit1 2.3 vref_bit8 1.7]] \
        [routes::check [table vref_bit1 1.7 vref_bit8 2.3]]
} -result {{{vref {vref_bit1 2.300 ohm against vref_bit8 1.700 ohm, over 0.5 ohm apart}}} {{vref {vref_bit8 2.300 ohm against vref_bit1 1.700 ohm, over 0.5 ohm apart}}}}

test routes-2.7 {branches 0.4 ohm apart pass} -body {
    routes::check [table vss_bit0 2.4 vss_term 2.0]
} -result {}

test routes-3.1 {the macro's shared routes replace the core's} -body {
    set table [routes::with_macro [table] [dict create vref_shared 0.18 vss_shared 0.75 vref_top 0.08]]
    list [dict get $table vref_shared] [dict get $table vss_shared] [dict exists $table vref_top]
} -result {0.18 0.75 0}

test routes-3.2 {a macro whose shared vss route is over 1 ohm fails} -body {
    routes::check [routes::with_macro [table] [dict create vref_shared 0.18 vss_shared 1.2]]
} -result {{vss_shared {1.200 ohm, over 1.0 ohm}}}

test routes-3.3 {a macro report without vss_shared fails} -body {
    routes::with_macro [table] [dict create vref_shared 0.18]
} -returnCodes error -result {route vss_shared is missing from the macro's report}

cleanupTests
