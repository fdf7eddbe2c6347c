# ============================================================================
# figures.tcl        route violations and slack of the routed bist
# ============================================================================

set root [pwd]
source [file join $root meas meas.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build flow]
}
set results   [file join $work results ihp-sg13g2 bist base]
set logs      [file join $work logs ihp-sg13g2 bist base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set sta       [file join $work sta]
file mkdir $sta

proc give_up {text} {
    puts "fail: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        give_up "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Wire capacitance follows the corner by scaling the extracted SPEF.
set corners {
    slow  sg13g2_stdcell_slow_1p08V_125C.lib  1.12
    fast  sg13g2_stdcell_fast_1p32V_m40C.lib  0.88
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
set route_json [file join $logs 5_2_route.json]
if {[catch {meas::route_violations [read_text $route_json]} route_violations]} {
    give_up "$route_violations, in $route_json"
}

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
set odb  [file join $results 6_final.odb]
set spef [read_text [file join $results 6_final.spef]]
if {![file readable $odb]} {
    give_up "no routed database at $odb"
}

set setup {}
set hold {}
foreach {corner library factor} $corners {
    set scaled [file join $sta 6_final_$corner.spef]
    if {[catch {meas::scale_spef $spef $factor} text]} {
        give_up $text
    }
    set channel [open $scaled w]
    puts -nonewline $channel $text
    close $channel

    set script [file join $sta $corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty [file join $libraries $library]" \
        "read_db $odb" \
        "read_sdc [file join $root flow constraint.sdc]" \
        "read_spef $scaled" \
        "set_propagated_clock \[all_clocks\]" \
        "set_operating_conditions -analysis_type on_chip_variation" \
        "set_timing_derate -early 0.95 -cell_delay" \
        "set_timing_derate -early 0.95 -net_delay" \
        "set_timing_derate -late 1.05 -cell_delay" \
        "set_timing_derate -late 1.05 -net_delay" \
        "report_parasitic_annotation -report_unannotated" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "report_checks -path_delay min_max -group_path_count 3 -digits 4"] \n]
    close $channel

    set log [file join $sta $corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $log 2>@1}]} {
        give_up "OpenSTA stopped at the $corner corner, log in $log"
    }
    set report [read_text $log]
    if {[catch {
        dict set setup $corner [meas::worst_slack $report max]
        dict set hold  $corner [meas::worst_slack $report min]
    } text]} {
        give_up "$text, at the $corner corner in $log"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "route_violations = $route_violations"
foreach corner [dict keys $setup] {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $setup $corner]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $hold $corner]]
}
puts [format "setup_slack_ns = %.4f" [meas::worst [dict values $setup]]]
puts [format "hold_slack_ns = %.4f" [meas::worst [dict values $hold]]]
