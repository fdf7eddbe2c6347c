# ============================================================================
# logic.test        known-answer tests of the logic and flow figures
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

# ----------------------------------------------------------------------------
# Bench counts
# ----------------------------------------------------------------------------
set bench_output "fail: bit 127 flipped, L=1: PASS is 1, expected 0
failures = 2
unknown_outputs = 0
bench.sv:369: \$finish called at 150140000 (1ps)
"

test counts-1 {both counts, in the bench's own order} -body {
    meas::printed_counts $bench_output {failures unknown_outputs}
} -result {failures 2 unknown_outputs 0}

test counts-2 {a count that was not printed fails} -body {
    meas::printed_counts "failures = 0\n" {failures unknown_outputs}
} -returnCodes error -result {meas: unknown_outputs is printed 0 times, not once}

test counts-3 {a count printed twice fails} -body {
    meas::printed_counts "failures = 0\nfailures = 3\nunknown_outputs = 0\n" {failures unknown_outputs}
} -returnCodes error -result {meas: failures is printed 2 times, not once}

test counts-4 {a garbled count fails} -body {
    meas::printed_counts "failures = x\nunknown_outputs = 0\n" {failures unknown_outputs}
} -returnCodes error -result {meas: failures is not a count: x}

test counts-5 {a negative count fails} -body {
    meas::printed_counts "failures = -1\nunknown_outputs = 0\n" {failures unknown_outputs}
} -returnCodes error -result {meas: failures is not a count: -1}

test counts-6 {a longer name with the same start is not taken} -body {
    meas::printed_counts "failures_seen = 7\nfailures = 1\n" failures
} -result {failures 1}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
set sta_output "Found 1 unannotated drivers.
worst slack max 4.2160
worst slack min -0.0312
Startpoint: rst_n (input port clocked by bitclk)
"

test slack-1 {setup and hold slack keep their signs} -body {
    list [meas::worst_slack $sta_output max] [meas::worst_slack $sta_output min]
} -result {4.216 -0.0312}

test slack-2 {a missing report fails} -body {
    meas::worst_slack "worst slack max 4.2160\n" min
} -returnCodes error -result {meas: worst slack min is printed 0 times, not once}

test slack-3 {an infinite slack from an untimed design fails} -body {
    meas::worst_slack "worst slack max INF\n" max
} -returnCodes error -result {meas: worst slack max is not a finite number: INF}

test slack-4 {a garbled slack fails} -body {
    meas::worst_slack "worst slack max 4.2x\n" max
} -returnCodes error -result {meas: worst slack max is not a finite number: 4.2x}

test slack-5 {an unknown kind fails} -body {
    meas::worst_slack $sta_output setup
} -returnCodes error -result {meas: slack kind must be max or min, not setup}

test worst-1 {the lower slack wins, first of two} -body {
    meas::worst {-0.25 0.5}
} -result -0.25

test worst-2 {the lower slack wins, second of two} -body {
    meas::worst {0.5 -0.25}
} -result -0.25

test worst-3 {no slack at all fails} -body {
    meas::worst {}
} -returnCodes error -result {meas: no slack to take the worst of}

test worst-4 {a garbled slack fails} -body {
    meas::worst {0.5 n/a}
} -returnCodes error -result {meas: slack is not a number: n/a}

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
set route_json {{
	"detailedroute__route__drc_errors__iter:0": 56,
	"detailedroute__route__drc_errors__iter:3": 0,
	"detailedroute__route__drc_errors": 3,
	"detailedroute__route__wirelength": 1717
}}

test route-1 {the final count, not an iteration's} -body {
    meas::route_violations $route_json
} -result 3

test route-2 {metrics without the final count fail} -body {
    meas::route_violations {{"detailedroute__route__drc_errors__iter:0": 56}}
} -returnCodes error -result {meas: the route metrics hold 0 final violation counts, not one}

test route-3 {a garbled count fails} -body {
    meas::route_violations {{"detailedroute__route__drc_errors": "N/A"}}
} -returnCodes error -result {meas: the route violation count is not a count: "N/A"}

# ----------------------------------------------------------------------------
# SPEF capacitance
# ----------------------------------------------------------------------------
set spef "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET net1 0.0021\n"

test spef-1 {slow scaling multiplies the unit by 1.12} -body {
    set scaled [meas::scale_spef $spef 1.12]
    list [regexp -inline -line {^\*C_UNIT.*$} $scaled] [regexp -inline -line {^\*D_NET.*$} $scaled]
} -result {{{*C_UNIT 1.12 PF}} {{*D_NET net1 0.0021}}}

test spef-2 {fast scaling by 0.88 of a unit of 2 FF gives 1.76 FF} -body {
    regexp -inline -line {^\*C_UNIT.*$} [meas::scale_spef "*C_UNIT 2 FF\n" 0.88]
} -result {{*C_UNIT 1.76 FF}}

test spef-3 {a SPEF without *C_UNIT fails} -body {
    meas::scale_spef "*T_UNIT 1 NS\n" 1.12
} -returnCodes error -result {meas: the SPEF holds 0 *C_UNIT lines, not one}

test spef-4 {a garbled factor fails} -body {
    meas::scale_spef $spef fast
} -returnCodes error -result {meas: capacitance factor must be a positive number, not fast}

cleanupTests
