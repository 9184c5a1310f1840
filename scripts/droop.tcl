#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# droop.tcl    droop and overshoot ratios from the droop bench
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] waveform.tcl]

namespace eval droop {}

# Droop is the settled rail before the step less the lowest rail after it.
# Overshoot is the highest rail after that minimum less the rail before the
# step, and never less than zero.
proc droop::measure {times rail start stop} {
    set before [waveform::average $times $rail [expr {$start - 2e-9}] $start]
    lassign [waveform::extreme min $times $rail $start $stop] lowest when
    lassign [waveform::extreme max $times $rail $when $stop] highest
    return [dict create droop [expr {$before - $lowest}] \
                overshoot [expr {max(0.0, $highest - $before)}] when $when]
}

# Columns: time, active rail, passive rail, load step monitor (0 to 1).
proc droop::figures {table} {
    set times [waveform::column $table 0]
    set active [waveform::column $table 1]
    set passive [waveform::column $table 2]
    set start [waveform::crossing $times [waveform::column $table 3] 0.01 rise]
    set stop [lindex $times end]
    if {$stop - $start < 20e-9} {
        error "droop: the run ends [expr {($stop - $start) * 1e9}] ns after the step, too soon for the droop"
    }

    set a [droop::measure $times $active $start $stop]
    set p [droop::measure $times $passive $start $stop]
    if {[dict get $p droop] <= 0.0} {
        error "droop: the passive rail does not droop"
    }
    set figures [dict create \
        droop_active_mv     [expr {1e3 * [dict get $a droop]}] \
        droop_passive_mv    [expr {1e3 * [dict get $p droop]}] \
        droop_ratio         [expr {[dict get $a droop] / [dict get $p droop]}] \
        overshoot_active_mv [expr {1e3 * [dict get $a overshoot]}] \
        overshoot_passive_mv [expr {1e3 * [dict get $p overshoot]}]]
    if {[dict get $p overshoot] > 0.0} {
        dict set figures overshoot_ratio [expr {[dict get $a overshoot] / [dict get $p overshoot]}]
    } else {
        error "droop: the passive rail has no overshoot to compare with"
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "droop.tcl"} {
    waveform::post droop.tcl droop::figures $argv
}
