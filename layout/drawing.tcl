# SESSION
crashbackups stop
drc off
locking disable
snap internal

set build [file normalize build/layout]
file mkdir $build

# KIT FIGURES
# Sheet resistances in ohm per square and via resistance per cut, as the
# kit's standard-cell technology LEF gives them (RESISTANCE RPERSQ and RESISTANCE).
array set sheet {m1 0.135 m2 0.103 m3 0.103 m4 0.103 m5 0.103 m6 0.021}
array set cut_ohm {via1 20.0 via2 20.0 via3 20.0 via4 20.0 via5 4.0}

# SHAPES
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc label_on {layer text x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
    port make
}

# ROUTES
# Each named route sums the resistance of the wires and vias drawn on it.
set routes [dict create]

proc charge {route ohms} {
    global routes
    if {![dict exists $routes $route]} {dict set routes $route 0.0}
    dict set routes $route [expr {[dict get $routes $route] + $ohms}]
}

# Cuts along one side of a via area, as Magic fills it.
proc cuts {type size} {
    if {$type eq "via5"} {
        expr {max(1, int(($size - 0.2 + 0.42) / 0.84))}
    } else {
        expr {max(1, int(($size - 0.01 + 0.22) / 0.41))}
    }
}

# A straight wire along its centre line, charged to a route when one is
# named. Its ends reach half a width past their points unless square-cut.
proc wire {layer width x0 y0 x1 y1 {square 0} {route ""}} {
    global sheet
    set half [expr {$width / 2.0}]
    set end [expr {$square ? 0.0 : $half}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $end}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $end}] [expr {$y0 + $half}]
        set length [expr {abs($x1 - $x0)}]
    } else {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $end}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $end}]
        set length [expr {abs($y1 - $y0)}]
    }
    if {$route ne ""} {
        charge $route [expr {$sheet($layer) * $length / $width}]
    }
}

# A via array centred on a point; Magic places the cuts.
proc via {type x y {width 0.3} {height 0.3} {route ""}} {
    global cut_ohm
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    if {$route ne ""} {
        charge $route [expr {$cut_ohm($type) / ([cuts $type $width] * [cuts $type $height])}]
    }
}

# Vias from one metal up to another, stacked at one point.
proc stack {low high x y {width 0.4} {height 0.4}} {
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y $width $height
    }
}

# Metal4 from a point up or down to another, with a stack from the metal of
# each end.
proc riser {x y0 y1 {from 2} {to 3} {width 0.4} {height 0.4}} {
    stack $from 4 $x $y0 $width $height
    wire m4 0.4 $x $y0 $x $y1
    stack $to 4 $x $y1
}

# SCHEMATIC SIZES
# Each device's model, w, l and ng come from the schematic, so that a
# device resized there is drawn at its new size.
proc read_sizes {schematic} {
    set sizes [dict create]
    set file [open $schematic]
    foreach line [split [read $file] \n] {
        set line [lindex [split $line ";"] 0]
        if {![regexp {^([Xx]\w+)\s.*\s(sg13_hv_[np]mos|rppd)\s+(.*)$} $line -> name model values]} continue
        set size [dict create model $model ng 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $values] {
            dict set size $key $value
        }
        dict set sizes $name $size
    }
    close $file
    return $sizes
}

proc size {name key} {
    global sizes
    if {![dict exists $sizes $name $key]} {error "the schematic has no $key for $name"}
    dict get $sizes $name $key
}

proc expect {model args} {
    foreach name $args {
        if {[size $name model] ne $model} {error "$name is a [size $name model] in the schematic, drawn as $model"}
    }
}

# The width of one finger, which every device of a shared row must have.
proc finger {args} {
    expect [size [lindex $args 0] model] {*}$args
    set widths [lsort -unique -real [lmap name $args {expr {[size $name w] / [size $name ng]}}]]
    if {[llength $widths] != 1} {error "$args differ in finger width: $widths"}
    return [lindex $widths 0]
}

proc same_length {args} {
    set lengths [lsort -unique -real [lmap name $args {size $name l}]]
    if {[llength $lengths] != 1} {error "$args differ in length: $lengths"}
    return [lindex $lengths 0]
}

# DEVICES
# Each generated transistor is made once, then placed by its origin. With
# joined 0 every gate keeps a contact of its own.
proc fet {model w l fingers x y {joined 1}} {
    global fet_cells
    set key "$model $w $l $fingers $joined"
    if {![info exists fet_cells($key)]} {
        box 0 0 0 0
        if {[string match *pmos $model]} {set gate {topc 0 botc 1}} else {set gate {topc 1 botc 0}}
        magic::gencell sg13g2::$model fet_scratch w $w l $l nf $fingers guard 0 \
            conn_gates $joined viagate 100 viasrc 0 viadrn 0 {*}$gate
        select cell fet_scratch
        set fet_cells($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $fet_cells($key) child 0 0 parent ${x}um ${y}um
}

# A device of the schematic drawn as one finger, which returns its two
# strips and its gate bar.
proc device {name x y} {
    set model [size $name model]
    fet $model [size $name w] [size $name l] 1 $x $y
    concat [strips $x [size $name l] 1] [gate_y $model [size $name w] $y]
}

# A placed cell, which returns its bounding box in um.
proc place {cell x y {orientation 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    box values
}

proc place_corner {cell x y {orientation 0}} {
    lassign [place $cell 0 0 $orientation] left bottom
    delete
    place $cell [expr {$x - $left}] [expr {$y - $bottom}] $orientation
}

# STRIPS AND GATES
# Source and drain strips of a placed transistor, left to right.
proc strips {x l fingers} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend result [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    return $result
}

# The strips of one net, left to right.
proc strips_of {xs nets net} {
    lmap i [lsearch -all -exact $nets $net] {lindex $xs $i}
}

proc every_other {values start} {
    set result {}
    for {set i $start} {$i < [llength $values]} {incr i 2} {
        lappend result [lindex $values $i]
    }
    return $result
}

# Gate bar of an nmos (contacts above the channel) or a pmos (below).
proc gate_y {model w y} {
    if {[string match *pmos $model]} {
        expr {$y - $w / 2.0 - 0.125}
    } else {
        expr {$y + $w / 2.0 + 0.125}
    }
}

proc gate_side {model} {
    expr {[string match *pmos $model] ? -1 : 1}
}

# A via on a short strip, kept clear of the gate contact.
proc contact {model x y} {
    set y [expr {$y - 0.13 * [gate_side $model]}]
    via via1 $x $y 0.2 0.29
    return $y
}
