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

# Rising crossings of level, in order.
proc latency::rises {times values level} {
    set found {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after [lindex $values $k]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $before) / double($after - $before)}]
        }
    }
    return $found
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

# Columns: time, step monitor, VDD, VDDH, PH0 to PH3, GN0 to GN3.
proc latency::figures {table} {
    variable settle
    set times [waveform::column $table 0]
    set start [waveform::crossing $times [waveform::column $table 1] 0.5 rise]
    set rail [waveform::average $times [waveform::column $table 2] [expr {$start - 1e-9}] $start]
    set high [waveform::average $times [waveform::column $table 3] [expr {$start - 1e-9}] $start]

    set worst {}
    set counted 0
    for {set i 0} {$i < 4} {incr i} {
        set edges [rises $times [waveform::column $table [expr {4 + $i}]] [expr {0.5 * $rail}]]
        set edge [first_after $edges $start]
        if {$edge eq {} || $edge - $start < $settle} continue
        set gate [first_after [rises $times [waveform::column $table [expr {8 + $i}]] [expr {0.5 * $high}]] $edge]
        if {$gate eq {}} {
            error "latency: switch $i never turns on after its sampling edge"
        }
        incr counted
        if {$worst eq {} || $gate - $edge > $worst} {
            set worst [expr {$gate - $edge}]
        }
    }
    if {$counted == 0} {
        error "latency: no comparator sampled the settled step"
    }
    return [dict create latency_ns [expr {$worst * 1e9}] switches_timed $counted]
}

if {[info exists argv0] && [file tail $argv0] eq "latency.tcl"} {
    waveform::post latency.tcl latency::figures $argv
}
