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

# Deck of a body after the signoff header, netlist and top, or of the
# body alone for a deck of behavioural models (circuit 0)
proc spice::write_deck {folder name body circuit} {
    set deck [file join $folder $name.sp]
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
    return $deck
}

# Log of a finished run, checked for the solver's failures
proc spice::checked_log {folder name failed} {
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        error "bench: ngspice run $name left no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "bench: ngspice run $name stopped, see $log"
    }
    # A "stop when" breakpoint pauses a run with a doAnalyses line, which
    # repeats the last message of the solver even when that step was
    # recovered ("Too many iterations" in the settling run at typ). Only
    # that line is let through; a run that stops short is caught by its
    # own bench.
    regsub -all {(condition met: stop[^\n]*\n)doAnalyses:[^\n]*\n} $text {\1} checked
    foreach pattern {{(?n)^Error} {simulation\(s\) aborted} {(?i)timestep too small} {(?n)^doAnalyses:}} {
        if {[regexp $pattern $checked]} {
            error "bench: ngspice run $name failed, see $log"
        }
    }
    return $text
}

# A run whose solver stalled ("timestep too small") at one point of its
# step sequence is run once more with the transient's step and largest
# step at three quarters. Its first log is kept as NAME.stalled.log and a
# line says so. A second stall fails. The finer step moves a free-running
# VCO's phase by some degrees within tens of ns, so a bench reads the
# retried run's own start (its arm phase at RELEASE), not the one aimed at.
proc spice::stalled {folder name} {
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        return 0
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [regexp {(?i)timestep too small} $text]
}

proc spice::finer {body} {
    set pattern {(?n)^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$}
    if {![regexp $pattern $body line step stop start largest]} {
        error "bench: no tran line with a largest step to make finer"
    }
    foreach value [list $step $largest] {
        if {![string is double -strict $value]} {
            error "bench: tran step $value is not a number"
        }
    }
    set finer [format "tran %.4e %s %s %.4e" [expr {0.75 * $step}] $stop $start [expr {0.75 * $largest}]]
    return [regsub $pattern $body $finer]
}

proc spice::set_aside {folder name} {
    file rename -force [file join $folder $name.log] [file join $folder $name.stalled.log]
    puts "$name: timestep too small, run again with the tran steps at 3/4 (first log $name.stalled.log)"
}

# One ngspice run of a deck body
proc spice::run {folder name body {circuit 1} {retry 1}} {
    set deck [spice::write_deck $folder $name $body $circuit]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& [file join $folder $name.log]} message]
    cd $here
    if {$retry && [spice::stalled $folder $name]} {
        set body [spice::finer $body]
        spice::set_aside $folder $name
        return [spice::run $folder $name $body $circuit 0]
    }
    return [spice::checked_log $folder $name $failed]
}

# Several runs side by side, at most jobs at a time. runs is a list of
# name and body pairs; the logs come back in a dict by name, and any run
# that failed stops the bench once all have ended.
proc spice::run_all {folder runs jobs {circuit 1} {retry 1}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "bench: jobs must be a positive count, not $jobs"
    }
    set waiting {}
    foreach {name body} $runs {
        set deck [spice::write_deck $folder $name $body $circuit]
        file delete [file join $folder $name.status]
        lappend waiting $name $deck
    }
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $waiting] > 0} {
            set waiting [lassign $waiting name deck]
            set script "cd '$folder' && ngspice -b '$deck' > '$name.log' 2>&1; echo \$? > '$name.status'"
            exec sh -c $script &
            lappend running $name
        }
        after 2000
        set still {}
        foreach name $running {
            if {![file exists [file join $folder $name.status]]} {
                lappend still $name
            }
        }
        set running $still
    }
    set logs [dict create]
    set errors {}
    set again {}
    foreach {name body} $runs {
        set channel [open [file join $folder $name.status] r]
        set status [string trim [read $channel]]
        close $channel
        if {$retry && [spice::stalled $folder $name]} {
            spice::set_aside $folder $name
            lappend again $name [spice::finer $body]
        } elseif {[catch {spice::checked_log $folder $name [expr {$status ne "0"}]} text]} {
            lappend errors $text
        } else {
            dict set logs $name $text
        }
    }
    if {[llength $again] > 0 && [catch {spice::run_all $folder $again $jobs $circuit 0} text]} {
        lappend errors $text
    } elseif {[llength $again] > 0} {
        set logs [dict merge $logs $text]
    }
    if {[llength $errors] > 0} {
        error [join $errors "\n"]
    }
    return $logs
}

proc spice::analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "bench: no analysis time in the ngspice log"
    }
    return $seconds
}
