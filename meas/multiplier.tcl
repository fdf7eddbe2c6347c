# ============================================================================
# multiplier.tcl        detector gain from a slipping carrier
# ============================================================================

namespace eval meas {}

# Samples every step over [from, to], each the mean of the waveform over
# span centred on it, from the running trapezoid integral
proc meas::smooth {times values step span from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "meas: smoothing needs equal time and value lists of two points or more"
    }
    if {$step <= 0 || $span <= 0 || $to <= $from} {
        error "meas: smoothing needs a positive step, span and window"
    }
    set half [expr {$span / 2.0}]
    if {$from - $half < [lindex $times 0] || $to + $half > [lindex $times end]} {
        error "meas: smoothing window $from to $to outside the waveform"
    }
    set integral [list 0.0]
    set total 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set previous [expr {$index - 1}]
        set total [expr {$total + 0.5 * ([lindex $values $index] + [lindex $values $previous]) \
            * ([lindex $times $index] - [lindex $times $previous])}]
        lappend integral $total
    }
    set count [expr {int(floor(($to - $from) / $step + 1e-9))}]
    set result {}
    set found(0) 0
    set found(1) 0
    set last [expr {[llength $times] - 2}]
    for {set sample 0} {$sample <= $count} {incr sample} {
        set time [expr {$from + $sample * $step}]
        set ends {}
        foreach edge [list [expr {$time - $half}] [expr {$time + $half}]] side {0 1} {
            set index $found($side)
            while {$index < $last && [lindex $times [expr {$index + 1}]] <= $edge} {
                incr index
            }
            set found($side) $index
            set t0 [lindex $times $index]
            set t1 [lindex $times [expr {$index + 1}]]
            set v0 [lindex $values $index]
            set v1 [lindex $values [expr {$index + 1}]]
            set fraction [expr {$t1 == $t0 ? 0.0 : ($edge - $t0) / ($t1 - $t0)}]
            set value [expr {$v0 + ($v1 - $v0) * $fraction}]
            lappend ends [expr {[lindex $integral $index] + 0.5 * ($v0 + $value) * ($edge - $t0)}]
        }
        lappend result [expr {([lindex $ends 1] - [lindex $ends 0]) / $span}]
    }
    return $result
}

# Least squares of i = s (g - lag dg/dt) + offset with g = tanh(I / vlimit) Q,
# the loop model's detector, over samples every step of a run in which the
# carrier slips past the LO. The lag term takes up the multiplier's delay
# against its inputs, which a one-way slip would otherwise read as offset.
# vlimit is searched on a log scale. The gain per radian, the limit ratio
# and the offset are given at the arm amplitude, in the sense of the error
# (the sign of s is the loop's).
proc meas::multiplier_fit {i_values q_values currents step amplitude {near_lock 0.0} {limit_ratio 0.0}} {
    set count [llength $i_values]
    if {[llength $q_values] != $count || [llength $currents] != $count} {
        error "meas: multiplier fit needs equal I, Q and current lists"
    }
    if {$count < 16} {
        error "meas: multiplier fit needs at least 16 samples, not $count"
    }
    if {$amplitude <= 0 || $step <= 0} {
        error "meas: multiplier fit needs a positive amplitude and step"
    }
    foreach list [list $i_values $q_values $currents] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "meas: multiplier fit got a non-number ($value)"
            }
        }
    }
    # a limit ratio given fixes vlimit
    if {$limit_ratio > 0.0} {
        if {$limit_ratio <= 0.25 || $limit_ratio >= 0.5} {
            error "meas: a limit ratio of $limit_ratio lies outside 0.25 to 0.5"
        }
        set edge [expr {sqrt(4.0 * $limit_ratio - 1.0)}]
        set vlimit [expr {$amplitude / log((1.0 + $edge) / (1.0 - $edge))}]
        set fit_left [meas::detector_solve $i_values $q_values $currents $step $vlimit]
        set fit_right $fit_left
        set rounds 0
    } else {
        set rounds 60
    }
    set low [expr {log($amplitude / 20.0)}]
    set high [expr {log($amplitude * 20.0)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    if {$rounds} {
        set fit_left [meas::detector_solve $i_values $q_values $currents $step [expr {exp($left)}]]
        set fit_right [meas::detector_solve $i_values $q_values $currents $step [expr {exp($right)}]]
    }
    for {set round 0} {$round < $rounds} {incr round} {
        if {[dict get $fit_left residual] < [dict get $fit_right residual]} {
            set high $right
            set right $left
            set fit_right $fit_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set fit_left [meas::detector_solve $i_values $q_values $currents $step [expr {exp($left)}]]
        } else {
            set low $left
            set left $right
            set fit_left $fit_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set fit_right [meas::detector_solve $i_values $q_values $currents $step [expr {exp($right)}]]
        }
    }
    set best [expr {[dict get $fit_left residual] < [dict get $fit_right residual] ? $fit_left : $fit_right}]
    set vlimit [dict get $best vlimit]
    set rms_error [expr {sqrt([dict get $best residual] / $count)}]

    # gain, lag and offset again from the samples within near_lock degrees
    # of a lock point, where the limited I port is flat and only Q moves
    if {$near_lock > 0.0} {
        set pi [expr {acos(-1)}]
        set kept {}
        set index 0
        foreach i $i_values q $q_values {
            set angle [expr {atan2($q, $i) * 180.0 / $pi}]
            set angle [expr {$angle - 180.0 * round($angle / 180.0)}]
            if {abs($angle) < $near_lock} {
                lappend kept $index
            }
            incr index
        }
        if {[llength $kept] < 16} {
            error "meas: the slip passes no lock point"
        }
        set local [meas::detector_solve $i_values $q_values $currents $step $vlimit $kept]
        dict set best scale [dict get $local scale]
        dict set best lag [dict get $local lag]
        dict set best offset [dict get $local offset]
        set rms_error [expr {sqrt([dict get $local residual] / [llength $kept])}]
    }
    set scale [dict get $best scale]
    if {$scale == 0.0} {
        error "meas: the multiplier current does not follow the arms"
    }
    set sign [expr {$scale > 0 ? 1.0 : -1.0}]
    set edge [expr {$amplitude / (2.0 * $vlimit)}]
    return [dict create \
        kd [expr {abs($scale) * $amplitude * tanh($amplitude / $vlimit)}] \
        limit_ratio [expr {(1.0 + tanh($edge) ** 2) / 4.0}] \
        offset [expr {$sign * [dict get $best offset]}] \
        vlimit $vlimit lag [dict get $best lag] \
        rms_error $rms_error]
}

# Linear least squares at one vlimit: columns g, dg/dt and 1, over the
# samples listed in kept (all when empty)
proc meas::detector_solve {i_values q_values currents step vlimit {kept {}}} {
    set shape {}
    foreach i $i_values q $q_values {
        lappend shape [expr {tanh($i / $vlimit) * $q}]
    }
    set last [expr {[llength $shape] - 1}]
    set slope {}
    for {set index 0} {$index <= $last} {incr index} {
        set before [expr {max($index - 1, 0)}]
        set after [expr {min($index + 1, $last)}]
        lappend slope [expr {([lindex $shape $after] - [lindex $shape $before]) / (($after - $before) * $step)}]
    }
    if {[llength $kept]} {
        set shape [lmap index $kept {lindex $shape $index}]
        set slope [lmap index $kept {lindex $slope $index}]
        set currents [lmap index $kept {lindex $currents $index}]
    }

    # normal equations
    foreach name {aa ab ac bb bc cc ay by cy yy} {
        set $name 0.0
    }
    foreach a $shape b $slope y $currents {
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set ac [expr {$ac + $a}]
        set bb [expr {$bb + $b * $b}]
        set bc [expr {$bc + $b}]
        set cc [expr {$cc + 1.0}]
        set ay [expr {$ay + $a * $y}]
        set by [expr {$by + $b * $y}]
        set cy [expr {$cy + $y}]
        set yy [expr {$yy + $y * $y}]
    }
    set solution [meas::solve3 [list [list $aa $ab $ac] [list $ab $bb $bc] [list $ac $bc $cc]] [list $ay $by $cy]]
    lassign $solution scale scaled_lag offset
    set residual 0.0
    foreach a $shape b $slope y $currents {
        set residual [expr {$residual + ($y - $scale * $a - $scaled_lag * $b - $offset) ** 2}]
    }
    set lag [expr {$scale == 0.0 ? 0.0 : -$scaled_lag / $scale}]
    return [dict create vlimit $vlimit scale $scale lag $lag offset $offset residual $residual]
}

# 3 x 3 linear system by Cramer's rule
proc meas::solve3 {matrix vector} {
    set determinant [meas::determinant3 $matrix]
    if {$determinant == 0.0} {
        error "meas: singular fit, the samples do not span the detector's shape"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        for {set row 0} {$row < 3} {incr row} {
            lappend replaced [lreplace [lindex $matrix $row] $column $column [lindex $vector $row]]
        }
        lappend result [expr {[meas::determinant3 $replaced] / $determinant}]
    }
    return $result
}

proc meas::determinant3 {matrix} {
    lassign [lindex $matrix 0] a b c
    lassign [lindex $matrix 1] d e f
    lassign [lindex $matrix 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Single-pole fit of one arm over a run in which the carrier, off until
# t_on, beats against the LO at the frequencies of segments (a list of
# start time and beat frequency, the first starting at t_on). The arm is
# taken as c + the pole's response to a cos(theta) + b sin(theta), started
# from rest at t_on, where theta runs at the beat frequency. The pole is
# searched on a log scale, and the amplitude the arm settles at (zero beat)
# is the length of (a, b).
proc meas::arm_response {times values step t_on segments to} {
    if {[llength $segments] < 2 || [llength $segments] % 2} {
        error "meas: beat segments must be pairs of start time and frequency"
    }
    if {[lindex $segments 0] != $t_on} {
        error "meas: the first beat segment must start at t_on"
    }
    set samples [meas::resample $times $values $step $t_on $to]
    set pi [expr {acos(-1)}]
    set drive_c {}
    set drive_s {}
    set angle 0.0
    set count [llength $samples]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$t_on + $index * $step}]
        set frequency [lindex $segments 1]
        foreach {start value} $segments {
            if {$time >= $start} {
                set frequency $value
            }
        }
        lappend drive_c [expr {cos($angle)}]
        lappend drive_s [expr {sin($angle)}]
        set angle [expr {$angle + 2.0 * $pi * $frequency * $step}]
    }
    set low [expr {log(0.5e-9)}]
    set high [expr {log(100e-9)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set fit_left [meas::pole_solve $samples $drive_c $drive_s $step [expr {exp($left)}]]
    set fit_right [meas::pole_solve $samples $drive_c $drive_s $step [expr {exp($right)}]]
    for {set round 0} {$round < 50} {incr round} {
        if {[dict get $fit_left residual] < [dict get $fit_right residual]} {
            set high $right
            set right $left
            set fit_right $fit_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set fit_left [meas::pole_solve $samples $drive_c $drive_s $step [expr {exp($left)}]]
        } else {
            set low $left
            set left $right
            set fit_left $fit_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set fit_right [meas::pole_solve $samples $drive_c $drive_s $step [expr {exp($right)}]]
        }
    }
    set best [expr {[dict get $fit_left residual] < [dict get $fit_right residual] ? $fit_left : $fit_right}]
    set tau [dict get $best tau]
    set rms_error [expr {sqrt([dict get $best residual] / $count)}]
    if {[dict get $best amplitude] < max(1e-4, 10.0 * $rms_error)} {
        error "meas: the arm does not follow the carrier"
    }
    if {$tau < 0.6e-9 || $tau > 90e-9} {
        error "meas: the arm's pole lies outside 1.8 to 265 MHz"
    }
    return [dict create amplitude [dict get $best amplitude] pole [expr {1.0 / (2.0 * $pi * $tau)}] \
        dc [dict get $best dc] rms_error $rms_error]
}

# Linear least squares at one time constant: columns H cos, H sin and 1
proc meas::pole_solve {samples drive_c drive_s step tau} {
    set alpha [expr {exp(-$step / $tau)}]
    set filtered_c [list 0.0]
    set filtered_s [list 0.0]
    set last_c 0.0
    set last_s 0.0
    for {set index 1} {$index < [llength $samples]} {incr index} {
        set previous [expr {$index - 1}]
        set last_c [expr {$alpha * $last_c + (1.0 - $alpha) * 0.5 * ([lindex $drive_c $previous] + [lindex $drive_c $index])}]
        set last_s [expr {$alpha * $last_s + (1.0 - $alpha) * 0.5 * ([lindex $drive_s $previous] + [lindex $drive_s $index])}]
        lappend filtered_c $last_c
        lappend filtered_s $last_s
    }
    foreach name {aa ab ac bb bc cc ay by cy} {
        set $name 0.0
    }
    foreach a $filtered_c b $filtered_s y $samples {
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set ac [expr {$ac + $a}]
        set bb [expr {$bb + $b * $b}]
        set bc [expr {$bc + $b}]
        set cc [expr {$cc + 1.0}]
        set ay [expr {$ay + $a * $y}]
        set by [expr {$by + $b * $y}]
        set cy [expr {$cy + $y}]
    }
    lassign [meas::solve3 [list [list $aa $ab $ac] [list $ab $bb $bc] [list $ac $bc $cc]] [list $ay $by $cy]] a b c
    set residual 0.0
    foreach fc $filtered_c fs $filtered_s y $samples {
        set residual [expr {$residual + ($y - $a * $fc - $b * $fs - $c) ** 2}]
    }
    return [dict create tau $tau amplitude [expr {hypot($a, $b)}] dc $c residual $residual]
}

# Times of count samples every step from start
proc meas::sample_times {start step count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}
