# ---------------------------------------------------------------------------
# test_recovery.tcl    bank recovery measurement
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts recovery.tcl]

# Step at 10 ns. Slice i fires from 12 to 20 ns, drops to 2 V and recharges
# with a 50 ns time constant from 20 ns on, so it is within 33 mV of 3.3 V at
# 20 ns + 50 ns ln(1.3/0.033), about 203.7 ns, or 193.7 ns after the step.
proc table_of {fired stop} {
    set columns [lrepeat 11 {}]
    for {set k 0} {$k <= int($stop / 1e-9)} {incr k} {
        set time [expr {$k * 1e-9}]
        set row [list $time [expr {$time >= 10e-9 ? 1.0 : 0.0}] 3.3]
        foreach on $fired {
            lappend row [expr {$on && $time >= 12e-9 && $time < 20e-9 ? 3.3 : 0.0}]
        }
        foreach on $fired {
            if {!$on || $time < 12e-9} {
                lappend row 3.3
            } elseif {$time < 20e-9} {
                lappend row 2.0
            } else {
                lappend row [expr {3.3 - 1.3 * exp(-($time - 20e-9) / 50e-9)}]
            }
        }
        for {set c 0} {$c < 11} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    return [dict create names {} columns $columns]
}

test recovery-known "recovery ends when the last slice is within 1%" -body {
    set f [recovery::figures [table_of {1 0 1 0} 600e-9]]
    list [expr {abs([dict get $f recovery_ns] - 193.7) <= 1.0}] [dict get $f slices_fired]
} -result {1 2}

test recovery-order "the slowest slice decides, wherever it stands" -body {
    set a [recovery::figures [table_of {1 0 0 0} 600e-9]]
    set b [recovery::figures [table_of {0 0 0 1} 600e-9]]
    expr {[dict get $a recovery_ns] == [dict get $b recovery_ns]}
} -result 1

test recovery-quiet "no slice fired gives zero" -body {
    dict get [recovery::figures [table_of {0 0 0 0} 600e-9]] recovery_ns
} -result 0.0

test recovery-unfinished "a run that ends before recovery fails" -body {
    recovery::figures [table_of {1 1 1 1} 200e-9]
} -returnCodes error -match glob -result {*not ready*}

cleanupTests
