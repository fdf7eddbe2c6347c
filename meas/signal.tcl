# ============================================================================
# signal.tcl        crossings, frequency, phase and start-up time
# ============================================================================

namespace eval meas {}

# Level crossings by linear interpolation; direction is rise, fall or both
proc meas::crossings {times values {level 0.0} {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "meas: [llength $times] times against [llength $values] values"
    }
    if {$direction ni {rise fall both}} {
        error "meas: direction must be rise, fall or both, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $level}]
        set rising [expr {$previous_value < 0 && $value >= 0}]
        set falling [expr {$previous_value > 0 && $value <= 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {$previous_value / ($previous_value - $value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc meas::window {times from to} {
    set result {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

# Mean frequency in Hz from rising crossings inside [from, to]
proc meas::frequency {times values from to} {
    set rising [meas::window [meas::crossings $times $values 0.0 rise] $from $to]
    if {[llength $rising] < 3} {
        error "meas: [llength $rising] rising crossings between $from and $to, need 3"
    }
    set cycles [expr {[llength $rising] - 1}]
    return [expr {$cycles / ([lindex $rising end] - [lindex $rising 0])}]
}

# Phase of a sinusoid at a given time in degrees (0 at a rising zero crossing)
proc meas::phase_at {times values time} {
    set rising [meas::crossings $times $values 0.0 rise]
    set before {}
    set after {}
    foreach crossing $rising {
        if {$crossing <= $time} {
            set before $crossing
        } elseif {$after eq ""} {
            set after $crossing
        }
    }
    if {$before eq "" || $after eq ""} {
        error "meas: no whole cycle around $time"
    }
    return [expr {360.0 * ($time - $before) / ($after - $before)}]
}

proc meas::wrap {angle span} {
    set half [expr {$span / 2.0}]
    set angle [expr {fmod($angle + $half, $span)}]
    if {$angle < 0} {
        set angle [expr {$angle + $span}]
    }
    return [expr {$angle - $half}]
}

# Phase of signal minus phase of reference in degrees, from zero crossings
# inside [from, to]. With span 180 both edges count and the result is the
# circular mean modulo 180, so a BPSK flip of either signal does not matter.
proc meas::phase_difference {reference_times reference signal_times signal from to {span 360}} {
    switch -- $span {
        360 {set direction rise}
        180 {set direction both}
        default {error "meas: span must be 360 or 180, not $span"}
    }
    set reference_edges [meas::window [meas::crossings $reference_times $reference 0.0 $direction] $from $to]
    set signal_edges [meas::window [meas::crossings $signal_times $signal 0.0 $direction] $from $to]
    if {[llength $reference_edges] < 3 || [llength $signal_edges] < 1} {
        error "meas: too few crossings between $from and $to for a phase"
    }
    set spacing [expr {([lindex $reference_edges end] - [lindex $reference_edges 0]) / ([llength $reference_edges] - 1)}]
    set period [expr {$span == 360 ? $spacing : 2.0 * $spacing}]
    set scale [expr {360.0 / $span}]
    set degree [expr {acos(-1) / 180.0}]

    set sum_cos 0.0
    set sum_sin 0.0
    foreach edge $signal_edges {
        set nearest [lindex $reference_edges 0]
        foreach candidate $reference_edges {
            if {abs($candidate - $edge) < abs($nearest - $edge)} {
                set nearest $candidate
            }
        }
        set angle [expr {360.0 * ($nearest - $edge) / $period}]
        set sum_cos [expr {$sum_cos + cos($angle * $scale * $degree)}]
        set sum_sin [expr {$sum_sin + sin($angle * $scale * $degree)}]
    }
    if {hypot($sum_sin, $sum_cos) < 1e-9 * [llength $signal_edges]} {
        error "meas: phase undecided, crossings spread over the whole cycle"
    }
    set mean [expr {atan2($sum_sin, $sum_cos) / $degree / $scale}]
    return [meas::wrap $mean $span]
}

# Start-up time: from the enable time to the start of the first cycle whose
# swing reaches 80% of the final swing and whose period is within 10% of
# the final period. The final values come from the last quarter of the run.
proc meas::start_time {times values enable_time} {
    set rising [meas::crossings $times $values 0.0 rise]
    set rising [meas::window $rising $enable_time [lindex $times end]]
    if {[llength $rising] < 8} {
        error "meas: [llength $rising] cycles after enable, need 8"
    }
    set end_time [lindex $times end]
    set tail_start [expr {$enable_time + 0.75 * ($end_time - $enable_time)}]
    set tail [meas::window $rising $tail_start $end_time]
    if {[llength $tail] < 3} {
        error "meas: fewer than 3 cycles in the last quarter of the run"
    }
    set final_period [expr {([lindex $tail end] - [lindex $tail 0]) / ([llength $tail] - 1)}]
    set final_swing [meas::swing $times $values [lindex $tail 0] [lindex $tail end]]

    for {set index 0} {$index < [llength $rising] - 1} {incr index} {
        set start [lindex $rising $index]
        set stop [lindex $rising [expr {$index + 1}]]
        set period [expr {$stop - $start}]
        set swing [meas::swing $times $values $start $stop]
        if {$swing >= 0.8 * $final_swing && abs($period - $final_period) <= 0.1 * $final_period} {
            return [expr {$start - $enable_time}]
        }
    }
    error "meas: no cycle reaches 80% swing with its period within 10%"
}

proc meas::swing {times values from to} {
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "meas: no samples between $from and $to"
    }
    return [expr {$high - $low}]
}

# Time average over [from, to] by the trapezoid rule
proc meas::average {times values from to} {
    if {$to <= $from} {
        error "meas: empty averaging window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "meas: averaging window $from to $to outside the waveform"
    }
    set area 0.0
    set previous_time $from
    set previous_value [meas::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [meas::value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Static phase error in degrees, modulo 180: the LO against the carrier at
# the mixer's own gates, from a table with time, lo and carrier. The arms
# are not read, because the loop drives the Q arm, offset included, to
# zero and would hide the error there.
proc meas::static_phase {table from to} {
    set times [meas::column $table time]
    set phase [meas::phase_difference $times [meas::column $table lo] \
        $times [meas::column $table carrier] $from $to 180]
    return [expr {abs($phase)}]
}

# Exponential settling from window means: final + step exp(-(t - start)/tau),
# where each mean covers width about its centre. tau is taken on a log grid
# in 1% steps from 0.1 ns to twice the span of the windows, with final and
# step fitted by least squares at each tau. A longer tau cannot be told from
# a ramp over the windows, and the fit then trades a huge step against the
# final value.
proc meas::settling {centres means width start} {
    if {[llength $centres] != [llength $means]} {
        error "meas: [llength $centres] window centres against [llength $means] means"
    }
    if {[llength $centres] < 4} {
        error "meas: [llength $centres] settling windows, need 4"
    }
    foreach value [concat $centres $means [list $width $start]] {
        if {![string is double -strict $value]} {
            error "meas: settling value '$value' is not a number"
        }
    }
    if {$width <= 0} {
        error "meas: settling window width $width"
    }
    set count [llength $centres]
    set longest [expr {2.0 * ([tcl::mathfunc::max {*}$centres] - $start)}]
    if {$longest <= 1e-10} {
        error "meas: settling windows do not follow the start"
    }
    set best {}
    for {set tau 1e-10} {$tau <= $longest} {set tau [expr {$tau * 1.01}]} {
        # a window's mean of the exponential, against its value at the centre
        set x [expr {$width / (2.0 * $tau)}]
        set gain [expr {$x < 1e-6 ? 1.0 : sinh($x) / $x}]
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        set shape {}
        foreach centre $centres mean $means {
            set e [expr {$gain * exp(-($centre - $start) / $tau)}]
            lappend shape $e
            set sx [expr {$sx + $e}]
            set sy [expr {$sy + $mean}]
            set sxx [expr {$sxx + $e * $e}]
            set sxy [expr {$sxy + $e * $mean}]
        }
        set det [expr {$count * $sxx - $sx * $sx}]
        if {abs($det) < 1e-30 * $count * max($sxx, 1e-300)} {
            continue
        }
        set step [expr {($count * $sxy - $sx * $sy) / $det}]
        set final [expr {($sy - $step * $sx) / $count}]
        set residual 0.0
        foreach e $shape mean $means {
            set residual [expr {$residual + ($mean - $final - $step * $e) ** 2}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create final $final step $step tau $tau residual $residual]
        }
    }
    if {$best eq ""} {
        error "meas: no settling fit"
    }
    return $best
}
