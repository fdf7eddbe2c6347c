# ============================================================================
# network.tcl        amplifier gain and PI network from AC sweeps
# ============================================================================

namespace eval meas {}

# Open-loop gain of an amplifier from rising frequencies and the real and
# imaginary parts of vout / vin: the magnitude at the lowest frequency and
# the frequency where the magnitude falls through 1, interpolated on log
# scales. Returns a dict: gain and unity_hz.
proc meas::amplifier_gain {frequencies real imaginary} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $real] || $count != [llength $imaginary]} {
        error "meas: unequal or too short amplifier sweep"
    }
    set magnitudes [lmap re $real im $imaginary {expr {hypot($re, $im)}}]
    set gain [lindex $magnitudes 0]
    if {$gain <= 1.0} {
        error "meas: amplifier gain is $gain at the lowest frequency"
    }
    set crossing [meas::unity_crossing $frequencies $magnitudes]
    if {$crossing eq ""} {
        error "meas: amplifier gain never falls through 1"
    }
    return [dict create gain $gain unity_hz [lindex $crossing 2]]
}

# R and C of a series RC in the feedback of an inverting amplifier, from
# one frequency of the closed transimpedance Z = vout / iin (current into
# the summing node) and of the open-loop gain G = vout / vin. With A = -G,
# Z = -Zf A / (1 + A), so Zf = -Z (1 - 1/G) = R + 1 / (j w C). Returns a
# dict: r and c.
proc meas::pi_network {frequency z_real z_imaginary g_real g_imaginary} {
    foreach value [list $frequency $z_real $z_imaginary $g_real $g_imaginary] {
        if {![string is double -strict $value]} {
            error "meas: $value is not a number"
        }
    }
    if {$frequency <= 0.0} {
        error "meas: frequency must be positive, not $frequency"
    }
    set g_square [expr {$g_real * $g_real + $g_imaginary * $g_imaginary}]
    if {$g_square == 0.0} {
        error "meas: amplifier gain is zero"
    }
    # 1 - 1/G
    set k_real [expr {1.0 - $g_real / $g_square}]
    set k_imaginary [expr {$g_imaginary / $g_square}]
    set r [expr {-($z_real * $k_real - $z_imaginary * $k_imaginary)}]
    set x [expr {-($z_real * $k_imaginary + $z_imaginary * $k_real)}]
    if {$r <= 0.0 || $x >= 0.0} {
        error "meas: the network is no series RC (R $r ohm, X $x ohm)"
    }
    set c [expr {-1.0 / (2.0 * acos(-1) * $frequency * $x)}]
    return [dict create r $r c $c]
}
