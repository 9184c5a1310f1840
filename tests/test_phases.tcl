# ---------------------------------------------------------------------------
# test_phases.tcl    phase timing and clock loss measurement
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts phases.tcl]

# ---------------------------------------------------------------------------
# Known waveforms
# ---------------------------------------------------------------------------
# A 1.0 V rail and a 2 GHz clock that runs from 0 to 24 ns. PHi rises at
# 0.5 (i + 1) ns every 2 ns and stays high 1 ns. late(i) delays every rise
# and fall of PHi from 12 ns on, order swaps two phase columns, and ARM falls
# disarm after the clock's last edge, its fall 0.25 ns before stop.
proc phase_level {time i late} {
    set start [expr {0.5e-9 * ($i + 1)}]
    if {$time >= 12e-9} {
        set time [expr {$time - $late}]
    }
    set position [expr {fmod($time - $start + 8e-9, 2e-9)}]
    return [expr {$time >= $start && $position < 1e-9 ? 1.0 : 0.0}]
}

proc table_of {{lates {0 0 0 0}} {order {0 1 2 3}} {disarm 4e-9} {stop 24e-9}} {
    set columns [lrepeat 10 {}]
    for {set k 0} {$k <= 3200} {incr k} {
        set time [expr {$k * 1e-11}]
        set clock [expr {$time < $stop && fmod($time, 0.5e-9) < 0.25e-9 ? 1.0 : 0.0}]
        set row [list $time 1.0 $clock [expr {$time < $stop - 0.25e-9 + $disarm ? 1.0 : 0.0}]]
        foreach i $order {
            lappend row [phase_level $time $i [lindex $lates $i]]
        }
        lappend row 0.05 0.04
        for {set c 0} {$c < 10} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    return [dict create names {} columns $columns]
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.011}
}

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test phases-known "ideal phases give their period, low time, spacing and disarm" -body {
    set f [phases::figures [table_of]]
    list [near [dict get $f period_min_ns] 2.0] [near [dict get $f period_max_ns] 2.0] \
         [near [dict get $f low_min_ns] 1.0] [near [dict get $f spacing_min_ns] 0.5] \
         [near [dict get $f spacing_max_ns] 0.5] [dict get $f order_errors] \
         [dict get $f arm_drops] [near [dict get $f disarm_ns] 4.0]
} -result {1 1 1 1 1 0 0 1}

test phases-late "a late phase stretches one period and one spacing, in either phase" -body {
    set a [phases::figures [table_of {0 0.3e-9 0 0}]]
    set b [phases::figures [table_of {0 0 0 0.3e-9}]]
    list [near [dict get $a period_max_ns] 2.3] [near [dict get $b period_max_ns] 2.3] \
         [near [dict get $a spacing_max_ns] 0.8] [near [dict get $b spacing_max_ns] 0.8] \
         [near [dict get $a spacing_min_ns] 0.2] [near [dict get $b spacing_min_ns] 0.2] \
         [near [dict get $a low_min_ns] 1.0] [near [dict get $b low_min_ns] 1.0]
} -result {1 1 1 1 1 1 1 1}

test phases-order "phases out of order are counted" -body {
    expr {[dict get [phases::figures [table_of {0 0 0 0} {0 2 1 3}]] order_errors] > 0}
} -result 1

test phases-no-clock "a clock that stops before two periods fails" -body {
    phases::figures [table_of {0 0 0 0} {0 1 2 3} 4e-9 3e-9]
} -returnCodes error -match glob -result {*too soon for two periods*}

test phases-disarm "the disarm time counts from the clock's last edge" -body {
    near [dict get [phases::figures [table_of {0 0 0 0} {0 1 2 3} 7e-9]] disarm_ns] 7.0
} -result 1

test phases-garbled "a garbled table fails" -body {
    waveform::read [file join [file dirname [info script]] cases droop_garbled.dat]
} -returnCodes error -match glob -result {*no number*}

cleanupTests
