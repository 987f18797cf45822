package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set cases [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $cases]]
set script [file join $project scripts gradient.tcl]
source $script
source [file join $project scripts ladder_lengths.tcl]

set two_bit [file join $cases gradient_two_bit_units.txt]
set first_drawing [file join $cases gradient_first_units.txt]
set scratch {}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {return 0}
    foreach value $values answer $expected {
        if {![near $value $answer $tolerance]} {return 0}
    }
    return 1
}

proc write_lines {lines} {
    set channel [file tempfile path gradient_units.txt]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    lappend ::scratch $path
    return $path
}

# Exit status and merged stdout and stderr of the command.
proc entry {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "gradient.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc two_bit_text {} {
    set channel [open $::two_bit]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# The two-bit ladder with one line replaced, counting from 0.
proc two_bit_with {number line} {
    join [lreplace [split [two_bit_text] \n] $number $number $line] \n
}

set diagonal [list [expr {sqrt(0.5)}] [expr {sqrt(0.5)}]]

# READ

test gradient-1.1 {the two-bit ladder reads back its seven units and two bits} -body {
    set units [gradient::read_units $two_bit]
    list [llength $units] [gradient::bit_count $units] [lindex $units 4]
} -result {7 2 {xrs0 n0 ladder 400.0 0.0 1.0 101.2 0}}

test gradient-1.2 {a missing file fails} -body {
    gradient::read_units /nonexistent/thistle_core_units.txt
} -returnCodes error -result {no units file at /nonexistent/thistle_core_units.txt}

test gradient-1.3 {a short line fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n0 300.000 0.000 1 101.2"] units
} -returnCodes error -result {units line 6 has 7 fields, not device node node x_um y_um w_um l_um b: 'xrl0b h0 n0 300.000 0.000 1 101.2'}

test gradient-1.4 {a garbled line with a field too many fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n0 300.000 0.000 1 101.2 0 ohm"] units
} -returnCodes error -result {units line 6 has 9 fields, not device node node x_um y_um w_um l_um b: 'xrl0b h0 n0 300.000 0.000 1 101.2 0 ohm'}

test gradient-1.5 {a field that is no number fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n0 300.000 0.0o0 1 101.2 0"] units
} -returnCodes error -result {units line 6: y_um '0.0o0' is not a number}

test gradient-1.6 {an infinite length fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n0 300.000 0.000 1 inf 0"] units
} -returnCodes error -result {units line 6: l_um 'inf' is not a number}

test gradient-1.7 {a fractional bend count fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n0 300.000 0.000 1 101.2 1.5"] units
} -returnCodes error -result {units line 6: b '1.5' is not a count of bends}

test gradient-1.8 {a node of no known pattern fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 n9 300.000 0.000 1 101.2 0"] units
} -returnCodes error -result {units line 6: xrl0b has the unknown node 'n9'}

test gradient-1.9 {a calibration node outside its ladder fails} -body {
    gradient::parse [two_bit_with 5 "xrl0b h0 xtrim5.q0 300.000 0.000 1 101.2 0"] units
} -returnCodes error -result {units line 6: xrl0b has the unknown node 'xtrim5.q0'}

test gradient-1.10 {a drawing without the output node fails} -body {
    gradient::parse [string map {ladder n1} [two_bit_text]] units
} -returnCodes error -result {units has no unit on the output node ladder}

test gradient-1.11 {a device listed twice fails} -body {
    gradient::parse [two_bit_with 8 "xrl0b h1 ladder 600.000 0.000 1 101.2 0"] units
} -returnCodes error -result {units line 9: xrl0b is also on line 6}

test gradient-1.12 {a bit without its switch node fails} -body {
    gradient::parse [two_bit_with 4 "xrl0a h5 h0 200.000 0.000 1 101.2 0"] units
} -returnCodes error -result {units has s1 but no unit on s0}

test gradient-1.13 {units that reach no source leave the network singular} -body {
    set units [gradient::parse "[two_bit_text]\nxrl5a h5 n5 700.000 0.000 1 101.2 0" units]
    gradient::weights $units {0.0 0.0}
} -returnCodes error -result {singular network: h5, n5 reach no fixed node}

# KNOWN ANSWERS
# A gradient of 0.1 % per 100 um along x moves the bodies of the units at
# x = 0 to 600 um by -0.3 % to +0.3 % about the centroid at 300 um. By hand,
# the termination is 52010 ohm, leg 0 52114 ohm, the series unit 26096 ohm and
# leg 1 52270 ohm. Left of the output sits L = 52010 || 52114 + 26096, so
# w1 = L / (L + 52270) and w0 = 52010 / (52010 + 52114) * 52270 / (L + 52270).
# Against the line through codes 0 and 3, e1 = (w1 - 2 w0) / (w0 + w1) = -e0.

test gradient-2.1 {without a gradient the two-bit ladder is exactly binary} -body {
    set weights [gradient::weights [gradient::read_units $two_bit] {0.0 0.0}]
    set analysis [gradient::analyse $weights 0 3]
    list [all_near $weights {0.25 0.5} 1e-12] [all_near [dict get $analysis errors] {0 0} 1e-12]
} -result {1 1}

test gradient-2.2 {a gradient in x gives the hand-worked weights and bit errors} -body {
    set weights [gradient::weights [gradient::read_units $two_bit] {1.0 0.0}]
    set analysis [gradient::analyse $weights 0 3]
    list [all_near $weights {0.250092460689 0.499314989872} 1e-11] \
        [all_near [dict get $analysis errors] {+0.00116082580 -0.00116082580} 1e-10] \
        [near [dict get $analysis inl] 0.00116082580 1e-10]
} -result {1 1 1}

test gradient-2.3 {a gradient in -x gives the opposite errors} -body {
    set weights [gradient::weights [gradient::read_units $two_bit] {-1.0 0.0}]
    set analysis [gradient::analyse $weights 0 3]
    list [all_near $weights {0.249905464556 0.500686300049} 1e-11] \
        [all_near [dict get $analysis errors] {-0.00116624106 +0.00116624106} 1e-10]
} -result {1 1}

test gradient-2.4 {a gradient across the line changes nothing} -body {
    set weights [gradient::weights [gradient::read_units $two_bit] {0.0 1.0}]
    all_near [dict get [gradient::analyse $weights 0 3] errors] {0 0} 1e-12
} -result 1

test gradient-2.5 {the 45 degree gradient has sqrt(0.5) of the slope along the line} -body {
    set weights [gradient::weights [gradient::read_units $two_bit] $diagonal]
    all_near [dict get [gradient::analyse $weights 0 3] errors] {+0.000821388794 -0.000821388794} 1e-11
} -result 1

# ANALYSIS

# Codes 0 to 12 at 0.5 V an LSB with departures at codes 9 and 11, and
# codes below 8 far off so that the fit must ignore them.
proc bumped {at9 at11} {
    set volts {}
    for {set code 0} {$code <= 12} {incr code} {
        set departure [expr {$code < 8 ? 5.0 : ($code == 9 ? $at9 : ($code == 11 ? $at11 : 0.0))}]
        lappend volts [expr {0.5 * ($code + $departure) + 0.1}]
    }
    return $volts
}

test gradient-3.1 {the worst departure is picked in either order and either sign} -body {
    lmap pair {{0.3 -0.1} {-0.1 0.3} {0.1 -0.3} {-0.3 0.1}} {
        format %.6f [gradient::inl [bumped {*}$pair] 8 12]
    }
} -result {0.300000 0.300000 0.300000 0.300000}

test gradient-3.2 {the profile keeps each departure's sign} -body {
    lmap value [gradient::profile [bumped 0.3 -0.1] 8 12] {format %.6f $value}
} -result {0.000000 0.300000 0.000000 -0.100000 0.000000}

# Bits 0 and 3 heavy by 0.2 LSB raise codes 8 and 1015 alike, so the line
# keeps its 1 mV LSB only if it runs through those two codes.
test gradient-3.3 {ten bits fit through codes 8 and 1015} -body {
    set weights [lmap bit {0 1 2 3 4 5 6 7 8 9} {expr {(1 << $bit) * 1e-3}}]
    lset weights 0 1.2e-3
    lset weights 3 8.2e-3
    set analysis [gradient::analyse $weights $gradient::first $gradient::last]
    list [near [dict get $analysis lsb] 1e-3 1e-15] \
        [all_near [dict get $analysis errors] {0.2 0 0 0.2 0 0 0 0 0 0} 1e-9] \
        [near [dict get $analysis inl] 0.2 1e-9]
} -result {1 1 1}

test gradient-3.4 {a flat endpoint line fails} -body {
    gradient::analyse {0.0 0.0} 0 3
} -returnCodes error -result {the endpoint line through codes 0 and 3 does not rise}

# FIRST DRAWING

test gradient-4.1 {bit contributions add up to a direct solve of a code} -body {
    set units [gradient::read_units $first_drawing]
    set code 0b1011010110
    set weights [gradient::weights $units $diagonal]
    set sum 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {($code >> $bit) & 1} {set sum [expr {$sum + [lindex $weights $bit]}]}
    }
    set direct [lindex [gradient::voltages $units $diagonal [list $code]] 0]
    list [near $sum $direct 1e-12] [expr {$direct > 0.6}]
} -result {1 1}

test gradient-4.2 {the first drawing without a gradient matches ladder_lengths.tcl with its switches shorted} -body {
    foreach name {route_leg switch_vref switch_vss switch_trim source route_shared} {
        set design::$name 1e-6
    }
    set design::series_l [dict create 6 90.225 7 90.225 8 90.97]
    set zero [design::output 0]
    set sizing [lmap bit {0 1 2 3 4 5 6 7 8 9} {
        expr {([design::output [expr {1 << $bit}]] - $zero) / $design::vref}
    }]
    all_near [gradient::weights [gradient::read_units $first_drawing] {0.0 0.0}] $sizing 1e-9
} -result 1

test gradient-4.3 {every direction of a drawing, with its change from none} -body {
    set study [gradient::study [gradient::read_units $first_drawing]]
    set none [dict get $study none]
    list [dict keys $study] [llength [dict get $none errors]] \
        [all_near [dict get $none change] {0 0 0 0 0 0 0 0 0 0} 0.0] \
        [expr {[dict get $study x inl_change] > 0.0}]
} -result {{none x y {45 deg}} 10 1 1}

test gradient-4.4 {the two-bit ladder is not a drawing of the core} -body {
    gradient::study [gradient::read_units $two_bit]
} -returnCodes error -result {the units cover 2 bits, not 10}

# COMMAND LINE

test gradient-5.1 {a drawing prints its three tables and writes the page} -body {
    set page [write_lines {}]
    lassign [entry first=$first_drawing --markdown $page] status output
    set channel [open $page]
    set text [read $channel]
    close $channel
    list $status [llength [lsearch -all -regexp [split $output \n] {^first }]] \
        [llength [lsearch -all -regexp [split $text \n] {^\| first \| (none|x|y|45 deg) \|}]]
} -result {0 11 11}

test gradient-5.2 {a missing file fails and prints no table} -body {
    entry first=$first_drawing new=/nonexistent/thistle_core_units.txt
} -result {1 {gradient: drawing new: no units file at /nonexistent/thistle_core_units.txt}}

test gradient-5.3 {a garbled drawing fails and prints no table} -body {
    set broken [write_lines [list [two_bit_with 4 "xrl0a s0 h0 200.000 0.000 1 101.2"]]]
    lassign [entry first=$first_drawing broken=$broken] status output
    list $status [string match "gradient: drawing broken: $broken line 5 has 7 fields, *" $output] \
        [llength [split $output \n]]
} -result {1 1 1}

test gradient-5.4 {a failed drawing leaves the page unwritten} -body {
    set page [write_lines {}]
    file delete $page
    lassign [entry new=/nonexistent/thistle_core_units.txt --markdown $page] status
    list $status [file exists $page]
} -result {1 0}

test gradient-5.5 {no drawing gives the usage} -body {
    entry --markdown /dev/null
} -result {1 {gradient: usage: tclsh scripts/gradient.tcl NAME=UNITS_FILE ... [--markdown FILE]}}

foreach path $scratch {
    file delete $path
}
cleanupTests
