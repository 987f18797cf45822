package require Tcl 8.6

namespace eval model {
    namespace export card compare evaluate noise_fit noise_total steps

    variable trimmed {6 7 8 9}
    variable centre 16
    variable last_word 31
}

# CHECKS

proc model::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value)}} magnitude]} {
        return 0
    }
    expr {$magnitude < Inf}
}

proc model::Number {value what} {
    if {![Finite $value]} {
        error "model: $what is not a finite number: '$value'"
    }
    expr {double($value)}
}

proc model::Get {parameters key} {
    if {[catch {dict exists $parameters $key} present] || !$present} {
        error "model: parameter $key is missing"
    }
    Number [dict get $parameters $key] $key
}

proc model::Words {words} {
    variable trimmed
    variable last_word
    foreach bit $trimmed {
        if {[catch {dict get $words $bit} word]} {
            error "model: no trim word for bit $bit in {$words}"
        }
        if {![string is integer -strict $word] || $word < 0 || $word > $last_word} {
            error "model: word '$word' for bit $bit is not 0 to $last_word"
        }
    }
}

# TRANSFER

# The model's own equation: out = offset + vref * sum over the set bits of
# weight_b + step_b * (word_b - 16), with weights and steps as fractions of
# vref. Returns the output in volts for each code.
proc model::evaluate {parameters words codes vref} {
    variable trimmed
    variable centre

    Words $words
    set vref [Number $vref vref]
    set offset [Get $parameters offset]
    set weights {}
    for {set bit 0} {$bit < 10} {incr bit} {
        set weight [Get $parameters weight$bit]
        if {$bit in $trimmed} {
            set weight [expr {$weight + [Get $parameters step$bit] * ([dict get $words $bit] - $centre)}]
        }
        lappend weights $weight
    }

    set volts {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "model: '$code' is not a code 0 to 1023"
        }
        set fraction 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {($code >> $bit) & 1} {
                set fraction [expr {$fraction + [lindex $weights $bit]}]
            }
        }
        lappend volts [expr {$offset + $vref * $fraction}]
    }
    return $volts
}

# Trim steps as fractions of vref per word, from each bit's contribution
# (V) measured at two words: a dict of bit to {word_a volts_a word_b volts_b}.
proc model::steps {measured vref} {
    variable trimmed

    set vref [Number $vref vref]
    if {$vref <= 0} {
        error "model: vref must be positive, got $vref"
    }
    set steps [dict create]
    foreach bit $trimmed {
        if {[catch {dict get $measured $bit} pair] || [llength $pair] != 4} {
            error "model: bit $bit needs two words with a contribution each"
        }
        lassign $pair word_a volts_a word_b volts_b
        Words [dict create 6 $word_a 7 $word_a 8 $word_a 9 $word_a]
        Words [dict create 6 $word_b 7 $word_b 8 $word_b 9 $word_b]
        if {$word_a == $word_b} {
            error "model: bit $bit was measured twice at word $word_a"
        }
        set volts_a [Number $volts_a "bit $bit contribution"]
        set volts_b [Number $volts_b "bit $bit contribution"]
        dict set steps $bit [expr {($volts_b - $volts_a) / ($word_b - $word_a) / $vref}]
    }
    return $steps
}

# COMPARISON

# Worst |model - transistors| in LSB of vref/1024 over codes first to last,
# both given as dicts of code to volts. Returns {error_lsb code}, the lower
# code on a tie.
proc model::compare {model transistors first last vref} {
    set vref [Number $vref vref]
    if {$vref <= 0} {
        error "model: vref must be positive, got $vref"
    }
    set worst -1.0
    set worst_code {}
    for {set code $first} {$code <= $last} {incr code} {
        foreach {side volts} [list model $model transistors $transistors] {
            if {[catch {dict exists $volts $code} present] || !$present} {
                error "model: code $code is missing from the $side sweep"
            }
        }
        set a [Number [dict get $model $code] "model at code $code"]
        set b [Number [dict get $transistors $code] "transistors at code $code"]
        set error [expr {abs($a - $b) / ($vref / 1024.0)}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    if {$worst_code eq ""} {
        error "model: no code from $first to $last to compare"
    }
    list $worst $worst_code
}

# NOISE

# Fits S(f) = white + flicker / f (V^2/Hz) to output densities (V/sqrt(Hz))
# by least squares on the relative error, so that the white floor and the
# flicker decades weigh alike.
proc model::noise_fit {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "model: noise fit needs two or more frequencies with one density each"
    }
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    foreach frequency $frequencies density $densities {
        set frequency [Number $frequency frequency]
        set density [Number $density "noise density"]
        if {$frequency <= 0 || $density <= 0} {
            error "model: noise fit needs positive frequencies and densities, got $frequency Hz, $density"
        }
        set power [expr {$density * $density}]
        set x1 [expr {1.0 / $power}]
        set x2 [expr {1.0 / ($frequency * $power)}]
        set a11 [expr {$a11 + $x1 * $x1}]
        set a12 [expr {$a12 + $x1 * $x2}]
        set a22 [expr {$a22 + $x2 * $x2}]
        set b1 [expr {$b1 + $x1}]
        set b2 [expr {$b2 + $x2}]
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    if {abs($determinant) <= 1e-12 * $a11 * $a22} {
        error "model: noise fit is singular; the frequencies must differ"
    }
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    dict create white [expr {max($white, 0.0)}] flicker [expr {max($flicker, 0.0)}]
}

# RMS noise (V) of the fitted density from low to high (Hz).
proc model::noise_total {white flicker low high} {
    foreach {name value} [list white $white flicker $flicker low $low high $high] {
        Number $value $name
    }
    if {$low <= 0 || $high <= $low} {
        error "model: noise band $low to $high Hz is not a band"
    }
    expr {sqrt($white * ($high - $low) + $flicker * log($high / $low))}
}

# MODEL CARD

proc model::card {name parameters} {
    set entries {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend entries [format "weight%d=%.12g" $bit [Get $parameters weight$bit]]
    }
    foreach bit {6 7 8 9} {
        lappend entries [format "step%d=%.12g" $bit [Get $parameters step$bit]]
    }
    foreach key {offset pole white flicker} {
        lappend entries [format "%s=%.12g" $key [Get $parameters $key]]
    }
    set lines [list ".model $name thistle_dac"]
    foreach entry $entries {
        lappend lines "+ $entry"
    }
    join $lines \n
}
