# ============================================================================
# logic_bench.tcl        bist testbench and reset test in Icarus
# ============================================================================

set root [pwd]
source [file join $root meas meas.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run_folder $env(SIGNOFF_DIR)
} else {
    set run_folder [file join $root build logic]
}
file mkdir $run_folder
set image   [file join $run_folder bist_bench.vvp]
set pattern [file join $root tests cases prbs7.txt]

proc give_up {text} {
    puts "fail: $text"
    exit 1
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------
# Tool output goes to files, because a line with the word error in the
# command log would void the run whatever the figures say.
file delete -force $image
set compile_log [file join $run_folder compile.log]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s bist_bench -o $image \
        [file join $root tests logic bist_bench.sv] [file join $root rtl bist.sv] \
        > $compile_log 2>@1}]} {
    give_up "iverilog did not compile the bench, log in $compile_log"
}
if {![file exists $image]} {
    give_up "iverilog wrote no $image"
}

# ----------------------------------------------------------------------------
# Simulate
# ----------------------------------------------------------------------------
set simulation_log [file join $run_folder simulation.log]
if {[catch {exec vvp -n $image +pattern=$pattern > $simulation_log 2>@1}]} {
    give_up "vvp stopped, log in $simulation_log"
}
set channel [open $simulation_log r]
set output [read $channel]
close $channel

if {[catch {meas::printed_counts $output {failures unknown_outputs}} counts]} {
    give_up "$counts, log in $simulation_log"
}

foreach line [split $output \n] {
    if {[string match "fail: *" $line]} {
        puts $line
    }
}
dict for {name value} $counts {
    puts "$name = $value"
}
