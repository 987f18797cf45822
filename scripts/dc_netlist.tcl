package require Tcl 8.6

namespace eval dc_netlist {}

# Drop the plain capacitors of the named subcircuits. A capacitor is open at
# DC, but the extracted core's 1900 coupling capacitors fill the sparse matrix
# and made a .dc code sweep four times slower, so DC benches read the drawn
# blocks without them.
proc dc_netlist::strip {text cells} {
    set out {}
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] in $cells} {
            set inside 1
            lappend found [lindex $fields 1]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "c"} {
            continue
        }
        lappend out $line
    }
    foreach cell $cells {
        if {$cell ni $found} {
            error "the netlist holds no subcircuit $cell"
        }
    }
    join $out \n
}

proc dc_netlist::write {input output cells} {
    if {![file readable $input]} {
        error "no netlist at $input"
    }
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set stripped [strip $text $cells]
    set channel [open $output w]
    puts $channel "* $input with the capacitors of [join $cells {, }] left out, for DC analyses only"
    puts -nonewline $channel $stripped
    close $channel
    return $output
}
