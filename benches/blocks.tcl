# ============================================================================
# blocks.tcl        block runs at the corner for the loop's parameters
# ============================================================================

# Needs meas.tcl and spice.tcl. Every proc runs its decks afresh through
# the signoff header and netlist, and returns a dict.

namespace eval blocks {}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A bench deck without its title line, .include lines and .end, to run
# after the header. The deck's own includes are cells, which the signoff
# netlist already holds, and their relative paths would not resolve from
# the run folder.
proc blocks::deck_body {name} {
    set path [file join [pwd] benches $name.sp]
    if {![file readable $path]} {
        error "blocks: no deck at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string trim [string tolower $line]] eq ".end"} {
            break
        }
        if {[regexp -nocase {^\s*\.inc} $line]} {
            continue
        }
        lappend body $line
    }
    return [join $body "\n"]
}

# A figure printed as "name = value"; a missing or failed figure stops the bench
proc blocks::figure {log name} {
    if {![regexp "(?n)^$name = (\\S+)\\s*\$" $log -> value]} {
        error "blocks: the run printed no $name"
    }
    if {![string is double -strict $value] || $value == -999} {
        error "blocks: $name did not come out ($value)"
    }
    return $value
}

# Bias from a start-up transient: the cell reaches more than one DC
# solution, so its levels are held on the pins for the later analyses.
proc blocks::bias_lines {} {
    return {
vdd    vdd 0 {vdd}
ven    en_src 0 pulse(0 {vdd} 10n 1n 1n 1 2)
ren    en_src en 200
xbias  vdd 0 en nbias_ref pbias_ref vmid_ref vb_rf vb_lo vb_in ready release bias
vnbias nbias 0 0.5
vpbias pbias 0 0.5
vvmid  vmid 0 0.6
}
}

proc blocks::bias_hold {} {
    return {
tran 1n 400n
let nb = v(nbias_ref)[length(v(nbias_ref)) - 1]
let pb = v(pbias_ref)[length(v(pbias_ref)) - 1]
let vm = v(vmid_ref)[length(v(vmid_ref)) - 1]
alter vnbias dc = nb
alter vpbias dc = pb
alter vvmid dc = vm
}
}

# Arms for the multiplier at a common mode load_drop under VDD: I held at
# i_level (differential), Q from vqp, both halves mirrored about the
# common mode and fed through 1.5 kohm
proc blocks::arm_sources {load_drop i_level q_source} {
    set half [format %.6f [expr {$i_level / 2.0}]]
    return [subst {
vdrop  vdd cm $load_drop
vip    ip_src cm $half
ein    cm in_src ip_src cm 1
vqp    qp_src cm $q_source
eqn    cm qn_src qp_src cm 1
rip    ip_src i_p 1.5k
rin    in_src i_n 1.5k
rqp    qp_src q_p 1.5k
rqn    qn_src q_n 1.5k
}]
}

# VCO control input as a load, held off: a running ring leaves the AC
# operating point to a transient search
proc blocks::vco_load {control suffix} {
    return [subst {
vband$suffix  band_src$suffix 0 0
rb0$suffix    band_src$suffix band0$suffix 300
rb1$suffix    band_src$suffix band1$suffix 300
rb2$suffix    band_src$suffix band2$suffix 300
xvco$suffix   vdd 0 0 band2$suffix band1$suffix band0$suffix $control vmid nbias lo_i_p$suffix lo_i_n$suffix lo_q_p$suffix lo_q_n$suffix vco_core
cw$suffix     $control 0 10f
}]
}

# ----------------------------------------------------------------------------
# Arms
# ----------------------------------------------------------------------------
# The arm deck runs the front end, both mixers and the VCO core of the
# chosen band (or searches for it), with the multiplier into the held
# filter and the clocked comparator as loads. The carrier comes on at a
# slip from the VCO's measured frequency, slips back and then beats faster.
# The limit ratio comes from the cell's DC sweep at the deck's amplitude
# and common mode, since the slip does not give it steadily.
proc blocks::arm {folder {band ""}} {
    set body [blocks::deck_body arm]
    if {$band ne ""} {
        if {![string is integer -strict $band] || $band < 0 || $band > 7} {
            error "blocks: band $band is not 0 to 7"
        }
        if {![regsub -line {^\.param band\s+=.*$} $body ".param band  = $band" body]} {
            error "blocks: the arm deck sets no band"
        }
    }
    set log [spice::run $folder arm $body]
    set result [blocks::arm_figures $folder $log]
    set sweep [blocks::multiplier $folder [dict get $result arm_mv] [dict get $result load_drop_v]]
    set ratio [expr {min(max([dict get $sweep limit_ratio], 0.2501), 0.4999)}]
    set result [dict merge $result [blocks::detector_figures $folder $log [dict get $result arm_mv] $ratio]]
    dict set result arm_cpu_s [spice::analysis_seconds $log]
    return $result
}

# Arm figures of an arm deck run from its log and arm_slip.txt. Each arm
# is fitted with a single pole over the whole carrier, which gives the
# amplitude it settles at and its corner; the arm amplitude is the RMS of
# the two.
proc blocks::arm_figures {folder log} {
    set result [blocks::arm_printed $log]
    set table [meas::read_table [file join $folder arm_slip.txt] time arm_i arm_q]
    set times [meas::column $table time]
    set step 0.1e-9
    set on [expr {[dict get $result on_ns] * 1e-9}]
    set end [expr {[dict get $result end_ns] * 1e-9}]
    set span [expr {2e-6 / [dict get $result lo_mhz]}]
    set slip [expr {[dict get $result slip_mhz] * 1e6}]
    set segments [list $on $slip [expr {[dict get $result turn_ns] * 1e-9}] [expr {-$slip}] \
        [expr {[dict get $result beat_from_ns] * 1e-9}] [expr {[dict get $result beat_mhz] * 1e6}]]
    set squares 0.0
    foreach name {arm_i arm_q} figure {arm_pole_i_mhz arm_pole_mhz} {
        set smoothed [meas::smooth $times [meas::column $table $name] $step $span $on [expr {$end - $span}]]
        set fit [meas::arm_response [meas::sample_times $on $step [llength $smoothed]] $smoothed $step $on $segments \
            [expr {$on + ([llength $smoothed] - 1) * $step}]]
        dict set result $figure [expr {[dict get $fit pole] / 1e6}]
        set squares [expr {$squares + [dict get $fit amplitude] ** 2}]
    }
    dict set result arm_mv [expr {1000.0 * sqrt($squares / 2.0)}]
    dict set result conv_gain [expr {[dict get $result arm_mv] / [dict get $result rf_peak_mv]}]
    return $result
}

proc blocks::arm_printed {log} {
    set result [dict create]
    foreach name {rx_gain rf_peak_mv load_drop_v lo_mhz on_ns slip_from_ns turn_ns beat_from_ns end_ns slip_mhz beat_mhz} {
        dict set result $name [blocks::figure $log $name]
    }
    return $result
}

# K_d and offset of the multiplier as the core sees it: its current over
# the slip out and back, smoothed over two LO periods, fitted to the loop
# model's detector at the given limit ratio within 30 degrees of lock. The
# slip passes the lock point both ways there, so the multiplier's own lag
# (1 to 3 ns) separates from the offset.
proc blocks::detector_figures {folder log arm_mv limit_ratio} {
    set printed [blocks::arm_printed $log]
    set table [meas::read_table [file join $folder arm_slip.txt] time arm_i arm_q mult_ua]
    set times [meas::column $table time]
    set step 0.1e-9
    set span [expr {2e-6 / [dict get $printed lo_mhz]}]
    set from [expr {[dict get $printed slip_from_ns] * 1e-9 + $span}]
    set to [expr {[dict get $printed beat_from_ns] * 1e-9 - $span}]
    set smoothed {}
    foreach name {arm_i arm_q mult_ua} {
        lappend smoothed [meas::smooth $times [meas::column $table $name] $step $span $from $to]
    }
    set fit [meas::multiplier_fit {*}$smoothed $step [expr {$arm_mv / 1000.0}] 30.0 $limit_ratio]
    return [dict create kd_ua_per_rad [dict get $fit kd] limit_ratio [dict get $fit limit_ratio] \
        offset_ua [dict get $fit offset] detector_lag_ns [expr {[dict get $fit lag] * 1e9}] \
        detector_rms_ua [dict get $fit rms_error]]
}

# ----------------------------------------------------------------------------
# VCO
# ----------------------------------------------------------------------------
# Frequency of one band with vctrl at VDD/2 + step, from the LO I pair over
# 12 to 20 ns after enable. Both mixers load the LO as in the core. The
# bias is enabled from the start: started by the VCO's enable step, it
# left the ring 6 to 10 MHz fast at 20 ns (design note 71).
proc blocks::vco_frequency {folder band step} {
    set name [format "vco_b%d_%s" $band [expr {$step < 0 ? "low" : ($step > 0 ? "high" : "mid")}]]
    set lines {}
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]
        lappend lines "vband$bit band${bit}_src 0 $level" "rband$bit band${bit}_src band$bit 300"
    }
    set body [subst {
vsup   vdd 0 {vdd}
xbias  vdd 0 vdd nbias pbias vmid vb_rf vb_lo vb_in ready release bias

ven    en_src 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren    en_src en 100
[join $lines "\n"]
vtune  tune_src 0 {vdd/2[format %+.4f $step]}
rtune  tune_src vctrl 1k

xvco   vdd 0 en band2 band1 band0 vctrl vmid nbias lo_i_p lo_i_n lo_q_p lo_q_n vco_core
xmix_i vdd 0 vmid vmid lo_i_p lo_i_n vb_rf vb_lo arm_i_p arm_i_n gilbert
xmix_q vdd 0 vmid vmid lo_q_p lo_q_n vb_rf vb_lo arm_q_p arm_q_n gilbert
cw_lip lo_i_p 0 20f
cw_lin lo_i_n 0 20f
cw_lqp lo_q_p 0 20f
cw_lqn lo_q_n 0 20f

.control
save v(lo_i_p) v(lo_i_n)
tran 4p 20n 0 4p
let lo = v(lo_i_p) - v(lo_i_n)
wrdata $name.txt lo
.endc
}]
    spice::run $folder $name $body
    set table [meas::read_table [file join $folder $name.txt] time lo]
    return [meas::frequency [meas::column $table time] [meas::column $table lo] 12e-9 20e-9]
}

# Band nearest the target by bisection over the eight bands. measure is a
# command prefix that takes a band and returns a dict with its centre (Hz);
# the dict of the chosen band is returned.
proc blocks::nearest_band {measure {target 2.0e9}} {
    set searched [dict create]
    set low 0
    set high 7
    while {$high - $low > 1} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[blocks::band_centre searched $measure $middle] > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    # an end band that was never run gets its own run
    set chosen {}
    foreach band [list $low $high] {
        set distance [expr {abs([blocks::band_centre searched $measure $band] - $target)}]
        if {$chosen eq "" || $distance < $best} {
            set chosen $band
            set best $distance
        }
    }
    return [dict get $searched $chosen]
}

proc blocks::band_centre {searched_name measure band} {
    upvar 1 $searched_name searched
    if {![dict exists $searched $band]} {
        dict set searched $band [{*}$measure $band]
    }
    return [dict get $searched $band centre]
}

# Band sweep of the vco_band deck: K_v and the centre of the band that
# covers 1.95 to 2.05 GHz with the most margin
proc blocks::vco_band {folder} {
    set log [spice::run $folder vco [blocks::deck_body vco_band]]
    return [dict create band [blocks::figure $log best_band] \
        f_centre_mhz [blocks::figure $log f_centre_mhz] kv_mhz_per_v [blocks::figure $log kv_mhz_per_v]]
}

# K_v at VDD/2 +- 50 mV of a band, the band nearest 2.00 GHz unless given
proc blocks::vco {folder {band ""}} {
    set step 0.05
    if {$band eq ""} {
        set found [blocks::nearest_band [list apply {{folder band} {
            dict create band $band centre [blocks::vco_frequency $folder $band 0]
        }} $folder]]
        set band [dict get $found band]
    }
    set low [blocks::vco_frequency $folder $band -$step]
    set high [blocks::vco_frequency $folder $band $step]
    return [dict create band $band \
        f_centre_mhz [expr {($low + $high) / 2e6}] \
        kv_mhz_per_v [expr {($high - $low) / (2.0 * $step) / 1e6}]]
}

# ----------------------------------------------------------------------------
# Multiplier
# ----------------------------------------------------------------------------
# DC sweeps of Q over +-A/2 with I at +A and over +-A/4 with I at A/2, at
# the arm deck's amplitude and common mode. The current step over the
# sweep is the gain per radian at small angles, and its sign is the one
# the loop closes with; the offset is the current at Q = 0, taken in the
# sense of the error.
proc blocks::multiplier {folder arm_mv load_drop} {
    set amplitude [expr {$arm_mv / 1000.0}]
    set quarter [format %.6f [expr {$amplitude / 4.0}]]
    set eighth [format %.6f [expr {$amplitude / 8.0}]]
    set body [subst {
[blocks::bias_lines]
[blocks::arm_sources $load_drop $amplitude 0]
xdut   vdd 0 i_p i_n q_p q_n nbias pbias out multiplier
vout   out 0 {vdd/2}

.control
[blocks::bias_hold]
dc vqp -$quarter $quarter $quarter
let iout = i(vout) * 1e6
let slope = iout\[2\] - iout\[0\]
let offset = iout\[1\]
echo "slope_ua = \$&slope"
echo "offset_ua = \$&offset"
alter vip dc = $quarter
dc vqp -$eighth $eighth $eighth
let iout = i(vout) * 1e6
let half = iout\[2\] - iout\[0\]
echo "half_ua = \$&half"
.endc
}]
    set log [spice::run $folder multiplier $body]
    set slope [blocks::figure $log slope_ua]
    set offset [blocks::figure $log offset_ua]
    set half [blocks::figure $log half_ua]
    if {$slope == 0.0} {
        error "blocks: the multiplier gives no current step"
    }
    set sign [expr {$slope > 0 ? 1.0 : -1.0}]
    return [dict create kd_ua_per_rad [expr {abs($slope)}] \
        offset_ua [expr {$sign * $offset}] limit_ratio [expr {$half / $slope}]]
}

# ----------------------------------------------------------------------------
# Detector and filter in AC
# ----------------------------------------------------------------------------
# The multiplier, with I at +A and its arms at the arm deck's common mode,
# drives the filter, and the Q arm carries the AC. T = vctrl / vq holds the
# multiplier's own lag and the filter's transresistance, and A T is the
# detector-and-filter gain per radian. The inductor closes the DC path for
# the operating point only. Returns the table of fr, tr and ti.
proc blocks::detector {folder arm_mv load_drop} {
    set body [subst {
vdd    vdd 0 {vdd}
ven    en_src 0 {vdd}
ren    en_src en 200
xbias  vdd 0 en nbias pbias vmid vb_rf vb_lo vb_in ready release bias

[blocks::arm_sources $load_drop [expr {$arm_mv / 1000.0}] "dc 0 ac 0.5"]
xmult  vdd 0 i_p i_n q_p q_n nbias pbias sum multiplier

vrel   rel_src 0 {vdd}
rrel   rel_src run 200
xdut   vdd 0 sum sum vmid run nbias pbias vctrl loop_filter
ldc    vctrl sum 1k
[blocks::vco_load vctrl {}]

.control
ac dec 40 1e5 1e9
let tr = real(v(vctrl))
let ti = imag(v(vctrl))
let fr = real(frequency)
wrdata detector.txt fr tr ti
.endc
}]
    spice::run $folder detector $body
    return [meas::read_table [file join $folder detector.txt] fr tr ti]
}

# Filter amplifier and PI network. One copy runs open, its inverting input
# driven through a large capacitor and its DC feedback through a large
# inductor, for the gain G = vctrl / vinn. A second copy runs closed, with
# a current into its summing node, for Z = vctrl / i; the network is then
# Z (1 - 1/G) taken back to R2 and C.
proc blocks::filter {folder} {
    set body [subst {
[blocks::bias_lines]
vrel   rel_src 0 {vdd}
rrel   rel_src run 200

xopen  vdd 0 vmid inn_open vmid run nbias pbias out_open loop_filter
lopen  out_open inn_open 1e6
copen  drive inn_open 1
vdrive drive 0 dc 0 ac 1
[blocks::vco_load out_open _open]

xshut  vdd 0 sum_shut sum_shut vmid run nbias pbias out_shut loop_filter
lshut  out_shut sum_shut 1e6
iin    0 sum_shut dc 0 ac 1
[blocks::vco_load out_shut _shut]

.control
[blocks::bias_hold]
ac dec 20 1e3 1e9
let fr = real(frequency)
let g = v(out_open) / v(inn_open)
let gr = real(g)
let gi = imag(g)
let zr = real(v(out_shut))
let zi = imag(v(out_shut))
wrdata filter.txt fr gr gi zr zi
.endc
}]
    spice::run $folder filter $body
    set table [meas::read_table [file join $folder filter.txt] fr gr gi zr zi]
    set frequencies [meas::column $table fr]
    set gain [meas::amplifier_gain $frequencies [meas::column $table gr] [meas::column $table gi]]

    # network at the point nearest 1 MHz, near the zero
    set nearest 0
    set index 0
    foreach frequency $frequencies {
        if {abs(log($frequency / 1e6)) < abs(log([lindex $frequencies $nearest] / 1e6))} {
            set nearest $index
        }
        incr index
    }
    set network [meas::pi_network [lindex $frequencies $nearest] \
        [lindex [meas::column $table zr] $nearest] [lindex [meas::column $table zi] $nearest] \
        [lindex [meas::column $table gr] $nearest] [lindex [meas::column $table gi] $nearest]]
    return [dict create amp_gain [dict get $gain gain] amp_unity_mhz [expr {[dict get $gain unity_hz] / 1e6}] \
        r2_kohm [expr {[dict get $network r] / 1e3}] c_pf [expr {[dict get $network c] * 1e12}]]
}

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
# Every figure that the loop model takes, in the units printed. The VCO
# runs at the given band, or at the band nearest 2.00 GHz, and the arm
# deck runs the VCO core of that band.
proc blocks::loop_figures {folder {band ""}} {
    set figures [blocks::vco $folder $band]
    set figures [dict merge $figures [blocks::arm $folder [dict get $figures band]]]
    set figures [dict merge $figures [blocks::filter $folder]]
    return $figures
}
