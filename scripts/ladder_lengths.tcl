source [file join [file dirname [file normalize [info script]]] nodal.tcl]

# DESIGN
# Route figures are the schematic's estimates and switch figures are tt
# simulations of the drawn sizes; vref comes through the bench's 1 ohm.
# A leg's route is its 2 ohm rail branch plus 1 ohm from switch to resistor.

namespace eval design {
    variable vref 1.2
    variable source 1.0
    variable route_shared 0.5
    variable route_leg 3.0
    variable switch_vref 18.3
    variable switch_vss 18.9
    variable switch_trim 850.0
    variable unit_w 1.0
    variable unit_l [rppd::length 1.0 24000.0]
    variable trim_w 0.5
    variable trim_l [rppd::length 0.5 96000.0]
    variable attenuator_w 0.5
    variable attenuator_units {6 3 7 11 8 27 9 59}
    variable attenuator_bends {6 0 7 3 8 7 9 15}
    variable series_l [dict create 6 $unit_l 7 $unit_l 8 $unit_l]
}

proc design::unit {} {
    variable unit_w
    variable unit_l
    rppd::resistance $unit_w $unit_l
}

proc design::attenuator_l {bit} {
    variable attenuator_w
    variable attenuator_units
    variable attenuator_bends
    set ohms [expr {[dict get $attenuator_units $bit] * [unit]}]
    rppd::length $attenuator_w $ohms [dict get $attenuator_bends $bit]
}

# One bit switch: vref or vss onto node, each through its leg route.
proc design::switch {node on} {
    variable route_leg
    variable switch_vref
    variable switch_vss
    if {$on} {
        array::resistor vrefi $node [expr {$route_leg + $switch_vref}]
    } else {
        array::resistor vss $node [expr {$route_leg + $switch_vss}]
    }
}

proc design::build {code words} {
    variable vref
    variable source
    variable route_shared
    variable switch_trim
    variable trim_w
    variable trim_l
    variable attenuator_w
    variable attenuator_bends
    variable series_l
    variable unit_w
    array::reset
    dict set array::fixed vref $vref
    array::resistor vref vrefi [expr {$source + $route_shared}]
    set ru [unit]
    set rc [rppd::resistance $trim_w $trim_l]

    # termination
    design::switch st 0
    array::resistor st t1 $ru
    array::resistor t1 n0 $ru

    for {set k 0} {$k < 10} {incr k} {
        design::switch s$k [expr {($code >> $k) & 1}]
        if {$k < 6} {
            array::resistor s$k h$k $ru
            array::resistor h$k n$k $ru
        } else {
            array::resistor s$k m$k $ru
            array::resistor m$k n$k $ru
            set ra [rppd::resistance $attenuator_w [attenuator_l $k] [dict get $attenuator_bends $k]]
            array::resistor m$k c${k}_4 $ra

            # calibration ladder in 4R units, referenced to s$k
            set word [dict get $words $k]
            array::resistor vss c${k}_t [expr {$switch_trim}]
            array::resistor c${k}_t c${k}_u $rc
            array::resistor c${k}_u c${k}_0 $rc
            for {set j 0} {$j < 5} {incr j} {
                set from [expr {(($word >> $j) & 1) ? "s$k" : "vss"}]
                array::resistor $from c${k}_s$j $switch_trim
                array::resistor c${k}_s$j c${k}_h$j $rc
                array::resistor c${k}_h$j c${k}_$j $rc
                if {$j < 4} {array::resistor c${k}_$j c${k}_[expr {$j + 1}] $rc}
            }
        }
        if {$k < 9} {
            if {$k >= 6} {
                set rs [rppd::resistance $unit_w [dict get $series_l $k]]
            } else {
                set rs $ru
            }
            array::resistor n$k n[expr {$k + 1}] $rs
        }
    }
}

proc design::output {code {words {6 16 7 16 8 16 9 16}}} {
    design::build $code $words
    dict get [array::voltages] n9
}

# Bit weights in units of LSB_ref = (V(127) - V(64)) / 63.
proc design::weights {{words {6 16 7 16 8 16 9 16}}} {
    set zero [output 0 $words]
    set lsb [expr {([output 127 $words] - [output 64 $words]) / 63.0}]
    set result [dict create lsb $lsb]
    for {set k 0} {$k < 10} {incr k} {
        dict set result $k [expr {([output [expr {1 << $k}] $words] - $zero) / $lsb}]
    }
    return $result
}

# SIZING
# Shorten the series resistor below bit k + 1 until that bit is binary,
# lowest node first, since each one only moves the bits above it.

proc design::size_series {} {
    variable series_l
    foreach k {6 7 8} {
        set bit [expr {$k + 1}]
        set target [expr {double(1 << $bit)}]
        set l0 [dict get $series_l $k]
        set e0 [expr {[dict get [weights] $bit] - $target}]
        set l1 [expr {$l0 * 0.97}]
        for {set i 0} {$i < 12} {incr i} {
            dict set series_l $k $l1
            set e1 [expr {[dict get [weights] $bit] - $target}]
            if {abs($e1) < 1e-5 || $e1 == $e0} break
            set l2 [expr {$l1 - $e1 * ($l1 - $l0) / ($e1 - $e0)}]
            set l0 $l1
            set e0 $e1
            set l1 $l2
        }
        dict set series_l $k [expr {round($l1 / 0.005) * 0.005}]
    }
}

# REPORT

proc design::report {} {
    variable unit_l
    variable trim_l
    variable series_l
    variable attenuator_bends
    set ru [unit]
    puts [format "unit R         w = 1.0 um  l = %8.3f um  %.1f ohm" $unit_l $ru]
    puts [format "trim unit 4R   w = 0.5 um  l = %8.3f um  %.1f ohm" $trim_l [rppd::resistance 0.5 $trim_l]]
    foreach k {6 7 8} {
        set l [dict get $series_l $k]
        set r [rppd::resistance 1.0 $l]
        puts [format "series n%d-n%d  w = 1.0 um  l = %8.3f um  %.4f R" $k [expr {$k + 1}] $l [expr {$r / $ru}]]
    }
    foreach k {9 8 7 6} {
        set l [attenuator_l $k]
        set b [dict get $attenuator_bends $k]
        set r [rppd::resistance 0.5 $l $b]
        puts [format "attenuator %d   w = 0.5 um  l = %8.3f um  b = %2d  %.3f R" $k $l $b [expr {$r / $ru}]]
    }

    set middle [weights]
    puts "word-16 bit errors (LSB_ref):"
    for {set k 0} {$k < 10} {incr k} {
        puts [format "  bit %d  %+.4f" $k [expr {[dict get $middle $k] - (1 << $k)}]]
    }
    foreach k {9 8 7 6} {
        set low [dict get [weights [dict create 6 16 7 16 8 16 9 16 $k 0]] $k]
        set high [dict get [weights [dict create 6 16 7 16 8 16 9 16 $k 31]] $k]
        set centre [dict get $middle $k]
        puts [format "trim bit %d  word 0 %+.3f  word 31 %+.3f LSB  step %.4f" $k \
            [expr {$low - $centre}] [expr {$high - $centre}] [expr {($high - $low) / 31.0}]]
    }

    # superposition against the whole solution at the major carries
    set lsb [dict get $middle lsb]
    set zero [output 0]
    set worst 0.0
    foreach code {63 64 127 128 255 256 511 512 682 767 768 1015} {
        set sum 0.0
        for {set k 0} {$k < 10} {incr k} {
            if {($code >> $k) & 1} {set sum [expr {$sum + [dict get $middle $k]}]}
        }
        set departure [expr {([output $code] - $zero) / $lsb - $sum}]
        if {abs($departure) > abs($worst)} {set worst $departure}
    }
    puts [format "superposition departure %+.4f LSB" $worst]
}

if {[info script] eq $::argv0} {
    design::size_series
    design::report
}
