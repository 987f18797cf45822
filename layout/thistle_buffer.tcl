source layout/drawing.tcl

# SIZES
set sizes [read_sizes ip/thistle_buffer.spice]

# BARS
# Strips of one net join on a Metal2 bar across the fingers, at a height
# within the channel.
proc bars {xs nets heights} {
    set at [dict create]
    foreach x $xs net $nets {
        dict lappend at $net $x
    }
    dict for {net points} $at {
        set y [dict get $heights $net]
        foreach x $points {via via1 $x $y 0.2 0.8}
        rect m2 [expr {[lindex $points 0] - 0.4}] [expr {$y - 0.4}] [expr {[lindex $points end] + 0.4}] [expr {$y + 0.4}]
    }
}

# Gate contacts of one net join on a Metal3 bar outside the channel, each
# through a Metal2 drop.
proc gate_bar {xs gate y} {
    foreach x $xs {
        rect m2 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] $y
        via via2 $x $y 0.3 0.4
    }
    wire m3 0.4 [lindex $xs 0] $y [lindex $xs end] $y
}

# MATCHED ROW
# Two devices of n fingers each share one diffusion whose strips run
# A S B S A ..., so the fingers run A B B A A B B A and share one centroid.
# A dummy finger at each end has its gate and both strips on A's drain, so
# it conducts nothing. Returns the height of each net's bar, the strips and
# their nets, and the centre of the last gate that is no dummy.
proc matched {model w l n x y a b source gate_a gate_b} {
    if {$n % 2} {error "a matched row needs an even finger count, not $n"}
    set count [expr {2 * $n + 2}]
    fet $model $w $l $count $x $y 0
    set xs [strips $x $l $count]
    set side [gate_side $model]
    set gate [gate_y $model $w $y]

    set nets [list $a]
    for {set k 0} {$k <= 2 * $n} {incr k} {
        lappend nets [lindex [list $a $source $b $source] [expr {$k % 4}]]
    }
    lappend nets $a
    set heights [dict create $a [expr {$y - $side * ($w / 2.0 - 1.2)}] $source $y $b [expr {$y + $side * ($w / 2.0 - 1.2)}]]
    bars $xs $nets $heights

    set centres {}
    for {set j 0} {$j < $count} {incr j} {
        lappend centres [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2.0}]
    }
    set on_a {}
    set on_b {}
    for {set k 0} {$k < 2 * $n} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            lappend on_a [lindex $centres [expr {$k + 1}]]
        } else {
            lappend on_b [lindex $centres [expr {$k + 1}]]
        }
    }
    set bar_a [expr {$gate + $side * 1.0}]
    if {$gate_a eq $gate_b} {
        set bar_b $bar_a
        gate_bar [lsort -real [concat $on_a $on_b]] $gate $bar_a
    } else {
        set bar_b [expr {$gate + $side * 1.8}]
        gate_bar $on_a $gate $bar_a
        gate_bar $on_b $gate $bar_b
    }

    # Dummies: the gate contact reaches the outer strip on Metal1.
    set inner [expr {$y + $side * ($w / 2.0 - 0.5)}]
    set outer [expr {$gate + $side * 0.105}]
    rect m1 [expr {[lindex $xs 0] - 0.13}] $outer [lindex $centres 0] $inner
    rect m1 [expr {[lindex $xs end] + 0.13}] $outer [lindex $centres end] $inner

    dict set heights $gate_a $bar_a
    dict set heights $gate_b $bar_b
    dict create heights $heights xs $xs nets $nets last_gate [lindex $centres end-1]
}

# CELLS
# The kit's PCells are read as they are, which keeps their EXTBlock and nSD.
gds readonly true
gds read $build/thistle_buffer_pcells.gds
load thistle_buffer

expect sg13_hv_pmos Xinp Xinn Xbiasp Xcascp Xtail Xload Xinvp Xpdbias
expect sg13_hv_nmos Xmirrord Xmirrorf Xcascd Xcascf Xdrive Xcascn Xbiasn Xbiasm Xpdfirst

# CAPACITORS
# Both lie over the circuit, the well filter's vss plate over the input pair.
place_corner well_filter 0 0
place_corner miller 78.2 0

# INPUT PAIR
set pair_x 48.0
set pair_y 46.1
set pair_w [finger Xinp Xinn]
set pair_l [same_length Xinp Xinn]
set pair_n [size Xinp ng]
if {[size Xinn ng] != $pair_n} {error "Xinp and Xinn differ in finger count"}
set pair_row [matched sg13_hv_pmos $pair_w $pair_l $pair_n $pair_x $pair_y first mirror tail inp fb]
set pair [dict get $pair_row heights]
set pair_xs [dict get $pair_row xs]

# NMOS MIRROR
# Each mirror device is drawn as two fingers of half its width.
set mirror_fingers 2
set mirror_w [expr {[size Xmirrord w] / $mirror_fingers}]
set mirror_l [same_length Xmirrord Xmirrorf]
set mirror_row [matched sg13_hv_nmos $mirror_w $mirror_l $mirror_fingers 49.0 9.0 mirrorlow firstlow vss mirror mirror]
set mirror [dict get $mirror_row heights]
foreach net {mirrorlow firstlow vss} {
    set mirror_strips($net) [strips_of [dict get $mirror_row xs] [dict get $mirror_row nets] $net]
}

# CASCODES
# Islands of two fingers with their drains outside run d f f d between two
# dummy fingers tied to vss.
set cascode_fingers 4
set cascode_w [expr {[size Xcascd w] / $cascode_fingers}]
set cascode_l [same_length Xcascd Xcascf]
set cascode_y 8.0
set island_pitch 4.0
set island_x 83.0
set cascode_gate [gate_y sg13_hv_nmos $cascode_w $cascode_y]
set dummy_x [expr {$island_x - $island_pitch}]
set islands {}
set cascode_xs {}
set cascode_nets {}
set cascode_stubs {}
foreach {drain source} {mirror mirrorlow first firstlow first firstlow mirror mirrorlow} {
    fet sg13_hv_nmos $cascode_w $cascode_l 2 $island_x $cascode_y
    set xs [strips $island_x $cascode_l 2]
    lappend islands $xs
    lappend cascode_xs {*}$xs
    lappend cascode_nets $drain $source $drain
    lappend cascode_stubs [expr {$island_x - ($cascode_l + 0.38) / 2.0}]
    set island_x [expr {$island_x + $island_pitch}]
}
foreach x [list $dummy_x $island_x] {
    fet sg13_hv_nmos $cascode_w $cascode_l 1 $x $cascode_y
    lassign [strips $x $cascode_l 1] left right
    lappend cascode_xs $left $right
    lappend cascode_nets vss vss
    rect m1 [expr {$left - 0.13}] [expr {$cascode_gate + 0.105}] $x [expr {$cascode_y + $cascode_w / 2.0 - 0.5}]
}
set cascode [dict create mirror [expr {$cascode_y + 3.6}] first [expr {$cascode_y + 1.8}] \
    mirrorlow $cascode_y firstlow [expr {$cascode_y - 1.8}] vss [expr {$cascode_y - 3.6}]]
set order [lsort -indices -real $cascode_xs]
bars [lmap i $order {lindex $cascode_xs $i}] [lmap i $order {lindex $cascode_nets $i}] $cascode
set cascode_bar [expr {$cascode_gate + 1.0}]
gate_bar $cascode_stubs $cascode_gate $cascode_bar
lassign [lindex $islands 0] mirror_drain mirrorlow_source
lassign [lindex $islands 1] first_drain firstlow_source

# OUTPUT DRIVER
set drive_x 125.5
set drive_y 12.2
set drive_w [finger Xdrive]
set drive_l [size Xdrive l]
fet sg13_hv_nmos $drive_w $drive_l [size Xdrive ng] $drive_x $drive_y
set xs [strips $drive_x $drive_l [size Xdrive ng]]
set drive_gate [gate_y sg13_hv_nmos $drive_w $drive_y]
set drive_first [expr {[lindex $xs 0] + ($drive_l + 0.38) / 2.0}]
set drive [dict create out [expr {$drive_y + 3.0}] vss [expr {$drive_y - 3.0}]]
set i 0
bars $xs [lmap x $xs {expr {[incr i] % 2 ? "vss" : "out"}}] $drive

# PMOS ROW
# Reference, cascode bias, tail and load share the pbias gate and one
# diffusion: reference and cascode bias at the ends, the tail beside the
# reference, then the load.
set pmos_x 97.5
set pmos_y 26.5
set pmos_w [finger Xbiasp Xcascp Xtail Xload]
set pmos_l [same_length Xbiasp Xcascp Xtail Xload]
set pmos_nets [list pbias vdd]
for {set k 0} {$k < [size Xtail ng] / 2} {incr k} {lappend pmos_nets tail vdd}
for {set k 0} {$k < [size Xload ng] / 2} {incr k} {lappend pmos_nets out vdd}
lappend pmos_nets cascode
set pmos_n [expr {[llength $pmos_nets] - 1}]
fet sg13_hv_pmos $pmos_w $pmos_l $pmos_n $pmos_x $pmos_y
set xs [strips $pmos_x $pmos_l $pmos_n]
set pmos [dict create pbias [expr {$pmos_y + 3.6}] cascode [expr {$pmos_y + 3.6}] \
    tail [expr {$pmos_y + 1.8}] out $pmos_y vdd [expr {$pmos_y - 3.6}]]
bars $xs $pmos_nets $pmos
set pmos_gate [gate_y sg13_hv_pmos $pmos_w $pmos_y]
foreach net {pbias tail out vdd cascode} {
    set pmos_strips($net) [strips_of $xs $pmos_nets $net]
}

# BIAS DIODES
# The cascode bias diode, then the reference diode beside its copy into pbias.
set bias_y 5.0
set cascn_x 104.0
lassign [device Xcascn $cascn_x $bias_y] cascn_drain cascn_source cascn_gate
set reference_x 113.0
set reference_w [finger Xbiasn Xbiasm]
fet sg13_hv_nmos $reference_w [same_length Xbiasn Xbiasm] 2 $reference_x $bias_y
lassign [strips $reference_x [same_length Xbiasn Xbiasm] 2] pbias_drain reference_source ibias_drain
set reference_gate [gate_y sg13_hv_nmos $reference_w $bias_y]
set upper [expr {$bias_y + 1.0}]
set lower [expr {$bias_y - 1.0}]
bars [list $cascn_drain $cascn_source $pbias_drain $reference_source $ibias_drain] {cascode vss pbias vss ibias} \
    [dict create cascode $upper pbias $upper ibias $upper vss $lower]
rect m2 [expr {$cascn_drain - 0.4}] [expr {$upper - 0.4}] [expr {$cascn_drain + 0.6}] [expr {$cascn_gate + 0.145}]
rect m2 [expr {$ibias_drain - 0.6}] [expr {$upper - 0.4}] [expr {$ibias_drain + 0.4}] [expr {$reference_gate + 0.145}]

# POWER-DOWN SWITCHES
# The nmos switches and the pd inverter's nmos sit in a row on pd, a pair
# sharing its vss strip.
set switch_y 11.5
set switch_drop [expr {$switch_y - 0.9}]
set switch_sources {}
set switch_gates {}
set switches [dict create]
foreach {x devices drains} {
    105.5 {Xpdcascode Xpdref} {cascode ibias}
    110.5 {Xpdout} {out}
    114.0 {Xinvn} {pdb}
} {
    set w [finger {*}$devices]
    set l [same_length {*}$devices]
    fet sg13_hv_nmos $w $l [llength $devices] $x $switch_y
    set xs [strips $x $l [llength $devices]]
    foreach strip $xs net [linsert $drains 1 vss] {
        contact sg13_hv_nmos $strip $switch_y
        if {$net eq "vss"} {
            lappend switch_sources $strip
        } else {
            dict set switches $net $strip
        }
    }
    lappend switch_gates [list [expr {[lindex $xs 0] + ($l + 0.38) / 2.0}] [gate_y sg13_hv_nmos $w $switch_y]]
}

# A switch strip's via carried down on Metal2, clear of the gate contact.
proc switch_drop {x} {
    global switch_y switch_drop
    wire m2 0.2 $x [expr {$switch_y - 0.13}] $x $switch_drop
}

# The pbias pull-up sits beside the pd inverter's pmos in the vdd well above
# the driver.
set top_y 28.0
set pullup_x 123.5
lassign [device Xpdbias $pullup_x $top_y] pullup_source pullup_pbias pullup_gate
set pullup_stub $pullup_x
set invp_x 127.5
lassign [device Xinvp $invp_x $top_y] invp_drain invp_source invp_gate
foreach x [list $pullup_source $pullup_pbias $invp_drain $invp_source] {
    set top_via [contact sg13_hv_pmos $x $top_y]
}

# The follower that lifts first in power-down lies above the vdd well, its
# source strip over the driver's first gate.
set follower_y 36.5
set follower_x [expr {$drive_first + ([size Xpdfirst l] + 0.38) / 2.0}]
lassign [device Xpdfirst $follower_x $follower_y] follower_first follower_drain follower_gate
foreach x [list $follower_first $follower_drain] {
    set follower_via [contact sg13_hv_nmos $x $follower_y]
}
set follower_drop [expr {$follower_y - 1.0}]
wire m2 0.2 $follower_first $follower_via $follower_first $follower_drop

# RESISTORS
# The well resistor lies on its side with both ends to the right. The zero
# resistor starts at the gap between the capacitors, where the Miller
# capacitor's top plate comes down.
lassign [place_corner well 25.5 24.0 270] left bottom right top
set well_ends {}
foreach y [list [expr {$bottom + 0.25}] [expr {$top - 0.25}]] {
    set x [expr {$right + 0.6}]
    rect m1 [expr {$right - 0.32}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    via via1 $x $y 0.3 0.3
    lappend well_ends [list $x $y]
}
set zero_y 17.3
lassign [place zero 0 0 90] left bottom right top
delete
lassign [place_corner zero 77.1 [expr {$zero_y - ($top - $bottom) / 2.0}] 90] left bottom right top
set zero_ends [list [expr {$left + 0.14}] [expr {$right - 0.14}]]
foreach x $zero_ends {via via1 $x $zero_y 0.3 0.8}

# WELLS AND TAPS
# The pair has a well of its own, tied to net well by an n+ ring.
set ring_left [expr {[lindex $pair_xs 0] - 1.5}]
set ring_bottom [expr {[dict get $pair fb] - 1.6}]
set ring_right [expr {[lindex $pair_xs end] + 1.5}]
set ring_top [expr {$pair_y + $pair_w / 2.0 + 1.1}]
foreach {layer grow} {nsd 0.8 nsc 0.6 m1 0.65} {
    set inset [expr {0.8 - $grow}]
    set x0 [expr {$ring_left - $grow}]
    set y0 [expr {$ring_bottom - $grow}]
    set x1 [expr {$ring_right + $grow}]
    set y1 [expr {$ring_top + $grow}]
    rect $layer $x0 $y0 [expr {$ring_left - $inset}] $y1
    rect $layer [expr {$ring_right + $inset}] $y0 $x1 $y1
    rect $layer $x0 $y0 $x1 [expr {$ring_bottom - $inset}]
    rect $layer $x0 [expr {$ring_top + $inset}] $x1 $y1
}
set ring_y [expr {$ring_bottom - 0.4}]
rect nwell [expr {$ring_left - 1.5}] [expr {$ring_bottom - 1.5}] [expr {$ring_right + 1.5}] [expr {$ring_top + 1.5}]

# The vdd well keeps 1.8 um from the pair's and its driver corner clear.
set tap_y 33.4
rect nwell 75.5 20.3 118.9 [expr {$tap_y + 0.8}]
rect nwell 118.9 23.0 130.9 [expr {$tap_y + 0.8}]
rect nsd 76.1 [expr {$tap_y - 0.4}] 130.5 [expr {$tap_y + 0.4}]
rect nsc 76.3 [expr {$tap_y - 0.3}] 130.3 [expr {$tap_y + 0.3}]
rect m1 76.1 [expr {$tap_y - 0.25}] 130.5 [expr {$tap_y + 0.25}]

# Substrate taps run along the bottom, and beside the driver, whose top is
# otherwise over 20 um from a tap.
set vss_y 0.9
rect psd 0.5 [expr {$vss_y - 0.5}] 130.5 [expr {$vss_y + 0.5}]
rect psc 0.7 [expr {$vss_y - 0.3}] 130.3 [expr {$vss_y + 0.3}]
rect m1 0.5 [expr {$vss_y - 0.25}] 130.5 [expr {$vss_y + 0.25}]
rect psd 118.5 $vss_y 119.7 19.0
rect psc 118.7 $vss_y 119.5 18.8
rect m1 118.85 $vss_y 119.35 18.8

# ROUTES
# Metal2 bars run in the rows and Metal3 tracks across, Metal4 up and down.
# The channel between the nmos rows and the pmos row holds four tracks.
set track [dict create cascode 17.2 first 18.0 mirror 18.8 firstlow 19.6]

# tail
set x [lindex $pmos_strips(tail) 0]
set pair_tail [lindex [strips_of $pair_xs [dict get $pair_row nets] tail] end]
via via2 $x [dict get $pmos tail] 0.3 0.3
wire m3 0.4 $x [dict get $pmos tail] $pair_tail [dict get $pmos tail]
riser $pair_tail [dict get $pmos tail] [dict get $pair tail] 3 2

# first
set pair_first [expr {([lindex $pair_xs end-1] + [lindex $pair_xs end]) / 2.0}]
riser $pair_first [dict get $track first] [dict get $pair first] 3 2
riser $drive_first [dict get $track first] $follower_drop 3 2
stack 2 4 $drive_first $drive_gate
wire m3 0.4 $pair_first [dict get $track first] $drive_first [dict get $track first]
riser $first_drain [dict get $cascode first] [dict get $track first] 2 3
lassign $zero_ends comp_end first_end
wire m2 0.3 $first_end $zero_y $first_end [dict get $track first]
via via2 $first_end [dict get $track first] 0.3 0.3

# mirror
set mirror_gate [expr {[dict get $mirror_row last_gate] - 0.07}]
riser $mirror_gate [dict get $pair mirror] [dict get $track mirror] 2 3
wire m3 0.4 $mirror_gate [dict get $track mirror] $mirror_drain [dict get $track mirror]
riser $mirror_gate [dict get $mirror mirror] [dict get $track mirror] 3 3
riser $mirror_drain [dict get $cascode mirror] [dict get $track mirror] 2 3

# firstlow and mirrorlow
set x [lindex $mirror_strips(firstlow) 0]
riser $x [dict get $mirror firstlow] [dict get $track firstlow] 2 3
wire m3 0.4 $x [dict get $track firstlow] $firstlow_source [dict get $track firstlow]
riser $firstlow_source [dict get $cascode firstlow] [dict get $track firstlow] 2 3
set x [lindex $mirror_strips(mirrorlow) end]
via via2 $x [dict get $mirror mirrorlow] 0.3 0.3
wire m3 0.4 $x [dict get $mirror mirrorlow] $mirrorlow_source [dict get $mirror mirrorlow]
wire m3 0.4 $mirrorlow_source [dict get $mirror mirrorlow] $mirrorlow_source [dict get $cascode mirrorlow]
via via2 $mirrorlow_source [dict get $cascode mirrorlow] 0.3 0.3

# cascode
set x [lindex $pmos_strips(cascode) 0]
riser [lindex $cascode_stubs end] $cascode_bar [dict get $track cascode] 3 3
wire m3 0.4 [lindex $cascode_stubs end] [dict get $track cascode] $x [dict get $track cascode]
riser $x [dict get $pmos cascode] [dict get $track cascode] 2 3
set x [dict get $switches cascode]
wire m2 0.2 $x [expr {$cascn_gate - 0.1}] $x [expr {$switch_y - 0.13}]
riser $x [expr {$switch_drop - 0.6}] [dict get $track cascode] 2 3

# pbias
set pbias_track 31.5
set x [lindex $pmos_strips(pbias) 0]
set pbias_x [expr {$x + 0.64}]
rect m2 [expr {$x - 0.4}] [expr {[dict get $pmos pbias] - 0.4}] [expr {$x + 0.94}] [expr {[dict get $pmos pbias] + 0.4}]
riser $pbias_x $pmos_gate $pbias_track 2 3
stack 2 4 $pbias_x [dict get $pmos pbias]
wire m3 0.4 $pbias_x $pbias_track $pullup_pbias $pbias_track
riser $pbias_drain $upper $pbias_track 2 3
wire m2 0.3 $pullup_pbias $top_via $pullup_pbias $pbias_track
via via2 $pullup_pbias $pbias_track 0.3 0.3

# pdb
set pdb_track 28.9
set pdb_under 26.8
set x [dict get $switches pdb]
switch_drop $x
riser $x $switch_drop $pdb_track 2 3
wire m3 0.4 $x $pdb_track $invp_drain $pdb_track
wire m2 0.3 $invp_drain $top_via $invp_drain $pdb_track
via via2 $invp_drain $pdb_track 0.3 0.3
riser 125.5 $pdb_track $pdb_under 3 3
wire m3 0.4 $pullup_stub $pdb_under 125.5 $pdb_under
via via2 $pullup_stub $pdb_under 0.3 0.3
wire m2 0.3 $pullup_stub $pdb_under $pullup_stub $pullup_gate

# pd
set pd_bar 13.4
set pd_riser 117.8
set pd_track 26.0
foreach gate $switch_gates {
    lassign $gate x y
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pd_bar
    via via2 $x $pd_bar 0.3 0.4
}
wire m3 0.4 [lindex $switch_gates 0 0] $pd_bar $pd_riser $pd_bar
riser $pd_riser $pd_bar $pd_track 3 3
wire m3 0.4 $pd_riser $pd_track $invp_x $pd_track
via via2 $invp_x $pd_track 0.3 0.3
wire m2 0.3 $invp_x $pd_track $invp_x $invp_gate
set pd_top [expr {$follower_gate + 1.1}]
riser $pd_riser $pd_track $pd_top 3 3
wire m3 0.4 $pd_riser $pd_top $follower_x $pd_top
via via2 $follower_x $pd_top 0.3 0.3
wire m2 0.3 $follower_x $pd_top $follower_x $follower_gate

# ibias
set ibias_y 9.0
set x [dict get $switches ibias]
wire m2 0.3 $x [expr {$switch_y - 0.13}] $x $ibias_y
wire m2 0.3 $x $ibias_y $ibias_drain $ibias_y
wire m2 0.3 $ibias_drain $upper $ibias_drain $ibias_y

# out
# The Miller capacitor's bottom plate joins the load, the driver and the
# pull-down from above.
foreach x [list [lindex $pmos_strips(out) 1] [lindex $pmos_strips(out) end-1]] {
    stack 2 5 $x [dict get $pmos out]
}
stack 2 5 $drive_x [dict get $drive out]
set x [dict get $switches out]
switch_drop $x
stack 2 5 $x $switch_drop

# vdd
foreach x [list [lindex $pmos_strips(vdd) 1] [lindex $pmos_strips(vdd) end-2]] {
    riser $x [dict get $pmos vdd] $tap_y 2 1
}
foreach x [list $invp_source $pullup_source] {
    wire m2 0.3 $x $top_via $x $tap_y
    via via1 $x $tap_y 0.3 0.3
}
wire m2 0.3 $follower_drain $follower_via $follower_drain $tap_y
via via1 $follower_drain $tap_y 0.3 0.3
lassign $well_ends vdd_end well_end
lassign $vdd_end x y
set vdd_x [expr {$x + 1.2}]
wire m2 0.3 $x $y $vdd_x $y
riser $vdd_x $y $tap_y 2 3
wire m3 0.4 $vdd_x $tap_y 76.5 $tap_y
stack 1 3 76.5 $tap_y

# vss
# The well filter's bottom plate comes down onto the mirror's sources.
set x [lindex $mirror_strips(vss) 0]
riser $x [dict get $mirror vss] $vss_y 2 1
stack 4 5 $x [dict get $mirror vss] 0.9 0.9
foreach {x y} [list $island_x [dict get $cascode vss] $drive_x [dict get $drive vss] \
        $cascn_source $lower $reference_source $lower] {
    wire m2 0.3 $x $y $x $vss_y
    via via1 $x $vss_y 0.3 0.3
}
foreach x $switch_sources {
    switch_drop $x
    via via2 $x $switch_drop 0.3 0.3
    wire m3 0.4 $x $switch_drop $x $vss_y
    stack 1 3 $x $vss_y
}

# well
riser {*}$well_end $ring_y 2 1

# TOP PLATES
# Each top plate leaves its capacitor on TopMetal1 into the gap between the
# two and comes down a stack there: the well filter's onto a spur of the
# ring, the Miller capacitor's onto the zero resistor.
set gap_x 76.39
proc landing {x y plate_x} {
    rect m6 [expr {min($x - 0.82, $plate_x)}] [expr {$y - 0.82}] [expr {max($x + 0.82, $plate_x)}] [expr {$y + 0.82}]
    stack 4 6 $x $y 0.9 0.9
}
landing $gap_x $ring_y 73.0
stack 1 4 $gap_x $ring_y
wire m1 0.5 $ring_right $ring_y $gap_x $ring_y
landing $gap_x $zero_y 79.5
stack 2 4 $gap_x $zero_y
wire m2 0.4 $gap_x $zero_y $comp_end $zero_y

# PORTS
foreach net {inp fb} {
    wire m3 0.4 1.0 [dict get $pair $net] $pair_x [dict get $pair $net]
    label_on m3 $net 1.0 [dict get $pair $net]
}
label_on m1 vss 1.0 $vss_y
label_on m1 vdd 130.0 $tap_y
label_on m4 out $drive_x [dict get $drive out]
label_on m3 pd [lindex $switch_gates 0 0] $pd_bar
label_on m2 ibias 111.5 $ibias_y

# OUTPUT
select top cell
gds write $build/thistle_buffer.gds
write_pins thistle_buffer
quit -noprompt
