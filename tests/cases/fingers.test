package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts merge_fingers.tcl]

# NUMBERS

test fingers-1.1 {scale suffixes read as the kit writes them} -body {
    lmap text {5u 0.95p 0.18877m 1e-6 2Meg 3} {format %.6g [fingers::number $text]}
} -result {5e-06 9.5e-13 0.00018877 1e-06 2e+06 3}

test fingers-1.2 {a value that is no number fails} -body {
    fingers::number 5um
} -returnCodes error -result {'5um' is not a number}

# MERGE

test fingers-2.1 {two fingers between the same nets become one device} -body {
    fingers::merge [join {
        ".subckt cell a b g vss"
        "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u pre_layout=0"
        "X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u pre_layout=0"
        ".ends"} \n]
} -result ".subckt cell a b g vss\nX1 a g b vss sg13_hv_nmos w=1e-05 l=6e-07 ng=2 ad=2e-12 as=4e-12 pd=8e-06 ps=1.2e-05 pre_layout=0\n.ends"

test fingers-2.2 {a finger with drain and source swapped adds its areas to the right sides} -body {
    fingers::merge [join {
        "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.6u"
        "X2 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.6u"} \n]
} -result "X1 a g b vss sg13_hv_nmos w=1e-05 l=6e-07 ng=2 ad=2e-12 as=6e-12 pd=8e-06 ps=1.6e-05"

test fingers-2.3 {devices on different gates, lengths or models stay apart} -body {
    set merged [fingers::merge [join {
        "X1 a g b vss sg13_hv_nmos w=5u l=0.6u"
        "X2 a h b vss sg13_hv_nmos w=5u l=0.6u"
        "X3 a g b vss sg13_hv_nmos w=5u l=1u"
        "X4 a g b vdd sg13_hv_pmos w=5u l=0.6u"} \n]]
    llength [split $merged \n]
} -result 4

test fingers-2.4 {resistors, capacitors and comments pass through unchanged} -body {
    fingers::merge "* head\nX0 n2 n1 vss rppd l=93.145u w=1u b=0\nC1 a vss 1e-15"
} -result "* head\nX0 n2 n1 vss rppd l=93.145u w=1u b=0\nC1 a vss 1e-15"

test fingers-2.5 {a garbled parameter fails} -body {
    fingers::merge "X1 a g b vss sg13_hv_nmos w=5u l"
} -returnCodes error -result {line 1 has a garbled parameter 'l'}

test fingers-2.6 {a device with no length fails} -body {
    fingers::merge "X1 a g b vss sg13_hv_nmos w=5u"
} -returnCodes error -result {line 1, device X1, has no l}

cleanupTests
