# ============================================================================
# slip_sweep.tcl        burst start phase stepped across the slip boundary
# ============================================================================

# The band search, carrier and procs of the burst bench, which returns
# before its own runs
set burst_sweep 1
source [file join [pwd] benches burst.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set jobs        [spice::environment SIGNOFF_JOBS]
set step_deg    0.5         ;# core grid across the boundary
set coarse_step 2.5         ;# core grid about the model's boundary
set grid_points 6
set model_step  0.5         ;# model sweep over every start
set fine_step   0.05        ;# model refinement around its boundary
set model_decks 9
set match_runs  8           ;# model runs at most to match the core's arm phase

if {![string is integer -strict $jobs] || $jobs < 1} {
    error "slip_sweep: jobs must be a positive count, not $jobs"
}
if {$sample} {
    error "slip_sweep: the sweep takes no mismatch samples"
}
set stop [expr {$burst_start + $window}]

# ----------------------------------------------------------------------------
# Model bits
# ----------------------------------------------------------------------------
# The model's I arm sliced at each BITCLK edge and judged as the core's
# DATA is, with no clock-to-data delay
proc model_bits {table instance} {
    global sent bit_count burst_start bit_time clock_point window
    set edges {}
    for {set bit 0} {$bit < $bit_count} {incr bit} {
        lappend edges [expr {$burst_start + ($bit + $clock_point) * $bit_time}]
    }
    set received [meas::sliced_bits [meas::column $table time] [meas::column $table i_$instance] $edges]
    set verdict [meas::judge_bits $sent $received]
    set first [dict get $verdict first]
    if {$first < 0} {
        return [dict create first_bit_ns [expr {$window * 1e9}] bits_after 0 polarity -1]
    }
    set edge [expr {$burst_start + ($first + $clock_point) * $bit_time}]
    return [dict create first_bit_ns [expr {($edge - $burst_start) * 1e9}] \
        bits_after [dict get $verdict after] polarity [dict get $verdict polarity]]
}

# Model bursts at the given arm phases at RELEASE, split over decks run
# side by side; returns a list of arm phase, first bit, bits after and
# polarity
proc model_sweep {name figures shift arms} {
    global run_folder jobs model_decks
    set per_deck [expr {int(ceil([llength $arms] / double($model_decks)))}]
    set decks {}
    set index 0
    foreach arm $arms {
        set deck [expr {$index / $per_deck}]
        dict lappend decks $deck b$index [expr {$arm + $shift}]
        incr index
    }
    set results {}
    foreach deck [dict keys $decks] {
        set starts [dict get $decks $deck]
        set table [model_run ${name}_$deck $figures $starts]
        foreach {instance phase} $starts {
            set bits [model_bits $table $instance]
            lappend results [expr {$phase - $shift}] [dict get $bits first_bit_ns] [dict get $bits bits_after] \
                [dict get $bits polarity]
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Core arm phase against the bench's own phase
# ----------------------------------------------------------------------------
# Runs to just after RELEASE. The arm phase there falls as the bench's
# phase (LO against the carrier at the gates) rises, by about 0.9 degrees
# a degree at slow_hot, so each start is found from two runs 20 degrees
# apart and then corrected from a run at the start itself.
proc arm_at_release {targets} {
    global sent release run_folder jobs
    set stop [expr {$release + 1e-9}]
    set runs {}
    set index 0
    foreach target $targets {
        lappend runs reference_$index [long_body reference_$index $sent {} [carrier_phase $target] $stop]
        incr index
    }
    spice::run_all $run_folder $runs $jobs
    set arms {}
    for {set index 0} {$index < [llength $targets]} {incr index} {
        set table [long_table reference_$index $stop]
        lappend arms [meas::arm_phase [meas::column $table time] [meas::column $table arm_i] \
            [meas::column $table arm_q] $release]
    }
    return $arms
}

set reference_targets [list $target_deg [expr {$target_deg + 20.0}]]
lassign [arm_at_release $reference_targets] reference_arm second_arm
set arm_slope [expr {[meas::wrap [expr {$second_arm - $reference_arm}] 180.0] / 20.0}]
if {abs($arm_slope) < 0.3} {
    error [format "slip_sweep: the arm phase moved %.2f degrees a degree, too little to steer" $arm_slope]
}

# ----------------------------------------------------------------------------
# Model over every start, then around its worst
# ----------------------------------------------------------------------------
set figures [model_setup]

# model start phase for an arm phase, matched as in the burst bench
lassign [model_matched calibrate $figures $reference_arm $reference_arm 0.05 $match_runs] shift difference
if {abs($difference) >= 0.05} {
    error [format "slip_sweep: model arm phase %.3f degrees from the core's after %d runs" $difference $match_runs]
}

set arms {}
for {set k 0} {$k < int(180.0 / $model_step)} {incr k} {
    lappend arms [expr {-90.0 + $k * $model_step}]
}
set coarse [model_sweep coarse $figures $shift $arms]

# The boundary is where the lock polarity changes between neighbouring
# starts. The starts span 180 degrees of carrier phase and the boundaries
# lie 180 degrees apart, so one lies inside unless it lies at the wrap,
# between the last start and 90 degrees (-90, the carrier turned over).
lassign [meas::polarity_change [lmap {arm first after polarity} $coarse {set arm}] \
    [lmap {arm first after polarity} $coarse {set polarity}]] coarse_boundary changed
if {!$changed} {
    set coarse_boundary [expr {90.0 - $model_step / 2.0}]
}
set arms {}
for {set k -10} {$k <= 10} {incr k} {
    lappend arms [expr {$coarse_boundary + $k * $fine_step}]
}
set fine [model_sweep fine $figures $shift $arms]
lassign [meas::polarity_change [lmap {arm first after polarity} $fine {set arm}] \
    [lmap {arm first after polarity} $fine {set polarity}]] boundary_arm refined
if {!$refined} {
    set boundary_arm $coarse_boundary
}

# step in first bit across the boundary, the largest in the fine sweep
lassign [meas::largest_jump [lmap {arm first after polarity} $fine {set arm}] \
    [lmap {arm first after polarity} $fine {set first}]] jump_arm jump
set model [concat $coarse $fine]
set model_worst_first [lindex [meas::extreme [lmap {arm first after polarity} $model {set arm}] \
    [lmap {arm first after polarity} $model {set first}] max] 1]
set model_worst_after [lindex [meas::extreme [lmap {arm first after polarity} $model {set arm}] \
    [lmap {arm first after polarity} $model {set after}] min] 1]

# ----------------------------------------------------------------------------
# Core runs across the model's boundary
# ----------------------------------------------------------------------------
# bench phase for the model's boundary, corrected once from a run there
set boundary_target [meas::wrap [expr {$target_deg + [meas::wrap [expr {$boundary_arm - $reference_arm}] 180.0] / $arm_slope}] 180.0]
set boundary_check [lindex [arm_at_release [list $boundary_target]] 0]
set boundary_target [meas::wrap [expr {$boundary_target + [meas::wrap [expr {$boundary_arm - $boundary_check}] 180.0] / $arm_slope}] 180.0]

# Core runs at the given bench phases, side by side; each run's line is
# printed and its figures returned as a dict by target
proc core_runs {prefix targets} {
    global sent stop run_folder jobs release burst_start bit_time
    set runs {}
    set index 0
    foreach target $targets {
        lappend runs ${prefix}_$index [long_body ${prefix}_$index $sent {} [carrier_phase $target] $stop]
        incr index
    }
    set logs [spice::run_all $run_folder $runs $jobs]
    set results [dict create]
    set index 0
    foreach target $targets {
        set name ${prefix}_$index
        incr index
        set table [long_table $name $stop]
        set times [meas::column $table time]
        set bits [read_bits $table]
        set release_phase [meas::phase_difference $times [meas::column $table lo] $times \
            [meas::column $table carrier] [expr {$release - 4e-9}] $release 180]
        set arm [meas::arm_phase $times [meas::column $table arm_i] [meas::column $table arm_q] $release]
        if {[catch {meas::lock_time $times [meas::column $table arm_i] [meas::column $table arm_q] \
                $burst_start [lindex $times end] [expr {[lindex $times end] - 4 * $bit_time}]} lock]} {
            set lock_text "none"
        } else {
            set lock_text [format %.1f [expr {($lock - $burst_start) * 1e9}]]
        }
        set polarity [expr {[dict get $bits bits_after] > 0 ? [dict get $bits polarity] : -1}]
        dict set results $target [dict create first [dict get $bits first_bit_ns] after [dict get $bits bits_after] \
            polarity $polarity cpu [spice::analysis_seconds [dict get $logs $name]]]
        puts [format "%s target_deg %.2f release_phase_deg %.2f arm_deg %.2f first_bit_ns %.1f bits_after %d polarity %d lock_ns %s" \
            $name $target $release_phase $arm [dict get $bits first_bit_ns] [dict get $bits bits_after] $polarity $lock_text]
    }
    return $results
}

# Coarse grid about the model's boundary, whose start can lie some
# degrees from the core's, then step_deg steps inside the coarse step
# where the polarity changes. The targets are left unwrapped, since a
# wrap turns the carrier over and with it the polarity.
set started [clock milliseconds]
set targets {}
for {set k 0} {$k < $grid_points} {incr k} {
    lappend targets [expr {$boundary_target + ($k - ($grid_points - 1) / 2.0) * $coarse_step}]
}
set results [core_runs step $targets]

set judged [lsort -real [lmap target $targets {
    if {[dict get $results $target polarity] < 0} {
        continue
    }
    set target
}]]
set bracketed 0
if {[llength $judged] >= 2} {
    lassign [meas::largest_jump $judged [lmap target $judged {dict get $results $target polarity}]] middle change
    if {$change > 0} {
        set bracketed 1
        set low [expr {$middle - $coarse_step / 2.0}]
        set fine_targets {}
        for {set k 1} {$k * $step_deg < $coarse_step - 1e-9} {incr k} {
            lappend fine_targets [expr {$low + $k * $step_deg}]
        }
        set results [dict merge $results [core_runs fine_step $fine_targets]]
    }
}

set steps [lsort -real [dict keys $results]]
set firsts [lmap target $steps {dict get $results $target first}]
set afters [lmap target $steps {dict get $results $target after}]
set cpu 0.0
foreach target $steps {
    set cpu [expr {$cpu + [dict get $results $target cpu]}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# bracketed is 1 when the coarse grid holds starts that lock on both
# polarities, so that a slip and a start without one lie on either side
puts "band = $chosen"
puts [format "centre_mhz = %.3f" [expr {$centre / 1e6}]]
puts [format "release_ns = %.2f" [expr {($release - $burst_start) * 1e9}]]
puts [format "reference_arm_deg = %.2f" $reference_arm]
puts [format "arm_slope = %.3f" $arm_slope]
puts [format "boundary_check_arm_deg = %.2f" $boundary_check]
puts [format "model_phase_shift_deg = %.2f" $shift]
puts [format "model_boundary_arm_deg = %.2f" $boundary_arm]
puts "model_boundary_refined = $refined"
puts [format "model_boundary_jump_ns = %.1f" $jump]
puts [format "boundary_target_deg = %.2f" $boundary_target]
puts [format "model_worst_first_bit_ns = %.1f" $model_worst_first]
puts "model_worst_bits_after = $model_worst_after"
puts "core_runs = [llength $steps]"
puts [format "step_deg = %.2f" $step_deg]
puts "bracketed = $bracketed"
puts [format "worst_first_bit_ns = %.1f" [lindex [meas::extreme $steps $firsts max] 1]]
puts "worst_bits_after = [lindex [meas::extreme $steps $afters min] 1]"
puts [format "grid_cpu_s = %.1f" $cpu]
puts [format "grid_wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
