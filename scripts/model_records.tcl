#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_records.tcl    long load records of the real-number model
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] droop.tcl]

namespace eval records {
    variable steps      10
    variable window     100e-9
    variable cycles     10
    variable kept       5
    variable gate_low   0.3
    variable plate_low  0.99

    # A passive droop, overshoot or swing below this reads the table's
    # rounding, not the bench, so no ratio is taken over it.
    variable least      1e-4
}

# Tables have the droop bench's columns: time, active rail, passive rail,
# load as a share of the step, GN0 to GN3, OV, VDDH, CT0 to CT3 and PH0 to
# PH3, all against VSS.

# ---------------------------------------------------------------------------
# Step train
# ---------------------------------------------------------------------------
# Each step's droop is the rail just before it less the lowest rail in the
# window after it, read by the droop bench's own measure.
proc records::train {table} {
    variable steps
    variable window
    variable least
    set times [waveform::column $table 0]
    set active [waveform::column $table 1]
    set passive [waveform::column $table 2]
    set starts [waveform::crossings $times [waveform::column $table 3] 0.01 rise]
    if {[llength $starts] != $steps} {
        error "records: the train holds [llength $starts] steps, not $steps"
    }

    set figures [dict create]
    set worst_droop {}
    set worst_ratio {}
    set k 0
    foreach start $starts {
        incr k
        set stop [expr {$start + $window}]
        if {$stop > [lindex $times end]} {
            error "records: the run ends before the window after step $k"
        }
        set a [dict get [droop::measure $times $active $start $stop] droop]
        set p [dict get [droop::measure $times $passive $start $stop] droop]
        if {$p < $least} {
            error "records: the passive rail does not droop at step $k"
        }
        set ratio [expr {$a / $p}]
        dict set figures train_active_${k}_mv [expr {1e3 * $a}]
        dict set figures train_passive_${k}_mv [expr {1e3 * $p}]
        if {$worst_droop eq {} || $a > [lindex $worst_droop 0]} {
            set worst_droop [list $a $k]
        }
        if {$worst_ratio eq {} || $ratio > [lindex $worst_ratio 0]} {
            set worst_ratio [list $ratio $k]
        }
    }
    dict set figures train_worst_active_mv [expr {1e3 * [lindex $worst_droop 0]}]
    dict set figures train_worst_active_step [lindex $worst_droop 1]
    dict set figures train_worst_ratio [lindex $worst_ratio 0]
    dict set figures train_worst_ratio_step [lindex $worst_ratio 1]
    return $figures
}

# ---------------------------------------------------------------------------
# Load release
# ---------------------------------------------------------------------------
# Overshoot is the highest rail after the release less the rail just before
# it, and never less than zero.
proc records::rise {times rail start stop} {
    set before [waveform::average $times $rail [expr {$start - 2e-9}] $start]
    lassign [waveform::extreme max $times $rail $start $stop] highest
    return [expr {max(0.0, $highest - $before)}]
}

proc records::release {table} {
    variable least
    set times [waveform::column $table 0]
    set start [waveform::crossing $times [waveform::column $table 3] 0.99 fall]
    set stop [lindex $times end]
    if {$stop - $start < 20e-9} {
        error "records: the run ends [expr {($stop - $start) * 1e9}] ns after the release, too soon for the overshoot"
    }
    set active [rise $times [waveform::column $table 1] $start $stop]
    set passive [rise $times [waveform::column $table 2] $start $stop]
    if {$passive < $least} {
        error "records: the passive rail does not overshoot"
    }
    return [dict create \
        release_active_mv  [expr {1e3 * $active}] \
        release_passive_mv [expr {1e3 * $passive}] \
        release_ratio      [expr {$active / $passive}]]
}

# ---------------------------------------------------------------------------
# Resonance
# ---------------------------------------------------------------------------
# The cycles start at the load's rising edges. The window holds the last
# cycles of the train and ends one mean period after its last rising edge.
proc records::resonance {table} {
    variable cycles
    variable kept
    variable least
    set times [waveform::column $table 0]
    set edges [waveform::crossings $times [waveform::column $table 3] 0.01 rise]
    if {[llength $edges] != $cycles} {
        error "records: the train holds [llength $edges] cycles, not $cycles"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / double($cycles - 1)}]
    set from [lindex $edges [expr {$cycles - $kept}]]
    set to [expr {[lindex $edges end] + $period}]
    if {$to > [lindex $times end]} {
        error "records: the run ends before the last cycle of the train"
    }

    set swings {}
    foreach index {1 2} {
        set rail [waveform::column $table $index]
        lassign [waveform::extreme max $times $rail $from $to] highest
        lassign [waveform::extreme min $times $rail $from $to] lowest
        lappend swings [expr {$highest - $lowest}]
    }
    lassign $swings active passive
    if {$passive < $least} {
        error "records: the passive rail does not swing"
    }
    return [dict create \
        resonance_period_ns [expr {1e9 * $period}] \
        resonance_active_mv  [expr {1e3 * $active}] \
        resonance_passive_mv [expr {1e3 * $passive}] \
        resonance_ratio      [expr {$active / $passive}]]
}

# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
# The bank is ready from the first sample after the step from which every
# switch gate stays below gate_low and every top plate stays within 1% of
# VDDH to the end of the run. A slice counts as fired once its gate passes
# half of VDDH after the step.
proc records::recovery {table} {
    variable gate_low
    variable plate_low
    set times [waveform::column $table 0]
    set start [waveform::crossing $times [waveform::column $table 3] 0.01 rise]
    set high [waveform::column $table 9]
    set gates [lmap i {4 5 6 7} {waveform::column $table $i}]
    set plates [lmap i {10 11 12 13} {waveform::column $table $i}]

    set ready {}
    set fired {0 0 0 0}
    set count [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set time [lindex $times $k]
        if {$time < $start} continue
        set supply [lindex $high $k]
        set busy 0
        for {set i 0} {$i < 4} {incr i} {
            set gate [lindex $gates $i $k]
            if {$gate > 0.5 * $supply} {
                lset fired $i 1
            }
            if {$gate >= $gate_low || [lindex $plates $i $k] < $plate_low * $supply} {
                set busy 1
            }
        }
        if {$busy} {
            set ready {}
        } elseif {$ready eq {}} {
            set ready $time
        }
    }
    if {$ready eq {}} {
        error "records: the bank is not ready by the end of the run"
    }
    return [dict create recovery_ns [expr {1e9 * ($ready - $start)}] \
        recovery_slices_fired [tcl::mathop::+ {*}$fired]]
}

if {[info exists argv0] && [file tail $argv0] eq "model_records.tcl"} {
    set scenario [lindex $argv 0]
    if {$scenario ni {train release resonance recovery}} {
        puts stderr "usage: model_records.tcl train|release|resonance|recovery FILE"
        exit 2
    }
    waveform::post model_records.tcl records::$scenario [lrange $argv 1 end]
}
