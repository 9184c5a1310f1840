#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# latency.tcl    sampling edge to switch gate after a rail step
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] waveform.tcl]

namespace eval latency {
    # a comparator counts when its first sampling edge after the step comes
    # at least this late, so its inputs have settled
    variable settle 0.9e-9
}

proc latency::rises {times values level} {
    return [waveform::crossings $times $values $level rise]
}

# First of the ordered times later than start, or {} where there is none.
proc latency::first_after {times start} {
    foreach time $times {
        if {$time > $start} {
            return $time
        }
    }
    return {}
}

# Columns: time, step monitor, VDD, VDDH, PH0 to PH3, GN0 to GN3, the
# comparator outputs DECIDE0 to DECIDE3 and the shifter nodes FIREB0 to
# FIREB3. The stages of the slowest counted channel are printed beside the
# latency: decision (sampling edge to DECIDE at VDD/2), shift (to FIREB at
# VDDH/2) and drive (to GN at VDDH/2).
proc latency::figures {table} {
    variable settle
    set times [waveform::column $table 0]
    set start [waveform::crossing $times [waveform::column $table 1] 0.5 rise]
    set rail [waveform::average $times [waveform::column $table 2] [expr {$start - 1e-9}] $start]
    set high [waveform::average $times [waveform::column $table 3] [expr {$start - 1e-9}] $start]

    set worst {}
    set stages {}
    set counted 0
    for {set i 0} {$i < 4} {incr i} {
        set edges [rises $times [waveform::column $table [expr {4 + $i}]] [expr {0.5 * $rail}]]
        set edge [first_after $edges $start]
        if {$edge eq {} || $edge - $start < $settle} continue
        set gate [first_after [rises $times [waveform::column $table [expr {8 + $i}]] [expr {0.5 * $high}]] $edge]
        if {$gate eq {}} {
            error "latency: switch $i never turns on after its sampling edge"
        }
        set decide [first_after [rises $times [waveform::column $table [expr {12 + $i}]] [expr {0.5 * $rail}]] $edge]
        set fire [first_after [waveform::crossings $times [waveform::column $table [expr {16 + $i}]] [expr {0.5 * $high}] fall] $edge]
        if {$decide eq {} || $fire eq {} || $decide > $fire || $fire > $gate} {
            error "latency: channel $i has no ordered decision, shifter and gate edges"
        }
        incr counted
        if {$worst eq {} || $gate - $edge > $worst} {
            set worst [expr {$gate - $edge}]
            set stages [list [expr {$decide - $edge}] [expr {$fire - $decide}] [expr {$gate - $fire}]]
        }
    }
    if {$counted == 0} {
        error "latency: no comparator sampled the settled step"
    }
    lassign $stages decision shift drive
    return [dict create latency_ns [expr {$worst * 1e9}] switches_timed $counted \
        decision_ps [expr {$decision * 1e12}] shift_ps [expr {$shift * 1e12}] drive_ps [expr {$drive * 1e12}]]
}

if {[info exists argv0] && [file tail $argv0] eq "latency.tcl"} {
    waveform::post latency.tcl latency::figures $argv
}
