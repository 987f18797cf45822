package require Tcl 8.6

namespace eval linearity {
    namespace export analyse bias_live profile screen transfer weights

    variable bits 10
    variable top_code 1023
}

# CHECKS

proc linearity::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value)}} magnitude]} {
        return 0
    }
    expr {$magnitude < Inf}
}

proc linearity::Range {first last} {
    variable top_code
    foreach {name value} [list first $first last $last] {
        if {![string is integer -strict $value] || $value < 0 || $value > $top_code} {
            error "linearity: $name must be a code 0 to $top_code, got '$value'"
        }
    }
    if {$first >= $last} {
        error "linearity: first code $first is not below last code $last"
    }
}

# Return the volts of codes first to last as a list.
proc linearity::Sweep {volts first last} {
    variable top_code

    Range $first $last
    if {[catch {dict size $volts} size]} {
        error "linearity: sweep is not a dict of code to volts"
    }
    if {2 * $size != [llength $volts]} {
        error "linearity: sweep repeats a code"
    }

    set levels [dict create]
    dict for {code value} $volts {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code > $top_code} {
            error "linearity: '$code' is not a code 0 to $top_code"
        }
        if {![Finite $value]} {
            error "linearity: code $code is not a finite number: '$value'"
        }
        dict set levels $code [expr {double($value)}]
    }

    set sweep {}
    for {set code $first} {$code <= $last} {incr code} {
        if {![dict exists $levels $code]} {
            error "linearity: code $code is missing from the sweep"
        }
        lappend sweep [dict get $levels $code]
    }
    return $sweep
}

# ENDPOINT FIT

# Returns the fit (lsb_v, zero_v: the line's value at code 0) with inl
# (code first to last) and dnl (code first+1 to last, the step into that
# code), both in fit LSB.
proc linearity::profile {volts {first 8} {last 1015}} {
    set sweep [Sweep $volts $first $last]

    set v_first [lindex $sweep 0]
    set v_last [lindex $sweep end]
    if {$v_last <= $v_first} {
        error "linearity: end points are not increasing, V($first) $v_first, V($last) $v_last"
    }
    set lsb [expr {($v_last - $v_first) / ($last - $first)}]

    set inl [dict create]
    set dnl [dict create]
    set code $first
    set previous {}
    foreach level $sweep {
        dict set inl $code [expr {($level - $v_first) / $lsb - ($code - $first)}]
        if {$previous ne ""} {
            dict set dnl $code [expr {($level - $previous) / $lsb - 1.0}]
        }
        set previous $level
        incr code
    }

    dict create lsb_v $lsb zero_v [expr {$v_first - $first * $lsb}] inl $inl dnl $dnl
}

# Worst |value| and its code, the lower code on a tie.
proc linearity::Worst {errors} {
    set worst -1.0
    set worst_code {}
    foreach code [lsort -integer [dict keys $errors]] {
        set size [expr {abs([dict get $errors $code])}]
        if {$size > $worst} {
            set worst $size
            set worst_code $code
        }
    }
    list $worst $worst_code
}

proc linearity::analyse {volts {first 8} {last 1015} {vref 1.2}} {
    if {![Finite $vref] || $vref <= 0} {
        error "linearity: vref must be a positive number, got '$vref'"
    }
    set fit [profile $volts $first $last]

    lassign [Worst [dict get $fit inl]] inl_lsb inl_code
    lassign [Worst [dict get $fit dnl]] dnl_lsb dnl_code
    set step_min [expr {1.0 + [tcl::mathfunc::min {*}[dict values [dict get $fit dnl]]]}]

    dict create \
        inl_lsb $inl_lsb \
        dnl_lsb $dnl_lsb \
        step_min_lsb $step_min \
        inl_code $inl_code \
        dnl_code $dnl_code \
        offset_mv [expr {1e3 * [dict get $fit zero_v]}] \
        gain_error_pct [expr {100.0 * ([dict get $fit lsb_v] * 1024.0 / $vref - 1.0)}]
}

# BIT WEIGHTS

# Gaussian elimination with partial pivoting on a small dense system.
proc linearity::Solve {matrix rhs} {
    set size [llength $rhs]
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "linearity: the codes do not separate every bit weight from the offset"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }

        set lead [lindex $matrix $column]
        set head [lindex $lead $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} {
                continue
            }
            lset matrix $row [lmap a [lindex $matrix $row] b $lead {expr {$a - $factor * $b}}]
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Fits V(code) = offset + sum of bit weights over the set bits, by least
# squares over codes first to last. Returns weights (bit -> LSB of vref/1024),
# offset_mv and residual_lsb, the largest departure of the sweep from the fit.
proc linearity::weights {volts {first 8} {last 1015} {vref 1.2}} {
    variable bits

    if {![Finite $vref] || $vref <= 0} {
        error "linearity: vref must be a positive number, got '$vref'"
    }
    set sweep [Sweep $volts $first $last]
    set lsb [expr {$vref / 1024.0}]
    set unknowns [expr {$bits + 1}]

    # normal equations
    set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set rhs [lrepeat $unknowns 0.0]
    set rows {}
    set code $first
    foreach level $sweep {
        set row [list 1.0]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.0 : 0.0}]
        }
        set y [expr {$level / $lsb}]
        lappend rows [list $row $y]
        for {set i 0} {$i < $unknowns} {incr i} {
            set x_i [lindex $row $i]
            if {$x_i == 0.0} {
                continue
            }
            lset rhs $i [expr {[lindex $rhs $i] + $x_i * $y}]
            for {set j 0} {$j < $unknowns} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $x_i * [lindex $row $j]}]
            }
        }
        incr code
    }

    set solution [Solve $normal $rhs]

    # residual
    set residual 0.0
    foreach entry $rows {
        lassign $entry row y
        set model 0.0
        foreach x $row coefficient $solution {
            set model [expr {$model + $x * $coefficient}]
        }
        set residual [expr {max($residual, abs($y - $model))}]
    }

    set weights [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set weights $bit [lindex $solution [expr {$bit + 1}]]
    }
    dict create weights $weights \
        offset_mv [expr {1e3 * [lindex $solution 0] * $lsb}] \
        residual_lsb $residual
}

# SWEEP SCREEN

proc linearity::Field {point key} {
    if {![dict exists $point $key]} {
        error "linearity: a swept point has no $key: {$point}"
    }
    set value [dict get $point $key]
    if {![Finite $value]} {
        error "linearity: a swept point has $key '$value', not a finite number: {$point}"
    }
    return $value
}

# Takes a list of swept points, each a dict of code, out and ladder (V) and
# supply (A, either sign). Returns one {code reason} for every point whose
# supply current exceeds supply_max or whose out departs from the buffer's
# input by more than follow_max, in sweep order. A sweep that fell into a
# false solution shows both.
proc linearity::screen {points {supply_max 1e-3} {follow_max 10e-3}} {
    foreach {name value} [list supply_max $supply_max follow_max $follow_max] {
        if {![Finite $value] || $value <= 0} {
            error "linearity: $name must be a positive number, got '$value'"
        }
    }
    if {[catch {llength $points} count] || $count == 0} {
        error "linearity: no swept points to screen"
    }

    set failures {}
    foreach point $points {
        if {[catch {dict size $point}]} {
            error "linearity: a swept point is not a dict: '$point'"
        }
        set code [Field $point code]
        set supply [Field $point supply]
        set follow [expr {[Field $point out] - [Field $point ladder]}]
        set reasons {}
        if {abs($supply) > $supply_max} {
            lappend reasons [format "supply %.3g A" $supply]
        }
        if {abs($follow) > $follow_max} {
            lappend reasons [format "out - ladder %.3g V" $follow]
        }
        if {[llength $reasons]} {
            lappend failures [list $code [join $reasons ", "]]
        }
    }
    return $failures
}

# True when the bias current is at least fraction of its nominal value.
proc linearity::bias_live {ibias nominal {fraction 0.8}} {
    foreach {name value} [list ibias $ibias nominal $nominal fraction $fraction] {
        if {![Finite $value]} {
            error "linearity: $name is not a finite number: '$value'"
        }
    }
    if {$nominal <= 0} {
        error "linearity: nominal bias current must be positive, got $nominal"
    }
    expr {$ibias >= $fraction * $nominal}
}

# BUFFER TRANSFER

# Maps each of levels (V) through a transfer swept at inputs (strictly
# increasing, V) with outputs (V), by linear interpolation between the two
# nearest swept inputs. A level outside the swept range fails.
proc linearity::transfer {inputs outputs levels} {
    if {[catch {llength $inputs} count] || [catch {llength $outputs} size] || [catch {llength $levels}]} {
        error "linearity: the transfer and its levels must be lists"
    }
    if {$count < 2 || $count != $size} {
        error "linearity: the transfer needs two or more inputs with one output each, got $count and $size"
    }
    foreach input $inputs output $outputs {
        if {![Finite $input] || ![Finite $output]} {
            error "linearity: the transfer has '$input' -> '$output', not finite numbers"
        }
    }
    foreach lower [lrange $inputs 0 end-1] upper [lrange $inputs 1 end] {
        if {$upper <= $lower} {
            error "linearity: transfer inputs are not strictly increasing at $lower, $upper"
        }
    }

    set first [lindex $inputs 0]
    set last [lindex $inputs end]
    set step [expr {($last - $first) / ($count - 1)}]
    set mapped {}
    foreach level $levels {
        if {![Finite $level]} {
            error "linearity: level '$level' is not a finite number"
        }
        if {$level < $first || $level > $last} {
            error "linearity: level $level V is outside the swept transfer, $first to $last V"
        }

        # guess from a uniform grid, then walk to the bracketing pair
        set index [expr {min($count - 2, int(($level - $first) / $step))}]
        while {$index > 0 && [lindex $inputs $index] > $level} {
            incr index -1
        }
        while {$index < $count - 2 && [lindex $inputs [expr {$index + 1}]] < $level} {
            incr index
        }

        set x0 [lindex $inputs $index]
        set x1 [lindex $inputs [expr {$index + 1}]]
        set y0 [lindex $outputs $index]
        set y1 [lindex $outputs [expr {$index + 1}]]
        lappend mapped [expr {$y0 + ($level - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
    }
    return $mapped
}
