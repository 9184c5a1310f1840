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

# Firing time of each slice after the step: its switch gate crossing half of
# VDDH. Gates are columns 4 to 7 and VDDH column 9, all against VSS. A slice
# that never fires gets no time and is missing from the count.
proc droop::firing {table start} {
    set times [waveform::column $table 0]
    set high [waveform::average $times [waveform::column $table 9] [expr {$start - 2e-9}] $start]
    set figures [dict create]
    set fired 0
    for {set i 0} {$i < 4} {incr i} {
        set gate [waveform::column $table [expr {4 + $i}]]
        foreach when [waveform::crossings $times $gate [expr {0.5 * $high}] rise] {
            if {$when >= $start} {
                dict set figures fire${i}_ns [expr {1e9 * ($when - $start)}]
                incr fired
                break
            }
        }
    }
    dict set figures slices_fired $fired
    return $figures
}

# Largest excursion of the phases and OV outside the core rail and of the
# switch gates outside VDDH, over the whole run. An armed start that
# disagrees with the circuit shows here in the first time steps.
proc droop::excursion {table} {
    set rail [waveform::column $table 1]
    set high [waveform::column $table 9]
    set worst [waveform::excursion [waveform::column $table 8] $rail]
    foreach index {14 15 16 17} {
        set worst [expr {max($worst, [waveform::excursion [waveform::column $table $index] $rail])}]
    }
    foreach index {4 5 6 7} {
        set worst [expr {max($worst, [waveform::excursion [waveform::column $table $index] $high])}]
    }
    return $worst
}

# Columns: time, active rail, passive rail, load step monitor (0 to 1), then
# GN0 to GN3, OV, VDDH, CT0 to CT3 and PH0 to PH3, all against VSS.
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
    dict set figures excursion_v [droop::excursion $table]
    return [dict merge $figures [droop::firing $table $start]]
}

if {[info exists argv0] && [file tail $argv0] eq "droop.tcl"} {
    waveform::post droop.tcl droop::figures $argv
}
