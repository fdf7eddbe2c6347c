# ============================================================================
# spice.test        tests of the benches' ngspice helpers
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches spice.tcl]

test finer-steps {both tran steps go to three quarters, the stop stays} -body {
    spice::finer "deck\ntran 4e-12 7.620000e-07 0 4e-12\nrusage all\n"
} -result "deck\ntran 3.0000e-12 7.620000e-07 0 3.0000e-12\nrusage all\n"

test finer-unequal {the step and the largest step keep their own values} -body {
    spice::finer "tran 1e-12 5e-07 0 8e-12"
} -result "tran 7.5000e-13 5e-07 0 6.0000e-12"

test finer-no-largest {a tran line without a largest step fails} -body {
    spice::finer "deck\ntran 4e-12 7.62e-07\n"
} -returnCodes error -match glob -result "*no tran line*"

test finer-suffix {a step written with a unit suffix fails} -body {
    spice::finer "tran 1n 5e-07 0 0.25n"
} -returnCodes error -match glob -result "*not a number*"

set folder [makeDirectory stall]
test stalled-log {a log with the solver's stall reads as stalled} -body {
    makeFile "doAnalyses: TRAN:  Timestep too small; time = 4.995e-08\n" [file join $folder a.log]
    makeFile "Total analysis time (seconds) = 1.0\n" [file join $folder b.log]
    list [spice::stalled $folder a] [spice::stalled $folder b] [spice::stalled $folder missing]
} -result {1 0 0}

test set-aside {the stalled log is kept under its own name} -body {
    spice::set_aside $folder a
    list [file exists [file join $folder a.log]] [file exists [file join $folder a.stalled.log]]
} -output "a: timestep too small, run again with the tran steps at 3/4 (first log a.stalled.log)\n" -result {0 1}

cleanupTests
