package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts dc_netlist.tcl]

test dc_netlist-1.1 {only the named cell loses its capacitors} -body {
    dc_netlist::strip [join {
        ".subckt thistle_core a b vss"
        "X1 a b vss rppd w=1u l=93.145u"
        "C1 a vss 1e-15"
        "Cw2 a b 3.9e-17"
        ".ends"
        ".subckt thistle_buffer a b vss"
        "Cwire a vss 5f"
        "Xmiller a b cap_cmim w=52u l=52u"
        ".ends"} \n] thistle_core
} -result ".subckt thistle_core a b vss\nX1 a b vss rppd w=1u l=93.145u\n.ends\n.subckt thistle_buffer a b vss\nCwire a vss 5f\nXmiller a b cap_cmim w=52u l=52u\n.ends"

test dc_netlist-1.2 {a netlist without the cell fails} -body {
    dc_netlist::strip ".subckt other a b\n.ends" thistle_core
} -returnCodes error -result {the netlist holds no subcircuit thistle_core}

test dc_netlist-1.4 {every named cell loses its capacitors, in either order} -body {
    set text [join {
        ".subckt thistle_core a b vss"
        "C1 a vss 1e-15"
        ".ends"
        ".subckt thistle_bias a b vss"
        "Cw1 a vss 2e-15"
        "X1 a b vss rppd w=1u l=48u"
        ".ends"} \n]
    list [dc_netlist::strip $text {thistle_core thistle_bias}] [dc_netlist::strip $text {thistle_bias thistle_core}]
} -result [lrepeat 2 ".subckt thistle_core a b vss\n.ends\n.subckt thistle_bias a b vss\nX1 a b vss rppd w=1u l=48u\n.ends"]

test dc_netlist-1.5 {one named cell missing fails} -body {
    dc_netlist::strip ".subckt thistle_core a b\n.ends" {thistle_core thistle_buffer}
} -returnCodes error -result {the netlist holds no subcircuit thistle_buffer}

test dc_netlist-1.3 {a missing netlist fails} -body {
    dc_netlist::write /nonexistent/cells.spice /tmp/out.spice thistle_core
} -returnCodes error -result {no netlist at /nonexistent/cells.spice}

cleanupTests
