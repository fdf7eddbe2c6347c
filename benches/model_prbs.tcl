# ============================================================================
# model_prbs.tcl        PRBS bursts through the loop model
# ============================================================================

set root [pwd]
source [file join $root meas meas.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches blocks.tcl]
source [file join $root benches model.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set supply     [spice::environment SIGNOFF_VDD]
set run_folder [spice::environment SIGNOFF_DIR]
set rate_mbps  25
if {[info exists env(SIGNOFF_RATE_MBPS)] && $env(SIGNOFF_RATE_MBPS) ne ""} {
    set rate_mbps $env(SIGNOFF_RATE_MBPS)
}
if {![string is double -strict $rate_mbps] || $rate_mbps <= 0} {
    error "model_prbs: rate_mbps must be a positive number, not $rate_mbps"
}

set offsets     {-4 -3 -2 -1 0 1 2 3 4}
set phase_step  10
set burst_bits  32
set bit_time    [expr {1e-6 / $rate_mbps}]
set clock_point 0.7
set stop        [expr {$burst_bits * $bit_time}]
set settle_from [expr {$stop - 4 * $bit_time}]
set expected    [expr {[llength $offsets] * 360 / $phase_step}]

set pattern [spice::read_pattern [file join $root tests cases prbs7.txt]]

set osdi [model::compile $run_folder]
spice::write_init $run_folder [list $osdi]

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
set figures [blocks::loop_figures $run_folder]

# ----------------------------------------------------------------------------
# Model runs, one deck per offset
# ----------------------------------------------------------------------------
# Each burst takes the next 32 bits of the pattern, so the bursts start on
# different bits. The loop is released as the burst starts, and the data
# holds its first level from time 0, so the operating point has the arms
# already carrying the burst.
set cpu 0.0
set bursts {}
set index 0
foreach offset $offsets {
    set name [format "prbs_%+d" $offset]
    set lines [list [model::card loop $figures $supply] \
        "vreleased released 0 pwl(0 0 10p [format %.4f $supply])"]
    set vectors {}
    set names {}
    for {set phase 0} {$phase < 360} {incr phase $phase_step} {
        set sent {}
        for {set bit 0} {$bit < $burst_bits} {incr bit} {
            lappend sent [lindex $pattern [expr {($index * $burst_bits + $bit) % [llength $pattern]}]]
        }
        set burst b$index
        lappend lines [model::instance $burst loop [spice::envelope $sent 0 $bit_time 1] \
            released [expr {$offset * 1e6}] $phase]
        lappend vectors [model::arm_vectors $burst]
        lappend names i_$burst q_$burst
        lappend bursts [dict create name $burst offset $offset phase $phase sent $sent]
        incr index
    }
    set body [join $lines "\n"]
    append body [subst {
.options method=gear reltol=1e-4
.control
tran 1n [format %.6e $stop] 0 0.5n
[join $vectors "\n"]
linearize [join $names " "]
wrdata $name.txt [join $names " "]
rusage all
.endc
}]
    set log [spice::run $run_folder $name $body 0]
    set cpu [expr {$cpu + [spice::analysis_seconds $log]}]
    set tables($offset) [meas::read_table [file join $run_folder $name.txt] time {*}$names]
}

# ----------------------------------------------------------------------------
# Bits after lock
# ----------------------------------------------------------------------------
# A burst that does not lock before its last four bits counts all its bits
# as errors. A phase that never settles can dip under the threshold in the
# last samples, which would leave a lock with no bit after it.
set errors 0
set unlocked 0
set judged 0
set lock_max 0.0
foreach burst $bursts {
    set table $tables([dict get $burst offset])
    set name [dict get $burst name]
    set times [meas::column $table time]
    set i_arm [meas::column $table i_$name]
    set q_arm [meas::column $table q_$name]
    set sent [dict get $burst sent]
    if {[catch {meas::lock_time $times $i_arm $q_arm 0.0 $stop $settle_from} lock]} {
        set reason $lock
    } elseif {$lock > $settle_from} {
        set reason [format "lock at %.1f ns, inside the last four bits" [expr {$lock * 1e9}]]
    } else {
        set reason {}
    }
    if {$reason ne ""} {
        incr errors $burst_bits
        incr unlocked
        puts "burst $name at [dict get $burst offset] MHz and [dict get $burst phase] deg: $reason"
        continue
    }
    set lock_max [expr {max($lock_max, $lock)}]

    set received {}
    set first $burst_bits
    for {set bit 0} {$bit < $burst_bits} {incr bit} {
        set clock [expr {($bit + $clock_point) * $bit_time}]
        lappend received [expr {[meas::value_at $times $i_arm $clock] > 0 ? 1 : 0}]
        if {$clock >= $lock && $bit < $first} {
            set first $bit
        }
    }
    incr errors [meas::bit_errors $sent $received $first]
    incr judged [expr {$burst_bits - $first}]
}

if {[llength $bursts] != $expected} {
    error "model_prbs: [llength $bursts] bursts run, expected $expected"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach {name format} {arm_mv %.2f arm_pole_mhz %.2f arm_pole_i_mhz %.2f load_drop_v %.4f
        band %d f_centre_mhz %.2f kv_mhz_per_v %.2f kd_ua_per_rad %.3f limit_ratio %.4f
        offset_ua %.4f r2_kohm %.4f c_pf %.3f amp_gain %.1f amp_unity_mhz %.2f
        lo_mhz %.2f detector_lag_ns %.3f detector_rms_ua %.3f arm_cpu_s %.1f} {
    puts [format "$name = $format" [dict get $figures $name]]
}
puts "rate_mbps = $rate_mbps"
puts "bursts = [llength $bursts]"
puts "unlocked = $unlocked"
puts "judged_bits = $judged"
puts [format "lock_max_ns = %.1f" [expr {$lock_max * 1e9}]]
puts "errors = $errors"
puts [format "model_cpu_s = %.1f" $cpu]
