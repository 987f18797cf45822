source layout/drawing.tcl

# CELLS
# The kit's rppd PCells are read as they are, which keeps their EXTBlock.
gds readonly true
gds read $build/thistle_core_pcells.gds
load thistle_core

# UNIT REPORT
# Every resistor's centre goes to build/layout/thistle_core_units.txt, the
# input of the gradient record, under its schematic name and nets.
# Calibration nets carry their ladder's prefix, and its output is the
# core's c net. A unit whose nets match no schematic resistor is reported
# as unmatched, and LVS then names the slip.
set unit_lines {}
proc report_unit {resistors prefix a b x} {
    global unit_lines
    set key [lsort [lmap net [list $a $b] {
        if {$prefix ne "" && [regexp {^c\d$} $net]} {set net out}
        string map [list $prefix {}] $net
    }]]
    if {![dict exists $resistors $key]} {
        lappend unit_lines [format "unmatched %s %s %.3f 0 0 0 0" $a $b $x]
        return
    }
    lassign [dict get $resistors $key] device w l bends
    set y [expr {(($bends + 1) * $l + 0.727 * $bends) / ($bends + 1) / 2.0}]
    lappend unit_lines [format "%s%s %s %s %.3f %.3f %s %s %d" $prefix $device $a $b $x $y $w $l $bends]
}

proc schematic_resistors {subckt} {
    set file [open ip/thistle_core.spice]
    set inside 0
    set result [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$name eq $subckt}]
        } elseif {[string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+vss\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u(?:\s+b=(\d+))?} $line -> device a b w l bends]} {
            dict set result [lsort [list $a $b]] [list $device $w $l [expr {$bends eq "" ? 0 : $bends}]]
        }
    }
    close $file
    return $result
}
set core_resistors [schematic_resistors thistle_core]
set trim_resistors [schematic_resistors thistle_core_trim]

# MAIN LADDER
# Each pair sits at -k and +k about xrs8 in the middle, so every leg, every
# trimmed leg's two halves and the rest of the ladder share one centroid.
# A leg's switch-side half alternates sides from pair to pair.
set pitch 2.0
set pairs {
    {leg 9} {leg 8} {leg 7} {leg 6} {series 6 7} {leg 5} {series 4 5} {leg 4}
    {series 2 3} {leg 3} {series 0 1} {leg 2} {leg 1} {leg 0} {termination}
}
proc series_unit {i} {
    set top [expr {$i == 8 ? "ladder" : "n[expr {$i + 1}]"}]
    set cell [expr {$i == 8 ? "unit_top" : ($i >= 6 ? "unit_short" : "unit")}]
    list $cell n$i $top
}
set units [dict create 0 [series_unit 8]]
set k 0
foreach pair $pairs {
    incr k
    lassign $pair kind first second
    switch $kind {
        leg {
            set middle [expr {$first >= 6 ? "m$first" : "h$first"}]
            set node [expr {$first == 9 ? "ladder" : "n$first"}]
            set low [list unit s$first $middle]
            set high [list unit $node $middle]
            if {$first % 2} {lassign [list $high $low] low high}
        }
        series {
            set low [series_unit $first]
            set high [series_unit $second]
        }
        termination {
            set low {unit st ht}
            set high {unit n0 ht}
        }
    }
    dict set units -$k $low
    dict set units $k $high
}
foreach k {16 17} {
    dict set units -$k {unit vss vss}
    dict set units $k {unit vss vss}
}

set unit_length [dict create unit 93.145 unit_short 90.225 unit_top 90.97]
set bottom_pads [dict create]
set top_pads [dict create]
dict for {k unit} $units {
    lassign $unit cell bottom top
    set x [expr {$k * $pitch}]
    set length [dict get $unit_length $cell]
    place $cell [expr {$x - 0.5}] 0
    set top_y [expr {$length + 0.28}]
    if {![regexp {^s[t0-9]$} $bottom]} {via via1 $x -0.28 0.8 0.3}
    via via1 $x $top_y 0.8 0.3
    dict lappend bottom_pads $bottom [list $x -0.28]
    dict lappend top_pads $top [list $x $top_y]
    if {$bottom ne "vss"} {report_unit $core_resistors "" $bottom $top $x}
}

# CALIBRATION ROWS
# The calibration ladders and attenuators continue the row on both sides,
# each ladder beside its attenuator, with two dummies at each end. A 4R
# unit is folded once, so both its ends lie at the bottom; neighbours that
# share a net join on Metal1 at their heads.
set calibration_units {
    {st ht} {ht q0} {s0 h0} {h0 q0} {q0 q1} {s1 h1} {h1 q1} {q1 q2}
    {s2 h2} {h2 q2} {q2 q3} {s3 h3} {h3 q3} {q3 out} {s4 h4} {h4 out}
}
set folded_width [dict create calibration_unit 1.18 attenuator6 1.18 attenuator7 3.9 attenuator8 9.34 attenuator9 20.22]
set zones {
    -1 {{calibration 6 16} {attenuator 6 1} {calibration 8 16} {attenuator 8 6} {dummy 0 2}}
    1 {{calibration 7 16} {attenuator 7 3} {calibration 9 16} {attenuator 9 11} {dummy 0 2}}
}

# A folded cell centred on x; returns the x of its two heads.
proc folded {cell x} {
    global folded_width
    set width [dict get $folded_width $cell]
    set left [expr {$x - $width / 2.0}]
    place $cell $left 0
    list [expr {$left + 0.25}] [expr {$left + $width - 0.25}]
}

set calibration_pads [dict create]
set attenuator_heads [dict create]
set array_left 0.0
set array_right 0.0
foreach {side elements} $zones {
    set slot 18
    foreach element $elements {
        lassign $element kind bit slots
        set first [expr {$side * $slot}]
        set last [expr {$side * ($slot + $slots - 1)}]
        set centre [expr {($first + $last) / 2.0 * $pitch}]
        switch $kind {
            calibration {
                set j 0
                foreach unit $calibration_units {
                    set x [expr {min($first, $last) * $pitch + $j * $pitch}]
                    lassign [folded calibration_unit $x] left_x right_x
                    set nets {}
                    foreach net $unit head_x [list $left_x $right_x] {
                        set net [expr {$net eq "out" ? "c$bit" : "xtrim$bit.$net"}]
                        lappend nets $net
                        dict lappend calibration_pads $net [list $head_x -0.28]
                    }
                    report_unit $trim_resistors xtrim$bit. {*}$nets $x
                    incr j
                }
            }
            attenuator {
                set cell attenuator$bit
                lassign [folded $cell $centre] c_x m_x
                if {$side < 0} {lassign [list $m_x $c_x] c_x m_x}
                dict lappend calibration_pads c$bit [list $c_x -0.28]
                dict set attenuator_heads $bit $m_x
                report_unit $core_resistors "" c$bit m$bit $centre
            }
            dummy {
                foreach s [list $first $last] {
                    set x [expr {$s * $pitch}]
                    place unit [expr {$x - 0.5}] 0
                    via via1 $x -0.28 0.8 0.3
                    via via1 $x [expr {93.145 + 0.28}] 0.8 0.3
                    dict lappend bottom_pads vss [list $x -0.28]
                    dict lappend top_pads vss [list $x [expr {93.145 + 0.28}]]
                }
            }
        }
        incr slot $slots
    }
    set edge [expr {$side * ($slot - 1) * $pitch + $side * 0.7}]
    if {$side < 0} {set array_left $edge} else {set array_right $edge}
}

# Neighbouring heads of one net join on Metal1, and one head of each group
# takes a via to its track.
foreach net [dict keys $calibration_pads] {
    set groups {}
    set group {}
    foreach pad [lsort -real -index 0 [dict get $calibration_pads $net]] {
        if {[llength $group] && [lindex $pad 0] - [lindex $group end 0] > 1.5} {
            lappend groups $group
            set group {}
        }
        lappend group $pad
    }
    lappend groups $group
    set heads {}
    foreach group $groups {
        if {[llength $group] > 1} {
            rect m1 [expr {[lindex $group 0 0] - 0.23}] -0.43 [expr {[lindex $group end 0] + 0.23}] -0.13
        }
        lappend heads [lindex $group 0]
    }
    dict set calibration_pads $net $heads
    if {[llength $heads] == 1 && ![regexp {\.s[t0-4]$|^c\d$} $net]} continue
    foreach head $heads {via via1 {*}$head 0.3 0.29}
}

# ARRAY TRACKS
# Metal3 tracks run above and below the row, one a net, with Metal2 drops
# to the heads. Main-ladder nets on both sides cross on Metal4 between the
# units; calibration nets share the lower tracks' heights beside the main
# ladder. The vss track runs the whole width on its own height.
proc track {net y points {more {}}} {
    set xs $more
    foreach point $points {
        lassign $point x pad_y
        wire m2 0.3 $x $pad_y $x $y
        via via2 $x $y 0.3 0.3
        lappend xs $x
    }
    wire m3 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

set crossing {n1 n2 n3 n4 n5 n6 n7 n8 ladder vss}
set cross_x [dict create]
foreach net $crossing {
    dict set cross_x $net [expr {-9.0 + 2.0 * [dict size $cross_x]}]
}

set ring_length 80.5
set ring_pitch 82.5
set bottom_nets {vss n0 n1 n2 n3 n4 n5 n6 n7 n8 ladder}
set top_nets {h0 h1 h2 h3 h4 h5 ht m6 m7 m8 m9 n1 n2 n3 n4 n5 n6 n7 n8 ladder vss}
set bottom_y [dict create]
set top_y [dict create]
foreach net $bottom_nets {
    dict set bottom_y $net [expr {-1.6 - 0.8 * [dict size $bottom_y]}]
}
foreach net $top_nets {
    dict set top_y $net [expr {95.6 + 0.8 * [dict size $top_y]}]
}

# The ladders of one side share heights for their local nets, and each has
# its own for the nets that climb from its switches.
set calibration_y [dict create]
set level 1
foreach net {q0 q1 q2 q3 out} {
    foreach bit {6 7 8 9} {dict set calibration_y $bit $net [expr {-1.6 - 0.8 * $level}]}
    incr level
}
foreach inner {6 7} outer {8 9} {
    foreach net {st s0 s1 s2 s3 s4} {
        dict set calibration_y $inner $net [expr {-1.6 - 0.8 * $level}]
        dict set calibration_y $outer $net [expr {-1.6 - 0.8 * ($level + 6)}]
        incr level
    }
    incr level -6
}
incr level 12
set array_bottom [expr {-1.6 - 0.8 * $level - 1.4}]
set array_top [expr {95.6 + 0.8 * [llength $top_nets] + 1.4}]

# Ring dummies lie across the row above and below its tracks.
set ring_x [expr {($array_left + $array_right) / 2.0 - $ring_pitch}]
foreach y [list $array_bottom $array_top] {
    for {set i 0} {$i < 3} {incr i} {
        set right [expr {$ring_x + ($i + 0.5) * $ring_pitch - ($ring_pitch - $ring_length) / 2.0}]
        place ring_unit $right [expr {$y - 0.5}] 270
        foreach head_x [list [expr {$right - $ring_length - 0.28}] [expr {$right + 0.28}]] {
            set end_y [expr {$y < 0 ? $y + 1.0 : $y - 1.0}]
            via via1 $head_x $y 0.3 0.8
            wire m2 0.3 $head_x $y $head_x $end_y
            via via2 $head_x $end_y 0.3 0.3
            lappend ring_ends [list $head_x $end_y]
        }
    }
    set rail_y [expr {$y < 0 ? $y + 1.0 : $y - 1.0}]
    wire m3 0.4 $array_left $rail_y $array_right $rail_y
    dict set ring_rail [expr {$y < 0 ? "bottom" : "top"}] $rail_y
}

foreach {side nets pads ys} [list bottom $bottom_nets $bottom_pads $bottom_y top $top_nets $top_pads $top_y] {
    foreach net $nets {
        set more [expr {[dict exists $cross_x $net] ? [dict get $cross_x $net] : {}}]
        if {$net eq "vss"} {lappend more $array_left $array_right}
        if {$side eq "top" && [regexp {^m(\d)$} $net -> bit]} {lappend more [dict get $attenuator_heads $bit]}
        track $net [dict get $ys $net] [dict get $pads $net] $more
    }
}
foreach net $crossing {
    set x [dict get $cross_x $net]
    set low [dict get $bottom_y $net]
    set high [dict get $top_y $net]
    wire m4 0.4 $x $low $x $high
    via via3 $x $low 0.4 0.4
    via via3 $x $high 0.4 0.4
}

# CALIBRATION SWITCHES
# A row of bit columns for each calibration ladder. Each column holds the
# word bit's inverter and its trim switch as three gate columns at 3, 7 and
# 11 um (t, t, tb); the last column is the termination switch, always to vss.
# Two rows stand under each side of the array, the lower one 2 um further
# out, so that each row's Metal4 passes the other's columns.
proc to_edge {x0 x1 y spine} {
    wire m3 0.4 [expr {min($x0, $spine)}] $y [expr {max($x1, $spine)}] $y
    via via3 $spine $y 0.4 0.4
}

proc drop {x from to} {
    via via1 $x $from 0.2 0.6
    wire m2 0.3 $x $from $x $to
    via via2 $x $to 0.3 0.3
}

proc bank_at {x0 y0 ref_x} {
    set n [expr {$y0 + 7.905}]
    set p [expr {$y0 + 16.095}]
    set ports [dict create]

    for {set k 0} {$k <= 5} {incr k} {
        set cx [expr {$x0 + 2 + 12 * $k}]
        if {$k < 5} {
            fet sg13_hv_nmos 0.5 1 1 [expr {$cx + 3}] [expr {$y0 + 8}]
            fet sg13_hv_pmos 1 1 1 [expr {$cx + 3}] [expr {$y0 + 16}]
            wire m2 0.3 [expr {$cx + 3}] [expr {$y0 + 8.375}] [expr {$cx + 3}] [expr {$y0 + 15.375}]
            # The 0.5 um inverter's strips are short: keep their vias clear of the gate bar.
            set low [expr {$y0 + 7.87}]
            foreach {x to} {2.31 4.1 3.69 2.5} {
                via via1 [expr {$cx + $x}] $low 0.2 0.29
                wire m2 0.3 [expr {$cx + $x}] $low [expr {$cx + $x}] [expr {$y0 + $to}]
                via via2 [expr {$cx + $x}] [expr {$y0 + $to}] 0.3 0.3
            }
            drop [expr {$cx + 2.31}] $p [expr {$y0 + 19.5}]
            drop [expr {$cx + 3.69}] $p [expr {$y0 + 20.3}]
        }
        fet sg13_hv_nmos 4 0.6 1 [expr {$cx + 7}] [expr {$y0 + 8}]
        fet sg13_hv_pmos 2 0.6 1 [expr {$cx + 7}] [expr {$y0 + 16}]
        fet sg13_hv_nmos 2 0.6 1 [expr {$cx + 11}] [expr {$y0 + 8}]
        fet sg13_hv_pmos 2 0.6 1 [expr {$cx + 11}] [expr {$y0 + 16}]
        foreach {x from to} {6.51 n 4.9 7.49 n 3.3 10.51 n 4.9 11.49 n 2.5 6.51 p 22.7 7.49 p 21.9 10.51 p 22.7 11.49 p 21.1} {
            drop [expr {$cx + $x}] [set $from] [expr {$y0 + $to}]
        }
        foreach y {4.9 22.7} {
            wire m3 0.4 [expr {$cx + 6.51}] [expr {$y0 + $y}] [expr {$cx + 10.51}] [expr {$y0 + $y}]
            via via3 [expr {$cx + 9}] [expr {$y0 + $y}] 0.4 0.4
        }
        if {$k < 5} {
            foreach {x y} {7 10.125 11 9.125} {
                wire m2 0.3 [expr {$cx + $x}] [expr {$y0 + $y}] [expr {$cx + $x}] [expr {$y0 + 14.875}]
            }
            foreach y {4.1 19.5} {
                wire m3 0.4 [expr {$cx + 1}] [expr {$y0 + $y}] [expr {$cx + 2.31}] [expr {$y0 + $y}]
            }
            wire m3 0.4 [expr {$cx + 3}] [expr {$y0 + 11.0}] [expr {$cx + 7}] [expr {$y0 + 11.0}]
            wire m3 0.4 [expr {$cx + 1}] [expr {$y0 + 11.8}] [expr {$cx + 11}] [expr {$y0 + 11.8}]
            foreach {x y} {3 11.0 7 11.0 11 11.8} {
                via via2 [expr {$cx + $x}] [expr {$y0 + $y}] 0.3 0.3
            }
            foreach y {4.1 11.8 19.5} {
                via via3 [expr {$cx + 1}] [expr {$y0 + $y}] 0.4 0.4
            }
            wire m4 0.4 [expr {$cx + 1}] [expr {$y0 + 4.1}] [expr {$cx + 1}] [expr {$y0 + 19.5}]
            via via3 [expr {$cx + 5}] [expr {$y0 + 11.0}] 0.4 0.4
            dict set ports t$k [list [expr {$cx + 5}] [expr {$y0 + 11.0}]]
            set node s$k
        } else {
            # Termination switch: its on gate at vss, its onb gate at vdd.
            wire m2 0.2 [expr {$cx + 7}] [expr {$y0 + 2.5}] [expr {$cx + 7}] [expr {$y0 + 14.875}]
            via via2 [expr {$cx + 7}] [expr {$y0 + 2.5}] 0.3 0.3
            wire m2 0.2 [expr {$cx + 11}] [expr {$y0 + 9.125}] [expr {$cx + 11}] [expr {$y0 + 20.3}]
            via via2 [expr {$cx + 11}] [expr {$y0 + 20.3}] 0.2 0.4
            set node st
        }
        dict set spines $node [expr {$cx + 9}]
    }

    # Rails of the row, the well and its taps.
    set x1 [expr {$x0 + 76}]
    foreach y {3.3 21.1} {
        wire m3 0.4 [expr {min($x0, $ref_x)}] [expr {$y0 + $y}] [expr {max($x1, $ref_x)}] [expr {$y0 + $y}]
        via via3 $ref_x [expr {$y0 + $y}] 0.4 0.4
    }
    wire m4 0.4 $ref_x [expr {$y0 + 3.3}] $ref_x [expr {$y0 + 21.1}]
    rect nwell $x0 [expr {$y0 + 12.9}] $x1 [expr {$y0 + 25.4}]
    rect nsd [expr {$x0 + 0.4}] [expr {$y0 + 23.8}] [expr {$x1 - 0.4}] [expr {$y0 + 24.6}]
    rect nsc [expr {$x0 + 0.6}] [expr {$y0 + 23.9}] [expr {$x1 - 0.6}] [expr {$y0 + 24.5}]
    rect psd $x0 [expr {$y0 + 0.6}] $x1 [expr {$y0 + 1.4}]
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.7}] [expr {$x1 - 0.3}] [expr {$y0 + 1.3}]
    set tap_x [expr {$x0 + 1.5}]
    drop $tap_x [expr {$y0 + 1.0}] [expr {$y0 + 2.5}]
    drop $tap_x [expr {$y0 + 24.2}] [expr {$y0 + 20.3}]
    dict set ports spines $spines
    return $ports
}

# SWITCH DRIVER
# Seven gate columns of one nmos under one pmos, 2.9 um apart. Strips drop
# on Metal2 to Metal3 tracks below the nmos and above the pmos, one a net,
# and gates meet their nets on tracks between the two rows. The four
# outputs join their tracks on the Metal4 spines that climb into the
# switch, and the two requests' stay in the row; neighbours in series join
# across on Metal2. Each device takes its nets and size from the schematic.
proc subckt_devices {subckt} {
    set file [open ip/thistle_core.spice]
    set inside 0
    set devices [dict create]
    foreach line [split [read $file] \n] {
        set line [lindex [split $line ";"] 0]
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$name eq $subckt}]
        } elseif {[string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$} $line -> device d g s model w l]} {
            dict set devices $device [dict create d $d g $g s $s model $model w $w l $l]
        }
    }
    close $file
    return $devices
}
set driver_devices [subckt_devices thistle_core_driver]
set core_devices [subckt_devices thistle_core]

# Columns left to right, each nmos and pmos with the terminal on its left
# strip first.
set driver_columns {
    {xn1 d xp1 d} {xn2 d xp2 s} {xn3 s xp3 s} {xn4 d xp4 s}
    {xn5 d xp5 d} {xn6 d xp6 d} {xn7 s xp7 s}
}
set driver_outputs {ground_on 3.0 ref_onb 5.0 ground_onb 19.0 ref_on 21.0 ground_request 13.0 ref_request 11.0}
set driver_climbs {ground_on ref_onb ground_onb ref_on}
set driver_input 12.0
set column_pitch 2.9
set driver_rails {vss 2.0}

proc other {terminal} {expr {$terminal eq "d" ? "s" : "d"}}

# Heights within a row of drivers, from the widest devices of each kind.
proc driver_heights {columns devices} {
    set n_width 0.0
    set p_width 0.0
    foreach column $columns {
        lassign $column nmos - pmos
        set n_width [expr {max($n_width, [dict get $devices $nmos w])}]
        set p_width [expr {max($p_width, [dict get $devices $pmos w])}]
    }
    set lower 2.8
    set n [expr {$lower + 0.8 * 4 + 1.3 + $n_width / 2.0}]
    set middle [expr {$n + $n_width / 2.0 + 1.2}]
    set p [expr {$middle + 0.8 * 6 + 1.3 + $p_width / 2.0}]
    set upper [expr {$p + $p_width / 2.0 + 1.4}]
    set vdd [expr {$upper + 0.8 * 4 + 0.8}]
    dict create lower $lower n $n middle $middle p $p upper $upper vdd $vdd tap [expr {$vdd + 1.0}] top [expr {$vdd + 1.8}]
}

# One row of columns at x0, y0 over a set of devices, whose gate tracks
# lie in the order given; returns each gate net's height. Outputs are nets
# with a Metal4 spine.
proc gate_array {x0 y0 columns devices outputs climbs heights middle_order} {
    global column_pitch
    foreach key {lower n middle p upper vdd} {set $key [expr {$y0 + [dict get $heights $key]}]}
    set vss [expr {$y0 + 2.0}]
    set strips [dict create]
    set gates [dict create]

    set i 0
    foreach column $columns {
        lassign $column nmos n_left pmos p_left
        set x [expr {$x0 + 1.6 + $column_pitch * $i}]
        foreach device [list $nmos $pmos] left [list $n_left $p_left] y [list $n $p] side {n p} {
            set size [dict get $devices $device]
            fet [dict get $size model] [dict get $size w] [dict get $size l] 1 $x $y
            foreach terminal [list $left [other $left]] strip_x [strips $x [dict get $size l] 1] {
                set via_y [contact [dict get $size model] $strip_x $y]
                dict lappend strips [dict get $size $terminal] [list $side $strip_x $via_y]
            }
        }
        set n_gate [gate_y [dict get $devices $nmos model] [dict get $devices $nmos w] $n]
        set p_gate [gate_y [dict get $devices $pmos model] [dict get $devices $pmos w] $p]
        wire m2 0.3 $x $n_gate $x $p_gate
        if {[dict get $devices $nmos g] ne [dict get $devices $pmos g]} {error "$nmos and $pmos differ in gate"}
        dict lappend gates [dict get $devices $nmos g] $x
        incr i
    }

    # Each strip goes to a rail, across to a neighbour in series, or to a
    # track of its net; a gate net with no spine reaches the strip under
    # its join through the join itself.
    set plan [dict create]
    set lower_nets {}
    set upper_nets {}
    dict for {net points} $strips {
        foreach side {n p} {
            set these [lmap point $points {if {[lindex $point 0] ne $side} continue; lrange $point 1 2}]
            if {![llength $these]} continue
            set xs [lmap point $these {lindex $point 0}]
            set output [dict exists $outputs $net]
            set gate [dict exists $gates $net]
            if {$net in {vss vdd}} {
                set way rail
            } elseif {!$output && !$gate && [llength $xs] == 2 && abs([lindex $xs 1] - [lindex $xs 0]) < $column_pitch} {
                set way across
            } else {
                set way track
                if {$side eq "n"} {lappend lower_nets $net} else {lappend upper_nets $net}
            }
            dict set plan "$net $side" [list $way $these]
        }
    }

    # Tracks of one band share a level where their spans, spine included,
    # stay a micron apart.
    set levels [dict create]
    foreach side {n p} nets [list $lower_nets $upper_nets] {
        set spans {}
        foreach net $nets {
            set xs [lmap point [lindex [dict get $plan "$net $side"] 1] {lindex $point 0}]
            if {[dict exists $outputs $net]} {lappend xs [expr {$x0 + [dict get $outputs $net]}]}
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net left right
            set level 0
            while {$level < [llength $ends] && [lindex $ends $level] > $left - 1.0} {incr level}
            if {$level == [llength $ends]} {lappend ends $right} else {lset ends $level $right}
            dict set levels "$net $side" $level
        }
        if {[llength $ends] > 5} {error "a driver row holds 5 tracks a band, not [llength $ends] on side $side"}
    }

    set tracks [dict create]
    dict for {key step} $plan {
        lassign $key net side
        lassign $step way these
        switch $way {
            rail {
                set rail [expr {$net eq "vss" ? $vss : $vdd}]
                foreach point $these {
                    lassign $point x y
                    wire m2 0.3 $x $y $x $rail
                    via via2 $x $rail 0.3 0.3
                }
            }
            across {
                lassign $these a b
                wire m2 0.3 [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $a 1]
            }
            track {
                set level [dict get $levels "$net $side"]
                set track_y [expr {$side eq "n" ? $lower + 0.8 * $level : $upper + 0.8 * $level}]
                set xs {}
                foreach point $these {
                    lassign $point x y
                    wire m2 0.3 $x $y $x $track_y
                    via via2 $x $track_y 0.3 0.3
                    lappend xs $x
                }
                dict lappend tracks $net [list $track_y {*}$xs]
            }
        }
    }

    # Gates meet their nets on tracks between the rows.
    set middle_ys [dict create]
    foreach net [dict keys $gates] {
        set level [lsearch -exact $middle_order $net]
        if {$level < 0} {error "gate net $net has no level between the rows"}
        set y [expr {$middle + 0.8 * $level}]
        dict set middle_ys $net $y
        set xs [dict get $gates $net]
        foreach x $xs {via via2 $x $y 0.3 0.3}
        if {[dict exists $strips $net] && ![dict exists $outputs $net]} {
            error "gate net $net has strips but no spine to join them"
        }
        dict lappend tracks $net [list $y {*}$xs]
    }

    # Tracks, and the spines that join each output's tracks.
    dict for {net list} $tracks {
        foreach track $list {
            set y [lindex $track 0]
            set xs [lrange $track 1 end]
            if {[dict exists $outputs $net]} {
                set spine [expr {$x0 + [dict get $outputs $net]}]
                lappend xs $spine
                via via3 $spine $y 0.4 0.4
            }
            wire m3 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
    dict for {net dx} $outputs {
        set spine [expr {$x0 + $dx}]
        set ys [lmap track [dict get $tracks $net] {lindex $track 0}]
        if {$net in $climbs} {lappend ys [expr {$y0 + [dict get $heights top] + 1.5}]}
        wire m4 0.4 $spine [tcl::mathfunc::min {*}$ys] $spine [tcl::mathfunc::max {*}$ys]
    }
    return $middle_ys
}

# FLOORPLAN
# From the top: the array and its tracks, the calibration switches with the
# leg routes over them on Metal5, the bit switches, their drivers, and the
# vref and vss stars along the bottom edge, where every pin enters.
set upper_bank_y [expr {$array_bottom - 1.6 - 25.4}]
set lower_bank_y [expr {$upper_bank_y - 27.0}]
set leg_top [expr {$array_bottom - 2.0}]
set leg_pitch 4.0
set switch_top [expr {$lower_bank_y - 11.0}]
set switch_height 36.0
set switch_width 24.0
set switch_y [expr {$switch_top - $switch_height}]
set driver_heights [driver_heights $driver_columns $driver_devices]
set driver_height [dict get $driver_heights top]
set driver_y [expr {$switch_y - 1.5 - $driver_height}]
set star_top [expr {$driver_y - 3.0}]
set level_pitch 5.5
set bottom_edge [expr {$star_top - 5 * $level_pitch - 5.5}]
set top_edge [expr {$array_top + 2.0}]
set left_edge -137.0
set right_edge 137.0
set order {8 6 4 2 0 term 1 3 5 7 9}
proc slot_x {j} {expr {($j - 5) * 24.0 - 12.0}}
proc route_name {group bit} {
    if {$bit ne "term"} {return $group$bit}
    return "[string map {_bit {}} $group]_term"
}
set j 0
foreach bit $order {
    dict set switch_slot $bit $j
    dict set node_x $bit [expr {[slot_x $j] + 12.0}]
    incr j
}

# CALIBRATION ROWS AND THEIR TRACKS
# The inner ladder of each side takes the upper row. Each row's ref spine
# climbs to its leg's route, and its node spines to the ladder's tracks.
set banks {
    6 {-116.0 upper -38.5} 8 {-114.0 lower -36.5}
    7 {40.0 upper 38.5} 9 {42.0 lower 37.0}
}
set trim_lines {}
dict for {bit bank} $banks {
    lassign $bank x0 row ref_x
    set y0 [set ${row}_bank_y]
    set ports [bank_at $x0 $y0 $ref_x]
    set x1 [expr {$x0 + 76}]
    foreach {y net} {2.5 vss 21.9 vss 20.3 vdd} {
        set edge [expr {$x0 < 0 ? $left_edge : $right_edge}]
        set spine [expr {$net eq "vdd" ? $edge + ($x0 < 0 ? 2 : -2) : $edge}]
        wire m3 0.4 [expr {min($x0, $spine)}] [expr {$y0 + $y}] [expr {max($x1, $spine)}] [expr {$y0 + $y}]
        via via3 $spine [expr {$y0 + $y}] 0.4 0.4
    }
    dict set bank_ref $bit [list $ref_x [expr {$y0 + 21.1}]]
    for {set k 0} {$k < 5} {incr k} {
        lappend trim_lines [list trim${bit}_$k {*}[dict get $ports t$k]]
    }

    dict for {net spine_x} [dict get $ports spines] {
        set y [dict get $calibration_y $bit $net]
        wire m4 0.4 $spine_x [expr {$y0 + 4.9}] $spine_x $y
        via via3 $spine_x $y 0.4 0.4
        track xtrim$bit.$net $y [dict get $calibration_pads xtrim$bit.$net] $spine_x
    }
    foreach net {q0 q1 q2 q3} {
        track xtrim$bit.$net [dict get $calibration_y $bit $net] [dict get $calibration_pads xtrim$bit.$net]
    }
    track c$bit [dict get $calibration_y $bit out] [dict get $calibration_pads c$bit]

    # The attenuator's far head climbs to its midpoint track.
    set m_x [dict get $attenuator_heads $bit]
    set m_y [dict get $top_y m$bit]
    via via1 $m_x -0.28 0.3 0.29
    rect m2 [expr {$m_x - 0.3}] -0.58 [expr {$m_x + 0.3}] 0.02
    stack 2 4 $m_x -0.28 0.4 0.4
    wire m4 0.4 $m_x -0.28 $m_x $m_y
    via via3 $m_x $m_y 0.4 0.4
}

# TRANSISTOR WIRING
# Source and drain strips join on Metal2 bars across the fingers, drains
# in the upper part of the channel and sources in the lower one.
proc bar {xs y0 y1} {
    foreach x $xs {
        via via1 $x [expr {($y0 + $y1) / 2.0}] 0.2 [expr {$y1 - $y0}]
    }
    rect m2 [expr {[lindex $xs 0] - 0.1}] $y0 [expr {[lindex $xs end] + 0.1}] $y1
}

# A gate bar carried sideways to a Metal4 spine.
proc gate_to {model w x y fingers l spine_x} {
    set gate [gate_y $model $w $y]
    set reach [expr {($fingers - 1) / 2.0 * ($l + 0.38) + $l / 2.0 + 0.19}]
    rect m2 [expr {min($x - $reach, $spine_x)}] [expr {$gate - 0.145}] [expr {max($x + $reach, $spine_x)}] [expr {$gate + 0.145}]
    rect m2 [expr {$spine_x - 0.3}] [expr {$gate - 0.3}] [expr {$spine_x + 0.3}] [expr {$gate + 0.3}]
    stack 2 4 $spine_x $gate 0.4 0.4
}

# BIT SWITCH
# Four rows in a 24 um column: the vref-side nmos as two rows of 18
# fingers, the vss-side nmos, then both pmos in the well. Each gate has a
# Metal4 spine of its own, and so do ref, node and ground.
set switch_spines {ref 1.0 ground_on 3.0 ref_onb 5.0 node 12.0 ground_onb 19.0 ref_on 21.0 ground 23.0}

proc switch_at {x0 y0} {
    global switch_width switch_height switch_spines
    dict for {net x} $switch_spines {set spine($net) [expr {$x0 + $x}]}
    set middle [expr {$x0 + 12.0}]

    foreach {y fingers source gate} {4 18 ref ref_on 12 18 ref ref_on 20 20 ground ground_on} {
        set y [expr {$y0 + $y}]
        fet sg13_hv_nmos 5 0.6 $fingers $middle $y
        set xs [strips $middle 0.6 $fingers]
        bar [every_other $xs 0] [expr {$y + 0.5}] [expr {$y + 1.3}]
        bar [every_other $xs 1] [expr {$y - 1.9}] [expr {$y - 1.1}]
        stack 2 4 $middle [expr {$y + 0.9}] 0.4 0.6
        rect m2 [expr {min($spine($source), $middle)}] [expr {$y - 1.9}] [expr {max($spine($source), $middle)}] [expr {$y - 1.1}]
        stack 2 4 $spine($source) [expr {$y - 1.5}] 0.4 0.6
        gate_to sg13_hv_nmos 5 $middle $y $fingers 0.6 $spine($gate)
    }

    set y [expr {$y0 + 30}]
    foreach {x source gate} [list [expr {$x0 + 7.5}] ref ref_onb [expr {$x0 + 16.5}] ground ground_onb] {
        fet sg13_hv_pmos 5 0.6 2 $x $y
        set xs [strips $x 0.6 2]
        bar [lindex $xs 1] [expr {$y - 1.9}] [expr {$y - 1.1}]
        rect m2 [expr {min($spine($source), $x)}] [expr {$y - 1.9}] [expr {max($spine($source), $x)}] [expr {$y - 1.1}]
        stack 2 4 $spine($source) [expr {$y - 1.5}] 0.4 0.6
        gate_to sg13_hv_pmos 5 $x $y 2 0.6 $spine($gate)
    }
    bar [list [expr {$x0 + 6.52}] [expr {$x0 + 8.48}] [expr {$x0 + 15.52}] [expr {$x0 + 17.48}]] [expr {$y + 0.5}] [expr {$y + 1.3}]
    stack 2 4 $middle [expr {$y + 0.9}] 0.4 0.6

    # Well, its tap and the substrate taps run on through the whole row.
    set x1 [expr {$x0 + $switch_width}]
    rect nwell $x0 [expr {$y - 4.0}] $x1 [expr {$y + 5.2}]
    rect nsd [expr {$x0 + 0.4}] [expr {$y + 3.6}] [expr {$x1 - 0.4}] [expr {$y + 4.4}]
    rect nsc [expr {$x0 + 0.6}] [expr {$y + 3.7}] [expr {$x1 - 0.6}] [expr {$y + 4.3}]
    rect m1 $x0 [expr {$y + 3.75}] $x1 [expr {$y + 4.25}]
    foreach tap_y {8 16} {
        set tap_y [expr {$y0 + $tap_y}]
        rect psd $x0 [expr {$tap_y - 0.4}] $x1 [expr {$tap_y + 0.4}]
        rect psc [expr {$x0 + 0.3}] [expr {$tap_y - 0.3}] [expr {$x1 - 0.3}] [expr {$tap_y + 0.3}]
    }
    dict for {net x} $switch_spines {
        wire m4 0.4 $spine($net) $y0 $spine($net) [expr {$y0 + $switch_height}]
    }
}

set j 0
foreach bit $order {
    switch_at [slot_x $j] $switch_y
    incr j
}

# Taps of the switch row, out to the edge spines.
foreach {y net} [list 8 vss 16 vss 34 vdd] {
    set y [expr {$switch_y + $y}]
    set spine [expr {$net eq "vss" ? $left_edge : $left_edge + 2}]
    rect m1 $spine [expr {$y - 0.25}] [slot_x 0] [expr {$y + 0.25}]
    via via1 $spine $y 0.6 0.5
    stack 2 4 $spine $y 0.6 0.6
}

# EQUAL BRANCHES
# Every branch of a group is drawn to the resistance of the worst one at
# its nominal widths, by narrowing one long segment of each of the others.
proc equalise {branches nominal narrowest widest} {
    global sheet
    set target 0.0
    dict for {name branch} $branches {
        lassign $branch fixed layer length
        set target [expr {max($target, $fixed + $sheet($layer) * $length / $nominal)}]
    }
    set widths [dict create]
    dict for {name branch} $branches {
        lassign $branch fixed layer length
        set width [expr {$sheet($layer) * $length / ($target - $fixed)}]
        dict set widths $name [expr {min($widest, max($narrowest, round($width * 100) / 100.0))}]
    }
    list $target $widths
}

# LEG ROUTES
# Metal2 from the head down to the leg's level, Metal5 across and down over
# the calibration rows, and Metal4 into the switch's node spine. Left-going
# and right-going legs share a level; a leg that reaches further out runs
# higher, so no route crosses another on Metal5.
set leg_levels {{8 9} {6 7} {4 5} {2 3} {term 1} {0}}
# A head's Metal1 is 0.3 um tall, room for one row of Via1 cuts, so it is
# carried 0.8 um further down under a taller via.
set head_via [expr {$cut_ohm(via1) / ([cuts via1 0.8] * [cuts via1 0.9])}]
set head_stack [expr {$cut_ohm(via2) / ([cuts via2 1.4] ** 2) + $cut_ohm(via3) / ([cuts via3 1.4] ** 2) + $cut_ohm(via4) / ([cuts via4 1.4] ** 2)}]
set node_landing [expr {$cut_ohm(via4) / ([cuts via4 1.2] ** 2)}]
set landing_y [expr {$switch_top + 1.0}]
set heads [dict create]
dict for {k unit} $units {
    lassign $unit cell bottom
    if {[regexp {^s(\d)$} $bottom -> bit]} {dict set heads $bit [expr {$k * $pitch}]}
    if {$bottom eq "st"} {dict set heads term [expr {$k * $pitch}]}
}
set branches [dict create]
set level 0
foreach pair $leg_levels {
    set y [expr {$leg_top - $level * $leg_pitch}]
    foreach bit $pair {
        set head_x [dict get $heads $bit]
        set to_x [dict get $node_x $bit]
        set fixed [expr {$head_via + $head_stack + $node_landing + $sheet(m2) * abs($y + 0.73) + $sheet(m4) * ($landing_y - $switch_top) / 1.2}]
        dict set branches $bit [list $fixed m5 [expr {abs($to_x - $head_x) + $y - $landing_y}] $head_x $to_x $y]
    }
    incr level
}
lassign [equalise $branches 3.0 0.6 3.0] target widths
set leg_y [dict create]
dict for {bit branch} $branches {
    lassign $branch fixed layer length head_x to_x y
    set name [route_name leg $bit]
    set width [dict get $widths $bit]
    rect m1 [expr {$head_x - 0.48}] -1.23 [expr {$head_x + 0.48}] -0.13
    via via1 $head_x -0.73 0.8 0.9 $name
    wire m2 1.0 $head_x -0.73 $head_x $y 1 $name
    via via2 $head_x $y 1.4 1.4 $name
    via via3 $head_x $y 1.4 1.4 $name
    via via4 $head_x $y 1.4 1.4 $name
    wire m5 $width $head_x $y $to_x $y 0 $name
    wire m5 $width $to_x $y $to_x $landing_y 0 $name
    via via4 $to_x $landing_y 1.2 1.2 $name
    wire m4 1.2 $to_x $landing_y $to_x $switch_top 1 $name
    dict set leg_y $bit $y
}

# Each calibration row's ref spine joins its leg's route.
dict for {bit point} $bank_ref {
    lassign $point x y
    set leg [dict get $leg_y $bit]
    wire m4 0.4 $x $y $x $leg
    via via4 $x $leg 0.6 0.6
}

# DRIVER ROW
# Every bit's driver stands under its switch. The termination column holds
# the shared pd inverter, and ties its switch's gates to the rails.
set middle_order {in pdb ground_request ref_request ref_on ground_on}
foreach key {lower upper vdd tap middle n p} {set driver_at($key) [expr {$driver_y + [dict get $driver_heights $key]}]}
set driver_vss [expr {$driver_y + 2.0}]
set pdb_y [expr {$driver_at(middle) + 0.8}]
set j 0
foreach bit $order {
    set x0 [slot_x $j]
    set input_x [expr {$x0 + $driver_input}]
    if {$bit eq "term"} {
        set x [expr {$x0 + 15.5}]
        set pin pd
        set join_x [expr {$x0 + 13.0}]
        foreach device {xpdn xpdp} y [list $driver_at(n) $driver_at(p)] rail [list $driver_vss $driver_at(vdd)] \
                track [list $driver_at(lower) $driver_at(upper)] {
            set size [dict get $core_devices $device]
            fet [dict get $size model] [dict get $size w] [dict get $size l] 1 $x $y
            lassign [strips $x [dict get $size l] 1] drain source
            foreach strip [list $drain $source] to [list $track $rail] {
                set via_y [contact [dict get $size model] $strip $y]
                wire m2 0.3 $strip $via_y $strip $to
                via via2 $strip $to 0.3 0.3
            }
            wire m3 0.4 $join_x $track $drain $track
            via via3 $join_x $track 0.4 0.4
            set gates($device) [gate_y [dict get $size model] [dict get $size w] $y]
        }
        wire m4 0.4 $join_x $driver_at(lower) $join_x $driver_at(upper)
        via via3 $join_x $pdb_y 0.4 0.4
        wire m2 0.3 $x $gates(xpdn) $x $gates(xpdp)
        set input_y $driver_at(middle)
        via via2 $x $input_y 0.3 0.3
        wire m3 0.4 $input_x $input_y $x $input_y
        foreach {dx rail} [list 3.0 $driver_at(vdd) 5.0 $driver_at(vdd) 19.0 $driver_vss 21.0 $driver_vss] {
            wire m4 0.4 [expr {$x0 + $dx}] $rail [expr {$x0 + $dx}] $switch_y
            via via3 [expr {$x0 + $dx}] $rail 0.4 0.4
        }
    } else {
        set ys [gate_array $x0 $driver_y $driver_columns $driver_devices $driver_outputs $driver_climbs $driver_heights $middle_order]
        set pin code$bit
        set input_y [dict get $ys in]
        wire m3 0.4 [expr {$x0 + 1.6}] $input_y $input_x $input_y
    }
    via via3 $input_x $input_y 0.4 0.4
    wire m4 0.4 $input_x $bottom_edge $input_x $input_y 1
    label_on m4 $pin $input_x [expr {$bottom_edge + 0.5}]
    incr j
}

# Rails, pdb, taps and the well run through the whole row.
set row_left [slot_x 0]
set row_right [expr {[slot_x 10] + $switch_width}]
wire m3 0.4 $row_left $pdb_y $row_right $pdb_y
foreach {y spine} [list $driver_vss $left_edge $driver_at(vdd) [expr {$left_edge + 2}]] {
    to_edge $row_left $row_right $y $spine
    to_edge $row_left $row_right $y [expr {-$spine}]
}
rect psd $row_left [expr {$driver_y + 0.4}] $row_right [expr {$driver_y + 1.2}]
rect psc [expr {$row_left + 0.3}] [expr {$driver_y + 0.5}] [expr {$row_right - 0.3}] [expr {$driver_y + 1.1}]
rect nsd [expr {$row_left + 0.4}] [expr {$driver_at(tap) - 0.4}] [expr {$row_right - 0.4}] [expr {$driver_at(tap) + 0.4}]
rect nsc [expr {$row_left + 0.6}] [expr {$driver_at(tap) - 0.3}] [expr {$row_right - 0.6}] [expr {$driver_at(tap) + 0.3}]
rect nwell $row_left [expr {$driver_at(middle) + 0.8 * 6 + 0.6}] $row_right [expr {$driver_at(tap) + 1.0}]
for {set j 0} {$j <= 10} {incr j} {
    set x [expr {[slot_x $j] + 11.75}]
    drop $x [expr {$driver_y + 0.8}] $driver_vss
    drop $x $driver_at(tap) $driver_at(vdd)
}

# VREF AND VSS STARS
# Both stars share the band under the drivers: vref branches on Metal5 and
# vss branches on Metal3 at the same heights, each level carrying one branch
# to the left and one to the right, the longest nearest the switches. A
# branch climbs to its switch on a Metal4 riser. Branches are measured from
# the centre line of their pad, which stands for the star point.
set star_pad 10.0
set star_levels {{0 10} {1 9} {2 8} {3 7} {4 6} {5}}
set star_point [expr {$star_top - 2.5 * $level_pitch}]
set riser_width 1.2

set branches [dict create]
foreach {group layer via spine_dx} {vref m5 via4 1 vss m3 via3 23} {
    set level 0
    foreach pair $star_levels {
        set y [expr {$star_top - $level * $level_pitch}]
        foreach j $pair {
            set x [expr {[slot_x $j] + $spine_dx}]
            set fixed [expr {$cut_ohm($via) / ([cuts $via $riser_width] ** 2) + $sheet(m4) * ($switch_y - $y) / $riser_width}]
            dict set branches "$group $j" [list $fixed $layer [expr {abs($x)}] $x $y $via]
        }
        incr level
    }
}
lassign [equalise $branches 4.0 0.2 4.0] target widths
dict for {key branch} $branches {
    lassign $key group j
    lassign $branch fixed layer length x y via
    set name [route_name ${group}_bit [lindex $order $j]]
    wire $layer [dict get $widths $key] 0 $y $x $y 1 $name
    via $via $x $y $riser_width $riser_width $name
    wire m4 $riser_width $x $y $x $switch_y 1 $name
}
set half [expr {$star_pad / 2.0}]
set star_bottom [expr {$star_top - 5 * $level_pitch}]
rect m5 -$half [expr {$star_top + 2.5}] $half [expr {$star_bottom - 2.5}]
rect m3 -$half [expr {$star_top + 2.5}] $half [expr {$bottom_edge + 0.5}]
via via5 0 $star_point 8.0 8.0 vref_shared
wire m6 8.0 0 $bottom_edge 0 $star_point 1 vref_shared
wire m3 $star_pad 0 $bottom_edge 0 $star_point 1 vss_shared
label_on m6 vref 0 [expr {$bottom_edge + 0.5}]
label_on m3 vss 0 [expr {$bottom_edge + 0.5}]

# TRIM LINES
# Each word bit leaves its calibration row on Metal4, steps sideways on
# Metal3 under the lower row, and runs down to the bottom edge in a free
# lane of a switch column, clear of every spine and riser.
set lanes {7 8 9 10 14 15 16 17}
foreach side {-1 1} {
    set lines [lsort -real -index 1 [lmap line $trim_lines {
        if {[lindex $line 1] * $side < 0} continue
        set line
    }]]
    set free {}
    for {set j 0} {$j <= 10} {incr j} {
        if {($j - 5) * $side <= 0} continue
        foreach lane $lanes {
            set x [expr {[slot_x $j] + $lane}]
            set clear 1
            foreach line $lines {
                if {abs([lindex $line 1] - $x) < 0.8} {set clear 0}
            }
            if {$clear} {lappend free $x}
        }
    }
    set i 0
    foreach line $lines {
        lassign $line name x y
        set best {}
        foreach lane $free {
            if {$best eq "" || abs($lane - $x) < abs($best - $x)} {set best $lane}
        }
        set free [lsearch -all -inline -not -exact $free $best]
        set jog_y [expr {$lower_bank_y - 1.0 - 0.8 * $i}]
        wire m4 0.4 $x $y $x $jog_y
        via via3 $x $jog_y 0.4 0.4
        wire m3 0.4 $x $jog_y $best $jog_y
        via via3 $best $jog_y 0.4 0.4
        wire m4 0.4 $best $jog_y $best $bottom_edge 1
        label_on m4 $name $best [expr {$bottom_edge + 0.5}]
        incr i
    }
}

# SUPPLIES
# Metal4 spines at both edges carry vss (outer) and vdd; a Metal3 vss rail
# joins them along the bottom and a Metal5 vdd rail along the top. Every
# row's rails run out to them.
foreach {x net} [list $left_edge vss [expr {$left_edge + 2}] vdd $right_edge vss [expr {$right_edge - 2}] vdd] {
    wire m4 0.6 $x [expr {$bottom_edge + 0.5}] $x [expr {$top_edge - 0.5}]
    if {$net eq "vss"} {
        via via3 $x [expr {$bottom_edge + 1.0}] 0.6 0.6
    } else {
        via via4 $x [expr {$top_edge - 1.0}] 0.6 1.2
    }
}
wire m3 1.0 $left_edge [expr {$bottom_edge + 1.0}] $right_edge [expr {$bottom_edge + 1.0}]
wire m5 2.0 $left_edge [expr {$top_edge - 1.0}] $right_edge [expr {$top_edge - 1.0}]
foreach y [list [dict get $ring_rail bottom] [dict get $ring_rail top] [dict get $bottom_y vss] [dict get $top_y vss]] {
    to_edge $array_left $array_right $y $left_edge
    to_edge $array_left $array_right $y $right_edge
}

# PINS
set ladder_x 11.0
wire m3 0.4 [dict get $cross_x ladder] [dict get $top_y ladder] $ladder_x [dict get $top_y ladder]
via via3 $ladder_x [dict get $top_y ladder] 0.4 0.4
wire m4 0.4 $ladder_x [dict get $top_y ladder] $ladder_x $top_edge 1
label_on m4 ladder $ladder_x [expr {$top_edge - 0.3}]
label_on m5 vdd 0 [expr {$top_edge - 1.0}]

# OUTPUT
select top cell
gds write $build/thistle_core.gds
write_pins thistle_core

set file [open $build/thistle_core_units.txt w]
puts $file "# Generated by layout/thistle_core.tcl from the drawn positions: device, node, node, x_um, y_um, w_um, l_um, b"
puts $file [join $unit_lines \n]
close $file

set names {vref_shared vss_shared}
foreach group {vref_bit vss_bit} {
    foreach bit {0 1 2 3 4 5 6 7 8 9 term} {lappend names [route_name $group $bit]}
}
foreach bit {0 1 2 3 4 5 6 7 8 9 term} {lappend names [route_name leg $bit]}
set file [open $build/thistle_core_routes.txt w]
puts $file "# Generated by layout/thistle_core.tcl from the drawn shapes: route, ohms"
foreach name $names {
    puts $file [format "%s %.3f" $name [dict get $routes $name]]
}
close $file
set file [open $build/thistle_core_routes.spice w]
puts $file "* Generated by layout/thistle_core.tcl: the shared vref and vss route resistances"
puts $file [format ".param route_vref_ohm = %.4f" [dict get $routes vref_shared]]
puts $file [format ".param route_vss_ohm = %.4f" [dict get $routes vss_shared]]
close $file
quit -noprompt
