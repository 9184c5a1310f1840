# ---------------------------------------------------------------------------
# test_detector.tcl    trim search and trip search of the detector bench
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts detector_bench.tcl]

# ---------------------------------------------------------------------------
# Comparators of known offset
# ---------------------------------------------------------------------------
# Input-referred threshold at a code is offset + (code - 8) LSB, and at the
# trim condition the input difference is the shift alone.
proc flags_for {offsets codes shift} {
    lmap offset $offsets code $codes {
        expr {$shift > $offset + ($code - 8) * 1.2e-3}
    }
}

proc best_codes {offsets} {
    lmap offset $offsets {
        set best 0
        for {set code 1} {$code < 16} {incr code} {
            if {abs($offset + ($code - 8) * 1.2e-3) < abs($offset + ($best - 8) * 1.2e-3)} {
                set best $code
            }
        }
        set best
    }
}

proc trips_for {levels step} {
    lmap level $levels {list [expr {$step >= $level}] $step}
}

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test trim-best "the search ends on the best code" -body {
    set offsets {3.1e-3 -2.5e-3 0.2e-3 -9e-3}
    list [detector::trim_search [list flags_for $offsets]] [best_codes $offsets]
} -result {{5 10 8 15} {5 10 8 15}}

test trim-neighbour "the neighbour above is taken when it is nearer" -body {
    set offsets {-0.8e-3 -0.4e-3 0.7e-3 0.5e-3}
    list [detector::trim_search [list flags_for $offsets]] [best_codes $offsets]
} -result {{9 8 7 8} {9 8 7 8}}

test trim-limits "codes stop at 0 and 15" -body {
    detector::trim_search [list flags_for {20e-3 -20e-3 20e-3 -20e-3}]
} -result {0 15 0 15}

test trip-known "trip points are found within the resolution" -body {
    set levels {0.020 0.0185 0.031 0.012}
    set found [detector::trip_search [list trips_for $levels] 0.0 0.05 0.25e-3 40]
    lmap level $levels value $found {expr {abs($level - $value) <= 0.25e-3}}
} -result {1 1 1 1}

test trip-order "unequal trips are found in either order" -body {
    set forward [detector::trip_search [list trips_for {0.010 0.030 0.020 0.040}] 0.0 0.05 0.25e-3 40]
    set backward [detector::trip_search [list trips_for {0.040 0.020 0.030 0.010}] 0.0 0.05 0.25e-3 40]
    list [lmap value $forward {expr {round($value * 1e3)}}] [lmap value $backward {expr {round($value * 1e3)}}]
} -result {{10 30 20 40} {40 20 30 10}}

test trip-range "a comparator out of range reports the end of the range" -body {
    set found [detector::trip_search [list trips_for {0.06 -0.001 0.02 0.02}] 0.0 0.05 0.25e-3 40]
    lrange $found 0 1
} -result {0.05 0.0}

test trip-limit "a search that cannot finish fails" -body {
    detector::trip_search [list trips_for {0.010 0.030 0.020 0.040}] 0.0 0.05 0.25e-3 6
} -returnCodes error -match glob -result {*more than 6 runs*}

test trip-failing-run "a failed run fails the search" -body {
    detector::trip_search {error "ngspice failed"} 0.0 0.05 0.25e-3 40
} -returnCodes error -result {ngspice failed}

# A latched output that is high after the edges of comparator 1 only.
test decision-read "decisions are read one nanosecond after the edge" -body {
    set times {}
    set columns [lrepeat 6 {}]
    for {set i 0} {$i <= 600} {incr i} {
        set time [expr {$i * 1e-11}]
        lappend times $time
        set high [expr {$time > 1.2e-9 ? 1.2 : 0.0}]
        set values [list $time 0.0 $high 0.0 0.0 1.2]
        for {set c 0} {$c < 6} {incr c} {
            lset columns $c end+1 [lindex $values $c]
        }
    }
    set table [dict create names {time a b c d rail} columns $columns]
    list [detector::decision $table 0 [detector::edge 0 1]] [detector::decision $table 1 [detector::edge 1 1]]
} -result {0 1}

# Rail 1.2 V stepping 20 mV down at 2.35 ns, FAST_UV at 0.61 of the rail,
# and REF falling 1.22 mV by the sample at 8.5 ns: 1.22 mV over 0.61 is 2 mV
# of rail, so the static deviation is 18 mV.
test static-deviation "the fall of REF is taken out of the deviation" -body {
    set columns [lrepeat 8 {}]
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 1e-11}]
        set rail [expr {$time < 2.35e-9 ? 1.2 : 1.18}]
        set reference [expr {$time < 2.35e-9 ? 0.72 : 0.72 - 1.22e-3 * min(1.0, ($time - 2.35e-9) / 6e-9)}]
        set row [list $time 0 0 0 0 $rail $reference [expr {0.61 * $rail}]]
        for {set c 0} {$c < 8} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    set value [detector::static_deviation [dict create names {} columns $columns] 8.5e-9]
    expr {abs($value - 0.018) < 0.05e-3}
} -result 1

cleanupTests
