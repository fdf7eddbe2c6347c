# ============================================================================
# test_mode.tcl        loop model, comparator and bist in test mode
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

set start      2e-9         ;# EN, TEST and RST_N rise together
set bit_time   40e-9
set wait_bits  8            ;# bist's wait after TEST and RST_N
set check_bits 127
set offset_hz  4e6          ;# carrier from the band centre
set theta0_deg -80.0        ;# LO against the carrier at time 0, on the side the offset pushes
set stop       [expr {$start + ($wait_bits + $check_bits + 4) * $bit_time}]

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------
set osdi [model::compile $run_folder]
spice::write_init $run_folder [list $osdi]

set vvp [file join $run_folder bist.vvp]
if {[catch {exec iverilog -g2012 -s bist -o $vvp [file join $root rtl bist.sv] 2>@1} message]} {
    error "test_mode: iverilog did not compile bist: $message"
}
if {![file exists $vvp]} {
    error "test_mode: iverilog wrote no $vvp"
}

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
set figures [blocks::loop_figures $run_folder]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The model stands in for the front end, the mixers, the multiplier, the
# filter and the VCO. The bias cell gives RELEASE, the comparator slices the
# model's I arm through the arm's own output resistance, and bist runs in
# Icarus. FLIP inverts the carrier, so the envelope is -1 while it is high.
set clock_rise [expr {$start + 0.7 * $bit_time}]
set body [subst {
vdd     vdd 0 {vdd}
vstart  start_src 0 pwl(0 0 [format %.4e $start] 0 [format %.4e [expr {$start + 100e-12}]] {vdd})
ren     start_src en 200
rtest   start_src test 200
* RST_N is low before the test as from a tester, but d_cosim passes only
* changes, and bist sees X until its first input edge. RST_N therefore
* starts high and falls at 0.5 ns, so bist sees the reset, then rises with
* TEST and EN.
vrst    rst_src 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 [format %.4e $start] 0 [format %.4e [expr {$start + 100e-12}]] {vdd})
rrst    rst_src rst_n 200
xbias   vdd 0 en nbias pbias vmid vb_rf vb_lo vb_in ready release bias

vclk    clk_src 0 pulse(0 {vdd} [format %.4e $clock_rise] 100p 100p 19.9n 40n)
rclk    clk_src bitclk 200

[model::card loop $figures $supply]
benv    envelope 0 v = 1 - 2 * v(flip) / {vdd}
nloop   envelope release arm_i_p arm_i_n arm_q_p arm_q_n vctrl loop offset=[format %.4e $offset_hz] theta0=$theta0_deg
rarm_p  arm_i_p in_p 1.5k
rarm_n  arm_i_n in_n 1.5k
xcmp    vdd 0 bitclk in_p in_n data comparator
cdata   data 0 20f

aadc    \[bitclk rst_n test data\] \[bitclk_d rst_n_d test_d data_d\] adc_model
.model  adc_model adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abist   \[bitclk_d rst_n_d test_d data_d\] \[flip_d pass_d done_d\] bist_model
* ngspice lower-cases the netlist, sim_args too, so bist.vvp is named from
* the run folder, where ngspice runs, and never by its absolute path.
.model  bist_model d_cosim simulation="ivlng" sim_args=\["./bist.vvp"\] delay=1p
adac    \[flip_d pass_d done_d\] \[flip pass done\] dac_model
.model  dac_model dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.control
tran 0.5n [format %.6e $stop] 0 0.5n
let arm = v(arm_i_p) - v(arm_i_n)
let bitclk = v(bitclk)
let data = v(data)
let flip = v(flip)
let pass = v(pass)
let done = v(done)
let release = v(release)
wrdata test_mode.txt bitclk data flip pass done release arm
rusage all
.endc
}]
set log [spice::run $run_folder test_mode $body]
foreach pattern {mismatched {Unable to open}} {
    if {[string match *$pattern* $log]} {
        error "test_mode: d_cosim reported \"$pattern\", see test_mode.log"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set table [meas::read_table [file join $run_folder test_mode.txt] time bitclk data flip pass done release arm]
set times [meas::column $table time]
set half [expr {$supply / 2.0}]

set clock_edges [meas::crossings $times [meas::column $table bitclk] $half rise]
set done_edges [meas::crossings $times [meas::column $table done] $half rise]
set flip_edges [meas::crossings $times [meas::column $table flip] $half both]
set release_edges [meas::crossings $times [meas::column $table release] $half rise]

# DONE rises on the BITCLK edge of the last compared bit. bist counts its
# wait from the first edge with TEST high, so the compared bits are the
# edges up to DONE less the wait.
if {[llength $done_edges] == 0} {
    set checked_bits 0
    set pass 0
} else {
    set done_time [lindex $done_edges 0]
    set edges_to_done 0
    foreach edge $clock_edges {
        if {$edge > $start && $edge <= $done_time} {
            incr edges_to_done
        }
    }
    set checked_bits [expr {$edges_to_done - $wait_bits}]
    set pass [meas::logic_level [meas::value_at $times [meas::column $table pass] $stop] $supply]
    if {$pass eq "x"} {
        puts "PASS ends between logic levels"
        set pass 0
    }
}

if {[llength $release_edges] > 0} {
    puts [format "release_ns = %.2f" [expr {([lindex $release_edges 0] - $start) * 1e9}]]
}
puts "flip_edges = [llength $flip_edges]"
puts "pass = $pass"
puts "checked_bits = $checked_bits"
puts [format "cpu_s = %.1f" [spice::analysis_seconds $log]]
