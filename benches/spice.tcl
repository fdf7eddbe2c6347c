# ============================================================================
# spice.tcl        ngspice runs for the command benches
# ============================================================================

namespace eval spice {}

proc spice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set"
    }
    return $::env($name)
}

# Bits of a pattern file: comment lines start with #
proc spice::read_pattern {path} {
    if {![file readable $path]} {
        error "bench: no pattern at $path"
    }
    set channel [open $path r]
    set bits {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^[01]+$} $line]} {
            close $channel
            error "bench: $path holds something other than bits: $line"
        }
        lappend bits {*}[split $line ""]
    }
    close $channel
    if {[llength $bits] == 0} {
        error "bench: $path holds no bits"
    }
    return $bits
}

# ngspice start-up file: one thread, the kit's compiled device models and
# any more compiled models given
proc spice::write_init {folder {compiled {}}} {
    set osdi [file join [spice::environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set paths {}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend paths [file join $osdi $model.osdi]
    }
    lappend paths {*}$compiled
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    foreach path $paths {
        if {![file exists $path]} {
            close $channel
            error "bench: missing device model $path"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

# BPSK envelope as PWL pairs: +-1 per bit, through zero linearly over 2 ns
# at a change. Zero before start unless from_level is set, in which case
# the first bit's level holds from time 0.
proc spice::envelope {bits start bit_time {from_level 0}} {
    set first [expr {[lindex $bits 0] ? 1 : -1}]
    if {$from_level} {
        set points [list 0 $first]
    } else {
        set points [list 0 0 [format %.6e $start] 0 [format %.6e [expr {$start + 1e-9}]] $first]
    }
    set previous $first
    set index 0
    foreach bit $bits {
        set level [expr {$bit ? 1 : -1}]
        set edge [expr {$start + $index * $bit_time}]
        if {$index > 0 && $level != $previous} {
            lappend points [format %.6e [expr {$edge - 1e-9}]] $previous \
                [format %.6e [expr {$edge + 1e-9}]] $level
        }
        set previous $level
        incr index
    }
    return $points
}

# One ngspice run of a deck body after the signoff header, netlist and top,
# or of the body alone for a deck of behavioural models (circuit 0)
proc spice::run {folder name body {circuit 1}} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "$name"
    if {$circuit} {
        puts $channel ".include [spice::environment SIGNOFF_HEADER]"
        puts $channel ".include [spice::environment SIGNOFF_NETLIST]"
        puts $channel ".include [file join [pwd] spice sikloop_core.spice]"
    }
    puts $channel $body
    puts $channel ".end"
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "bench: ngspice run $name stopped, see $log"
    }
    # A stop point in a transient reports through doAnalyses, at times with
    # a stale code, and the run carries on once resumed.
    set checked [regsub -all {(?n)^\d+: condition met: stop[^\n]*\ndoAnalyses:[^\n]*$} $text {}]
    foreach pattern {{(?n)^Error} {simulation\(s\) aborted} {(?i)timestep too small} {(?n)^doAnalyses:}} {
        if {[regexp $pattern $checked]} {
            error "bench: ngspice run $name failed, see $log"
        }
    }
    return $text
}

proc spice::analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "bench: no analysis time in the ngspice log"
    }
    return $seconds
}
