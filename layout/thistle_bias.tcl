source layout/drawing.tcl

# SIZES
set sizes [read_sizes ip/thistle_bias.spice]

# DEVICES
# Half the width of a placed transistor's diffusion.
proc half_width {l fingers} {
    expr {$fingers * ($l + 0.38) / 2.0 + 0.15}
}

# Strips of one net join on a Metal2 bar across the fingers.
proc bar {xs y} {
    foreach x $xs {via via1 $x $y 0.2 0.6}
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}

# A gate bar's stack keeps the bar's own height, so that it leaves no notch.
set gate_pad {0.6 0.29}

# A dummy's gate and strips join on Metal1.
proc tie_dummy {xs y w} {
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] [expr {$y + $w / 2.0 - 0.4}] [expr {$x + 0.13}] [expr {$y + $w / 2.0 + 0.22}]
    }
}

# BUS
# Metal3 tracks, one a net, run east from the top row of the pair through
# the rest of the block. Each is drawn at the end across all its points.
set bus_nets {vss rbot ng1 nd2 kick ng pg nc pdb}
set bus_points [dict create]
proc on_bus {net x} {
    global bus_points
    dict lappend bus_points $net $x
}

proc track {net} {
    global bus_y
    dict get $bus_y $net
}

# A terminal carried on Metal4 to its net's track.
proc to_bus {net x y {from 2} {pad {0.4 0.4}}} {
    riser $x $y [track $net] $from 3 {*}$pad
    on_bus $net $x
}

# TAPS
# A tap strip of p+ or n+ diffusion with Metal1 along its centre line.
proc tap {kind x0 y x1} {
    rect ${kind}sd $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect ${kind}sc [expr {$x0 + 0.2}] [expr {$y - 0.3}] [expr {$x1 - 0.2}] [expr {$y + 0.3}]
    rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# A vertical p+ tap strip, half wide either side of x.
proc column_tap {x y0 y1 {half 0.4}} {
    rect psd [expr {$x - $half}] [expr {$y0 - 0.4}] [expr {$x + $half}] [expr {$y1 + 0.4}]
    rect psc [expr {$x - $half + 0.1}] [expr {$y0 + 0.2}] [expr {$x + $half - 0.1}] [expr {$y1 - 0.2}]
    rect m1 [expr {$x - $half + 0.15}] $y0 [expr {$x + $half - 0.15}] $y1
}

# CELLS
# The kit's rppd PCell is read as it is, which keeps its EXTBlock.
gds readonly true
gds read $build/thistle_bias_pcells.gds
load thistle_bias

expect sg13_hv_pmos xpdinvp xmp1 xmp2 xmout xmpcswitch xmpc xpdp xpullswitch xpull
expect sg13_hv_nmos xpdinvn xmn1 xmn2 xfoot xncb xnc1 xnc2 xpdn xdetect xkickoff xkick
expect rppd xres

# PAIR ARRAY
# Three rows of three units of xmn1's size, xmn1 in the middle and the eight
# units of xmn2 around it, so that both share one centroid. A dummy of two
# fingers ends each row, its gate and strips on vss.
set pair_w [finger xmn1 xmn2]
set pair_l [same_length xmn1 xmn2]
set unit_n [size xmn1 ng]
if {[size xmn2 ng] != 8 * $unit_n} {error "xmn2 is not eight units of xmn1"}
set unit_half [half_width $pair_l $unit_n]
set dummy_half [half_width $pair_l 2]
set unit_pitch 13.0
set unit_gap [expr {$unit_pitch - 2 * $unit_half}]
set row_pitch 12.0
set unit_x [list 12.2 [expr {12.2 + $unit_pitch}] [expr {12.2 + 2 * $unit_pitch}]]
set row_y [list 6.8 [expr {6.8 + $row_pitch}] [expr {6.8 + 2 * $row_pitch}]]
set dummy_x [list [expr {[lindex $unit_x 0] - $unit_half - $unit_gap - $dummy_half}] \
    [expr {[lindex $unit_x end] + $unit_half + $unit_gap + $dummy_half}]]

# Drain and source bars of xmn2 lie near the channel's ends, those of xmn1
# nearer its middle, so that Metal3 across a row meets only xmn2.
set nd2_dy 3.0
set rtop_dy -3.2
set ng1_dy 1.0
set rbot_dy -1.4
set ng_spines [list [expr {[lindex $unit_x 0] + $unit_pitch / 2.0}] [expr {[lindex $unit_x 1] + $unit_pitch / 2.0}]]
set first_strip [lindex [strips [lindex $unit_x 0] $pair_l $unit_n] 0]
set last_strip [lindex [strips [lindex $unit_x end] $pair_l $unit_n] end]

# The nd2 and rtop spines run over the right-hand dummies.
set nd2_spine [expr {[lindex $dummy_x 1] + 0.84}]
set rtop_spine [expr {[lindex $dummy_x 1] - 0.86}]

foreach y $row_y r {0 1 2} {
    set gate [gate_y sg13_hv_nmos $pair_w $y]
    foreach x $unit_x u {0 1 2} {
        fet sg13_hv_nmos $pair_w $pair_l $unit_n $x $y
        set xs [strips $x $pair_l $unit_n]
        set sources [every_other $xs 0]
        set drains [every_other $xs 1]
        if {$r == 1 && $u == 1} {
            bar $drains [expr {$y + $ng1_dy}]
            bar $sources [expr {$y + $rbot_dy}]
            set ng1_x [lindex $drains 1]
            set rbot_x [lindex $sources 2]
            continue
        }
        bar $drains [expr {$y + $nd2_dy}]
        bar $sources [expr {$y + $rtop_dy}]
        foreach point $drains {via via2 $point [expr {$y + $nd2_dy}]}
        foreach point $sources {via via2 $point [expr {$y + $rtop_dy}]}
    }
    wire m3 0.4 $first_strip [expr {$y + $nd2_dy}] $nd2_spine [expr {$y + $nd2_dy}]
    wire m3 0.4 $first_strip [expr {$y + $rtop_dy}] $rtop_spine [expr {$y + $rtop_dy}]
    stack 3 4 $nd2_spine [expr {$y + $nd2_dy}]
    stack 3 4 $rtop_spine [expr {$y + $rtop_dy}]

    # Gates join on a Metal2 line along the row.
    wire m2 0.29 $first_strip $gate $last_strip $gate
    foreach x $ng_spines {stack 2 4 $x $gate {*}$gate_pad}

    foreach x $dummy_x {
        fet sg13_hv_nmos $pair_w $pair_l 2 $x $y
        tie_dummy [strips $x $pair_l 2] $y $pair_w
    }
}

# NMOS ROW
# The cascodes, the foot switch and the start-up's detector share the pair's
# finger, above it inside the same ring. Their bars lie at the heights of
# the bus tracks, which pass over them.
set row1_y [expr {[lindex $row_y end] + $row_pitch}]
set bus_y [dict create]
set k 0
foreach net $bus_nets {
    dict set bus_y $net [expr {$row1_y - 4.5 + $k}]
    incr k
}
if {[finger xnc1 xnc2 xdetect] != $pair_w || [size xfoot w] / $pair_w != round([size xfoot w] / $pair_w)} {
    error "the NMOS row needs the pair's finger of $pair_w um"
}
set row1_gate [gate_y sg13_hv_nmos $pair_w $row1_y]

# Each entry: name, centre, fingers, nets of the outer strips, inner strips, gate.
set row1 [list \
    xdetect 12.2 [size xdetect ng] vss kick ng \
    xfoot 21.5 [expr {int([size xfoot w] / $pair_w)}] vss rbot pdb \
    xnc1 27.5 [size xnc1 ng] ng ng1 nc \
    xnc2 33.5 [size xnc2 ng] pg nd2 nc]
foreach {name x fingers outer inner gate} $row1 {
    if {[size $name l] != $pair_l} {error "$name differs from the pair in length"}
    fet sg13_hv_nmos $pair_w $pair_l $fingers $x $row1_y
    set xs [strips $x $pair_l $fingers]
    foreach net [list $outer $inner] start {0 1} {
        set points [every_other $xs $start]
        bar $points [track $net]
        foreach point $points {
            via via2 $point [track $net]
            on_bus $net $point
        }
    }
    riser $x $row1_gate [track $gate] 2 3 {*}$gate_pad
    on_bus $gate $x
}

# Spines from the array up to the bus.
foreach x $ng_spines {
    wire m4 0.4 $x [gate_y sg13_hv_nmos $pair_w [lindex $row_y 0]] $x [track ng]
    stack 3 4 $x [track ng]
    on_bus ng $x
}
riser $ng1_x [expr {[lindex $row_y 1] + $ng1_dy}] [track ng1] 2 3
on_bus ng1 $ng1_x
riser $rbot_x [expr {[lindex $row_y 1] + $rbot_dy}] [track rbot] 2 3
on_bus rbot $rbot_x
wire m4 0.4 $nd2_spine [expr {[lindex $row_y 0] + $nd2_dy}] $nd2_spine [track nd2]
stack 3 4 $nd2_spine [track nd2]
on_bus nd2 $nd2_spine

# GUARD RING
# A p+ ring on vss closes round the pair and the NMOS row.
set ring_left 0.0
set ring_bottom 0.0
set ring_right [expr {[lindex $dummy_x 1] + $dummy_half + 1.9}]
set ring_top [expr {$row1_gate + 3.9}]
set block_right 103.5
tap p $ring_left $ring_bottom $block_right
tap p $ring_left $ring_top $ring_right
foreach x [list $ring_left $ring_right] {
    column_tap $x $ring_bottom $ring_top
}

# Run a tap up each gap between unit columns, from the ring's foot to the
# top of the array. The ring alone leaves the middle units up to 25 um from
# a substrate tie, over the kit's 20 um latch-up limit, while the NMOS row
# lies near enough to the ring's top. A tap 0.5 um wide keeps the kit's
# 0.27 um from the thick oxide on both sides of its gap.
foreach x $ng_spines {
    column_tap $x $ring_bottom [expr {[lindex $row_y end] + $pair_w / 2.0}] 0.25
}

# Each dummy reaches the ring on Metal1.
foreach y $row_y {
    set left [lindex [strips [lindex $dummy_x 0] $pair_l 2] 0]
    set right [lindex [strips [lindex $dummy_x 1] $pair_l 2] end]
    rect m1 $ring_left [expr {$y - 0.3}] $left [expr {$y + 0.1}]
    rect m1 $right [expr {$y - 0.3}] $ring_right [expr {$y + 0.1}]
}
stack 1 3 $ring_left [track vss]
on_bus vss $ring_left

# RESISTOR
# The bias resistor stands beside the ring, rtop at its foot.
set res_x [expr {$ring_right + 1.8}]
lassign [place_corner bias $res_x 1.0] left bottom right top
# Magic sees the body and both heads, each 0.43 um long.
set res_l [expr {$top - $bottom - 0.86}]
if {abs($res_l - [size xres l]) > 0.01 || abs($right - $left - [size xres w]) > 0.01} {
    error "the bias PCell is not the schematic's [size xres w] by [size xres l] um"
}
set res_mid [expr {($left + $right) / 2.0}]
set rtop_head [expr {$bottom + 0.15}]
set rbot_head [expr {$top - 0.15}]
foreach y [list $rtop_head $rbot_head] {via via1 $res_mid $y 0.8 0.2}
stack 2 4 $res_mid $rtop_head
wire m3 0.4 $rtop_spine $rtop_head $res_mid $rtop_head
wire m4 0.4 $rtop_spine [expr {[lindex $row_y end] + $rtop_dy}] $rtop_spine $rtop_head
stack 3 4 $rtop_spine $rtop_head
riser $res_mid $rbot_head [track rbot] 2 3
on_bus rbot $res_mid

# SMALL DEVICES
# Each is one finger with a via on both strips. A gate on pd drops to the
# pd line beside its row, and any other climbs to its bus track.
proc small_device {name x y} {
    lassign [device $name $x $y] source_x drain_x gate_bar
    foreach strip [list $source_x $drain_x] {
        set via_y [contact [size $name model] $strip $y]
    }
    list $source_x $drain_x $gate_bar $via_y
}

proc small_gate {gate x gate_bar pd_y pd_points} {
    global gate_pad
    upvar $pd_points points
    if {$gate eq "pd"} {
        wire m2 0.3 $x $gate_bar $x $pd_y
        via via2 $x $pd_y 0.3 0.3
        lappend points $x
    } else {
        to_bus $gate $x $gate_bar 2 $gate_pad
    }
}

# SMALL NMOS
# Power-down switches, the kick device and the cascode bias diode sit on the
# bottom tap, their sources down to it and their drains up to the bus.
set small_y 3.5
set drain_stack 2.0
set pd_low [expr {$small_y + 1.6}]
set pd_nmos {}

# Each entry: name, centre, drain net, gate net.
set small_nmos {
    xpdinvn 57.0 pdb pd
    xkickoff 68.0 kick pd
    xpdn 71.0 ng pd
    xkick 81.0 pg kick
    xncb 93.0 nc nc
}
foreach {name x drain gate} $small_nmos {
    lassign [small_device $name $x $small_y] source_x drain_x gate_bar via_y
    wire m2 0.2 $source_x $via_y $source_x $ring_bottom
    via via1 $source_x $ring_bottom 0.3 0.3
    if {$drain eq $gate} {
        wire m2 0.2 $drain_x $via_y $drain_x [expr {$gate_bar - 0.2}]
        rect m2 [expr {$drain_x - 0.4}] [expr {$gate_bar - 0.3}] [expr {$drain_x + 0.1}] [expr {$gate_bar + 0.145}]
    } else {
        wire m2 0.2 $drain_x $via_y $drain_x $drain_stack
        to_bus $drain $drain_x $drain_stack
    }
    small_gate $gate $x $gate_bar $pd_low pd_nmos
}

# PMOS MIRROR
# Each device is drawn as two fingers of half its width. The strips run
# pg D pg B vdd A ng A vdd C ibias C vdd B pg D pg, so that xmp2 (B) has one
# finger at each end, xmp1 (A) and xmout (C) one each side of the middle,
# and a dummy (D) on pg closes each end.
set mirror_fingers 2
set mirror_w [expr {[finger xmp1 xmp2 xmout] / $mirror_fingers}]
set mirror_l [same_length xmp1 xmp2 xmout]
set mirror_x 80.0
set mirror_y 12.5
set mirror_nets {pg pg vdd ng vdd ibias vdd pg pg}
set mirror_n [expr {[llength $mirror_nets] - 1}]
fet sg13_hv_pmos $mirror_w $mirror_l $mirror_n $mirror_x $mirror_y
set xs [strips $mirror_x $mirror_l $mirror_n]
set mirror_bar [expr {$mirror_y + 1.2}]
set mirror_low [expr {$mirror_y - 1.0}]
set vdd_strips [strips_of $xs $mirror_nets vdd]
set pg_strips [strips_of $xs $mirror_nets pg]
set ng_x [strips_of $xs $mirror_nets ng]
set ibias_x [strips_of $xs $mirror_nets ibias]

# The pg strips join in two bars, one at each end, which leaves vdd a way up
# to the tap. The outer strips reach the gate on Metal1.
bar [lrange $pg_strips 0 1] $mirror_bar
bar [lrange $pg_strips 2 3] $mirror_bar
bar $vdd_strips $mirror_bar
foreach x [list [lindex $xs 0] [lindex $xs end]] {
    rect m1 [expr {$x - 0.13}] [expr {$mirror_y - $mirror_w / 2.0 - 0.22}] [expr {$x + 0.13}] [expr {$mirror_y - $mirror_w / 2.0 + 0.4}]
}
to_bus pg [expr {([lindex $pg_strips 0] + [lindex $pg_strips 1]) / 2.0}] $mirror_bar
via via1 $ng_x $mirror_low 0.2 0.6
to_bus ng $ng_x $mirror_low
via via1 $ibias_x $mirror_low 0.2 0.6
stack 2 4 $ibias_x $mirror_low
wire m4 0.4 $ibias_x $mirror_low $ibias_x [expr {$ring_bottom - 0.3}]

# N-WELL AND TAPS
set well_tap [expr {$mirror_y + 4.0}]
set top_tap 23.0
tap n 55.5 $well_tap 100.0
tap n 55.5 $top_tap $block_right
rect m1 55.6 $well_tap 56.1 $top_tap
rect nwell 54.9 7.6 [expr {$block_right + 0.6}] [expr {$top_tap + 1.0}]
foreach x $vdd_strips {
    wire m2 0.3 $x $mirror_bar $x $well_tap
    via via1 $x $well_tap 0.3 0.3
}

# SMALL PMOS
# Power-down switches, the cascode trickle and its switch. Sources go up to
# the tap above, gates down to the pd line below.
set switch_y 20.5
set pd_high [expr {$switch_y - 1.4}]
set switch_stack [expr {$switch_y + 1.3}]
set pd_pmos {}

# Each entry: name, centre, drain net, gate net.
set small_pmos {
    xpdinvp 58.5 pdb pd
    xpdp 62.0 pg pdb
    xmpcswitch 65.5 ncsource pd
    xmpc 78.09 nc vss
    xpullswitch 101.5 kicksource pd
}
foreach {name x drain gate} $small_pmos {
    lassign [small_device $name $x $switch_y] source_x drain_x gate_bar via_y
    if {$name eq "xmpc"} {
        set ncsource_end $source_x
        wire m2 0.2 $source_x $via_y $source_x $switch_stack
    } else {
        wire m2 0.2 $source_x $via_y $source_x $top_tap
        via via1 $source_x $top_tap 0.3 0.3
    }
    wire m2 0.2 $drain_x $via_y $drain_x $switch_stack
    switch $drain {
        ncsource {set ncsource_start $drain_x}
        kicksource {set kicksource_x $drain_x}
        default {to_bus $drain $drain_x $switch_stack}
    }
    small_gate $gate $x $gate_bar $pd_high pd_pmos
}
wire m2 0.3 $ncsource_start $switch_stack $ncsource_end $switch_stack

# pd runs on a Metal3 line beside each row of switches, the two joined on Metal4.
set pd_riser 60.0
foreach y [list $pd_low $pd_high] points [list $pd_nmos $pd_pmos] {
    set xs [lsort -real [concat $points $pd_riser]]
    wire m3 0.4 [lindex $xs 0] $y [lindex $xs end] $y
}
riser $pd_riser $pd_low $pd_high 3 3

# START-UP PULL-UP
# The 100 um pull-up lies along the top of the block, its source over its
# switch at the right and its drain on kick at the left.
set pull_l [size xpull l]
set pull_y [expr {$ring_top + 3.7}]
set pull_x [expr {$kicksource_x - ($pull_l + 0.38) / 2.0}]
lassign [device xpull $pull_x $pull_y] kick_x source_x pull_gate
set pull_stack [expr {$pull_y + 0.9}]
foreach x [list $kick_x $source_x] {
    set via_y [contact sg13_hv_pmos $x $pull_y]
    wire m2 0.2 $x $via_y $x $pull_stack
}
riser $kicksource_x $switch_stack $pull_stack 2 2
to_bus kick $kick_x $pull_stack
wire m2 0.3 10.0 $pull_gate 10.0 $ring_top
via via1 10.0 $ring_top 0.3 0.3
set pull_tap [expr {$pull_y + 1.8}]
tap n [expr {$kick_x - 0.5}] $pull_tap [expr {$source_x + 0.5}]
rect nwell [expr {$kick_x - 1.2}] [expr {$pull_y - 1.0}] [expr {$source_x + 1.2}] [expr {$pull_tap + 1.0}]
riser 56.0 $top_tap $pull_tap 1 1

# BUS TRACKS
foreach net $bus_nets {
    set xs [lsort -real [dict get $bus_points $net]]
    wire m3 0.4 [lindex $xs 0] [track $net] [lindex $xs end] [track $net]
}

# PORTS
label_on m1 vss 30.0 $ring_bottom
label_on m1 vdd 90.0 $top_tap
label_on m3 pd [lindex $pd_nmos 0] $pd_low
label_on m4 ibias $ibias_x [expr {$ring_bottom - 0.1}]

# Inner nets that the benches probe keep their names, on labels that are
# not ports.
proc name_on {layer text x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

foreach net {ng pg kick rbot} {
    name_on m3 $net [lindex [lsort -real [dict get $bus_points $net]] 0] [track $net]
}
name_on m3 rtop $res_mid $rtop_head

# OUTPUT
select top cell
gds write $build/thistle_bias.gds
write_pins thistle_bias
quit -noprompt
