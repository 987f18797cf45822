package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] nodal.tcl]

# A gradient's slope is per um of the unit's offset from the units' centroid,
# and the 45 degree one has the same slope along its diagonal.
namespace eval gradient {
    variable slope 1e-5
    variable directions [dict create \
        none {0.0 0.0} \
        x {1.0 0.0} \
        y {0.0 1.0} \
        {45 deg} [list [expr {sqrt(0.5)}] [expr {sqrt(0.5)}]]]
    variable vref 1.0
    variable word 16
    variable bits 10
    variable first 8
    variable last 1015
    variable core_net {^(s[0-9]|st|ht|h[0-5]|m[6-9]|n[0-8]|ladder|c[6-9])$}
    variable trim_net {^xtrim[6-9]\.(s[0-4]|st|ht|h[0-4]|q[0-3])$}
    variable titles [dict create \
        weights "Bit weights (mV at vref 1 V)" \
        errors "Bit errors and INL before calibration (LSB)" \
        change "Change with the gradient (LSB)"]
}

# READ
# One unit a line: device, node, node, x_um, y_um, w_um, l_um, bends.

proc gradient::Finite {value} {
    expr {[string is double -strict $value] && abs($value) < Inf}
}

proc gradient::parse {text source} {
    variable core_net
    variable trim_net
    set units {}
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$source line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "$where has [llength $fields] fields, not device node node x_um y_um w_um l_um b: '$line'"
        }
        lassign $fields device a b x y w l bends
        foreach {name value} [list x_um $x y_um $y w_um $w l_um $l] {
            if {![Finite $value]} {error "$where: $name '$value' is not a number"}
        }
        if {![string is digit -strict $bends]} {error "$where: b '$bends' is not a count of bends"}
        if {$w <= 0 || $l <= 0} {error "$where: $device is $w um by $l um"}
        foreach node [list $a $b] {
            if {![regexp $core_net $node] && ![regexp $trim_net $node]} {
                error "$where: $device has the unknown node '$node'"
            }
        }
        if {$a eq $b} {error "$where: $device joins $a to itself"}
        if {[dict exists $devices $device]} {
            error "$where: $device is also on line [dict get $devices $device]"
        }
        dict set devices $device $number
        lappend units [list $device $a $b [expr {double($x)}] [expr {double($y)}] \
            [expr {double($w)}] [expr {double($l)}] [scan $bends %d]]
    }
    if {![llength $units]} {error "$source lists no unit"}

    set nodes [dict create]
    foreach unit $units {
        dict set nodes [lindex $unit 1] 1
        dict set nodes [lindex $unit 2] 1
    }
    if {![dict exists $nodes ladder]} {error "$source has no unit on the output node ladder"}
    set top -1
    dict for {node _} $nodes {
        if {[regexp {^s([0-9])$} $node -> bit]} {set top [expr {max($top, $bit)}]}
    }
    if {$top < 0} {error "$source has no unit on a switch node s0 to s9"}
    for {set bit 0} {$bit < $top} {incr bit} {
        if {![dict exists $nodes s$bit]} {error "$source has s$top but no unit on s$bit"}
    }
    return $units
}

proc gradient::read_units {path} {
    if {![file isfile $path] || ![file readable $path]} {error "no units file at $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse $text $path
}

proc gradient::bit_count {units} {
    set count 0
    foreach unit $units {
        foreach node [lrange $unit 1 2] {
            if {[regexp {^s([0-9])$} $node -> bit]} {set count [expr {max($count, $bit + 1)}]}
        }
    }
    return $count
}

# NETWORK
# Each calibration ladder's switch nodes follow its ref sK or vss as the
# word sets them, and its termination sits at vss.

proc gradient::Net {node} {
    variable word
    if {[regexp {^xtrim([6-9])\.s([0-4])$} $node -> bit j]} {
        return [expr {($word >> $j) & 1 ? "s$bit" : "vss"}]
    }
    if {[regexp {^xtrim[6-9]\.st$} $node]} {return vss}
    return $node
}

proc gradient::centroid {units} {
    set x 0.0
    set y 0.0
    foreach unit $units {
        set x [expr {$x + [lindex $unit 3]}]
        set y [expr {$y + [lindex $unit 4]}]
    }
    list [expr {$x / [llength $units]}] [expr {$y / [llength $units]}]
}

# The gradient moves each unit's sheet, so its heads keep their 35 ohm*um.
# The direction is a unit vector {dx dy}, or {0 0} for none.
proc gradient::build {units direction} {
    variable slope
    lassign [centroid $units] x0 y0
    lassign $direction dx dy
    array::reset
    set count [bit_count $units]
    for {set bit 0} {$bit < $count} {incr bit} {
        dict set array::fixed s$bit 0.0
    }
    dict set array::fixed st 0.0
    foreach unit $units {
        lassign $unit device a b x y w l bends
        set sheet [expr {$rppd::sheet * (1.0 + $slope * ($dx * ($x - $x0) + $dy * ($y - $y0)))}]
        array::resistor [Net $a] [Net $b] [rppd::resistance $w $l $bends $sheet]
    }
}

# V(ladder) at each code, switch nodes of set bits at vref, all in one solve.
proc gradient::voltages {units direction codes} {
    variable vref
    set count [bit_count $units]
    set settings {}
    foreach code $codes {
        if {$code < 0 || $code >= (1 << $count)} {error "code $code is outside $count bits"}
        set setting [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            if {($code >> $bit) & 1} {dict set setting s$bit $vref}
        }
        lappend settings $setting
    }
    build $units $direction
    lmap result [array::solutions $settings] {
        set volts [dict get $result ladder]
        if {![Finite $volts]} {error "the solve gives V(ladder) = $volts"}
        set volts
    }
}

proc gradient::weights {units direction} {
    set codes {}
    for {set bit 0} {$bit < [bit_count $units]} {incr bit} {
        lappend codes [expr {1 << $bit}]
    }
    voltages $units $direction $codes
}

# ANALYSIS

# V(code) for every code from the bit weights, by superposition.
proc gradient::sweep {weights} {
    set volts {0.0}
    foreach weight $weights {
        lappend volts {*}[lmap value $volts {expr {$value + $weight}}]
    }
    return $volts
}

proc gradient::Lsb {volts first last} {
    if {$first < 0 || $last >= [llength $volts] || $first >= $last} {
        error "codes $first to $last do not fit a sweep of [llength $volts] codes"
    }
    set lsb [expr {([lindex $volts $last] - [lindex $volts $first]) / ($last - $first)}]
    if {!($lsb > 0.0)} {
        error "the endpoint line through codes $first and $last does not rise"
    }
    return $lsb
}

# Departures of codes first to last from the endpoint line, in LSB.
proc gradient::profile {volts first last} {
    set lsb [Lsb $volts $first $last]
    set start [lindex $volts $first]
    set result {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend result [expr {([lindex $volts $code] - $start) / $lsb - ($code - $first)}]
    }
    return $result
}

proc gradient::worst {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

proc gradient::inl {volts first last} {
    worst [profile $volts $first $last]
}

# Each bit's error is its weight less its binary share of the endpoint line.
proc gradient::analyse {weights first last} {
    set volts [sweep $weights]
    set lsb [Lsb $volts $first $last]
    set errors {}
    set bit 0
    foreach weight $weights {
        lappend errors [expr {$weight / $lsb - (1 << $bit)}]
        incr bit
    }
    set profile [profile $volts $first $last]
    dict create weights $weights lsb $lsb errors $errors profile $profile inl [worst $profile]
}

# Every direction of one drawing, with each gradient's change from none.
proc gradient::study {units} {
    variable bits
    variable directions
    variable first
    variable last
    set count [bit_count $units]
    if {$count != $bits} {error "the units cover $count bits, not $bits"}
    set result [dict create]
    dict for {direction vector} $directions {
        dict set result $direction [analyse [weights $units $vector] $first $last]
    }
    set plain [dict get $result none]
    foreach direction [dict keys $directions] {
        set case [dict get $result $direction]
        dict set result $direction change [lmap with [dict get $case errors] without [dict get $plain errors] {
            expr {$with - $without}
        }]
        dict set result $direction inl_change [worst [lmap with [dict get $case profile] without [dict get $plain profile] {
            expr {$with - $without}
        }]]
    }
    return $result
}

# REPORT

# A figure that rounds to zero is printed without its minus.
proc gradient::signed {value digits} {
    set text [format %+.*f $digits $value]
    if {[string trim $text +-0.] eq ""} {set text [string replace $text 0 0 +]}
    return $text
}

# Rows of {drawing direction values...} for each table.
proc gradient::rows {results table} {
    set rows {}
    dict for {name result} $results {
        dict for {direction case} $result {
            switch $table {
                weights {
                    set values [lmap weight [dict get $case weights] {format %.4f [expr {1e3 * $weight}]}]
                }
                errors {
                    set values [lmap error [dict get $case errors] {signed $error 4}]
                    lappend values [format %.4f [dict get $case inl]]
                }
                change {
                    if {$direction eq "none"} continue
                    set values [lmap error [dict get $case change] {signed $error 5}]
                    lappend values [format %.5f [dict get $case inl_change]]
                }
            }
            lappend rows [list $name $direction {*}$values]
        }
    }
    return $rows
}

proc gradient::headings {table} {
    variable bits
    set result {drawing gradient}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend result "bit $bit"
    }
    if {$table ne "weights"} {lappend result INL}
    return $result
}

proc gradient::text {results} {
    variable titles
    set out {}
    dict for {table title} $titles {
        set rows [linsert [rows $results $table] 0 [headings $table]]
        set widths [lmap cell [lindex $rows 0] {string length $cell}]
        foreach row $rows {
            set widths [lmap cell $row width $widths {expr {max($width, [string length $cell])}}]
        }
        lappend out $title
        foreach row $rows {
            set cells {}
            set column 0
            foreach cell $row width $widths {
                lappend cells [format [expr {$column < 2 ? "%-*s" : "%*s"}] $width $cell]
                incr column
            }
            lappend out [string trimright [join $cells "  "]]
        }
        lappend out ""
    }
    join $out \n
}

proc gradient::markdown {results files} {
    variable titles
    variable slope
    variable vref
    variable word
    variable first
    variable last
    set percent [format %g [expr {100.0 * $slope * 100.0}]]
    lappend out "# Sheet-resistance gradient" ""
    lappend out "This page is generated by `make gradient`, which runs `tclsh scripts/gradient.tcl` on the units files below. For each drawing we tilt the sheet resistance of every listed rppd unit by $percent % per 100 um of its centre's distance from the centroid of all units, along x, along y and at 45 degrees, and solve the ladder's nodal equations. The heads keep their resistance, the switches are ideal with vref at [format %g $vref] V, and every calibration word is $word." ""
    lappend out "Errors are in LSB of the endpoint line through codes $first and $last, against each bit's binary share of that line, and INL is the largest departure from the line over those codes. The untrimmed ladder carries its own residual, so the change that the gradient makes is the figure that shows the centroid. Its INL column is the largest change at any code." ""
    lappend out "| Drawing | Units file |" "|---|---|"
    dict for {name path} $files {
        lappend out "| $name | $path |"
    }
    lappend out ""
    dict for {table title} $titles {
        lappend out "## $title" ""
        set headings [headings $table]
        lappend out "| [join $headings { | }] |" "|[string repeat ---| [llength $headings]]"
        foreach row [rows $results $table] {
            lappend out "| [join $row { | }] |"
        }
        lappend out ""
    }
    join $out \n
}

# COMMAND LINE

proc gradient::main {arguments} {
    set files [dict create]
    set markdown ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "--markdown"} {
            if {![llength $arguments]} {error "--markdown needs a file"}
            set arguments [lassign $arguments markdown]
        } elseif {[regexp {^([A-Za-z0-9_.-]+)=(.+)$} $argument -> name path]} {
            if {[dict exists $files $name]} {error "drawing $name is given twice"}
            dict set files $name $path
        } else {
            error "'$argument' is not NAME=UNITS_FILE or --markdown FILE"
        }
    }
    if {![dict size $files]} {
        error "usage: tclsh scripts/gradient.tcl NAME=UNITS_FILE ... \[--markdown FILE\]"
    }

    # every drawing solved before any output
    set results [dict create]
    dict for {name path} $files {
        if {[catch {study [read_units $path]} result]} {
            error "drawing $name: $result"
        }
        dict set results $name $result
    }

    puts -nonewline [text $results]
    if {$markdown ne ""} {
        set channel [open $markdown w]
        puts $channel [markdown $results $files]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gradient::main $argv} message]} {
        puts stderr "gradient: $message"
        exit 1
    }
}
