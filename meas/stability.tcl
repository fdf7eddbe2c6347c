# ============================================================================
# stability.tcl        phase margin from a loop-gain sweep
# ============================================================================

namespace eval meas {}

# Phase margin of a return ratio T from rising frequencies and its real and
# imaginary parts. For negative feedback T is positive at low frequency, or
# lags 90 degrees for each integrator in the loop (two in a PLL with a PI
# filter). Returns a dict: unity_hz and pm_deg.
proc meas::phase_margin {frequencies real imaginary {integrators 0}} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $real] || $count != [llength $imaginary]} {
        error "meas: unequal or too short loop-gain sweep"
    }
    set degree [expr {180.0 / acos(-1)}]
    set expected [expr {-90.0 * $integrators}]

    set phases {}
    set magnitudes {}
    set offset 0.0
    set previous {}
    foreach re $real im $imaginary {
        set phase [expr {atan2($im, $re) * $degree}]
        if {$previous eq ""} {
            while {$phase - $expected > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $expected <= -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        } else {
            while {$phase + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set phase [expr {$phase + $offset}]
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "meas: loop gain is below 1 at the lowest frequency"
    }
    if {abs([lindex $phases 0] - $expected) > 90.0} {
        error "meas: loop gain at the lowest frequency is not negative feedback"
    }

    set crossing [meas::unity_crossing $frequencies $magnitudes]
    if {$crossing eq ""} {
        error "meas: loop gain never falls through 1"
    }
    lassign $crossing index fraction unity
    set p0 [lindex $phases [expr {$index - 1}]]
    set p1 [lindex $phases $index]
    set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
    return [dict create unity_hz $unity pm_deg [expr {180.0 + $phase}]]
}

# First fall of a magnitude through 1 between rising frequencies,
# interpolated on log scales. Returns the index of the sample after the
# crossing, the fraction of the way from the one before, and the frequency;
# or an empty list when the magnitude never falls through 1.
proc meas::unity_crossing {frequencies magnitudes} {
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            return [list $index $fraction $unity]
        }
    }
    return {}
}

# Open-loop gain of the Costas loop from the filter's transimpedance Z (V/A,
# positive at low frequency), the detector gain kd (A/rad), the VCO gain kv
# (Hz/V), the arm pole (Hz) and the pole of the VCO's tuning (Hz):
# kd Z (2 pi kv / s) / (1 + s / 2 pi f_arm) / (1 + s / 2 pi f_kv).
# Returns the real and imaginary lists.
proc meas::costas_loop_gain {frequencies real imaginary kd kv arm_pole kv_pole} {
    set count [llength $frequencies]
    if {$count == 0 || $count != [llength $real] || $count != [llength $imaginary]} {
        error "meas: unequal or empty filter sweep"
    }
    foreach {name value} [list kd $kd kv $kv arm_pole $arm_pole kv_pole $kv_pole] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "meas: $name must be a positive number, not $value"
        }
    }
    set out_real {}
    set out_imaginary {}
    foreach f $frequencies re $real im $imaginary {
        # kd kv Z / (j f), then / (1 + j f / f_arm) and / (1 + j f / f_kv)
        set scale [expr {$kd * $kv / $f}]
        set a_re [expr {$scale * $im}]
        set a_im [expr {-$scale * $re}]
        foreach pole [list $arm_pole $kv_pole] {
            set ratio [expr {$f / $pole}]
            set denominator [expr {1.0 + $ratio * $ratio}]
            set b_re [expr {($a_re + $a_im * $ratio) / $denominator}]
            set a_im [expr {($a_im - $a_re * $ratio) / $denominator}]
            set a_re $b_re
        }
        lappend out_real $a_re
        lappend out_imaginary $a_im
    }
    return [list $out_real $out_imaginary]
}
