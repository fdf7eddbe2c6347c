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

set run_folder [spice::environment SIGNOFF_DIR]
spice::write_init $run_folder

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A bench deck without its title line and .end, to run after the header
proc deck_body {name} {
    global root
    set path [file join $root benches $name.sp]
    if {![file readable $path]} {
        error "loop_gain: no deck at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string trim [string tolower $line]] eq ".end"} {
            break
        }
        lappend body $line
    }
    return [join $body "\n"]
}

# A figure printed as "name = value"; a missing or failed figure stops the bench
proc figure {log name} {
    if {![regexp "(?n)^$name = (\\S+)\\s*\$" $log -> value]} {
        error "loop_gain: the run printed no $name"
    }
    if {![string is double -strict $value] || $value == -999} {
        error "loop_gain: $name did not come out ($value)"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Arm amplitude and pole
# ----------------------------------------------------------------------------
set log [spice::run $run_folder arm [deck_body arm]]
set arm_mv [figure $log arm_mv]
set arm_pole_mhz [figure $log arm_pole_mhz]
set load_drop [figure $log load_drop_v]

# ----------------------------------------------------------------------------
# VCO gain
# ----------------------------------------------------------------------------
set log [spice::run $run_folder vco [deck_body vco_band]]
set kv_mhz_per_v [figure $log kv_mhz_per_v]
set centre_mhz [figure $log f_centre_mhz]

# ----------------------------------------------------------------------------
# Detector gain at the arm amplitude
# ----------------------------------------------------------------------------
# I sits at +A, and Q is swept over +-A/2, so the current step is
# A di/dQ, the gain per radian at small angles.
set half_amplitude [format %.6f [expr {$arm_mv / 2000.0}]]
set quarter_amplitude [format %.6f [expr {$arm_mv / 4000.0}]]
set body [subst {
vdd    vdd 0 {vdd}
ven    en_src 0 pulse(0 {vdd} 10n 1n 1n 1 2)
ren    en_src en 200
xbias  vdd 0 en nbias_ref pbias_ref vmid vb_rf vb_lo vb_in ready release bias

* bias levels from the start-up transient, held on the pins
vnbias nbias 0 0.5
vpbias pbias 0 0.5

* arms at the arm deck's common mode
vdrop  vdd cm $load_drop
vip    ip_src cm $half_amplitude
ein    cm in_src ip_src cm 1
vqp    qp_src cm 0
eqn    cm qn_src qp_src cm 1
rip    ip_src i_p 1.5k
rin    in_src i_n 1.5k
rqp    qp_src q_p 1.5k
rqn    qn_src q_n 1.5k

xdut   vdd 0 i_p i_n q_p q_n nbias pbias out multiplier
vout   out 0 {vdd/2}

.control
tran 1n 400n
let nb = v(nbias_ref)\[length(v(nbias_ref)) - 1\]
let pb = v(pbias_ref)\[length(v(pbias_ref)) - 1\]
alter vnbias dc = nb
alter vpbias dc = pb
dc vqp -$quarter_amplitude $quarter_amplitude $quarter_amplitude
let iout = i(vout) * 1e6
let kd = abs(iout\[2\] - iout\[0\])
echo "kd_ua_per_rad = \$&kd"
.endc
}]
set log [spice::run $run_folder multiplier $body]
set kd_ua_per_rad [figure $log kd_ua_per_rad]

# ----------------------------------------------------------------------------
# Detector and filter in AC
# ----------------------------------------------------------------------------
# The multiplier, with I at +A and its arms at the arm deck's common mode,
# drives the filter, and the Q arm carries the AC. T = vctrl / vq holds the
# multiplier's own lag and the filter's transresistance, and A T is the
# detector-and-filter gain per radian. The inductor closes the DC path for
# the operating point only, and the VCO is held off because a running ring
# leaves no operating point for AC.
set body [subst {
vdd    vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 200
xbias  vdd 0 en nbias pbias vmid vb_rf vb_lo vb_in ready release bias

vdrop  vdd cm $load_drop
vip    ip_src cm $half_amplitude
ein    cm in_src ip_src cm 1
vqp    qp_src cm dc 0 ac 0.5
vqn    qn_src cm dc 0 ac 0.5 180
rip    ip_src i_p 1.5k
rin    in_src i_n 1.5k
rqp    qp_src q_p 1.5k
rqn    qn_src q_n 1.5k
xmult  vdd 0 i_p i_n q_p q_n nbias pbias sum multiplier

vrel   rel_src 0 {vdd}
rrel   rel_src run 200
xdut   vdd 0 sum sum vmid run nbias pbias vctrl loop_filter
ldc    vctrl sum 1k

vband  band_src 0 0
rb0    band_src band0 300
rb1    band_src band1 300
rb2    band_src band2 300
xvco   vdd 0 0 band2 band1 band0 vctrl vmid nbias lo_i_p lo_i_n lo_q_p lo_q_n vco_core
cw     vctrl 0 10f

.control
ac dec 40 1e5 1e9
let tr = real(v(vctrl))
let ti = imag(v(vctrl))
let fr = real(frequency)
wrdata detector.txt fr tr ti
.endc
}]
spice::run $run_folder detector $body
set table [meas::read_table [file join $run_folder detector.txt] fr tr ti]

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
