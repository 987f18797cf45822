source layout/drawing.tcl

# BLOCKS
# Each drawn block is read whole, with its pin list, and placed once.
gds readonly true
foreach block {thistle_core thistle_buffer thistle_bias} {
    gds read $build/$block.gds
}

proc read_pins {block} {
    global build
    set file [open $build/${block}_pins.txt]
    set result [dict create]
    foreach line [split [read $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line name layer x y
        dict set result $name [list $x $y]
    }
    close $file
    return $result
}

load thistle_dac
set origin [dict create thistle_core {0.0 0.0} thistle_buffer {5.0 127.0} thistle_bias {-124.1 127.9}]
dict for {block point} $origin {
    place $block {*}$point
    dict for {name pin} [read_pins $block] {
        lassign $pin x y
        dict set pin_at $block $name [list [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]]
    }
}
# A macro pin is a labelled rectangle, the last micron of its wire at the
# edge, which the LEF gives as the pin; the rest of the net is obstruction.
proc pin {layer name x y width} {
    global pins
    set half [expr {$width / 2.0}]
    box [expr {$x - $half}]um [expr {$y - 0.5}]um [expr {$x + $half}]um [expr {$y + 0.5}]um
    label $name c $layer
    port make
    dict set pins $name [list $layer $x $y]
}

proc at {block name} {
    global pin_at
    dict get $pin_at $block $name
}

set core_top 115.8
set core_bottom -187.7
set left_edge -140.5
set right_edge 140.5
set top_edge 203.0

# TOP CHANNEL
# Between the core and the buffer and bias: the ladder to the buffer's
# input on Metal3, the output back to fb on Metal5, and ibias and pd on
# Metal3 tracks. Metal4 climbs from each track to its pin.
set ladder_y 117.2
set ibias_y 118.0
set pd_y 118.8
set out_y 121.0
set pd_x -140.0

lassign [at thistle_core ladder] core_ladder_x
lassign [at thistle_buffer inp] inp_x inp_y
lassign [at thistle_buffer fb] fb_x fb_y
set ladder_x [expr {$inp_x - 4.0}]
set fb_riser_x [expr {$inp_x - 2.5}]
riser $core_ladder_x $core_top $ladder_y 4 3
wire m3 0.4 $core_ladder_x $ladder_y $ladder_x $ladder_y
riser $ladder_x $ladder_y $inp_y 3 3
wire m3 0.4 $ladder_x $inp_y $inp_x $inp_y

# The buffer brings out to its right edge on Metal5.
lassign [at thistle_buffer out] - out_pin_y
set buffer_right 136.4
set out_x 138.5
wire m5 1.0 $buffer_right $out_pin_y $out_x $out_pin_y
wire m5 1.0 $out_x $out_y $out_x $top_edge 1
wire m5 1.0 $out_x $out_y $fb_riser_x $out_y
via via4 $fb_riser_x $out_y 0.6 0.6
wire m4 0.4 $fb_riser_x $out_y $fb_riser_x $fb_y
via via3 $fb_riser_x $fb_y 0.4 0.4
wire m3 0.4 $fb_riser_x $fb_y $fb_x $fb_y
pin m5 out $out_x [expr {$top_edge - 0.5}] 1.0

# The bias's ibias leaves its bottom edge on Metal4; the buffer's lies on
# Metal2 under its capacitors, reached by a stack from below, 1 um along
# the bar from its label to clear a Metal3 neighbour.
lassign [at thistle_bias ibias] bias_ibias_x bias_ibias_y
lassign [at thistle_buffer ibias] buffer_ibias_x buffer_ibias_y
set buffer_ibias_x [expr {$buffer_ibias_x + 1.0}]
wire m4 0.4 $bias_ibias_x $bias_ibias_y $bias_ibias_x $ibias_y
via via3 $bias_ibias_x $ibias_y 0.4 0.4
wire m3 0.4 $bias_ibias_x $ibias_y $buffer_ibias_x $ibias_y
riser $buffer_ibias_x $ibias_y $buffer_ibias_y 3 2

# pd climbs the left side from the pin row and reaches both blocks' pd bars
# through a via beside each pin label.
set bias_pd [at thistle_bias pd]
set buffer_pd [at thistle_buffer pd]
set pd_drops [list [list [lindex $bias_pd 0] [lindex $bias_pd 1]] [list [expr {[lindex $buffer_pd 0] + 0.39}] [lindex $buffer_pd 1]]]
foreach point $pd_drops {
    lassign $point x y
    riser $x $pd_y $y 3 3
}
wire m3 0.4 $pd_x $pd_y [lindex $pd_drops end 0] $pd_y

# SUPPLIES
# vss joins the two blocks' bottom rails on Metal1, and their ground
# returns to the vss pin on its own route (ANALOG GROUND below). Each
# block's vdd pin reaches the core's vdd, the bias's on Metal5 into the
# core's top rail, the buffer's on Metal4 into the core's right vdd spine,
# which carries on up as the vdd pin.
lassign [at thistle_bias vss] - rail_y
set buffer_rail_left 5.5
wire m1 0.4 -20.6 $rail_y $buffer_rail_left $rail_y

lassign [at thistle_bias vdd] - bias_vdd_y
set bias_vdd_x -18.0
wire m1 0.6 -20.9 $bias_vdd_y $bias_vdd_x $bias_vdd_y
stack 1 5 $bias_vdd_x $bias_vdd_y 0.6 0.6
wire m5 1.0 $bias_vdd_x $bias_vdd_y $bias_vdd_x [expr {$core_top - 1.0}]

lassign [at thistle_buffer vdd] - buffer_vdd_y
set vdd_x 139.5
wire m1 0.6 135.2 $buffer_vdd_y $vdd_x $buffer_vdd_y
stack 1 4 $vdd_x $buffer_vdd_y 0.6 0.6
wire m4 1.0 $vdd_x $top_edge $vdd_x 116.6 1
wire m4 1.0 $vdd_x 116.6 135.0 116.6
wire m4 0.6 135.0 116.6 135.0 [expr {$core_top - 0.5}]
pin m4 vdd $vdd_x [expr {$top_edge - 0.5}] 1.0

# VREF AND VSS
# The core's vref and vss pins sit at the middle of its bottom edge, each
# the root of its star. vref carries on down on TopMetal1; vss turns up to
# Metal5 through two via arrays beside pd's Metal4 and carries on down.
set via_band_top [expr {$core_bottom - 0.3}]
set via_band_bottom [expr {$core_bottom - 3.9}]
set channel_top [expr {$via_band_bottom - 1.0}]
set levels 31
set bottom_edge [expr {$channel_top - 0.8 * ($levels - 1) - 1.5}]
set band_y [expr {($via_band_top + $via_band_bottom) / 2.0}]
set band_height [expr {$via_band_top - $via_band_bottom}]

wire m6 8.0 0 $bottom_edge 0 $core_bottom 1 vref_top
pin m6 vref 0 [expr {$bottom_edge + 0.5}] 8.0

rect m3 -5.0 $via_band_bottom 5.0 $core_bottom
charge vss_top [expr {$sheet(m3) * ($core_bottom - $band_y) / 10.0}]
foreach x {-2.8 2.8} {
    via via3 $x $band_y 4.0 $band_height
    via via4 $x $band_y 4.0 $band_height
}
set array_ohm [expr {($cut_ohm(via3) + $cut_ohm(via4)) / ([cuts via3 4.0] * [cuts via3 $band_height]) / 2.0}]
charge vss_top $array_ohm
wire m5 10.0 0 $bottom_edge 0 $via_band_top 1 vss_top
pin m5 vss 0 [expr {$bottom_edge + 0.5}] 10.0

# ANALOG GROUND
# The buffer and the bias reach the vss pin on TopMetal1 over the core,
# apart from the core's star, so the ladder's code-dependent current never
# flows in their ground. Sharing the core's 0.75 ohm route also made a DC
# code sweep's Newton steps drag the two blocks' loops away, and most
# rising bits then fell back to gmin stepping.
set analog_x -10.0
set analog_join_y [expr {$bottom_edge + 4.0}]
for {set level 1} {$level < 5} {incr level} {
    via via$level $analog_x $rail_y 3.0 3.0 vss_analog
}
# A 3.86 um TopVia1 area holds 4 x 4 cuts 0.46 um inside TopMetal1's edge.
via via5 $analog_x $rail_y 3.86 3.86 vss_analog
wire m6 4.0 $analog_x $rail_y $analog_x $analog_join_y 0 vss_analog
via via5 $analog_x $analog_join_y 3.86 3.86 vss_analog
wire m5 4.0 $analog_x $analog_join_y -5.0 $analog_join_y 1 vss_analog

# PIN ROW
# pd, the codes and the trim words leave the macro's bottom edge in the
# order of its ports, left of vref and vss. Each runs from its core pin
# down to a Metal3 level of its own, across, and down to its pin; no pin
# sits over another net's core pin, so no two Metal4 runs meet.
set names {pd}
for {set bit 0} {$bit < 10} {incr bit} {lappend names code$bit}
foreach bit {6 7 8 9} {
    for {set k 0} {$k < 5} {incr k} {lappend names trim${bit}_$k}
}
if {[llength $names] != $levels} {error "pin row of [llength $names] for $levels levels"}
set core_xs [lmap name $names {lindex [at thistle_core $name] 0}]
set x -134.0
set i 0
foreach name $names core_x $core_xs {
    while {[lsearch -exact [lmap other $core_xs {expr {abs($other - $x) < 0.9}}] 1] >= 0} {
        set x [expr {$x + 0.5}]
    }
    set y [expr {$channel_top - 0.8 * $i}]
    lassign [at thistle_core $name] - pin_y
    wire m4 0.4 $core_x $pin_y $core_x $y
    via via3 $core_x $y 0.4 0.4
    set far [expr {$name eq "pd" ? $pd_x : $x}]
    wire m3 0.4 [expr {min($core_x, $far)}] $y [expr {max($core_x, $far)}] $y
    via via3 $x $y 0.4 0.4
    wire m4 0.4 $x $y $x $bottom_edge 1
    pin m4 $name $x [expr {$bottom_edge + 0.5}] 0.4
    if {$name eq "pd"} {
        via via3 $pd_x $y 0.4 0.4
        wire m4 0.4 $pd_x $y $pd_x $pd_y
        via via3 $pd_x $pd_y 0.4 0.4
    }
    set x [expr {$x + 4.0}]
    incr i
}
if {$x - 4.0 > -6.0} {error "the pin row reaches the vss pin"}

# OUTPUT
select top cell
gds write $build/thistle_dac.gds
lef write $build/thistle_dac.lef -hide -pinonly
write_pins thistle_dac

set core_routes [dict create]
set file [open $build/thistle_core_routes.txt]
foreach line [split [read $file] \n] {
    if {[llength $line] == 2} {dict set core_routes {*}$line}
}
close $file
set vref [expr {[dict get $core_routes vref_shared] + [dict get $routes vref_top]}]
set vss [expr {[dict get $core_routes vss_shared] + [dict get $routes vss_top]}]
set file [open $build/thistle_dac_routes.txt w]
puts $file "# Generated by layout/thistle_dac.tcl from the drawn shapes: route, ohms"
foreach {name ohms} [list vref_top [dict get $routes vref_top] vss_top [dict get $routes vss_top] vref_shared $vref vss_shared $vss vss_analog [dict get $routes vss_analog]] {
    puts $file [format "%s %.3f" $name $ohms]
}
close $file
set file [open $build/thistle_dac_routes.spice w]
puts $file "* Generated by layout/thistle_dac.tcl: the macro's shared vref and vss routes, its own and the core's"
puts $file [format ".param route_vref_ohm = %.4f" $vref]
puts $file [format ".param route_vss_ohm = %.4f" $vss]
puts $file "* the buffer's and the bias's own vss route"
puts $file [format ".param route_vss_analog_ohm = %.4f" [dict get $routes vss_analog]]
close $file
quit -noprompt
