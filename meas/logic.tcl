# ============================================================================
# logic.tcl        figures of the logic bench and the flow
# ============================================================================

namespace eval meas {}

# Non-negative counts printed as "name = N", each exactly once. Returns a
# dict of name and count.
proc meas::printed_counts {text names} {
    set counts {}
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S*)\\s*$" $text]
        set found [expr {[llength $values] / 2}]
        if {$found != 1} {
            error "meas: $name is printed $found times, not once"
        }
        set value [lindex $values 1]
        if {![regexp {^[0-9]+$} $value]} {
            error "meas: $name is not a count: $value"
        }
        dict set counts $name [scan $value %d]
    }
    return $counts
}

# Worst slack in ns from OpenSTA's "report_worst_slack -max" or "-min",
# printed once in the text
proc meas::worst_slack {text kind} {
    if {$kind ni {max min}} {
        error "meas: slack kind must be max or min, not $kind"
    }
    set values [regexp -all -inline -line "^worst slack $kind (\\S*)\\s*$" $text]
    set found [expr {[llength $values] / 2}]
    if {$found != 1} {
        error "meas: worst slack $kind is printed $found times, not once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value] || abs($value) > 1e6} {
        error "meas: worst slack $kind is not a finite number: $value"
    }
    return [expr {double($value)}]
}

# Violations left by the detailed router, from the step's metrics JSON
proc meas::route_violations {text} {
    set values [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]*)} $text]
    set found [expr {[llength $values] / 2}]
    if {$found != 1} {
        error "meas: the route metrics hold $found final violation counts, not one"
    }
    set value [lindex $values 1]
    if {![regexp {^[0-9]+$} $value]} {
        error "meas: the route violation count is not a count: $value"
    }
    return [scan $value %d]
}

# Least of a list of slacks
proc meas::worst {values} {
    if {[llength $values] == 0} {
        error "meas: no slack to take the worst of"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "meas: slack is not a number: $value"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# SPEF text with every capacitance scaled, through its *C_UNIT line
proc meas::scale_spef {text factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "meas: capacitance factor must be a positive number, not $factor"
    }
    set lines [regexp -all -inline -line {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $lines] != 3} {
        error "meas: the SPEF holds [expr {[llength $lines] / 3}] *C_UNIT lines, not one"
    }
    lassign $lines line value unit
    if {![string is double -strict $value] || $value <= 0} {
        error "meas: *C_UNIT is not a positive number: $value"
    }
    set scaled [format "*C_UNIT %.6g %s" [expr {$value * $factor}] $unit]
    return [regsub -line {^\*C_UNIT\s+\S+\s+\S+\s*$} $text $scaled]
}
