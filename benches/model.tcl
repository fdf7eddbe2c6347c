# ============================================================================
# model.tcl        Verilog-A loop model runs for the command benches
# ============================================================================

# Needs spice.tcl.

namespace eval model {}

# Compiles the model into the run folder, so that every run has its own
# build from source and corners that run side by side never share a file
proc model::compile {folder} {
    set source [file join [pwd] model sikloop_loop.va]
    set target [file join $folder sikloop_loop.osdi]
    if {[catch {exec openvaf $source -o $target 2>@1} message]} {
        error "model: openvaf did not compile $source: $message"
    }
    if {![file exists $target]} {
        error "model: openvaf wrote no $target"
    }
    return $target
}

# .model card from the block figures, in the units that blocks.tcl prints
proc model::card {name figures vdd} {
    set values [dict create \
        f0             [expr {[dict get $figures f_centre_mhz] * 1e6}] \
        kv             [expr {[dict get $figures kv_mhz_per_v] * 1e6}] \
        kv_pole        [expr {[dict get $figures kv_pole_mhz] * 1e6}] \
        vmid           [expr {$vdd / 2.0}] \
        amplitude      [expr {[dict get $figures arm_mv] / 1000.0}] \
        pole_i         [expr {[dict get $figures arm_pole_i_mhz] * 1e6}] \
        pole_q         [expr {[dict get $figures arm_pole_mhz] * 1e6}] \
        arm_cm         [expr {$vdd - [dict get $figures load_drop_v]}] \
        kd             [expr {[dict get $figures kd_ua_per_rad] * 1e-6}] \
        limit_ratio    [expr {min(max([dict get $figures limit_ratio], 0.25), 0.5)}] \
        offset_current [expr {[dict get $figures offset_ua] * 1e-6}] \
        r2             [expr {[dict get $figures r2_kohm] * 1e3}] \
        c              [expr {[dict get $figures c_pf] * 1e-12}] \
        gain           [dict get $figures amp_gain] \
        unity          [expr {[dict get $figures amp_unity_mhz] * 1e6}] \
        amp_offset     [expr {[dict get $figures amp_offset_mv] * 1e-3}] \
        settle_step    [expr {[dict get $figures settle_step_mhz] * 1e6}] \
        settle_tau     [expr {[dict get $figures settle_tau_ns] * 1e-9}]]
    set line ".model $name sikloop_loop"
    dict for {key value} $values {
        append line "\n+ [format %-15s $key]= [format %.6e $value]"
    }
    return $line
}

# One model instance with its own envelope source. The arms and vctrl come
# out on nodes named after the instance (arm_i_p_NAME and so on).
proc model::instance {name card envelope released offset_hz theta0_deg {start_error_hz 0.0}} {
    set nodes {}
    foreach pin {arm_i_p arm_i_n arm_q_p arm_q_n vctrl} {
        lappend nodes ${pin}_$name
    }
    set values [format "offset=%.6e theta0=%.4f start_error=%.6e" $offset_hz $theta0_deg $start_error_hz]
    return [join [list \
        "venv_$name envelope_$name 0 pwl([join $envelope " "])" \
        "n$name envelope_$name $released [join $nodes " "] $card $values"] "\n"]
}

# Differential arm vectors of an instance, for the .control section
proc model::arm_vectors {name} {
    return [join [list \
        "let i_$name = v(arm_i_p_$name) - v(arm_i_n_$name)" \
        "let q_$name = v(arm_q_p_$name) - v(arm_q_n_$name)"] "\n"]
}
