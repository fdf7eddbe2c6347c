# ============================================================================
# burst.tcl        whole-core burst acquisition on transistors
# ============================================================================

set root [pwd]
source [file join $root meas meas.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches blocks.tcl]
source [file join $root benches model.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set supply      [spice::environment SIGNOFF_VDD]
set offset_mhz  [spice::environment SIGNOFF_OFFSET_MHZ]
set run_folder  [spice::environment SIGNOFF_DIR]
set corner      [spice::environment SIGNOFF_CORNER]
set sample      [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

set burst_start 2e-9        ;# EN and the first bit start together
set window      760e-9
set bit_time    40e-9
set clock_point 0.7         ;# BITCLK rises at 70% of each bit
set flip_delay  1e-9        ;# FLIP after BITCLK's rise, as bist under d_cosim in test_mode
set amplitude   0.1         ;# at the 50 ohm source
set max_step    4e-12       ;# same in every run, so the step's frequency error cancels
set target_deg  [expr {$offset_mhz >= 0 ? 80.0 : -80.0}]
set search_time 110e-9      ;# RELEASE at slow_hot (about 84 ns) plus the 16 ns centre window

# I mixer gates (inside the gilbert cell, after the coupling capacitors)
set lo_gate_p   xcore.xmix_i.lo_gp
set lo_gate_n   xcore.xmix_i.lo_gn
set rf_gate_p   xcore.xmix_i.rf_gp
set rf_gate_n   xcore.xmix_i.rf_gn

set pattern [spice::read_pattern [file join $root tests cases prbs7.txt]]
set bit_count [expr {int(floor(($window - $clock_point * $bit_time) / $bit_time)) + 1}]
set sent [lrange $pattern 0 [expr {$bit_count - 1}]]

spice::write_init $run_folder

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
proc band_sources {band} {
    set lines {}
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]
        lappend lines "vband$bit band${bit}_src 0 $level" "rband$bit band${bit}_src band$bit 300"
    }
    return [join $lines "\n"]
}

# FLIP levels per bit through 300 ohm with 100 ps edges. As bist does, each
# bit is launched just after the BITCLK edge that samples the bit before it,
# so it has almost a whole bit to reach the latch.
proc flip_source {bits start bit_time} {
    global supply clock_point flip_delay
    if {[llength $bits] == 0} {
        return "rflip   flip 0 300"
    }
    set high [format %.4f $supply]
    set points [list 0 [expr {[lindex $bits 0] ? $high : 0}]]
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            set edge [expr {$start + ($index - 1 + $clock_point) * $bit_time + $flip_delay}]
            lappend points [format %.6e [expr {$edge - 50e-12}]] [expr {$previous ? $high : 0}] \
                [format %.6e [expr {$edge + 50e-12}]] [expr {$bit ? $high : 0}]
        }
        set previous $bit
        incr index
    }
    return "vflip   flip_src 0 pwl([join $points " "])\nrflip   flip_src flip 300"
}

proc core_deck {name band carrier_hz phase_deg bits stop saves {flip_bits {}} {gate 1}} {
    global burst_start bit_time clock_point amplitude max_step window
    set clock_delay [expr {$burst_start + $clock_point * $bit_time - 50e-12}]
    set wave [spice::envelope $bits $burst_start $bit_time]
    set body [subst {
* supply
vsupply vdd 0 {vdd}

* EN with the burst, 100 ps edges through 200 ohm
ven     en_src 0 pulse(0 {vdd} [format %.6e [expr {$burst_start - 50e-12}]] 100p 100p 1 2)
ren     en_src en 200

[band_sources $band]

* FLIP, tied low unless the pattern drives it
[flip_source $flip_bits $burst_start $bit_time]

* BITCLK from the radio, rising at 70% of each bit
vclk    clk_src 0 pulse(0 {vdd} [format %.6e $clock_delay] 100p 100p 19.9n 40n)
rclk    clk_src bitclk 200

* burst from a 50 ohm source
venv    envelope 0 pwl([join $wave " "])
brf     rf_src 0 v = $amplitude * $gate * v(envelope) * sin(2 * pi * [format %.9e $carrier_hz] * (time - [format %.6e $burst_start]) + [format %.9f [expr {$phase_deg * acos(-1) / 180.0}]])
rrf     rf_src rfin 50

xcore   vdd 0 rfin en band2 band1 band0 bitclk data flip sikloop_core

.control
save $saves
tran $max_step [format %.6e $stop] 0 $max_step
rusage all
}]
    return $body
}

# Deck of one run on the chosen band and carrier at a carrier phase; the
# burst's bits go on the envelope, and flip_bits, when given, on FLIP
proc long_body {name bits flip_bits phase_deg stop} {
    global chosen carrier_hz search_saves search_lets
    set saves "$search_saves v(xcore.arm_i_p) v(xcore.arm_i_n) v(xcore.arm_q_p) v(xcore.arm_q_n) v(data) v(bitclk) v(xcore.vctrl) v(xcore.vmid) i(vsupply)"
    set body [core_deck $name $chosen $carrier_hz $phase_deg $bits $stop $saves $flip_bits]
    append body "$search_lets
let arm_i = v(xcore.arm_i_p) - v(xcore.arm_i_n)
let arm_q = v(xcore.arm_q_p) - v(xcore.arm_q_n)
let data = v(data)
let bitclk = v(bitclk)
let control = v(xcore.vctrl) - v(xcore.vmid)
let supply_current = -i(vsupply)
wrdata $name.txt lo carrier release ready arm_i arm_q data bitclk control supply_current
.endc
"
    return $body
}

# Table of a finished run, with its last point, which rounding can put a
# hair before the asked stop
proc long_table {name stop} {
    global run_folder
    set table [meas::read_table [file join $run_folder $name.txt] time lo carrier release ready arm_i arm_q data bitclk control supply_current]
    set times [meas::column $table time]
    if {[lindex $times end] < $stop - 10e-12} {
        error "burst: the $name run ended at [lindex $times end], before $stop"
    }
    return $table
}

# One run over the whole window unless a stop is given
proc long_run {name bits flip_bits phase_deg {stop ""}} {
    global burst_start window run_folder
    if {$stop eq ""} {
        set stop [expr {$burst_start + $window}]
    }
    set log [spice::run $run_folder $name [long_body $name $bits $flip_bits $phase_deg $stop]]
    return [dict create table [long_table $name $stop] cpu [spice::analysis_seconds $log]]
}

# Bits read just before the next BITCLK edge, judged against sent
proc read_bits {table} {
    global sent bit_count supply window burst_start
    set times [meas::column $table time]
    set stop [lindex $times end]
    set edges [meas::crossings $times [meas::column $table bitclk] [expr {$supply / 2.0}] rise]
    if {[llength $edges] != $bit_count} {
        error "burst: [llength $edges] BITCLK edges, expected $bit_count"
    }
    set data [meas::column $table data]
    set received {}
    foreach edge $edges next [concat [lrange $edges 1 end] [list {}]] {
        set read_time [expr {$next eq "" ? $stop : $next - 1e-9}]
        lappend received [meas::logic_level [meas::value_at $times $data $read_time] $supply]
    }
    set verdict [meas::judge_bits $sent $received]
    set first [dict get $verdict first]
    if {$first < 0} {
        set first_bit_ns [expr {$window * 1e9}]
        set bits_after 0
    } else {
        set delay [meas::clock_to_data $edges $times $data $supply]
        set first_bit_ns [expr {([lindex $edges $first] + $delay - $burst_start) * 1e9}]
        set bits_after [dict get $verdict after]
    }
    return [dict create received $received polarity [dict get $verdict polarity] \
        first_bit_ns $first_bit_ns bits_after $bits_after]
}

# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
set search_saves "v(rf_src) v($lo_gate_p) v($lo_gate_n) v($rf_gate_p) v($rf_gate_n) v(xcore.release) v(xcore.ready)"
set search_lets [join [list \
    "let lo = v($lo_gate_p) - v($lo_gate_n)" \
    "let carrier = v($rf_gate_p) - v($rf_gate_n)" \
    "let source = v(rf_src)" \
    "let release = v(xcore.release)" \
    "let ready = v(xcore.ready)"] "\n"]

# The probe carrier stops as RELEASE's second delay stage starts (drive2
# in the bias cell), 14 to 30 ns before RELEASE. Stopped at RELEASE itself,
# its beat still stood in the arm filters and charged C once the filter was
# freed, which moved the centre by up to 1 MHz at slow_hot.
proc search_run {band probe_hz} {
    global search_saves search_lets search_time run_folder supply burst_start
    set bits [lrepeat 3 1]
    set gate [format "0.5 * (1 - tanh(40 * (v(xcore.xbias.drive2) - %.4f)))" [expr {$supply / 2.0}]]
    set body [core_deck search_$band $band $probe_hz 0.0 $bits $search_time \
        "$search_saves v(xcore.vctrl) v(xcore.vmid) v(xcore.xbias.drive2)" {} $gate]
    append body "$search_lets\nlet control = v(xcore.vctrl) - v(xcore.vmid)\nlet gate = v(xcore.xbias.drive2)\n"
    append body "wrdata search_$band.txt lo carrier source release ready control gate\n.endc\n"
    spice::run $run_folder search_$band $body
    set table [meas::read_table [file join $run_folder search_$band.txt] time lo carrier source release ready control gate]
    set times [meas::column $table time]
    set gate_off [meas::crossings $times [meas::column $table gate] [expr {$supply / 2.0}] rise]
    if {[llength $gate_off] != 1} {
        error "burst: the probe's gate did not close once in the band search"
    }
    set gate_off [lindex $gate_off 0]

    set release [meas::crossings $times [meas::column $table release] [expr {$supply / 2.0}] rise]
    set ready [meas::crossings $times [meas::column $table ready] [expr {$supply / 2.0}] rise]
    if {[llength $release] != 1 || [llength $ready] != 1} {
        error "burst: READY or RELEASE did not rise once in the band search"
    }
    set release [lindex $release 0]
    set ready [lindex $ready 0]
    # The band centre is the free-running frequency after RELEASE. The drift is how far the VCO still was from it over the 8 ns before
    # RELEASE.
    if {$release - 8e-9 < $ready} {
        error "burst: RELEASE follows READY too closely to measure the drift"
    }
    if {$release + 16e-9 > [lindex $times end]} {
        error "burst: the band search ends before the VCO's centre is measured"
    }
    set lo [meas::column $table lo]
    set centre [meas::frequency $times $lo [expr {$release + 4e-9}] [expr {$release + 16e-9}]]
    set control [meas::average $times [meas::column $table control] [expr {$release + 4e-9}] [expr {$release + 16e-9}]]
    set before [meas::frequency $times $lo [expr {$release - 8e-9}] $release]
    set lo_phase [meas::phase_at $times $lo $release]
    set path [meas::phase_difference $times [meas::column $table source] \
        $times [meas::column $table carrier] [expr {$gate_off - 8.5e-9}] [expr {$gate_off - 0.5e-9}]]
    return [dict create band $band centre $centre control $control drift [expr {$before - $centre}] \
        release $release ready $ready lo_phase $lo_phase path $path]
}

# Band nearest 2.00 GHz from VCO-alone runs at VMID, then the centre, the
# drift and the LO phase at RELEASE from one whole-core run of that band.
# The centre is taken in the core, since the VCO-alone runs read it some
# MHz away, about half of the 4 MHz offset.
set search_started [clock milliseconds]
set found [blocks::nearest_band [list apply {{folder band} {
    dict create band $band centre [blocks::vco_frequency $folder $band 0]
}} $run_folder]]
set chosen [dict get $found band]
# The probe carrier gives the front end's phase at RELEASE, at about the
# burst's own carrier frequency.
set search [search_run $chosen [expr {[dict get $found centre] + $offset_mhz * 1e6}]]
set search_seconds [expr {([clock milliseconds] - $search_started) / 1000.0}]
set centre [dict get $search centre]
set release [dict get $search release]
set carrier_hz [expr {$centre + $offset_mhz * 1e6}]

# Carrier phase that puts the LO against the carrier at the I mixer's
# gates at target degrees at RELEASE
proc carrier_phase {target} {
    global carrier_hz release burst_start search
    set carrier_at_release [expr {360.0 * $carrier_hz * ($release - $burst_start) + [dict get $search path]}]
    return [meas::wrap [expr {$target + [dict get $search lo_phase] - $carrier_at_release}] 360.0]
}
set phase_deg [carrier_phase $target_deg]

# Loop model at the chosen band. f0 is the VCO at vctrl = VMID: the band
# search's centre less K_v times the control voltage that the loop already
# held in the centre's window, where the far carrier and the filter's
# offsets leave it some mV off VMID. Until RELEASE the VCO runs at the
# centre plus the search's drift, and the model's phase turns at that slip
# from time 0, so that its arm filters carry the same lag as the core's
# when the loop is freed. A model held still until RELEASE starts with its
# arms some 15 degrees further on, and at +4 MHz its lock time then jumped
# between 135 and 173 ns for changes of 0.3 degrees in the start phase.
proc model_setup {} {
    global run_folder chosen centre search
    set osdi [model::compile $run_folder]
    spice::write_init $run_folder [list $osdi]
    set figures [blocks::loop_figures $run_folder $chosen]
    set f0 [expr {$centre - [dict get $figures kv_mhz_per_v] * 1e6 * [dict get $search control]}]
    dict set figures f_centre_mhz [expr {$f0 / 1e6}]
    dict set figures start_error_hz [expr {$centre + [dict get $search drift] - $f0}]
    return $figures
}

# Model bursts that differ in their start phase alone, one deck; starts
# holds instance names and start phases
proc model_run {name figures starts} {
    global supply release sent burst_start bit_time carrier_hz window run_folder
    set offset [expr {$carrier_hz - [dict get $figures f_centre_mhz] * 1e6}]
    set lines [list [model::card loop $figures $supply] \
        "vreleased released 0 pwl(0 0 [format %.6e $release] 0 [format %.6e [expr {$release + 10e-12}]] [format %.4f $supply])"]
    set vectors {}
    set names {}
    foreach {instance phase} $starts {
        lappend lines [model::instance $instance loop [spice::envelope $sent $burst_start $bit_time] released \
            $offset $phase [dict get $figures start_error_hz]]
        lappend vectors [model::arm_vectors $instance]
        lappend names i_$instance q_$instance
    }
    set body [join $lines "\n"]
    append body [subst {
.options method=gear reltol=1e-4
.control
tran 1n [format %.6e [expr {$burst_start + $window}]] 0 0.25n
[join $vectors "\n"]
wrdata $name.txt [join $names " "]
.endc
}]
    spice::run $run_folder $name $body 0
    return [meas::read_table [file join $run_folder $name.txt] time {*}$names]
}

# Model runs from start, shifted each time by the model's arm phase at
# RELEASE less the core's (arm, degrees), until the two agree within
# tolerance degrees, passes runs at most. Returns the last run's shift, the
# difference left, its table, the count of runs and the model's arm phase.
proc model_matched {name figures start arm tolerance {passes 4}} {
    global release
    set shift 0.0
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set table [model_run $name $figures [list burst [expr {$start + $shift}]]]
        set model_arm [meas::arm_phase [meas::column $table time] [meas::column $table i_burst] \
            [meas::column $table q_burst] $release]
        set difference [meas::wrap [expr {$arm - $model_arm}] 180.0]
        if {abs($difference) < $tolerance || $pass == $passes} {
            break
        }
        set shift [expr {$shift + $difference}]
    }
    return [list $shift $difference $table $pass $model_arm]
}

# The start-phase sweep takes the band search and the procs alone
if {[info exists burst_sweep]} {
    return
}

set run [long_run burst $sent {} $phase_deg]
set cpu [dict get $run cpu]
set table [dict get $run table]
set times [meas::column $table time]
set stop [lindex $times end]
set half [expr {$supply / 2.0}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set bits [read_bits $table]
set received [dict get $bits received]
set first_bit_ns [dict get $bits first_bit_ns]
set bits_after [dict get $bits bits_after]

# last four bits
set settle_from [expr {$stop - 4 * $bit_time}]
set power_mw [expr {1e3 * $supply * [meas::average $times [meas::column $table supply_current] $settle_from $stop]}]
set lo [meas::column $table lo]
set carrier [meas::column $table carrier]
set phase_error [meas::static_phase $table $settle_from $stop]
set release_phase [meas::phase_difference $times $lo $times $carrier [expr {$release - 4e-9}] $release 180]

# start error at READY and at release
set ready_time [lindex [meas::crossings $times [meas::column $table ready] $half rise] 0]
set control [meas::column $table control]
set release_error_mv [expr {1e3 * [meas::value_at $times $control $ready_time]}]
set release_step_mv [expr {1e3 * [meas::value_at $times $control [expr {$release + 2e-9}]]}]

puts "band = $chosen"
puts [format "vco_alone_mhz = %.3f" [expr {[dict get $found centre] / 1e6}]]
puts [format "centre_mhz = %.3f" [expr {$centre / 1e6}]]
puts [format "centre_drift_mhz = %.3f" [expr {abs([dict get $search drift]) / 1e6}]]
puts [format "release_ns = %.2f" [expr {($release - $burst_start) * 1e9}]]
puts [format "release_phase_deg = %.1f" $release_phase]
puts [format "release_error_mv = %.2f" $release_error_mv]
puts [format "release_step_mv = %.2f" $release_step_mv]
puts "bits sent     [join $sent {}]"
puts "bits received [join $received {}]"
puts "polarity = [dict get $bits polarity]"
puts [format "first_bit_ns = %.1f" $first_bit_ns]
puts "bits_after = $bits_after"
puts [format "power_mw = %.3f" $power_mw]
puts [format "phase_error_deg = %.2f" $phase_error]
set lock {}
if {[catch {meas::lock_time $times [meas::column $table arm_i] [meas::column $table arm_q] $burst_start $stop $settle_from} message]} {
    puts "lock not reached: $message"
} else {
    set lock $message
    puts [format "lock_ns = %.1f" [expr {($lock - $burst_start) * 1e9}]]
}
puts [format "search_s = %.1f" $search_seconds]
puts [format "cpu_s = %.1f" $cpu]

# ----------------------------------------------------------------------------
# Crossed path
# ----------------------------------------------------------------------------
# An unmodulated carrier with the pattern on FLIP, so the modulator's
# crossed path is demodulated. Its rows (flip_acquire, flip_track) judge
# typical at +4 MHz only, so that run alone makes it, on the same band
# search. As a bench of its own it queued behind every other run in CI.
if {$corner eq "typ" && $offset_mhz == 4 && !$sample} {
    set flip [long_run flip [lrepeat $bit_count 1] $sent $phase_deg]
    set flip_bits [read_bits [dict get $flip table]]
    puts "flip bits received [join [dict get $flip_bits received] {}]"
    puts "flip_polarity = [dict get $flip_bits polarity]"
    puts [format "flip_first_bit_ns = %.1f" [dict get $flip_bits first_bit_ns]]
    puts "flip_bits_after = [dict get $flip_bits bits_after]"
    puts [format "flip_cpu_s = %.1f" [dict get $flip cpu]]
}

# ----------------------------------------------------------------------------
# Loop model on the same burst
# ----------------------------------------------------------------------------
# Not in mismatch samples, which the model has no figures for. The model
# takes its own block runs at the chosen band, the same burst, and this
# run's RELEASE time and arm phase there.
if {$sample} {
    exit 0
}
set started [clock milliseconds]
set figures [model_setup]
set model_f0 [expr {[dict get $figures f_centre_mhz] * 1e6}]
set start_error [dict get $figures start_error_hz]
set slip [expr {$carrier_hz - $model_f0 - $start_error}]
set start_phase [expr {$release_phase + 360.0 * $slip * $release}]

# The start phase above is the LO against the carrier; the arms see the
# carrier later by the front end's and mixers' delay at 2 GHz, some tens of
# degrees. Each model run gives the model's arm phase at RELEASE, and the
# next starts shifted by its difference from the core's arm phase there,
# so that both loops are freed with the same arm phase. One correction left
# up to 5 degrees (typ, -4 MHz), which near the unstable point moved the
# model's lock time by several ns, so the runs repeat until the two agree
# within 0.2 degrees, four runs at most.
set core_arm_phase [meas::arm_phase $times [meas::column $table arm_i] [meas::column $table arm_q] $release]
lassign [model_matched model $figures $start_phase $core_arm_phase 0.2] shift difference model_table pass model_arm_phase
if {abs($difference) >= 0.2} {
    puts [format "model arm phase not matched: %.2f degrees from the core's" $difference]
}

foreach {name format} {arm_mv %.2f arm_pole_mhz %.2f arm_pole_i_mhz %.2f kv_mhz_per_v %.2f
        kd_ua_per_rad %.3f limit_ratio %.4f offset_ua %.4f r2_kohm %.4f c_pf %.3f
        amp_gain %.1f amp_unity_mhz %.2f kv_pole_mhz %.1f tuning_cpu_s %.1f amp_offset_mv %.3f offset_cell_ua %.4f
        settle_held_mv %.3f settle_control_mv %.3f settle_step_mhz %.3f settle_tau_ns %.2f settle_final_mhz %.3f
        settle_cpu_s %.1f} {
    puts [format "$name = $format" [dict get $figures $name]]
}
puts [format "model_f0_mhz = %.3f" [expr {$model_f0 / 1e6}]]
puts [format "model_start_error_mhz = %.3f" [expr {$start_error / 1e6}]]
puts [format "core_arm_phase_deg = %.1f" $core_arm_phase]
puts [format "model_phase_shift_deg = %.1f" $shift]
puts "model_runs = [expr {min($pass, 4)}]"
puts [format "model_arm_phase_deg = %.1f" $model_arm_phase]
puts [format "model_blocks_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
set model_times [meas::column $model_table time]
if {[catch {meas::lock_time $model_times [meas::column $model_table i_burst] [meas::column $model_table q_burst] \
        $burst_start [lindex $model_times end] $settle_from} message]} {
    puts "model lock not reached: $message"
} else {
    set model_lock $message
    puts [format "model_lock_ns = %.1f" [expr {($model_lock - $burst_start) * 1e9}]]
    if {$lock ne ""} {
        set lock_ns [expr {$lock - $burst_start}]
        puts [format "lock_error_pct = %.2f" [expr {100.0 * abs($model_lock - $lock) / $lock_ns}]]
    }
}
