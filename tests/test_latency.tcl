# ---------------------------------------------------------------------------
# test_latency.tcl    sampling edge to switch gate measurement
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts latency.tcl]

# Step at 10.2 ns. PHi rises at 0.5 (i + 1) ns every 2 ns, so comparators
# 2 and 3 first sample 1.3 and 1.8 ns after the step and count; 0 and 1
# sample too early. delays holds each switch gate's delay after the first
# sampling edge past the step, or {} where it never rises. The comparator
# output rises at 0.4 of the delay and the shifter node falls at 0.75 of it.
proc table_of {delays {step 10.2e-9}} {
    set columns [lrepeat 20 {}]
    for {set k 0} {$k <= 2000} {incr k} {
        set time [expr {$k * 1e-11}]
        set row [list $time [expr {$time >= $step ? 1.0 : 0.0}] 1.2 3.3]
        for {set i 0} {$i < 4} {incr i} {
            set phase [expr {fmod($time - 0.5e-9 * ($i + 1) + 4e-9, 2e-9)}]
            lappend row [expr {$phase < 1e-9 ? 1.2 : 0.0}]
        }
        for {set i 0} {$i < 4} {incr i} {
            set edge [expr {0.5e-9 * ($i + 1)}]
            while {$edge <= $step} {
                set edge [expr {$edge + 2e-9}]
            }
            set delay [lindex $delays $i]
            lappend row [expr {$delay ne {} && $time >= $edge + $delay ? 3.3 : 0.0}]
        }
        foreach fraction {0.4 0.75} level {1.2 3.3} {
            for {set i 0} {$i < 4} {incr i} {
                set edge [expr {0.5e-9 * ($i + 1)}]
                while {$edge <= $step} {
                    set edge [expr {$edge + 2e-9}]
                }
                set delay [lindex $delays $i]
                set on [expr {$delay ne {} && $time >= $edge + $fraction * $delay}]
                lappend row [expr {$fraction < 0.5 ? ($on ? $level : 0.0) : ($on ? 0.0 : $level)}]
            }
        }
        for {set c 0} {$c < 20} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    return [dict create names {} columns $columns]
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.011}
}

test latency-known "the worst settled comparator sets the latency" -body {
    set f [latency::figures [table_of {0.3e-9 0.3e-9 0.7e-9 0.8e-9}]]
    list [near [dict get $f latency_ns] 0.8] [dict get $f switches_timed]
} -result {1 2}

test latency-stages "the slowest channel's stages add up to its latency" -body {
    set f [latency::figures [table_of {0.3e-9 0.3e-9 0.7e-9 0.8e-9}]]
    list [near [expr {[dict get $f decision_ps] / 1e3}] 0.32] \
         [near [expr {[dict get $f shift_ps] / 1e3}] 0.28] \
         [near [expr {[dict get $f drive_ps] / 1e3}] 0.2]
} -result {1 1 1}

test latency-order "unequal delays give the worst in either order" -body {
    set a [latency::figures [table_of {0.3e-9 0.3e-9 0.8e-9 0.7e-9}]]
    set b [latency::figures [table_of {0.3e-9 0.3e-9 0.7e-9 0.8e-9}]]
    list [near [dict get $a latency_ns] 0.8] [near [dict get $b latency_ns] 0.8]
} -result {1 1}

test latency-early "early comparators are not counted" -body {
    set f [latency::figures [table_of {2.0e-9 2.0e-9 0.5e-9 0.5e-9}]]
    near [dict get $f latency_ns] 0.5
} -result 1

test latency-missing "a switch that never turns on fails" -body {
    latency::figures [table_of {0.3e-9 0.3e-9 0.7e-9 {}}]
} -returnCodes error -match glob -result {*switch 3 never*}

test latency-no-step "a run with no step fails" -body {
    latency::figures [table_of {0.3e-9 0.3e-9 0.7e-9 0.8e-9} 30e-9]
} -returnCodes error -match glob -result {*never crosses*}

cleanupTests
