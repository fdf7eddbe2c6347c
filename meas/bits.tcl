# ============================================================================
# bits.tcl        bit decisions, first correct bit and tracking
# ============================================================================

namespace eval meas {}

# Logic level of a sampled DATA voltage; mid-rail values are no bit at all
proc meas::logic_level {voltage supply} {
    if {$voltage >= 0.8 * $supply} {
        return 1
    } elseif {$voltage <= 0.2 * $supply} {
        return 0
    }
    return x
}

# Value of a waveform at a time, by linear interpolation
proc meas::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "meas: empty or unequal waveform"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "meas: time $time outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Judge received bits (0, 1 or x) against sent bits under one polarity per
# burst. For each polarity the first bit is the earliest one that is itself
# correct and followed only by correct bits; the polarity with the earlier
# first bit is kept. Returns a dict: polarity, first (index or -1) and after.
proc meas::judge_bits {sent received} {
    if {[llength $sent] == 0 || [llength $sent] != [llength $received]} {
        error "meas: [llength $sent] sent bits against [llength $received] received"
    }
    foreach bit $sent {
        if {$bit ni {0 1}} {
            error "meas: sent bit $bit is not 0 or 1"
        }
    }
    foreach bit $received {
        if {$bit ni {0 1 x}} {
            error "meas: received bit $bit is not 0, 1 or x"
        }
    }

    set best [dict create polarity 0 first -1 after 0]
    foreach polarity {0 1} {
        set first -1
        for {set index [expr {[llength $sent] - 1}]} {$index >= 0} {incr index -1} {
            set got [lindex $received $index]
            if {$got eq "x" || ($got ^ $polarity) != [lindex $sent $index]} {
                break
            }
            set first $index
        }
        if {$first < 0} {
            continue
        }
        if {[dict get $best first] < 0 || $first < [dict get $best first]} {
            set after [expr {[llength $sent] - 1 - $first}]
            set best [dict create polarity $polarity first $first after $after]
        }
    }
    return $best
}

# Slowest clock-to-DATA delay over the edges where DATA changes
proc meas::clock_to_data {edges data_times data_values supply} {
    set data_edges [meas::crossings $data_times $data_values [expr {$supply / 2.0}] both]
    set slowest {}
    foreach edge $edges next [concat [lrange $edges 1 end] [list [lindex $data_times end]]] {
        foreach change $data_edges {
            if {$change > $edge && $change < $next} {
                set delay [expr {$change - $edge}]
                if {$slowest eq "" || $delay > $slowest} {
                    set slowest $delay
                }
                break
            }
        }
    }
    if {$slowest eq ""} {
        error "meas: DATA never changes after a clock edge"
    }
    return $slowest
}

# Wrong bits from index from to the end under the burst's one polarity,
# the one that gives fewer; an x is wrong under both
proc meas::bit_errors {sent received from} {
    if {[llength $sent] == 0 || [llength $sent] != [llength $received]} {
        error "meas: [llength $sent] sent bits against [llength $received] received"
    }
    if {![string is integer -strict $from] || $from < 0} {
        error "meas: first judged bit must be an index, not $from"
    }
    foreach bit $sent got $received {
        if {$bit ni {0 1} || $got ni {0 1 x}} {
            error "meas: bit pair $bit, $got is not 0 or 1 against 0, 1 or x"
        }
    }
    set errors {0 0}
    foreach bit [lrange $sent $from end] got [lrange $received $from end] {
        foreach polarity {0 1} {
            if {$got eq "x" || ($got ^ $polarity) != $bit} {
                lset errors $polarity [expr {[lindex $errors $polarity] + 1}]
            }
        }
    }
    return [tcl::mathfunc::min {*}$errors]
}

# Sign of an arm at each clock edge, as bits
proc meas::sliced_bits {times values edges} {
    if {[llength $edges] == 0} {
        error "meas: no clock edge to slice at"
    }
    set bits {}
    foreach edge $edges {
        lappend bits [expr {[meas::value_at $times $values $edge] > 0 ? 1 : 0}]
    }
    return $bits
}

# Point of a sweep at which a figure is largest (kind max) or least (min);
# returns its x and the figure, the first such point on a tie
proc meas::extreme {xs ys kind} {
    if {$kind ni {max min}} {
        error "meas: extreme takes max or min, not $kind"
    }
    if {[llength $xs] == 0 || [llength $xs] != [llength $ys]} {
        error "meas: [llength $xs] sweep points against [llength $ys] figures"
    }
    set best {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "meas: sweep point $x or figure $y is not a number"
        }
        if {$best eq "" || ($kind eq "max" && $y > [lindex $best 1]) || ($kind eq "min" && $y < [lindex $best 1])} {
            set best [list $x $y]
        }
    }
    return $best
}

# Largest step of a figure between neighbouring sweep points; returns the
# midpoint of the two points and the size of the step
proc meas::largest_jump {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "meas: [llength $xs] sweep points against [llength $ys] figures, need 2 or more"
    }
    set midpoints {}
    set steps {}
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] last_x [lrange $xs 0 end-1] last_y [lrange $ys 0 end-1] {
        foreach value [list $x $y $last_x $last_y] {
            if {![string is double -strict $value]} {
                error "meas: sweep value $value is not a number"
            }
        }
        lappend midpoints [expr {($x + $last_x) / 2.0}]
        lappend steps [expr {abs($y - $last_y)}]
    }
    return [meas::extreme $midpoints $steps max]
}

# First change of lock polarity between neighbouring sweep points, skipping
# points that gave no polarity (-1); returns the midpoint of the two points
# and 1, or an empty point and 0 where every judged point has one polarity
proc meas::polarity_change {xs polarities} {
    if {[llength $xs] != [llength $polarities]} {
        error "meas: [llength $xs] sweep points against [llength $polarities] polarities"
    }
    set last {}
    foreach x $xs polarity $polarities {
        if {![string is double -strict $x] || $polarity ni {-1 0 1}} {
            error "meas: sweep point $x or polarity $polarity is not a number and a polarity"
        }
        if {$polarity < 0} {
            continue
        }
        if {$last ne "" && $polarity != [lindex $last 1]} {
            return [list [expr {([lindex $last 0] + $x) / 2.0}] 1]
        }
        set last [list $x $polarity]
    }
    return [list {} 0]
}
