#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# recovery.tcl    time from the load step until the bank is ready again
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] waveform.tcl]

namespace eval recovery {}

# Columns: time, step monitor, VDDH, GN0 to GN3, CT0 to CT3, all against
# VSS. The bank is ready when every slice stands within 1% of VDDH and every
# switch gate is below half of VDDH, for the rest of the run.
proc recovery::figures {table} {
    set times [waveform::column $table 0]
    set start [waveform::crossing $times [waveform::column $table 1] 0.01 rise]
    set high [waveform::column $table 2]
    set gates [lmap i {3 4 5 6} {waveform::column $table $i}]
    set slices [lmap i {7 8 9 10} {waveform::column $table $i}]

    set last {}
    set fired {0 0 0 0}
    set count [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set time [lindex $times $k]
        if {$time < $start} continue
        set supply [lindex $high $k]
        set busy 0
        for {set i 0} {$i < 4} {incr i} {
            if {[lindex $gates $i $k] > 0.5 * $supply} {
                set busy 1
                lset fired $i 1
            }
            if {[lindex $slices $i $k] < 0.99 * $supply} {
                set busy 1
            }
        }
        if {$busy} {
            set last $time
        }
    }
    if {$last eq [lindex $times end]} {
        error "recovery: the bank is not ready by the end of the run"
    }
    set recovered [expr {$last eq {} ? 0.0 : $last - $start}]
    return [dict create recovery_ns [expr {$recovered * 1e9}] \
        slices_fired [tcl::mathop::+ {*}$fired]]
}

if {[info exists argv0] && [file tail $argv0] eq "recovery.tcl"} {
    waveform::post recovery.tcl recovery::figures $argv
}
