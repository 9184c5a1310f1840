# ---------------------------------------------------------------------------
# test_detector.tcl    trim search and trip points of the detector bench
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

# Edges along a falling input difference, flagging below the threshold.
proc edges_for {threshold differences} {
    lmap difference $differences {list [expr {$difference < $threshold}] $difference}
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

test threshold-known "the threshold lies halfway between the last quiet and first flagging edge" -body {
    detector::threshold [edges_for 1.0e-3 {4e-3 3e-3 2e-3 1.5e-3 0.5e-3 -0.5e-3}]
} -result 0.001

test threshold-first "a later quiet edge after the first flag does not move the threshold" -body {
    detector::threshold {{0 3e-3} {0 2e-3} {1 1e-3} {0 0.0} {1 -1e-3}}
} -result 0.0015

test threshold-no-history "a comparator that flags at its first edge fails" -body {
    detector::threshold [edges_for 5e-3 {4e-3 3e-3 2e-3}]
} -returnCodes error -match glob -result {*from its first edge*}

test threshold-never "a comparator that never flags fails" -body {
    detector::threshold [edges_for -5e-3 {4e-3 3e-3 2e-3}]
} -returnCodes error -match glob -result {*never flags*}

test threshold-garbled "a garbled edge fails" -body {
    detector::threshold {{0 3e-3} {0 nan-ish} {1 1e-3}}
} -returnCodes error -match glob -result {*reads*}

test threshold-short "a single edge fails" -body {
    detector::threshold {{1 3e-3}}
} -returnCodes error -match glob -result {*too few*}

# A threshold 12.14 mV below the settled input difference, with FAST_UV at
# 0.607 of the rail, is a trip 20 mV below the rail.
test rail-trip "the trip is referred to the rail with its sign" -body {
    format %.3f [expr {1e3 * [detector::rail_trip -11.74e-3 0.40e-3 0.607]}]
} -result -20.000

test rail-trip-ratio "a rail that reads no positive ratio fails" -body {
    detector::rail_trip -11.74e-3 0.40e-3 0.0
} -returnCodes error -match glob -result {*no positive fraction*}

# The rail load, fed to the package loop in a simple integration, must move
# the die rail along the profile and hold it there.
test rail-load "the load current makes the die rail follow the profile" -body {
    set capacitance 3.6e-9
    set profile {2e-9 0.0 6e-9 0.010 16e-9 0.020}
    set points [detector::rail_load $profile $capacitance]
    set load [lmap {time value} $points {list $time $value}]
    set depth 0.0
    set inductor 0.0
    set step 1e-12
    set seen {}
    set index 0
    for {set time 0.0} {$time < 16.5e-9} {set time [expr {$time + $step}]} {
        while {$index < [llength $load] - 2 && [lindex $load [expr {$index + 1}] 0] <= $time} {
            incr index
        }
        lassign [lindex $load $index] t0 i0
        lassign [lindex $load [expr {$index + 1}] 0] t1
        set i1 [lindex $load [expr {$index + 1}] 1]
        set current [expr {$t1 > $t0 ? $i0 + ($i1 - $i0) * min(1.0, ($time - $t0) / ($t1 - $t0)) : $i0}]
        set inductor [expr {$inductor + $step * ($depth - 0.2 * $inductor) / 4e-9}]
        set depth [expr {$depth + $step * ($current - $inductor) / $capacitance}]
        foreach mark {4e-9 6e-9 11e-9 16e-9} {
            if {abs($time - $mark) < 0.5 * $step} {
                lappend seen [format %.2f [expr {$depth * 1e3}]]
            }
        }
    }
    lmap value $seen expected {5.0 10.0 15.0 20.0} {expr {abs($value - $expected) < 0.15}}
} -result {1 1 1 1}

test rail-load-backwards "a profile that goes back in time fails" -body {
    detector::rail_load {2e-9 0.0 1e-9 0.01} 3.6e-9
} -returnCodes error -match glob -result {*forward in time*}

test rail-load-short "a profile of one point fails" -body {
    detector::rail_load {2e-9 0.0} 3.6e-9
} -returnCodes error -match glob -result {*two or more*}

# A latched output that is high after the edges of comparator 1 only.
test decision-read "decisions are read after the edge" -body {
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

# Comparator 0's output reaches half the rail 1.5 ns after its edge, as a
# decision near the threshold does at ss_cold, and comparator 1's only 2.1 ns
# after, past its next edge.
test decision-slow "a slow decision is read before the next edge and not after it" -body {
    set edge0 [detector::edge 0 1]
    set edge1 [detector::edge 1 1]
    set times {}
    set columns [lrepeat 6 {}]
    for {set i 0} {$i <= 800} {incr i} {
        set time [expr {$i * 1e-11}]
        lappend times $time
        set first [expr {$time > $edge0 + 1.5e-9 ? 1.2 : 0.0}]
        set second [expr {$time > $edge1 + 2.1e-9 ? 1.2 : 0.0}]
        set values [list $time $first $second 0.0 0.0 1.2]
        for {set c 0} {$c < 6} {incr c} {
            lset columns $c end+1 [lindex $values $c]
        }
    }
    set table [dict create names {time a b c d rail} columns $columns]
    list [detector::decision $table 0 $edge0] [detector::decision $table 1 $edge1]
} -result {1 0}

# A ramp run in small: rail 1.2 V falling 0.5 mV/ns from 2 ns, FAST_UV at
# 0.607 of it and REF drifting up from 0.7280 V at 0.02 mV/ns. Comparator c
# flags once FAST_UV - REF at its edge lies more than 0.607 times trip c
# below its settled value, and holds the decision of its latest edge.
proc ramp_table {trips} {
    set columns [lrepeat 8 {}]
    set settled [expr {0.607 * 1.2 - 0.7280}]
    for {set i 0} {$i <= 5000} {incr i} {
        set time [expr {$i * 1e-11}]
        set row [list $time]
        for {set c 0} {$c < 4} {incr c} {
            set output 0.0
            set last [expr {floor(($time - 0.5e-9 * (1 + $c)) / 2e-9)}]
            if {$last >= 0} {
                set at [expr {0.5e-9 * (1 + $c) + $last * 2e-9}]
                set rail [expr {1.2 - 0.5e6 * max(0.0, $at - 2e-9)}]
                set difference [expr {0.607 * $rail - 0.7280 - 20.0 * $at}]
                if {$difference < $settled - 0.607 * [lindex $trips $c]} {
                    set output 1.2
                }
            }
            lappend row $output
        }
        set rail [expr {1.2 - 0.5e6 * max(0.0, $time - 2e-9)}]
        lappend row $rail [expr {0.7280 + 20.0 * $time}] [expr {0.607 * $rail}]
        for {set c 0} {$c < 8} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    dict create names {} columns $columns
}

# Each trip is found within half the 1.07 mV of rail between edges.
proc trips_near {trips} {
    set found [detector::trip_points [ramp_table $trips] 2e-9 48e-9]
    lmap trip $trips value $found {expr {abs(-$trip - $value) < 0.54e-3 ? "ok" : $value}}
}

test trip-points "ramp runs give each comparator's trip with its sign" -body {
    trips_near {0.012 0.020 0.016 0.0045}
} -result {ok ok ok ok}

test trip-points-order "unequal trips are found in the other order" -body {
    trips_near {0.0045 0.016 0.020 0.012}
} -result {ok ok ok ok}

test trip-points-range "a comparator that never flags on the ramp fails and is named" -body {
    detector::trip_points [ramp_table {0.012 0.030 0.016 0.014}] 2e-9 48e-9
} -returnCodes error -match glob -result {*never flags*comparator 1*}

test trip-points-garbled "a table without the tap columns fails" -body {
    set table [ramp_table {0.012 0.020 0.016 0.014}]
    dict set table columns [lrange [dict get $table columns] 0 5]
    detector::trip_points $table 2e-9 48e-9
} -returnCodes error -match glob -result {*no column*}

# ---------------------------------------------------------------------------
# Threshold history
# ---------------------------------------------------------------------------
# A history run in small, on a 0.1 ns grid: REF held at 0.7280 V and
# FAST_UV at 0.607 of the rail, so the input difference referred to the
# rail is the rail's own change. The rail falls to -19.6 mV by 6 ns, on at
# 0.04 mV/ns to -21.2 mV, steps to -21.9 mV and holds for 4 ns, and rises
# at 0.04 mV/ns to -19.1 mV, so each comparator's edges lie 0.08 mV apart.
# Comparator c flags at an edge where the input lies below trips c, or
# below trips c plus shifts c when its previous decision flagged, and its
# output follows delay after the edge.
proc history_profile {} {
    list 0.0 0.0 2e-9 0.0 6e-9 -19.6e-3 46e-9 -21.2e-3 46.5e-9 -21.9e-3 50.5e-9 -21.9e-3 120.5e-9 -19.1e-3
}

proc history_table {trips shifts {end 122e-9} {delay 0.8e-9}} {
    set profile [history_profile]
    set times [lmap {time value} $profile {set time}]
    set values [lmap {time value} $profile {set value}]
    set count [expr {int(round($end / 1e-10))}]
    set outputs {}
    for {set c 0} {$c < 4} {incr c} {
        set levels {}
        set flag 0
        for {set at [expr {0.5e-9 * (1 + $c)}]} {$at <= $end} {set at [expr {$at + 2e-9}]} {
            set threshold [expr {-[lindex $trips $c] + ($flag ? [lindex $shifts $c] : 0.0)}]
            set flag [expr {[detector::interpolate $times $values $at] < $threshold}]
            lappend levels [expr {$at + $delay}] $flag
        }
        lappend outputs $levels
    }
    set columns [lrepeat 8 {}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * 1e-10}]
        set rail [expr {1.2 + [detector::interpolate $times $values $time]}]
        set row [list $time]
        foreach levels $outputs {
            set output 0.0
            foreach {from flag} $levels {
                if {$from > $time} break
                set output [expr {$flag ? $rail : 0.0}]
            }
            lappend row $output
        }
        lappend row $rail 0.7280 [expr {0.607 * $rail}]
        for {set c 0} {$c < 8} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    dict create names {} columns $columns
}

# Shifts found, in mV, against the expected ones, within 0.1 mV.
proc shifts_near {trips shifts} {
    set found [detector::history_points [history_table $trips $shifts] 46.5e-9 50.5e-9]
    lmap shift $shifts value $found {
        expr {abs($value - $shift) < 0.1e-3 ? "ok" : [format %.3f [expr {$value * 1e3}]]}
    }
}

test history-known "known shifts are recovered within 0.1 mV" -body {
    shifts_near {20.0e-3 20.3e-3 20.6e-3 20.9e-3} {0.3e-3 -0.2e-3 0.5e-3 0.0}
} -result {ok ok ok ok}

# A decision that reaches the output 1.4 ns after its edge, as near the
# threshold at ss_cold, is still read at its own edge.
test history-slow-output "late outputs are read at their own edges" -body {
    set trips {20.0e-3 20.3e-3 20.6e-3 20.9e-3}
    set found [detector::history_points [history_table $trips {0.3e-3 -0.2e-3 0.5e-3 0.0} 122e-9 1.4e-9] 46.5e-9 50.5e-9]
    lmap shift {0.3e-3 -0.2e-3 0.5e-3 0.0} value $found {expr {abs($value - $shift) < 0.1e-3}}
} -result {1 1 1 1}

# The comparators' edges lie 0.08 mV apart on both sides, so each shift is
# known to half of 0.16 mV.
test history-resolution "each shift's resolution is half its two input steps" -body {
    detector::history_points [history_table {20.0e-3 20.3e-3 20.6e-3 20.9e-3} {0.3e-3 -0.2e-3 0.5e-3 0.0}] 46.5e-9 50.5e-9 steps
    lmap step $steps {format %.3f [expr {1e3 * $step}]}
} -result {0.080 0.080 0.080 0.080}

test history-sign "a shift up reads positive and a shift down negative" -body {
    set up [detector::history_points [history_table {20.2e-3 20.4e-3 20.6e-3 20.8e-3} {0.4e-3 0.4e-3 0.4e-3 0.4e-3}] 46.5e-9 50.5e-9]
    set down [detector::history_points [history_table {20.2e-3 20.4e-3 20.6e-3 20.8e-3} {-0.4e-3 -0.4e-3 -0.4e-3 -0.4e-3}] 46.5e-9 50.5e-9]
    list [lmap value $up {expr {$value > 0.3e-3}}] [lmap value $down {expr {$value < -0.3e-3}}]
} -result {{1 1 1 1} {1 1 1 1}}

test history-worst "the worst shift is picked with its sign from a run" -body {
    set trips {20.0e-3 20.3e-3 20.6e-3 20.9e-3}
    set first [detector::worst [detector::history_points [history_table $trips {0.1e-3 0.6e-3 -0.3e-3 0.0}] 46.5e-9 50.5e-9]]
    set second [detector::worst [detector::history_points [history_table $trips {0.0 -0.6e-3 0.3e-3 0.1e-3}] 46.5e-9 50.5e-9]]
    list [expr {abs($first - 0.6e-3) < 0.1e-3}] [expr {abs($second + 0.6e-3) < 0.1e-3}]
} -result {1 1}

test history-stuck "a rising side that never releases fails and names the comparator" -body {
    detector::history_points [history_table {20.0e-3 20.3e-3 20.6e-3 20.9e-3} {0.0 0.0 5e-3 0.0}] 46.5e-9 50.5e-9
} -returnCodes error -match glob -result {*never stops flagging*comparator 2*}

test history-missing "a run that ends before the rising side fails" -body {
    detector::history_points [history_table {20.0e-3 20.3e-3 20.6e-3 20.9e-3} {0.0 0.0 0.0 0.0} 48e-9] 46.5e-9 50.5e-9
} -returnCodes error -match glob -result {*too few sampling edges*comparator 0*}

test history-unflagged "a comparator still quiet when the input turns fails" -body {
    detector::history_points [history_table {20.0e-3 20.3e-3 20.6e-3 23.0e-3} {0.0 0.0 0.0 0.0}] 46.5e-9 50.5e-9
} -returnCodes error -match glob -result {*never flags*comparator 3*}

test history-garbled "a table without the tap columns fails" -body {
    set table [history_table {20.0e-3 20.3e-3 20.6e-3 20.9e-3} {0.0 0.0 0.0 0.0} 30e-9]
    dict set table columns [lrange [dict get $table columns] 0 5]
    detector::history_points $table 46.5e-9 50.5e-9
} -returnCodes error -match glob -result {*no column*}

test release-known "the rising threshold lies halfway between the last flagging and first quiet edge" -body {
    detector::release {{1 -3e-3} {1 -2e-3} {0 -1e-3} {1 -0.5e-3}}
} -result -0.0015

test release-quiet-start "a rising side that opens quiet fails" -body {
    detector::release {{0 -3e-3} {1 -2e-3} {0 -1e-3}}
} -returnCodes error -match glob -result {*does not flag undershoot at the start*}

test worst-orders "the worst value keeps its sign in either order" -body {
    lmap values {{0.2e-3 -0.7e-3 0.5e-3 0.1e-3} {0.1e-3 0.5e-3 -0.7e-3 0.2e-3} {0.7e-3 -0.5e-3} {-0.5e-3 0.7e-3}} {
        format %.1f [expr {1e3 * [detector::worst $values]}]
    }
} -result {-0.7 -0.7 0.7 0.7}

test worst-empty "no values fail" -body {
    detector::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-garbled "a value that is no number fails" -body {
    detector::worst {0.1e-3 nan-ish}
} -returnCodes error -match glob -result {*no number*}

# ---------------------------------------------------------------------------
# History run design
# ---------------------------------------------------------------------------
# REF referred to the rail takes 8% of a rail ramp at once and the rest
# through an 80 ns filter.
proc reference_table {direct tau} {
    set columns [lrepeat 8 {}]
    set filtered 0.0
    for {set i 0} {$i <= 2500} {incr i} {
        set time [expr {$i * 1e-11}]
        set change [expr {-1.5e6 * max(0.0, $time - 2e-9)}]
        set reference [expr {0.7280 * (1.0 + ($direct * $change + (1.0 - $direct) * $filtered) / 1.2)}]
        set row [list $time 0.0 0.0 0.0 0.0 [expr {1.2 + $change}] $reference [expr {0.607 * (1.2 + $change)}]]
        for {set c 0} {$c < 8} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
        set filtered [expr {$filtered + 1e-11 * ($change - $filtered) / $tau}]
    }
    dict create names {} columns $columns
}

test reference-model "REF's share at once and its filter are recovered" -body {
    lassign [detector::reference_model [reference_table 0.08 80e-9]] direct slow tau beta rail
    list [expr {abs($direct - 0.08) < 0.01}] [expr {abs($tau / 80e-9 - 1.0) < 0.1}] \
        [expr {abs($beta - 0.7280 / 0.7284) < 1e-6}] [expr {abs($rail - 1.2) < 1e-9}]
} -result {1 1 1 1}

test reference-model-flat "a rail that never moves fails" -body {
    set table [reference_table 0.08 80e-9]
    set columns [dict get $table columns]
    lset columns 5 [lrepeat [llength [lindex $columns 5]] 1.2]
    lset columns 6 [lrepeat [llength [lindex $columns 6]] 0.7280]
    detector::reference_model [dict replace $table columns $columns]
} -returnCodes error -match glob -result {*did not move enough*}

# The designed rail, put back through the model, gives back the input
# profile.
test history-rail "the rail of the history run moves the modelled input along its profile" -body {
    set model {0.08 0.92 80e-9 0.98 1.2}
    lassign [detector::history_profile -19.5e-3 -22.0e-3] profile turn rise
    set rail [detector::history_rail $profile $model 0.25e-9]
    set filtered 0.0
    set worst 0.0
    set times [lmap {time value} $profile {set time}]
    set values [lmap {time value} $profile {set value}]
    set previous 0.0
    foreach {time depth} $rail {
        set change [expr {-$depth}]
        set input [expr {$change - 0.98 * (0.08 * $change + 0.92 * $filtered)}]
        set worst [expr {max($worst, abs($input - [detector::interpolate $times $values $time]))}]
        set filtered [expr {$filtered + 0.25e-9 * ($change - $filtered) / 80e-9}]
    }
    list [expr {$worst < 0.05e-3}] [expr {$turn < $rise}]
} -result {1 1}

test history-profile-span "a span whose ends are out of order fails" -body {
    detector::history_profile -22.0e-3 -19.5e-3
} -returnCodes error -match glob -result {*places no threshold*}

# ---------------------------------------------------------------------------
# Tester's meter
# ---------------------------------------------------------------------------
test meter-known "the least meter resistance is read with its prefix" -body {
    list [detector::meter_resistance "read VREF_TRIM with a meter of at\n   least 10 Mohm. This is REF"] \
        [detector::meter_resistance "with a meter of at least 100 Mohm."] \
        [detector::meter_resistance "with a meter of at least 470 kohm."]
} -result {10000000.0 100000000.0 470000.0}

test meter-missing "a datasheet that names no meter fails" -body {
    detector::meter_resistance "read VREF_TRIM with a high-impedance meter."
} -returnCodes error -result {detector: the datasheet names no least meter resistance}

test meter-twice "a datasheet that names the meter twice fails" -body {
    detector::meter_resistance "a meter of at least 10 Mohm, or a meter of at least 100 Mohm"
} -returnCodes error -result {detector: the datasheet names the least meter resistance more than once}

test meter-garbled "a meter that reads no number fails" -body {
    detector::meter_resistance "a meter of at least ten Mohm"
} -returnCodes error -result {detector: the least meter resistance reads 'ten', not a positive number}

test meter-no-datasheet "a missing datasheet fails" -setup {
    set saved $detector::datasheet
    set detector::datasheet [file join [file dirname [info script]] cases no_such.rst]
} -body {
    detector::datasheet_meter
} -cleanup {
    set detector::datasheet $saved
} -returnCodes error -match glob -result {detector: no datasheet at *no_such.rst to read the meter from}

test meter-datasheet "the product's datasheet names one least meter resistance" -body {
    expr {[detector::datasheet_meter] > 0.0}
} -result 1

# A datasheet copy under build/ that names a meter of at least mohm Mohm,
# made the bench's datasheet, with the deck's environment set. restore
# undoes both.
proc use_datasheet {mohm} {
    set folder [file join [file dirname [info script]] .. build tests detector]
    file mkdir $folder
    if {![info exists ::saved_datasheet]} {
        set ::saved_datasheet $detector::datasheet
        set ::saved_env [array get ::env SIGNOFF_*]
        lappend ::saved_env {*}[array get ::env PDK_ROOT]
    }
    set detector::datasheet [file join $folder datasheet_$mohm.rst]
    set handle [open $detector::datasheet w]
    puts $handle "1. Set TRIM_MODE and EN high, hold VDD at 1.220 V, wait 1 us and read"
    puts $handle "   VREF_TRIM with a meter of at least $mohm Mohm. This is REF for a settled"
    close $handle
    set ::env(SIGNOFF_HEADER) header.inc
    set ::env(SIGNOFF_NETLIST) netlist.sp
    set ::env(PDK_ROOT) /pdk
}

proc restore {} {
    set detector::datasheet $::saved_datasheet
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(PDK_ROOT)
    array set ::env $::saved_env
    unset ::saved_datasheet ::saved_env
    if {[info exists ::saved_simulate]} {
        proc detector::simulate {*}$::saved_simulate
        unset ::saved_simulate
    }
}

# Settings of the read at the trim condition, as main gives them.
proc read_settings {} {
    dict create title "" name read vdd 1.2 vddh 3.3 temp 27 rail 1.2 codes {8 8 8 8} \
        trim_mode 1 enable 1 vref 0 meter none load {} servo {}
}

# Stands in for ngspice on the read deck: keeps the deck in ::decks and
# prints REF as ratio times the rail, less what the deck's meter draws
# through a 20 kohm source.
proc stub_simulate {ratio} {
    set ::saved_simulate [list [info args detector::simulate] [info body detector::simulate]]
    set ::decks {}
    proc detector::simulate {settings} [string map [list RATIO $ratio] {
        set deck [detector::deck $settings]
        lappend ::decks $deck
        set volts [expr {RATIO * [dict get $settings rail]}]
        if {[regexp -line {^Rvref vref vss_a (\S+)$} $deck -> meter]} {
            set volts [expr {$volts * $meter / ($meter + 20e3)}]
        }
        return "v(vref)-v(vss_a) = [format %.10e $volts]"
    }]
}

test meter-deck "the read deck loads VREF_TRIM with the datasheet's meter, or with nothing" -setup {
    use_datasheet 33
} -body {
    set settings [dict merge [read_settings] {vref open meter tester}]
    set tester [lsearch -all -inline -glob [split [detector::deck $settings] "\n"] Rvref*]
    dict set settings meter none
    list $tester [lsearch -all -inline -glob [split [detector::deck $settings] "\n"] Rvref*]
} -cleanup restore -result {{{Rvref vref vss_a 3.3e+07}} {}}

test meter-unknown "a meter that is neither the tester's nor none fails" -setup {
    use_datasheet 33
} -body {
    detector::deck [dict merge [read_settings] {vref open meter 10meg}]
} -cleanup restore -returnCodes error -result {detector: no meter '10meg' on VREF_TRIM; choose tester or none}

test read-tester "the tester's read is made at 1.220 V through the datasheet's meter" -setup {
    use_datasheet 10
    stub_simulate 0.6
} -body {
    set volts [detector::read_reference [read_settings]]
    set deck [lindex $::decks 0]
    list [format %.6f $volts] [regexp -line {^\.param vdd=1.22 } $deck] [regexp -line {rail=1.22$} $deck] \
        [lsearch -all -inline -glob [split $deck "\n"] Rvref*]
} -cleanup restore -result {0.730539 1 1 {{Rvref vref vss_a 1e+07}}}

# Through 10 Mohm from 20 kohm the read loses 0.2% of REF, 1.461 mV at
# 0.6 x 1.22 V, which is 2.435 mV of rail at 0.6 V/V; through 100 Mohm a
# tenth of that.
test trim-condition-known "the trim condition falls short of 20 mV by the meter's loss" -body {
    set result {}
    foreach mohm {10 100} {
        use_datasheet $mohm
        stub_simulate 0.6
        set reading [detector::read_reference [read_settings]]
        lappend result [format %.3f [expr {1e3 * [detector::trim_condition [read_settings] $reading]}]]
        restore
    }
    set result
} -result {17.565 19.756}

test trim-condition-unloaded "the condition's own reads are unloaded, at 1.220 and 1.200 V" -setup {
    use_datasheet 10
    stub_simulate 0.6
} -body {
    detector::trim_condition [read_settings] 0.732
    lmap deck $::decks {
        list [regexp -line {^Rvref} $deck] [regexp -line -inline {rail=\S+$} $deck]
    }
} -cleanup restore -result {{0 rail=1.22} {0 rail=1.2}}

test trim-condition-flat "a REF that does not rise with the rail fails" -setup {
    use_datasheet 10
    stub_simulate -0.6
} -body {
    detector::trim_condition [read_settings] 0.72
} -cleanup restore -returnCodes error -match glob -result {detector: REF reads * at 1.220 V and * at 1.200 V, so it does not follow the rail}

test read-garbled "a read that prints no voltage fails" -setup {
    use_datasheet 10
    set ::saved_simulate [list [info args detector::simulate] [info body detector::simulate]]
    proc detector::simulate {settings} {return "v(vref)-v(vss_a) = nan-ish"}
} -body {
    detector::read_reference [read_settings]
} -cleanup restore -returnCodes error -result {detector: the read of REF printed no voltage}

cleanupTests
