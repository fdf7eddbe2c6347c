# ============================================================================
# lock.tcl        lock time from the I and Q arms
# ============================================================================

namespace eval meas {}

proc meas::resample {times values step from to} {
    set result {}
    set count [expr {int(floor(($to - $from) / $step + 1e-9))}]
    set index 0
    set length [llength $times]
    for {set sample 0} {$sample <= $count} {incr sample} {
        set time [expr {$from + $sample * $step}]
        while {$index < $length - 2 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        # rounding of the sample grid at the ends
        set slack [expr {1e-6 * $step}]
        if {$time > $t1 && $time <= $t1 + $slack} {
            set time $t1
        }
        if {$time < $t0 - $slack || $time > $t1} {
            error "meas: time $time outside the waveform"
        }
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Time after which |atan(Q/I)| stays below the threshold, from samples every
# step between from and to. Only samples whose magnitude exceeds half the
# settled magnitude (the mean from settle_from to the end) count, so bit
# transitions, where I and Q both pass through zero, are left out. The
# crossing is interpolated between the last sample above the threshold and
# the next counted sample.
proc meas::lock_time {times i_values q_values from to settle_from {threshold 20.0} {step 1e-9}} {
    if {$settle_from <= $from || $settle_from >= $to} {
        error "meas: settling window $settle_from lies outside $from to $to"
    }
    set sample_i [meas::resample $times $i_values $step $from $to]
    set sample_q [meas::resample $times $q_values $step $from $to]

    set total 0.0
    set count 0
    set sample_times {}
    set magnitudes {}
    for {set index 0} {$index < [llength $sample_i]} {incr index} {
        set time [expr {$from + $index * $step}]
        set magnitude [expr {hypot([lindex $sample_i $index], [lindex $sample_q $index])}]
        lappend sample_times $time
        lappend magnitudes $magnitude
        if {$time >= $settle_from} {
            set total [expr {$total + $magnitude}]
            incr count
        }
    }
    set settled [expr {$total / $count}]
    if {$settled <= 0.0} {
        error "meas: the arms carry no signal"
    }

    set used_times {}
    set angles {}
    foreach time $sample_times magnitude $magnitudes i [lrange $sample_i 0 end] q [lrange $sample_q 0 end] {
        if {$magnitude <= 0.5 * $settled} {
            continue
        }
        lappend used_times $time
        lappend angles [expr {abs(atan($q / $i)) * 180.0 / acos(-1)}]
    }
    if {[llength $angles] == 0} {
        error "meas: no sample above half the settled magnitude"
    }
    if {[lindex $angles end] >= $threshold} {
        error "meas: the arms are not locked at the end of the run"
    }

    set last -1
    for {set index [expr {[llength $angles] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $angles $index] >= $threshold} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        return [lindex $used_times 0]
    }
    set t0 [lindex $used_times $last]
    set t1 [lindex $used_times [expr {$last + 1}]]
    set a0 [lindex $angles $last]
    set a1 [lindex $angles [expr {$last + 1}]]
    return [expr {$t0 + ($a0 - $threshold) / ($a0 - $a1) * ($t1 - $t0)}]
}

# Phase of the arms, atan2(Q, I) in degrees folded into [-90, 90) so that a
# data flip, which turns both arms over, leaves it unchanged, at one time by
# linear interpolation. Arms with less than min_magnitude between them fail,
# since their phase is then noise.
proc meas::arm_phase {times i_values q_values time {min_magnitude 1e-3}} {
    set i [meas::value_at $times $i_values $time]
    set q [meas::value_at $times $q_values $time]
    if {hypot($i, $q) < $min_magnitude} {
        error "meas: the arms carry no signal at $time"
    }
    return [meas::wrap [expr {atan2($q, $i) * 180.0 / acos(-1)}] 180.0]
}
