source layout/drawing.tcl

# CELLS
# The kit's rppd PCells are read as they are, which keeps their EXTBlock.
gds readonly true
gds read $build/thistle_core_pcells.gds
load thistle_core

# MAIN ARRAY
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
    place $cell [expr {$x - 0.5}] 0
    set top_y [expr {[dict get $unit_length $cell] + 0.28}]
    via via1 $x -0.28 0.8 0.3
    via via1 $x $top_y 0.8 0.3
    dict lappend bottom_pads $bottom [list $x -0.28]
    dict lappend top_pads $top [list $x $top_y]
}

# Ring units lie across the ends of the row.
set ring_length 93.145
set ring_ends {}
foreach y {-3.5 96.5} {
    set x [expr {$ring_length / 2.0}]
    place unit $x $y 270
    foreach head_x [list [expr {$x - $ring_length - 0.28}] [expr {$x + 0.28}]] {
        via via1 $head_x [expr {$y + 0.5}] 0.3 0.8
        lappend ring_ends [list $head_x [expr {$y + 0.5}]]
    }
}

# ARRAY TRACKS
# Metal3 tracks run above and below the row, one a net, with Metal2 drops
# to the heads. Nets on both sides cross on Metal4 right of the row.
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
    dict set cross_x $net [expr {36.0 + [dict size $cross_x]}]
}
dict lappend bottom_pads vss {*}[lrange $ring_ends 0 1]
dict lappend top_pads vss {*}[lrange $ring_ends 2 3]

set bottom_nets {vss n0 n1 n2 n3 n4 n5 n6 n7 n8 ladder}
set top_nets {h0 h1 h2 h3 h4 h5 ht m6 m7 m8 m9 n1 n2 n3 n4 n5 n6 n7 n8 ladder vss}
set bottom_y [dict create]
set top_y [dict create]
foreach net $bottom_nets {
    dict set bottom_y $net [expr {-36.0 - 0.8 * [dict size $bottom_y]}]
}
foreach net $top_nets {
    dict set top_y $net [expr {99.0 + 0.8 * [dict size $top_y]}]
}
foreach {side nets pads ys} [list bottom $bottom_nets $bottom_pads $bottom_y top $top_nets $top_pads $top_y] {
    foreach net $nets {
        set more [expr {[dict exists $cross_x $net] ? [dict get $cross_x $net] : {}}]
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
# fingers, the vss-side nmos, then both pmos in the well. Spines on Metal4:
# ref, onb on the left, node in the middle, on, ground on the right.
set switch_width 24.0
set switch_height 36.0
set switch_spines {ref 1.0 onb 3.0 node 12.0 on 21.0 ground 23.0}

proc switch_at {x0 y0} {
    global switch_width switch_spines
    dict for {net x} $switch_spines {set spine($net) [expr {$x0 + $x}]}
    set middle [expr {$x0 + 12.0}]

    foreach {y fingers source gate} {4 18 ref on 12 18 ref on 20 20 ground onb} {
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
    foreach {x source gate} [list [expr {$x0 + 7}] ref onb [expr {$x0 + 17}] ground on] {
        fet sg13_hv_pmos 5 0.6 2 $x $y
        set xs [strips $x 0.6 2]
        bar [lindex $xs 1] [expr {$y - 1.9}] [expr {$y - 1.1}]
        rect m2 [expr {min($spine($source), $x)}] [expr {$y - 1.9}] [expr {max($spine($source), $x)}] [expr {$y - 1.1}]
        stack 2 4 $spine($source) [expr {$y - 1.5}] 0.4 0.6
        gate_to sg13_hv_pmos 5 $x $y 2 0.6 $spine($gate)
    }
    bar [list [expr {$x0 + 6.02}] [expr {$x0 + 7.98}] [expr {$x0 + 16.02}] [expr {$x0 + 17.98}]] [expr {$y + 0.5}] [expr {$y + 1.3}]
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
    foreach net {ref onb node on ground} {
        wire m4 0.4 $spine($net) $y0 $spine($net) [expr {$y0 + 36.0}]
    }
}

# SWITCH DRIVER
# Three complementary pairs share gate columns at 7, 12 and 17 um: code, pdb
# and onb. Metal3 tracks below the nmos and above the pmos join the drains;
# vss, vdd and pdb run through the whole row.
set driver_rails {vss 2.5 pdb 12.2 vdd 20.3}

# A strip's drop on Metal2 to a Metal3 track.
proc drop {x from to} {
    via via1 $x $from 0.2 0.6
    wire m2 0.3 $x $from $x $to
    via via2 $x $to 0.3 0.3
}

proc pair {x y0 n_width p_width} {
    fet sg13_hv_nmos $n_width 1 1 $x [expr {$y0 + 8}]
    fet sg13_hv_pmos $p_width 1 1 $x [expr {$y0 + 16}]
    wire m2 0.3 $x [gate_y sg13_hv_nmos $n_width [expr {$y0 + 8}]] $x [gate_y sg13_hv_pmos $p_width [expr {$y0 + 16}]]
}

proc driver_at {x0 y0} {
    set n [expr {$y0 + 7.905}]
    set p [expr {$y0 + 16.095}]
    foreach x {7 12 17} {
        pair [expr {$x0 + $x}] $y0 2 [expr {$x == 17 ? 4 : 2}]
    }
    foreach {x from to net} {6.31 n 4.9 onb 7.69 n 4.1 stack 11.31 n 4.1 stack 12.69 n 2.5 vss
                             16.31 n 3.3 on 17.69 n 2.5 vss 6.31 p 19.5 onb 7.69 p 20.3 vdd
                             11.31 p 19.5 onb 12.69 p 20.3 vdd 16.31 p 21.1 on 17.69 p 20.3 vdd} {
        drop [expr {$x0 + $x}] [set $from] [expr {$y0 + $to}]
    }
    foreach {from to y} {3 6.31 4.9 7.69 11.31 4.1 16.31 21 3.3 3 11.31 19.5 16.31 21 21.1 3 17 10.6 5 7 11.4} {
        wire m3 0.4 [expr {$x0 + $from}] [expr {$y0 + $y}] [expr {$x0 + $to}] [expr {$y0 + $y}]
    }
    via via2 [expr {$x0 + 17}] [expr {$y0 + 10.6}] 0.3 0.3
    via via2 [expr {$x0 + 7}] [expr {$y0 + 11.4}] 0.3 0.3
    via via2 [expr {$x0 + 12}] [expr {$y0 + 12.2}] 0.3 0.3
    foreach y {4.9 10.6 19.5} {via via3 [expr {$x0 + 3}] [expr {$y0 + $y}] 0.4 0.4}
    foreach y {3.3 21.1} {via via3 [expr {$x0 + 21}] [expr {$y0 + $y}] 0.4 0.4}
    via via3 [expr {$x0 + 5}] [expr {$y0 + 11.4}] 0.4 0.4
    wire m4 0.4 [expr {$x0 + 5}] $y0 [expr {$x0 + 5}] [expr {$y0 + 11.4}]
}

# The shared pd inverter drives pdb through a spine at 14 um.
proc pd_inverter_at {x0 y0} {
    set n [expr {$y0 + 7.905}]
    set p [expr {$y0 + 16.095}]
    pair [expr {$x0 + 12}] $y0 1 2
    foreach {x from to} {11.31 n 4.9 12.69 n 2.5 11.31 p 19.5 12.69 p 20.3} {
        drop [expr {$x0 + $x}] [set $from] [expr {$y0 + $to}]
    }
    foreach y {4.9 19.5} {
        wire m3 0.4 [expr {$x0 + 11.31}] [expr {$y0 + $y}] [expr {$x0 + 14}] [expr {$y0 + $y}]
    }
    foreach y {4.9 12.2 19.5} {via via3 [expr {$x0 + 14}] [expr {$y0 + $y}] 0.4 0.4}
    wire m4 0.4 [expr {$x0 + 14}] [expr {$y0 + 4.9}] [expr {$x0 + 14}] [expr {$y0 + 19.5}]
    wire m3 0.4 [expr {$x0 + 5}] [expr {$y0 + 11.4}] [expr {$x0 + 12}] [expr {$y0 + 11.4}]
    via via2 [expr {$x0 + 12}] [expr {$y0 + 11.4}] 0.3 0.3
    via via3 [expr {$x0 + 5}] [expr {$y0 + 11.4}] 0.4 0.4
    wire m4 0.4 [expr {$x0 + 5}] $y0 [expr {$x0 + 5}] [expr {$y0 + 11.4}]
}

# Rails, taps and the well of a row of drivers.
proc driver_row {x0 x1 y0} {
    global driver_rails
    dict for {net y} $driver_rails {
        wire m3 0.4 $x0 [expr {$y0 + $y}] $x1 [expr {$y0 + $y}]
    }
    rect nwell $x0 [expr {$y0 + 12.9}] $x1 [expr {$y0 + 24.0}]
    rect nsd [expr {$x0 + 0.4}] [expr {$y0 + 22.4}] [expr {$x1 - 0.4}] [expr {$y0 + 23.2}]
    rect nsc [expr {$x0 + 0.6}] [expr {$y0 + 22.5}] [expr {$x1 - 0.6}] [expr {$y0 + 23.1}]
    rect psd $x0 [expr {$y0 + 0.6}] $x1 [expr {$y0 + 1.4}]
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.7}] [expr {$x1 - 0.3}] [expr {$y0 + 1.3}]
    set tap_x [expr {$x0 + 1.5}]
    via via1 $tap_x [expr {$y0 + 1.0}] 0.6 0.6
    wire m2 0.6 $tap_x [expr {$y0 + 1.0}] $tap_x [expr {$y0 + 2.5}]
    via via2 $tap_x [expr {$y0 + 2.5}] 0.4 0.4
    via via1 $tap_x [expr {$y0 + 22.8}] 0.6 0.6
    wire m2 0.6 $tap_x [expr {$y0 + 22.8}] $tap_x [expr {$y0 + 20.3}]
    via via2 $tap_x [expr {$y0 + 20.3}] 0.4 0.4
}

# CALIBRATION LADDER
# A row of bit columns under a block of 4R units. Each column holds the
# word bit's inverter and its trim switch as three gate columns at 3, 7 and
# 11 um (t, t, tb); the last column is the termination switch, always to vss.
# The ref spine sits on the side that faces the main array.
set calibration_units {
    {st ht} {q0 ht} {s0 h0} {q0 h0} {q0 q1} {s1 h1} {q1 h1} {q1 q2}
    {s2 h2} {q2 h2} {q2 q3} {s3 h3} {q3 h3} {q3 out} {s4 h4} {out h4}
}

proc calibration_at {x0 y0 ref_x} {
    global calibration_units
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
    rect nwell $x0 [expr {$y0 + 12.9}] $x1 [expr {$y0 + 25.4}]
    rect nsd [expr {$x0 + 0.4}] [expr {$y0 + 23.8}] [expr {$x1 - 0.4}] [expr {$y0 + 24.6}]
    rect nsc [expr {$x0 + 0.6}] [expr {$y0 + 23.9}] [expr {$x1 - 0.6}] [expr {$y0 + 24.5}]
    rect psd $x0 [expr {$y0 + 0.6}] $x1 [expr {$y0 + 1.4}]
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.7}] [expr {$x1 - 0.3}] [expr {$y0 + 1.3}]
    set tap_x [expr {$x0 + 1.5}]
    drop $tap_x [expr {$y0 + 1.0}] [expr {$y0 + 2.5}]
    drop $tap_x [expr {$y0 + 24.2}] [expr {$y0 + 20.3}]

    # 4R units and their tracks; the spines climb to the switch-side tracks.
    set bottom [expr {$y0 + 40}]
    set length 188.77
    set bottom_pads [dict create]
    set top_pads [dict create]
    set j 0
    foreach unit $calibration_units {
        lassign $unit low high
        set x [expr {$x0 + 4 + 2 * $j}]
        place calibration_unit [expr {$x - 0.25}] $bottom
        via via1 $x [expr {$bottom - 0.28}] 0.3 0.29
        via via1 $x [expr {$bottom + $length + 0.28}] 0.3 0.29
        dict lappend bottom_pads $low [list $x [expr {$bottom - 0.28}]]
        dict lappend top_pads $high [list $x [expr {$bottom + $length + 0.28}]]
        incr j
    }
    set crossing {q1 37 q2 38 q3 39 out 40}
    set i 0
    foreach net {st s0 s1 s2 s3 s4 q0 q1 q2 q3 out} {
        set y [expr {$y0 + 28 + 0.8 * $i}]
        set more {}
        if {[dict exists $crossing $net]} {lappend more [expr {$x0 + [dict get $crossing $net]}]}
        if {[dict exists $spines $net]} {
            set spine_x [dict get $spines $net]
            lappend more $spine_x
            wire m4 0.4 $spine_x [expr {$y0 + 4.9}] $spine_x $y
            via via3 $spine_x $y 0.4 0.4
        }
        track $net $y [dict get $bottom_pads $net] $more
        dict set bottom_track $net $y
        incr i
    }
    set i 0
    foreach net {ht h0 h1 h2 h3 h4 q1 q2 q3 out} {
        set y [expr {$bottom + $length + 1.8 + 0.8 * $i}]
        set more [expr {[dict exists $crossing $net] ? $x0 + [dict get $crossing $net] : {}}]
        track $net $y [dict get $top_pads $net] $more
        if {[dict exists $crossing $net]} {
            set x [expr {$x0 + [dict get $crossing $net]}]
            wire m4 0.4 $x [dict get $bottom_track $net] $x $y
            via via3 $x [dict get $bottom_track $net] 0.4 0.4
            via via3 $x $y 0.4 0.4
        }
        incr i
    }
    dict set ports out [list [expr {$x0 + 40}] [dict get $bottom_track out]]
    return $ports
}

# FLOORPLAN
# Eleven columns of 24 um hold the switches above their drivers, the
# termination switch first. The star band lies between the two rows.
set order {term 0 2 4 6 8 9 7 5 3 1}
set switch_y -83.0
set switch_top [expr {$switch_y + $switch_height}]
set driver_y -175.0
set bottom_edge -182.0
set top_edge 191.0
set left_edge -342.0
set right_edge 330.0
proc slot_x {j} {expr {($j - 5) * 24.0 - 12.0}}
proc route_name {group bit} {
    if {$bit ne "term"} {return $group$bit}
    return "[string map {_bit {}} $group]_term"
}

# SWITCHES AND DRIVERS
driver_row [expr {[slot_x 0] - 24}] [expr {[slot_x 10] + 24}] $driver_y
pd_inverter_at [expr {[slot_x 0] - 24}] $driver_y
wire m4 0.4 [expr {[slot_x 0] - 19}] $bottom_edge [expr {[slot_x 0] - 19}] $driver_y
label_on m4 pd [expr {[slot_x 0] - 19}] [expr {$bottom_edge + 0.5}]
set j 0
foreach bit $order {
    set x0 [slot_x $j]
    switch_at $x0 $switch_y
    if {$bit eq "term"} {
        foreach {dx rail} {3 20.3 21 2.5} {
            wire m4 0.4 [expr {$x0 + $dx}] [expr {$driver_y + $rail}] [expr {$x0 + $dx}] $switch_y
            via via3 [expr {$x0 + $dx}] [expr {$driver_y + $rail}] 0.4 0.4
        }
    } else {
        driver_at $x0 $driver_y
        wire m4 0.4 [expr {$x0 + 3}] [expr {$driver_y + 4.9}] [expr {$x0 + 3}] $switch_y
        wire m4 0.4 [expr {$x0 + 21}] [expr {$driver_y + 3.3}] [expr {$x0 + 21}] $switch_y
        wire m4 0.4 [expr {$x0 + 5}] $bottom_edge [expr {$x0 + 5}] $driver_y
        label_on m4 code$bit [expr {$x0 + 5}] [expr {$bottom_edge + 0.5}]
    }
    dict set slot $bit $j
    incr j
}

# Taps of the switch row, down to the driver rails.
set tap_x [slot_x 0]
foreach {y net x rail} [list 8 vss -135 2.5 16 vss -135 2.5 34 vdd -133 20.3] {
    set y [expr {$switch_y + $y}]
    rect m1 [expr {$x - 1}] [expr {$y - 0.25}] $tap_x [expr {$y + 0.25}]
    via via1 $x $y 0.6 0.5
    stack 2 4 $x $y 0.6 0.6
    wire m4 0.4 $x $y $x [expr {$driver_y + $rail}]
    via via3 $x [expr {$driver_y + $rail}] 0.4 0.4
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

# VREF AND VSS STARS
# The pins and both star points sit in the middle under the switch row:
# vref on a TopMetal1 riser, vss on a Metal5 riser into the bottom rail.
# Each level carries one branch to the left and one to the right, the
# longest nearest the switches. Branches are measured from the centre line
# of their pad, which stands for the star point.
set star_pad 10.0
set star_levels {{0 10} {1 9} {2 8} {3 7} {4 6} {5}}
set vref_top -87.0
set vss_top -122.0
set level_pitch 5.5
set vref_point [expr {$vref_top + $level_pitch / 2.0 - 3 * $level_pitch}]
set vss_point [expr {$vss_top + $level_pitch / 2.0 - 3 * $level_pitch}]
set via4_size 1.2
set via4_ohm [expr {$cut_ohm(via4) / ([cuts via4 $via4_size] ** 2)}]

# Both stars share one target, so a leg's vref and vss sides stay matched.
set branches [dict create]
foreach {group top spine_dx} [list vref $vref_top 1 vss $vss_top 23] {
    set level 0
    foreach pair $star_levels {
        set y [expr {$top - $level * $level_pitch}]
        foreach j $pair {
            set x [expr {[slot_x $j] + $spine_dx}]
            set rise [expr {$switch_y - $y}]
            dict set branches "$group $j" [list [expr {$via4_ohm + $sheet(m4) * $rise / $via4_size}] m5 [expr {abs($x)}] $x $y]
        }
        incr level
    }
}
lassign [equalise $branches 4.0 0.2 4.0] target widths
dict for {key branch} $branches {
    lassign $key group j
    lassign $branch fixed layer length x y
    set name [route_name ${group}_bit [lindex $order $j]]
    wire m5 [dict get $widths $key] 0 $y $x $y 1 $name
    via via4 $x $y $via4_size $via4_size $name
    wire m4 $via4_size $x $y $x $switch_y 1 $name
}
set half [expr {$star_pad / 2.0}]
rect m5 -$half [expr {$vref_top + 3}] $half [expr {$vref_top - 5 * $level_pitch - 2.5}]
rect m5 -$half [expr {$vss_top + 2.5}] $half [expr {$vss_top - 5 * $level_pitch - 2.5}]
via via5 0 $vref_point 8.0 8.0 vref_shared
wire m6 8.0 0 $bottom_edge 0 $vref_point 1 vref_shared
wire m5 $star_pad 0 [expr {$bottom_edge + 1.5}] 0 $vss_point 1 vss_shared
label_on m6 vref 0 [expr {$bottom_edge + 0.5}]

# LEG ROUTES
# Metal2 from the head, Metal3 across, Metal4 down into the switch's node
# spine. Left-going and right-going legs share a level.
set leg_levels {{6 9} {8 7} {4 5} {2 3} {0 1} {term}}
set leg_top -12.0
set leg_pitch 4.0
set head_via [expr {$cut_ohm(via1) / ([cuts via1 0.8] * [cuts via1 0.3])}]
set head_landing [expr {$cut_ohm(via2) / ([cuts via2 1.0] * [cuts via2 2.0])}]
set node_landing [expr {$cut_ohm(via3) / ([cuts via3 2.0] ** 2)}]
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
        set node_x [expr {[slot_x [dict get $slot $bit]] + 12}]
        set head_x [dict get $heads $bit]
        set fixed [expr {$head_via + $head_landing + $node_landing + $sheet(m2) * abs($y + 0.28) + $sheet(m4) * ($y - $switch_top)}]
        dict set branches $bit [list $fixed m3 [expr {abs($node_x - $head_x)}] $head_x $node_x $y]
    }
    incr level
}
lassign [equalise $branches 3.0 1.0 3.0] target widths
set leg_y [dict create]
dict for {bit branch} $branches {
    lassign $branch fixed layer length head_x node_x y
    set name [route_name leg $bit]
    set across [dict get $widths $bit]

    # A leg too short to narrow across takes the rest on a narrower drop.
    set drop_length [expr {$y - $switch_top}]
    set short [expr {$target - $fixed - $sheet(m3) * $length / $across}]
    set down [expr {$short > 0.01 ? round(100 * $sheet(m4) * $drop_length / ($sheet(m4) * $drop_length + $short)) / 100.0 : 1.0}]

    via via1 $head_x -0.28 0.8 0.3 $name
    wire m2 1.0 $head_x -0.28 $head_x $y 1 $name
    via via2 $head_x $y 1.0 2.0 $name
    wire m3 $across $head_x $y $node_x $y 1 $name
    via via3 $node_x $y 2.0 2.0 $name
    wire m4 $down $node_x $y $node_x $switch_top 1 $name
    dict set leg_y $bit $y
}

# CALIBRATION LADDERS AND ATTENUATORS
# Bits 6 and 8 sit left of the array, 9 and 7 right, the inner ladder of
# each side on the lower leg level. Each ladder's ref spine climbs to its
# bit's leg track, and its output reaches its attenuator on Metal3.
set calibration_y -60.0
set calibration [dict create \
    6 [list -256.0 -181.0 -5.0 -100.0 attenuator6 0] \
    8 [list -334.0 -259.0 -6.0 -90.0 attenuator8 7] \
    9 [list 170.0 170.5 -5.0 60.0 attenuator9 15] \
    7 [list 248.0 248.5 -6.0 80.0 attenuator7 3]]
dict for {bit placement} $calibration {
    lassign $placement x0 ref_x c_y attenuator_x attenuator bends
    set ports [calibration_at $x0 $calibration_y $ref_x]

    set y [dict get $leg_y $bit]
    set node_x [expr {[slot_x [dict get $slot $bit]] + 12}]
    wire m3 0.6 $node_x $y $ref_x $y
    wire m4 0.4 $ref_x [expr {$calibration_y + 3.3}] $ref_x $y
    via via3 $ref_x $y 0.6 0.6

    for {set k 0} {$k < 5} {incr k} {
        lassign [dict get $ports t$k] x
        wire m4 0.4 $x $bottom_edge $x [expr {$calibration_y + 11.0}]
        label_on m4 trim${bit}_$k $x [expr {$bottom_edge + 0.5}]
    }

    place $attenuator $attenuator_x 0
    set first [expr {$attenuator_x + 0.25}]
    lassign [dict get $ports out] out_x
    via via1 $first -0.3 0.3 0.29
    wire m2 0.3 $first -0.3 $first $c_y
    via via2 $first $c_y 0.3 0.3
    wire m3 0.4 $out_x $c_y $first $c_y
    via via3 $out_x $c_y 0.4 0.4

    # The far end: the straight unit's top, or a bent one's last stripe.
    if {$bends == 0} {
        set end_x $first
        set end_y [expr {141.51 + 0.28}]
    } else {
        set end_x [expr {$attenuator_x + $bends * 0.68 + 0.25}]
        set end_y -0.3
    }
    set m_y [dict get $top_y m$bit]
    via via1 $end_x $end_y 0.3 0.29
    rect m2 [expr {$end_x - 0.3}] [expr {$end_y - 0.3}] [expr {$end_x + 0.3}] [expr {$end_y + 0.3}]
    stack 2 4 $end_x $end_y 0.4 0.4
    wire m4 0.4 $end_x $end_y $end_x $m_y
    via via3 $end_x $m_y 0.4 0.4
    wire m3 0.4 0 $m_y $end_x $m_y
}

# SUPPLIES
# Metal4 spines at both edges, joined by a vss rail along the bottom and a
# vdd rail along the top; every row's rails run out to them.
set edge_spines [list $left_edge vss [expr {$left_edge + 2}] vdd $right_edge vss [expr {$right_edge - 2}] vdd]
foreach {x net} $edge_spines {
    wire m4 0.6 $x [expr {$bottom_edge + 0.5}] $x [expr {$top_edge - 1}]
}
wire m5 2.0 $left_edge [expr {$bottom_edge + 1.5}] $right_edge [expr {$bottom_edge + 1.5}]
wire m5 2.0 $left_edge [expr {$top_edge - 1}] $right_edge [expr {$top_edge - 1}]
foreach {x net} $edge_spines {
    via via4 $x [expr {$net eq "vss" ? $bottom_edge + 1.5 : $top_edge - 1}] 0.6 1.2
}
proc to_edge {x0 x1 y spine} {
    wire m3 0.4 $x0 $y $x1 $y
    via via3 $spine $y 0.4 0.4
}
set driver_left [expr {[slot_x 0] - 24}]
to_edge $left_edge $driver_left [expr {$driver_y + 2.5}] $left_edge
to_edge [expr {$left_edge + 2}] $driver_left [expr {$driver_y + 20.3}] [expr {$left_edge + 2}]
foreach {x0 x1} {-342.0 -180.0 170.0 330.0} {
    set vss_x [expr {$x0 < 0 ? $left_edge : $right_edge}]
    set vdd_x [expr {$x0 < 0 ? $left_edge + 2 : $right_edge - 2}]
    to_edge $x0 $x1 [expr {$calibration_y + 2.5}] $vss_x
    to_edge $x0 $x1 [expr {$calibration_y + 21.9}] $vss_x
    to_edge $x0 $x1 [expr {$calibration_y + 20.3}] $vdd_x
}
to_edge 45.0 $right_edge [dict get $bottom_y vss] $right_edge

# PINS
set ladder_x 46.0
wire m3 0.4 [dict get $cross_x ladder] [dict get $top_y ladder] $ladder_x [dict get $top_y ladder]
via via3 $ladder_x [dict get $top_y ladder] 0.4 0.4
wire m4 0.4 $ladder_x [dict get $top_y ladder] $ladder_x $top_edge 1
label_on m4 ladder $ladder_x [expr {$top_edge - 0.3}]
label_on m5 vdd 0 [expr {$top_edge - 1}]
label_on m5 vss 0 [expr {$bottom_edge + 1.5}]

# OUTPUT
select top cell
gds write $build/thistle_core.gds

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
