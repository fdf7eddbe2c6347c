# ============================================================================
# meas.test        known-answer tests of the measurement library
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

set pi [expr {acos(-1)}]

proc sine {frequency phase_deg from to step {amplitude 1.0}} {
    global pi
    set times {}
    set values {}
    for {set time $from} {$time <= $to + 1e-15} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$amplitude * sin(2.0 * $pi * $frequency * $time + $phase_deg * $pi / 180.0)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
set table_file [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n" table.txt]

test table-1 {columns by vector name, case folded} -body {
    set table [meas::read_table $table_file V(A) v(b)]
    list [meas::column $table time] [meas::column $table v(a)] [meas::column $table v(b)]
} -result {{0 1e-9 2e-9} {1 3 5} {2 4 6}}

test table-2 {a missing file fails} -body {
    meas::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {meas: no table at *}

test table-3 {a garbled number fails} -body {
    set garbled [makeFile "time v(a)\n0 1\n1e-9 nan-ish\n" garbled.txt]
    meas::read_table $garbled
} -returnCodes error -match glob -result {*is not a number: nan-ish}

test table-4 {a short row fails} -body {
    set short [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3\n" short.txt]
    meas::read_table $short
} -returnCodes error -match glob -result {*has 2 fields, expected 3}

test table-5 {a vector that was not written fails} -body {
    meas::read_table $table_file v(c)
} -returnCodes error -result "meas: $table_file has no vector v(c)"

test table-6 {a falling scale fails} -body {
    set backwards [makeFile "time v(a)\n1e-9 1\n0 2\n" backwards.txt]
    meas::read_table $backwards
} -returnCodes error -match glob -result {*does not rise}

# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------
lassign [sine 1e9 0 0 5.5e-9 7e-12] times values

test crossing-1 {rising crossings of a 1 GHz sine fall on whole nanoseconds} -body {
    set rising [meas::crossings $times $values 0.0 rise]
    set ok [expr {[llength $rising] == 5}]
    foreach time $rising expected {1e-9 2e-9 3e-9 4e-9 5e-9} {
        if {![near $time $expected 0.2e-12]} {set ok 0}
    }
    set ok
} -result 1

test crossing-2 {falling crossings sit half a period later} -body {
    set falling [meas::crossings $times $values 0.0 fall]
    near [lindex $falling 0] 0.5e-9 0.2e-12
} -result 1

test crossing-3 {an unknown direction fails} -body {
    meas::crossings $times $values 0.0 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test frequency-1 {a 2 GHz sine reads 2 GHz, not 1 or 4} -body {
    lassign [sine 2e9 10 0 10e-9 4e-12] t v
    near [meas::frequency $t $v 1e-9 9e-9] 2e9 2e5
} -result 1

test frequency-2 {too few cycles in the window fail} -body {
    meas::frequency $times $values 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {*need 3}

test average-1 {a 1 GHz sine on 0.5 averages 0.5 over whole cycles} -body {
    set shifted {}
    foreach value $values {lappend shifted [expr {0.5 + $value}]}
    near [meas::average $times $shifted 1e-9 4e-9] 0.5 1e-4
} -result 1

test average-2 {a ramp from 0 to 2 averages 1, not 2} -body {
    near [meas::average {0 1e-9 2e-9} {0 1 2} 0 2e-9] 1.0 1e-9
} -result 1

test average-3 {a window outside the waveform fails} -body {
    meas::average {0 1e-9} {0 1} 0 2e-9
} -returnCodes error -match glob -result {*outside the waveform}

# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------
lassign [sine 2e9 0 0 6e-9 3e-12] reference_times reference

test phase-1 {a signal leading by 30 degrees reads +30} -body {
    lassign [sine 2e9 30 0 6e-9 3e-12] t v
    near [meas::phase_difference $reference_times $reference $t $v 1e-9 5e-9] 30.0 0.5
} -result 1

test phase-2 {a signal lagging by 30 degrees reads -30} -body {
    lassign [sine 2e9 -30 0 6e-9 3e-12] t v
    near [meas::phase_difference $reference_times $reference $t $v 1e-9 5e-9] -30.0 0.5
} -result 1

test phase-3 {modulo 180 a BPSK flip in the signal changes nothing} -body {
    lassign [sine 2e9 30 0 6e-9 3e-12] t v
    # the flip falls on a zero of the carrier, as after a 2 ns ramp
    set flip [expr {(12.0 - 1.0 / 6.0) / 4e9}]
    set flipped {}
    foreach time $t value $v {
        lappend flipped [expr {$time < $flip ? $value : -$value}]
    }
    near [meas::phase_difference $reference_times $reference $t $flipped 1e-9 5e-9 180] 30.0 0.5
} -result 1

test phase-4 {modulo 180, 120 degrees reads -60} -body {
    lassign [sine 2e9 120 0 6e-9 3e-12] t v
    near [meas::phase_difference $reference_times $reference $t $v 1e-9 5e-9 180] -60.0 0.5
} -result 1

test phase-5 {phase at a time is 90 degrees a quarter period after a rising crossing} -body {
    near [meas::phase_at $reference_times $reference 1.125e-9] 90.0 0.5
} -result 1

test phase-6 {a flat reference fails} -body {
    set flat [lrepeat [llength $reference] 0.1]
    meas::phase_difference $reference_times $flat $reference_times $reference 1e-9 5e-9
} -returnCodes error -match glob -result {*too few crossings*}

# Q arm of a loop that has nulled its input: the offset sits where the
# phase error puts the arm, so the arm reads zero
proc locked_table {lead_deg offset} {
    global pi
    lassign [sine 2e9 0 0 6e-9 3e-12] times carrier
    lassign [sine 2e9 $lead_deg 0 6e-9 3e-12] - lo
    set arm_q [lrepeat [llength $times] [expr {0.16 * sin($lead_deg * $pi / 180.0) + $offset}]]
    return [dict create time $times lo $lo carrier $carrier arm_q $arm_q]
}

test static-1 {the LO leading the carrier by 3 degrees reads 3} -body {
    near [meas::static_phase [locked_table 3.0 0.0] 1e-9 5e-9] 3.0 0.1
} -result 1

test static-2 {6 degrees reads 6, not 3 or 12} -body {
    near [meas::static_phase [locked_table 6.0 0.0] 1e-9 5e-9] 6.0 0.1
} -result 1

test static-3 {an offset on the Q arm leaves the reading unchanged} -body {
    set offset [expr {-0.16 * sin(3.0 * $pi / 180.0)}]
    near [meas::static_phase [locked_table 3.0 $offset] 1e-9 5e-9] 3.0 0.1
} -result 1

test static-4 {the LO lagging by 3 degrees also reads 3} -body {
    near [meas::static_phase [locked_table -3.0 0.0] 1e-9 5e-9] 3.0 0.1
} -result 1

test static-5 {a table without the carrier fails} -body {
    set table [locked_table 3.0 0.0]
    meas::static_phase [dict remove $table carrier] 1e-9 5e-9
} -returnCodes error -match glob -result {*no vector carrier}

# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------
proc startup {} {
    global pi
    # half swing until 7 ns, then full swing; 2 GHz from the enable at 5 ns
    set times {}
    set values {}
    for {set time 0.0} {$time <= 20e-9} {set time [expr {$time + 5e-12}]} {
        lappend times $time
        if {$time < 5e-9} {
            lappend values -0.4
        } else {
            set amplitude [expr {$time < 7e-9 ? 0.5 : 1.0}]
            lappend values [expr {$amplitude * sin(2.0 * $pi * 2e9 * ($time - 5e-9))}]
        }
    }
    return [list $times $values]
}

proc chirp {} {
    global pi
    # full swing at once, but 1.6 GHz until 8 ns, then 2 GHz, phase continuous
    set times {}
    set values {}
    for {set time 0.0} {$time <= 20e-9} {set time [expr {$time + 2e-12}]} {
        lappend times $time
        if {$time < 5e-9} {
            lappend values -1.0
        } elseif {$time < 8e-9} {
            lappend values [expr {sin(2.0 * $pi * 1.6e9 * ($time - 5e-9))}]
        } else {
            set cycles [expr {4.8 + 2e9 * ($time - 8e-9)}]
            lappend values [expr {sin(2.0 * $pi * $cycles)}]
        }
    }
    return [list $times $values]
}

test start-1 {half swing cycles do not count: start at 2.0 ns} -body {
    lassign [startup] t v
    near [meas::start_time $t $v 5e-9] 2.0e-9 10e-12
} -result 1

test start-2 {cycles 20% too long do not count: start at 3.1 ns} -body {
    lassign [chirp] t v
    near [meas::start_time $t $v 5e-9] 3.1e-9 10e-12
} -result 1

test start-3 {a ring that never starts fails} -body {
    lassign [startup] t v
    meas::start_time $t [lrepeat [llength $t] 0.3] 5e-9
} -returnCodes error -match glob -result {*cycles after enable*}

# ----------------------------------------------------------------------------
# Bits
# ----------------------------------------------------------------------------
test bits-1 {errors in the first two bits: first correct bit is bit 2} -body {
    meas::judge_bits {0 1 1 0 1 0 0 1} {1 0 1 0 1 0 0 1}
} -result {polarity 0 first 2 after 5}

test bits-2 {an inverted burst is judged under the other polarity} -body {
    meas::judge_bits {0 1 1 0 1 0 0 1} {1 0 0 1 0 1 1 0}
} -result {polarity 1 first 0 after 7}

test bits-3 {bit 6 wrong and bit 7 right: the first bit is 7, not 6} -body {
    meas::judge_bits {1 0 0 1 1 0 1 0 1} {1 0 0 1 1 0 0 0 1}
} -result {polarity 0 first 7 after 1}

test bits-4 {a mid-rail DATA sample is no correct bit} -body {
    meas::judge_bits {1 0 1 1} {1 0 x 1}
} -result {polarity 0 first 3 after 0}

test bits-5 {a last bit wrong under both polarities leaves no first bit} -body {
    meas::judge_bits {1 0 1 1} {1 0 1 x}
} -result {polarity 0 first -1 after 0}

test bits-6 {unequal lengths fail} -body {
    meas::judge_bits {1 0 1} {1 0}
} -returnCodes error -match glob -result {*3 sent bits against 2 received}

test bits-7 {logic levels at 20% and 80% of the supply} -body {
    list [meas::logic_level 1.0 1.2] [meas::logic_level 0.6 1.2] [meas::logic_level 0.2 1.2]
} -result {1 x 0}

proc data_wave {delays} {
    # DATA toggles after each clock edge at 10, 20, 30 ns by the given delays
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach edge {10e-9 20e-9 30e-9} delay $delays {
        set change [expr {$edge + $delay}]
        lappend times [expr {$change - 10e-12}] $change [expr {$change + 10e-12}]
        lappend values $level 0.6 [expr {1.2 - $level}]
        set level [expr {1.2 - $level}]
    }
    lappend times 40e-9
    lappend values $level
    return [list $times $values]
}

test bits-8 {slowest clock-to-DATA delay, slow edge first} -body {
    lassign [data_wave {0.5e-9 0.3e-9 0.2e-9}] t v
    near [meas::clock_to_data {10e-9 20e-9 30e-9} $t $v 1.2] 0.5e-9 1e-12
} -result 1

test bits-9 {slowest clock-to-DATA delay, slow edge last} -body {
    lassign [data_wave {0.2e-9 0.3e-9 0.5e-9}] t v
    near [meas::clock_to_data {10e-9 20e-9 30e-9} $t $v 1.2] 0.5e-9 1e-12
} -result 1

test bits-10 {a value read outside the waveform fails} -body {
    meas::value_at {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {*outside the waveform}

test bits-11 {two wrong bits after index 2 under the better polarity} -body {
    meas::bit_errors {0 1 1 0 1 0 0 1} {1 0 1 1 1 0 1 1} 2
} -result 2

test bits-12 {an inverted burst has no errors under the other polarity} -body {
    meas::bit_errors {0 1 1 0 1 0 0 1} {1 0 0 1 0 1 1 0} 0
} -result 0

test bits-13 {the same bits judged in the other order give the same count} -body {
    list [meas::bit_errors {1 1 0 0 1} {1 0 0 1 1} 0] [meas::bit_errors {1 0 0 1 1} {1 1 0 0 1} 0]
} -result {2 2}

test bits-14 {bits before the first judged index are not counted} -body {
    list [meas::bit_errors {1 0 1 1} {0 1 1 1} 2] [meas::bit_errors {1 0 1 1} {0 1 1 1} 0]
} -result {0 2}

test bits-15 {a mid-rail bit is wrong under both polarities} -body {
    meas::bit_errors {1 0 1 1} {1 0 x 1} 0
} -result 1

test bits-16 {nothing judged past the last bit} -body {
    meas::bit_errors {1 0 1 1} {0 0 0 0} 4
} -result 0

test bits-17 {unequal lengths fail} -body {
    meas::bit_errors {1 0 1} {1 0} 0
} -returnCodes error -match glob -result {*3 sent bits against 2 received}

test bits-18 {a garbled bit before the judged ones fails} -body {
    meas::bit_errors {1 0 1} {1 2 1} 2
} -returnCodes error -match glob -result {*is not 0 or 1*}

test bits-19 {a negative first index fails} -body {
    meas::bit_errors {1 0 1} {1 0 1} -1
} -returnCodes error -match glob -result {*must be an index*}

# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------
proc phase_track {crossing dip_angle} {
    global pi
    # phase falls linearly through 20 degrees at the crossing time; every
    # 40 ns the magnitude dips to zero for 2 ns at the given angle
    set times {}
    set i_values {}
    set q_values {}
    for {set index 0} {$index <= 1600} {incr index} {
        set time [expr {$index * 0.25e-9}]
        set phase [expr {max(2.0, 20.0 - 0.5e9 * ($time - $crossing))}]
        set magnitude 0.16
        set position [expr {fmod($time, 40e-9)}]
        if {$position > 39e-9 || $position < 1e-9} {
            set magnitude 0.01
            set phase $dip_angle
        }
        lappend times $time
        lappend i_values [expr {$magnitude * cos($phase * $pi / 180.0)}]
        lappend q_values [expr {$magnitude * sin($phase * $pi / 180.0)}]
    }
    return [list $times $i_values $q_values]
}

test lock-1 {20 degrees crossed between samples at 100.4 ns} -body {
    lassign [phase_track 100.4e-9 60.0] t i q
    near [meas::lock_time $t $i $q 0.0 400e-9 240e-9] 100.4e-9 0.05e-9
} -result 1

test lock-2 {a crossing 37.3 ns later reads 37.3 ns later} -body {
    lassign [phase_track 137.7e-9 60.0] t i q
    near [meas::lock_time $t $i $q 0.0 400e-9 240e-9] 137.7e-9 0.05e-9
} -result 1

test lock-3 {low-magnitude samples at bit transitions are left out} -body {
    lassign [phase_track 100.4e-9 85.0] t i q
    near [meas::lock_time $t $i $q 0.0 400e-9 240e-9] 100.4e-9 0.05e-9
} -result 1

test lock-4 {a run that ends unlocked fails} -body {
    lassign [phase_track 500e-9 60.0] t i q
    meas::lock_time $t $i $q 0.0 400e-9 240e-9
} -returnCodes error -match glob -result {*not locked at the end*}

test lock-5 {a settling window outside the run fails} -body {
    lassign [phase_track 100.4e-9 60.0] t i q
    meas::lock_time $t $i $q 0.0 400e-9 500e-9
} -returnCodes error -match glob -result {*settling window*}

# arms at a fixed phase, the data flipping at 50 ns
proc fixed_arms {phase} {
    global pi
    set times {}
    set i_values {}
    set q_values {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 1e-9}]
        set sign [expr {$time < 50e-9 ? 1.0 : -1.0}]
        lappend times $time
        lappend i_values [expr {$sign * 0.16 * cos($phase * $pi / 180.0)}]
        lappend q_values [expr {$sign * 0.16 * sin($phase * $pi / 180.0)}]
    }
    return [list $times $i_values $q_values]
}

test arm-phase-1 {Q ahead of I by 35 degrees reads 35, either data sign} -body {
    lassign [fixed_arms 35.0] t i q
    list [near [meas::arm_phase $t $i $q 20e-9] 35.0 1e-6] [near [meas::arm_phase $t $i $q 80e-9] 35.0 1e-6]
} -result {1 1}

test arm-phase-2 {Q behind I by 35 degrees reads -35} -body {
    lassign [fixed_arms -35.0] t i q
    near [meas::arm_phase $t $i $q 20e-9] -35.0 1e-6
} -result 1

test arm-phase-3 {a phase of 120 degrees folds to -60} -body {
    lassign [fixed_arms 120.0] t i q
    near [meas::arm_phase $t $i $q 20e-9] -60.0 1e-6
} -result 1

test arm-phase-4 {arms without signal fail} -body {
    lassign [fixed_arms 35.0] t i q
    meas::arm_phase $t [lmap v $i {expr {$v * 1e-3}}] [lmap v $q {expr {$v * 1e-3}}] 20e-9
} -returnCodes error -match glob -result {*no signal*}

test arm-phase-5 {a time outside the waveform fails} -body {
    lassign [fixed_arms 35.0] t i q
    meas::arm_phase $t $i $q 200e-9
} -returnCodes error -match glob -result {*outside the waveform*}

# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
proc delayed_pole {gain pole delay sign} {
    global pi
    # T = sign * gain / (1 + j f / pole) * exp(-j 2 pi f delay)
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 100} {incr index} {
        set frequency [expr {pow(10.0, 3.0 + 0.06 * $index)}]
        set magnitude [expr {$gain / hypot(1.0, $frequency / $pole)}]
        set phase [expr {-atan($frequency / $pole) - 2.0 * $pi * $frequency * $delay}]
        lappend frequencies $frequency
        lappend real [expr {$sign * $magnitude * cos($phase)}]
        lappend imaginary [expr {$sign * $magnitude * sin($phase)}]
    }
    return [list $frequencies $real $imaginary]
}

# gain 1000 and a 10 kHz pole cross unity at 10 MHz with 90 degrees of lag
set unity [expr {10e3 * sqrt(1000.0 * 1000.0 - 1.0)}]
set pole_lag [expr {atan($unity / 10e3) * 180.0 / $pi}]

test margin-1 {30 degrees of delay at 10 MHz leaves about 60 degrees} -body {
    lassign [delayed_pole 1000.0 10e3 [expr {30.0 / 360.0 / $unity}] 1.0] f re im
    set result [meas::phase_margin $f $re $im]
    list [near [dict get $result unity_hz] $unity 0.1e6] \
        [near [dict get $result pm_deg] [expr {180.0 - $pole_lag - 30.0}] 0.5]
} -result {1 1}

test margin-2 {twice the delay takes 60 degrees, not 30} -body {
    lassign [delayed_pole 1000.0 10e3 [expr {60.0 / 360.0 / $unity}] 1.0] f re im
    near [dict get [meas::phase_margin $f $re $im] pm_deg] [expr {180.0 - $pole_lag - 60.0}] 0.5
} -result 1

test margin-3 {a loop with its sign swapped fails} -body {
    lassign [delayed_pole 1000.0 10e3 1e-9 -1.0] f re im
    meas::phase_margin $f $re $im
} -returnCodes error -match glob -result {*not negative feedback}

test margin-4 {a loop that never falls through 1 fails} -body {
    lassign [delayed_pole 1e9 10e3 1e-15 1.0] f re im
    meas::phase_margin $f $re $im
} -returnCodes error -match glob -result {*never falls through 1}

test margin-5 {a loop below 1 everywhere fails} -body {
    lassign [delayed_pole 0.5 10e3 1e-15 1.0] f re im
    meas::phase_margin $f $re $im
} -returnCodes error -match glob -result {*below 1 at the lowest frequency}

# ----------------------------------------------------------------------------
# Costas loop gain
# ----------------------------------------------------------------------------
proc pi_filter {resistance capacitance} {
    global pi
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 120} {incr index} {
        set frequency [expr {pow(10.0, 4.0 + 0.04 * $index)}]
        lappend frequencies $frequency
        lappend real $resistance
        lappend imaginary [expr {-1.0 / (2.0 * $pi * $frequency * $capacitance)}]
    }
    return [list $frequencies $real $imaginary]
}

# kd R kv = 10 MHz with a resistor alone and no arm pole
test costas-1 {a resistor filter crosses at kd R kv with 90 degrees} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    lassign [meas::costas_loop_gain $f $re $im 10e-6 1e9 1e15 1e15] lre lim
    set result [meas::phase_margin $f $lre $lim 2]
    list [near [dict get $result unity_hz] 10e6 0.05e6] [near [dict get $result pm_deg] 90.0 0.5]
} -result {1 1}

test costas-2 {twice kd gives twice the crossover} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    lassign [meas::costas_loop_gain $f $re $im 20e-6 1e9 1e15 1e15] lre lim
    near [dict get [meas::phase_margin $f $lre $lim 2] unity_hz] 20e6 0.1e6
} -result 1

test costas-3 {an arm pole at the crossover takes 45 degrees} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    set kv [expr {10e6 * sqrt(2.0) / (10e-6 * 1000.0)}]
    lassign [meas::costas_loop_gain $f $re $im 10e-6 $kv 10e6 1e15] lre lim
    set result [meas::phase_margin $f $lre $lim 2]
    list [near [dict get $result unity_hz] 10e6 0.1e6] [near [dict get $result pm_deg] 45.0 0.5]
} -result {1 1}

# zero at 1.5 MHz, crossover well above it: margin is atan(fc / fz)
test costas-4 {the PI zero leaves atan(fc/fz) of margin} -body {
    set capacitance [expr {1.0 / (2.0 * $pi * 1.5e6 * 4200.0)}]
    lassign [pi_filter 4200.0 $capacitance] f re im
    lassign [meas::costas_loop_gain $f $re $im 10e-6 300e6 1e15 1e15] lre lim
    set result [meas::phase_margin $f $lre $lim 2]
    set unity [dict get $result unity_hz]
    near [dict get $result pm_deg] [expr {atan($unity / 1.5e6) * 180.0 / $pi}] 0.5
} -result 1

test costas-8 {a tuning pole at the crossover takes 45 degrees, as the arm pole does} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    set kv [expr {10e6 * sqrt(2.0) / (10e-6 * 1000.0)}]
    lassign [meas::costas_loop_gain $f $re $im 10e-6 $kv 1e15 10e6] lre lim
    set result [meas::phase_margin $f $lre $lim 2]
    list [near [dict get $result unity_hz] 10e6 0.1e6] [near [dict get $result pm_deg] 45.0 0.5]
} -result {1 1}

test costas-9 {a missing tuning pole fails} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    meas::costas_loop_gain $f $re $im 10e-6 1e9 30e6 {}
} -returnCodes error -match glob -result {*kv_pole must be a positive number*}

test costas-5 {a filter of the wrong sign fails} -body {
    lassign [pi_filter -1000.0 -1e-9] f re im
    lassign [meas::costas_loop_gain $f $re $im 10e-6 1e9 1e15 1e15] lre lim
    meas::phase_margin $f $lre $lim 2
} -returnCodes error -match glob -result {*not negative feedback}

test costas-6 {a missing gain fails} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    meas::costas_loop_gain $f $re $im {} 1e9 30e6 1e15
} -returnCodes error -match glob -result {*kd must be a positive number*}

test costas-7 {an unequal sweep fails} -body {
    lassign [pi_filter 1000.0 1e-3] f re im
    meas::costas_loop_gain $f [lrange $re 1 end] $im 10e-6 1e9 30e6 1e15
} -returnCodes error -match glob -result {*unequal or empty*}

# ----------------------------------------------------------------------------
# VCO tuning response
# ----------------------------------------------------------------------------
# LO at f0 whose frequency follows kv times the control through one pole,
# with a settling step of 20 MHz and 7 ns on top; the control is the sum of
# 10 mV tones. Returns times, LO and control.
proc modulated_lo {f0 kv pole tones {step 25e-12} {stop 100e-9} {settle 20e6}} {
    global pi
    set times {}
    set signal {}
    set control {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {2.0 * $pi * ($f0 * $time + $settle * 7e-9 * (1.0 - exp(-$time / 7e-9)))}]
        set level 0.6
        foreach tone $tones {
            set ratio [expr {$tone / $pole}]
            set gain [expr {$kv / sqrt(1.0 + $ratio * $ratio)}]
            set lag [expr {atan($ratio)}]
            set phase [expr {$phase + 0.01 * $gain / $tone * sin(2.0 * $pi * $tone * $time - $lag)}]
            set level [expr {$level + 0.01 * cos(2.0 * $pi * $tone * $time)}]
        }
        lappend times $time
        lappend signal [expr {sin($phase)}]
        lappend control $level
    }
    return [list $times $signal $control]
}

set tuning_tones {37.5e6 62.5e6 87.5e6}

test tuning-1 {tones through a 150 MHz pole give back its gains and lags} -body {
    lassign [modulated_lo 1e9 600e6 150e6 $tuning_tones] times signal control
    set responses [meas::tone_response $times $signal $control $tuning_tones 20e-9 100e-9]
    set checks {}
    foreach response $responses {
        set ratio [expr {[dict get $response frequency] / 150e6}]
        lappend checks [near [dict get $response gain] [expr {600e6 / sqrt(1.0 + $ratio * $ratio)}] 6e6] \
            [near [dict get $response phase_deg] [expr {-atan($ratio) * 180.0 / $pi}] 1.0]
    }
    set checks
} -result {1 1 1 1 1 1}

test tuning-2 {the pole and the DC gain from the tones} -body {
    lassign [modulated_lo 1e9 600e6 150e6 $tuning_tones] times signal control
    set fit [meas::pole_fit [meas::tone_response $times $signal $control $tuning_tones 20e-9 100e-9]]
    list [near [dict get $fit pole] 150e6 4.5e6] [near [dict get $fit gain] 600e6 12e6] \
        [expr {[dict get $fit misfit_deg] < 1.0}]
} -result {1 1 1}

test tuning-3 {a slower pole reads slower, not a factor of 2 off} -body {
    lassign [modulated_lo 1e9 300e6 60e6 $tuning_tones] times signal control
    set fit [meas::pole_fit [meas::tone_response $times $signal $control $tuning_tones 20e-9 100e-9]]
    list [near [dict get $fit pole] 60e6 1.8e6] [near [dict get $fit gain] 300e6 6e6]
} -result {1 1}

test tuning-4 {a frequency that falls with the control reads 180 degrees off} -body {
    lassign [modulated_lo 1e9 -600e6 1e12 {12.5e6}] times signal control
    set response [lindex [meas::tone_response $times $signal $control {12.5e6} 20e-9 100e-9] 0]
    list [near [dict get $response gain] 600e6 6e6] [near [expr {abs([dict get $response phase_deg])}] 180.0 1.0]
} -result {1 1}

test tuning-5 {a control without the tone fails} -body {
    lassign [modulated_lo 1e9 600e6 150e6 $tuning_tones] times signal control
    meas::tone_response $times $signal [lrepeat [llength $times] 0.6] $tuning_tones 20e-9 100e-9
} -returnCodes error -match glob -result {*carries no tone*}

test tuning-6 {a window too short for the fit fails} -body {
    lassign [modulated_lo 1e9 600e6 150e6 $tuning_tones] times signal control
    meas::tone_response $times $signal $control $tuning_tones 20e-9 30e-9
} -returnCodes error -match glob -result {*periods between*}

test tuning-7 {a garbled control fails} -body {
    lassign [modulated_lo 1e9 600e6 150e6 $tuning_tones] times signal control
    lset control 100 garbled
    meas::tone_response $times $signal $control $tuning_tones 20e-9 100e-9
} -returnCodes error -result {meas: the control holds something other than a number: garbled}

test tuning-8 {tones that lead fail the pole fit} -body {
    meas::pole_fit [list [dict create frequency 12.5e6 gain 6e8 phase_deg 3.0] \
        [dict create frequency 37.5e6 gain 6e8 phase_deg 8.0]]
} -returnCodes error -match glob -result {*no lag*}

test tuning-9 {a response without its phase fails the pole fit} -body {
    meas::pole_fit [list [dict create frequency 12.5e6 gain 6e8] [dict create frequency 37.5e6 gain 6e8]]
} -returnCodes error -match glob -result {*without phase_deg}

# ----------------------------------------------------------------------------
# Filter amplifier and PI network
# ----------------------------------------------------------------------------
proc single_pole {gain unity sign} {
    # G = sign * gain / (1 + j f gain / unity)
    set frequencies {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 120} {incr index} {
        set frequency [expr {pow(10.0, 3.0 + 0.05 * $index)}]
        set x [expr {$frequency * $gain / $unity}]
        set denominator [expr {1.0 + $x * $x}]
        lappend frequencies $frequency
        lappend real [expr {$sign * $gain / $denominator}]
        lappend imaginary [expr {-$sign * $gain * $x / $denominator}]
    }
    return [list $frequencies $real $imaginary]
}

test network-1 {gain 2000 and unity at 180 MHz} -body {
    lassign [single_pole 2000.0 180e6 -1.0] f re im
    set result [meas::amplifier_gain $f $re $im]
    list [near [dict get $result gain] 2000.0 1.0] [near [dict get $result unity_hz] 180e6 2e6]
} -result {1 1}

test network-2 {half the unity frequency reads half} -body {
    lassign [single_pole 2000.0 90e6 -1.0] f re im
    near [dict get [meas::amplifier_gain $f $re $im] unity_hz] 90e6 1e6
} -result 1

test network-3 {an amplifier below 1 at the lowest frequency fails} -body {
    lassign [single_pole 0.5 1e6 -1.0] f re im
    meas::amplifier_gain $f $re $im
} -returnCodes error -match glob -result {*gain is 0.4999* at the lowest frequency}

test network-4 {a sweep that ends above 1 fails} -body {
    lassign [single_pole 2000.0 180e12 -1.0] f re im
    meas::amplifier_gain $f $re $im
} -returnCodes error -match glob -result {*never falls through 1}

test network-5 {an unequal sweep fails} -body {
    lassign [single_pole 2000.0 180e6 -1.0] f re im
    meas::amplifier_gain $f [lrange $re 1 end] $im
} -returnCodes error -match glob -result {*unequal or too short*}

proc closed_network {frequency resistance capacitance g_real g_imaginary} {
    global pi
    # Z = -Zf A / (1 + A) with A = -G and Zf = R + 1 / (j w C)
    set zf_real $resistance
    set zf_imaginary [expr {-1.0 / (2.0 * $pi * $frequency * $capacitance)}]
    set a_real [expr {-$g_real}]
    set a_imaginary [expr {-$g_imaginary}]
    set d_real [expr {1.0 + $a_real}]
    set d_imaginary $a_imaginary
    set d_square [expr {$d_real * $d_real + $d_imaginary * $d_imaginary}]
    set ratio_real [expr {($a_real * $d_real + $a_imaginary * $d_imaginary) / $d_square}]
    set ratio_imaginary [expr {($a_imaginary * $d_real - $a_real * $d_imaginary) / $d_square}]
    return [list [expr {-($zf_real * $ratio_real - $zf_imaginary * $ratio_imaginary)}] \
        [expr {-($zf_real * $ratio_imaginary + $zf_imaginary * $ratio_real)}]]
}

test network-6 {2.2 kohm and 50 pF through an amplifier of gain 20 at -60 degrees} -body {
    set g_real [expr {-20.0 * cos(-60.0 * $pi / 180.0)}]
    set g_imaginary [expr {-20.0 * sin(-60.0 * $pi / 180.0)}]
    lassign [closed_network 1e6 2200.0 50e-12 $g_real $g_imaginary] z_real z_imaginary
    set result [meas::pi_network 1e6 $z_real $z_imaginary $g_real $g_imaginary]
    list [near [dict get $result r] 2200.0 0.01] [near [dict get $result c] 50e-12 1e-16]
} -result {1 1}

test network-7 {the gain correction matters: 4.4 kohm and 25 pF at gain 5} -body {
    lassign [closed_network 1e6 4400.0 25e-12 -5.0 0.0] z_real z_imaginary
    set result [meas::pi_network 1e6 $z_real $z_imaginary -5.0 0.0]
    list [near [dict get $result r] 4400.0 0.01] [near [dict get $result c] 25e-12 1e-16] \
        [near [expr {-$z_real}] 4400.0 100.0]
} -result {1 1 0}

test network-8 {a transimpedance of the wrong sign fails} -body {
    lassign [closed_network 1e6 2200.0 50e-12 -1000.0 0.0] z_real z_imaginary
    meas::pi_network 1e6 [expr {-$z_real}] [expr {-$z_imaginary}] -1000.0 0.0
} -returnCodes error -match glob -result {*no series RC*}

test network-9 {a garbled value fails} -body {
    meas::pi_network 1e6 nan-ish 1.0 -1000.0 0.0
} -returnCodes error -match glob -result {*is not a number}

test network-10 {a zero gain fails} -body {
    meas::pi_network 1e6 -2200.0 3000.0 0.0 0.0
} -returnCodes error -match glob -result {*gain is zero}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# 2 ns window means of final + step exp(-(t - start)/tau), from 1 ns after start
proc settled {final step tau} {
    set centres {}
    set means {}
    for {set index 0} {$index < 7} {incr index} {
        set from [expr {1e-9 + 2e-9 * $index}]
        set centre [expr {$from + 1e-9}]
        set mean [expr {$final + $step * $tau / 2e-9 * (exp(-$from / $tau) - exp(-($from + 2e-9) / $tau))}]
        lappend centres [expr {10e-9 + $centre}]
        lappend means $mean
    }
    return [list $centres $means]
}

test settling-1 {a 3 MHz step with 5 ns reads 3 MHz and 5 ns} -body {
    lassign [settled 2000e6 3e6 5e-9] centres means
    set fit [meas::settling $centres $means 2e-9 10e-9]
    list [near [dict get $fit step] 3e6 3e4] [near [dict get $fit tau] 5e-9 0.1e-9] \
        [near [dict get $fit final] 2000e6 1e4]
} -result {1 1 1}

test settling-2 {a falling step keeps its sign, and 2.5 ns is not 5 ns} -body {
    lassign [settled 2000e6 -1.5e6 2.5e-9] centres means
    set fit [meas::settling $centres $means 2e-9 10e-9]
    list [near [dict get $fit step] -1.5e6 2e4] [near [dict get $fit tau] 2.5e-9 0.05e-9]
} -result {1 1}

test settling-3 {a flat frequency reads no step} -body {
    set fit [meas::settling {11e-9 13e-9 15e-9 17e-9} {2e9 2e9 2e9 2e9} 2e-9 10e-9]
    list [near [dict get $fit step] 0.0 1.0] [near [dict get $fit final] 2e9 1.0]
} -result {1 1}

test settling-4 {three windows are too few} -body {
    meas::settling {11e-9 13e-9 15e-9} {3 2 1} 2e-9 10e-9
} -returnCodes error -match glob -result {*need 4}

test settling-5 {unequal lists fail} -body {
    meas::settling {11e-9 13e-9 15e-9 17e-9} {3 2 1} 2e-9 10e-9
} -returnCodes error -match glob -result {*against 3 means}

test settling-6 {a garbled mean fails} -body {
    meas::settling {11e-9 13e-9 15e-9 17e-9} {3 2 x 1} 2e-9 10e-9
} -returnCodes error -match glob -result {*not a number}

test settling-7 {windows before the start fail} -body {
    meas::settling {1e-9 3e-9 5e-9 7e-9} {4 3 2 1} 2e-9 10e-9
} -returnCodes error -match glob -result {*do not follow the start}

# ----------------------------------------------------------------------------
# Sweeps and slicing
# ----------------------------------------------------------------------------
test sliced-1 {an arm's sign at each edge, late edges included} -body {
    meas::sliced_bits {0 1 2 3} {-1 1 1 -1} {0.2 1.0 2.9}
} -result {0 1 0}

test sliced-2 {no edge fails} -body {
    meas::sliced_bits {0 1} {1 1} {}
} -returnCodes error -match glob -result {*no clock edge*}

test sliced-3 {an edge past the waveform fails} -body {
    meas::sliced_bits {0 1} {1 1} {2}
} -returnCodes error -match glob -result {*outside the waveform}

test extreme-1 {the latest and the fewest, in both orders} -body {
    list [meas::extreme {1 2 3} {68.2 308.8 228.8} max] [meas::extreme {1 2 3} {228.8 308.8 68.2} max] \
        [meas::extreme {1 2 3} {15 9 11} min] [meas::extreme {1 2 3} {11 9 15} min]
} -result {{2 308.8} {2 308.8} {2 9} {2 9}}

test extreme-2 {a tie keeps the first point} -body {
    meas::extreme {-1 0 1} {5 7 7} max
} -result {0 7}

test extreme-3 {an unknown kind, unequal lists and a garbled figure fail} -body {
    list [catch {meas::extreme {1} {2} worst}] [catch {meas::extreme {1 2} {2} max}] \
        [catch {meas::extreme {1 2} {2 x} max}]
} -result {1 1 1}

test jump-1 {the slip boundary lies at the largest step, up or down} -body {
    list [meas::largest_jump {54.5 55.0 55.5 56.0} {68.2 68.2 308.8 228.8}] \
        [meas::largest_jump {54.5 55.0 55.5 56.0} {228.8 308.8 68.2 68.2}]
} -result {{55.25 240.60000000000002} {55.25 240.60000000000002}}

test jump-2 {a smaller step elsewhere is not taken} -body {
    lindex [meas::largest_jump {0 1 2 3} {28 68 68 228}] 0
} -result 2.5

test jump-3 {one point, unequal lists and a garbled value fail} -body {
    list [catch {meas::largest_jump {1} {2}}] [catch {meas::largest_jump {1 2} {2}}] \
        [catch {meas::largest_jump {1 2} {2 y}}]
} -result {1 1 1}

test polarity-1 {the change lies between the two points, either way round} -body {
    list [meas::polarity_change {-85.0 -84.5 -84.0} {0 1 1}] \
        [meas::polarity_change {88.5 89.0 89.5} {1 1 0}]
} -result {{-84.75 1} {89.25 1}}

test polarity-2 {a point with no polarity is skipped, and the first change is taken} -body {
    list [meas::polarity_change {0 1 2 3 4} {0 -1 1 0 0}] \
        [meas::polarity_change {0 1 2} {1 -1 1}]
} -result {{1.0 1} {{} 0}}

test polarity-3 {unequal lists, a garbled point and a polarity of 2 fail} -body {
    list [catch {meas::polarity_change {1 2} {0}}] [catch {meas::polarity_change {1 x} {0 1}}] \
        [catch {meas::polarity_change {1 2} {0 2}}]
} -result {1 1 1}

cleanupTests
