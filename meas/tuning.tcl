# ============================================================================
# tuning.tcl        VCO tuning response from a frequency-modulated LO
# ============================================================================

namespace eval meas {}

# Least-squares solution of rows x = targets through the normal equations,
# by Gaussian elimination with partial pivoting
proc meas::least_squares {rows targets} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $targets]} {
        error "meas: [llength $rows] basis rows against [llength $targets] targets"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "meas: $count points cannot fix $width unknowns"
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $width} {incr i} {
            set a [lindex $row $i]
            for {set j $i} {$j < $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $a * [lindex $row $j]}]
            }
            set normal($i,$width) [expr {$normal($i,$width) + $a * $target}]
        }
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set normal($i,$j) $normal($j,$i)
        }
    }

    # elimination
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$column)) < 1e-300} {
            error "meas: singular least-squares system"
        }
        if {$pivot != $column} {
            for {set j 0} {$j <= $width} {incr j} {
                set swap $normal($column,$j)
                set normal($column,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
        }
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set solution [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $normal($i,$i)}]
    }
    return $solution
}

# Mean of a sampled waveform over each interval between successive times
proc meas::interval_means {times values edges} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "meas: unequal or too short waveform"
    }
    # running integral, then differences at the edges
    set integral [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend integral $sum
    }
    set at {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach edge $edges {
        if {$edge < [lindex $times 0] || $edge > [lindex $times end]} {
            error "meas: interval edge $edge lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $edge} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set dt [expr {$edge - $t0}]
        set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
        lappend at [expr {[lindex $integral $index] + $dt * ($v0 + 0.5 * $slope * $dt)}]
    }
    set means {}
    foreach e0 [lrange $edges 0 end-1] e1 [lrange $edges 1 end] \
            i0 [lrange $at 0 end-1] i1 [lrange $at 1 end] {
        lappend means [expr {($i1 - $i0) / ($e1 - $e0)}]
    }
    return $means
}

# Complex gain from a control voltage to the instantaneous frequency of an
# oscillator, at each of the given tone frequencies (Hz). The oscillator's
# frequency is read period by period from its rising crossings inside
# [from, to], and the control is averaged over the same periods. Both are
# fitted with the tones, an offset, a drift and two settling exponentials
# (time constants in settle), each averaged over the period as the
# crossings average the frequency. Returns a list of dicts: frequency,
# gain (Hz/V), phase_deg (frequency against control) and the fit's rms
# residual in Hz.
proc meas::tone_response {times signal control tones from to {settle {5e-9 10e-9}}} {
    if {[llength $times] != [llength $signal] || [llength $times] != [llength $control]} {
        error "meas: unequal signal and control waveforms"
    }
    if {[llength $tones] == 0} {
        error "meas: no tone frequencies"
    }
    foreach tone $tones {
        if {![string is double -strict $tone] || $tone <= 0.0} {
            error "meas: tone frequency must be positive, not $tone"
        }
    }
    foreach name {signal control} {
        foreach value [set $name] {
            if {![string is double -strict $value]} {
                error "meas: the $name holds something other than a number: $value"
            }
        }
    }

    # second-order products of the tones, which the tuning curve's bend
    # puts on the frequency, are fitted too but not reported
    set products {}
    foreach first $tones {
        foreach second $tones {
            foreach product [list [expr {$first + $second}] [expr {abs($first - $second)}]] {
                set clash 0
                foreach known [concat $tones $products] {
                    if {abs($product - $known) < 1e-6 * $product} {
                        set clash 1
                    }
                }
                if {$product > 0.0 && !$clash} {
                    lappend products $product
                }
            }
        }
    }

    set edges [meas::window [meas::crossings $times $signal 0.0 rise] $from $to]
    set periods [expr {[llength $edges] - 1}]
    set unknowns [expr {2 + [llength $settle] + 2 * ([llength $tones] + [llength $products])}]
    if {$periods < 2 * $unknowns} {
        error "meas: $periods periods between $from and $to, need [expr {2 * $unknowns}]"
    }
    set means [meas::interval_means $times $control $edges]

    # period-averaged basis
    set pi2 [expr {2.0 * acos(-1)}]
    set middle [expr {0.5 * ([lindex $edges 0] + [lindex $edges end])}]
    set rows {}
    set frequencies {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set length [expr {$b - $a}]
        lappend frequencies [expr {1.0 / $length}]
        set row [list 1.0 [expr {0.5 * ($a + $b) - $middle}]]
        foreach tau $settle {
            lappend row [expr {$tau * (exp(-($a - $from) / $tau) - exp(-($b - $from) / $tau)) / $length}]
        }
        foreach tone [concat $tones $products] {
            set w [expr {$pi2 * $tone}]
            lappend row [expr {(sin($w * $b) - sin($w * $a)) / ($w * $length)}] \
                [expr {(cos($w * $a) - cos($w * $b)) / ($w * $length)}]
        }
        lappend rows $row
    }
    set frequency_fit [meas::least_squares $rows $frequencies]

    # the control has neither settling nor products of its own
    set control_rows {}
    set skip [llength $settle]
    set last [expr {1 + $skip + 2 * [llength $tones]}]
    foreach row $rows {
        lappend control_rows [concat [lrange $row 0 1] [lrange $row [expr {2 + $skip}] $last]]
    }
    set control_fit [meas::least_squares $control_rows $means]

    set residual 0.0
    foreach row $rows frequency $frequencies {
        set model 0.0
        foreach a $row c $frequency_fit {
            set model [expr {$model + $a * $c}]
        }
        set residual [expr {$residual + ($frequency - $model) ** 2}]
    }
    set rms [expr {sqrt($residual / $periods)}]

    # x cos + y sin is the phasor x - j y
    set degree [expr {180.0 / acos(-1)}]
    set result {}
    set index 0
    foreach tone $tones {
        set fx [lindex $frequency_fit [expr {2 + $skip + 2 * $index}]]
        set fy [lindex $frequency_fit [expr {3 + $skip + 2 * $index}]]
        set vx [lindex $control_fit [expr {2 + 2 * $index}]]
        set vy [lindex $control_fit [expr {3 + 2 * $index}]]
        set drive [expr {hypot($vx, $vy)}]
        if {$drive < 1e-6} {
            error "meas: the control carries no tone at $tone Hz"
        }
        set phase [expr {(atan2(-$fy, $fx) - atan2(-$vy, $vx)) * $degree}]
        set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
        lappend result [dict create frequency $tone gain [expr {hypot($fx, $fy) / $drive}] \
            phase_deg $phase rms_hz $rms]
        incr index
    }
    return $result
}

# Single pole through tone responses: gain / (1 + j f / pole). The pole
# comes from the phases, tan(-phase) = f / pole, and the DC gain from the
# magnitudes. Returns a dict: pole (Hz), gain (Hz/V) and the worst phase
# misfit in degrees.
proc meas::pole_fit {responses} {
    if {[llength $responses] < 2} {
        error "meas: a pole needs at least two tone responses"
    }
    set degree [expr {180.0 / acos(-1)}]
    set numerator 0.0
    set denominator 0.0
    foreach response $responses {
        foreach key {frequency gain phase_deg} {
            if {![dict exists $response $key]} {
                error "meas: tone response without $key"
            }
        }
        set f [dict get $response frequency]
        set phase [dict get $response phase_deg]
        if {$phase <= -90.0 || $phase >= 90.0} {
            error "meas: tone at $f Hz lags by [expr {-$phase}] degrees, beyond one pole"
        }
        set numerator [expr {$numerator + $f * $f}]
        set denominator [expr {$denominator + $f * tan(-$phase / $degree)}]
    }
    if {$denominator <= 0.0} {
        error "meas: the tones show no lag for a pole"
    }
    set pole [expr {$numerator / $denominator}]
    set gain 0.0
    set misfit 0.0
    foreach response $responses {
        set f [dict get $response frequency]
        set ratio [expr {$f / $pole}]
        set gain [expr {$gain + [dict get $response gain] * sqrt(1.0 + $ratio * $ratio)}]
        set error [expr {abs([dict get $response phase_deg] + atan($ratio) * $degree)}]
        set misfit [expr {max($misfit, $error)}]
    }
    return [dict create pole $pole gain [expr {$gain / [llength $responses]}] misfit_deg $misfit]
}
