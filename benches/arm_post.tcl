# ============================================================================
# arm_post.tcl        arm amplitude and poles from the arm deck
# ============================================================================

set root [pwd]
source [file join $root meas meas.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches blocks.tcl]

set folder [spice::environment SIGNOFF_DIR]
set path [file join $folder run.log]
if {![file readable $path]} {
    error "arm_post: no run log at $path"
}
set channel [open $path r]
set log [read $channel]
close $channel

set figures [blocks::arm_figures $folder $log]
foreach {name format} {arm_mv %.2f arm_pole_mhz %.2f arm_pole_i_mhz %.2f conv_gain %.4f} {
    puts [format "$name = $format" [dict get $figures $name]]
}
