# ============================================================================
# meas.tcl        sikloop measurement library
# ============================================================================

set meas_directory [file dirname [file normalize [info script]]]
foreach part {wave signal bits lock stability network logic multiplier} {
    source [file join $meas_directory $part.tcl]
}
unset meas_directory part
