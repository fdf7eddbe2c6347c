# ============================================================================
# loop_gain.tcl        linearised Costas loop from block runs
# ============================================================================

# The arm amplitude and pole come from the arm deck and K_v from the
# vco_band deck. The multiplier and the filter run together in AC at that
# amplitude and common mode, with the VCO's control input as load, and
# K_d is printed from a DC sweep of the multiplier alone. The VCO's V-to-I
# chain is taken as flat, and the loop delay of the mixers and LO buffers,
# some tens of ps, is left out.

set root [pwd]
source [file join $root meas meas.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches blocks.tcl]

set run_folder [spice::environment SIGNOFF_DIR]
spice::write_init $run_folder

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
set vco [blocks::vco_band $run_folder]
set kv_mhz_per_v [dict get $vco kv_mhz_per_v]
set centre_mhz [dict get $vco f_centre_mhz]

set arm [blocks::arm $run_folder [dict get $vco band]]
set arm_mv [dict get $arm arm_mv]
set arm_pole_mhz [dict get $arm arm_pole_mhz]
set load_drop [dict get $arm load_drop_v]

set kd_ua_per_rad [dict get [blocks::multiplier $run_folder $arm_mv $load_drop] kd_ua_per_rad]
set table [blocks::detector $run_folder $arm_mv $load_drop]

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
# The loop's sign is the whole core's, which burst judges. Here T takes
# the sign that makes it an integrator at the lowest frequency.
set frequencies [meas::column $table fr]
set t_real [meas::column $table tr]
set t_imaginary [meas::column $table ti]
if {[lindex $t_imaginary 0] > 0} {
    set t_real [lmap value $t_real {expr {-$value}}]
    set t_imaginary [lmap value $t_imaginary {expr {-$value}}]
}
lassign [meas::costas_loop_gain $frequencies $t_real $t_imaginary \
    [expr {$arm_mv / 1000.0}] [expr {$kv_mhz_per_v * 1e6}] [expr {$arm_pole_mhz * 1e6}]] real imaginary
set margin [meas::phase_margin $frequencies $real $imaginary 2]

puts "arm_mv = $arm_mv"
puts "arm_pole_mhz = $arm_pole_mhz"
puts "f_centre_mhz = $centre_mhz"
puts "kd_ua_per_rad = $kd_ua_per_rad"
puts "kv_mhz_per_v = $kv_mhz_per_v"
puts [format "fc_mhz = %.3f" [expr {[dict get $margin unity_hz] / 1e6}]]
puts [format "pm_deg = %.2f" [dict get $margin pm_deg]]

# loop gain table for doc/loop_gain.png
set channel [open [file join $run_folder loop.txt] w]
puts $channel "frequency_hz real imaginary"
foreach f $frequencies re $real im $imaginary {
    puts $channel [format "%.6e %.6e %.6e" $f $re $im]
}
close $channel
