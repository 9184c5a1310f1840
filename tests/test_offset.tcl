# ---------------------------------------------------------------------------
# test_offset.tcl    untrimmed trip points of the offset bench
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts offset_bench.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ---------------------------------------------------------------------------
# Ramp runs in small
# ---------------------------------------------------------------------------
# Rail at 1.2 V, FAST_UV at 0.607 of it and REF_TAP at 0.5968, so the
# settled input difference is 12.24 mV. REF is held for 2 ns and then ramps
# over 90 ns so that FAST_UV - REF runs from +4 to -4 mV (rise) or from -4
# to +4 mV (fall), 0.18 mV a comparator period. Comparator c flags at each
# of its edges where FAST_UV - REF lies below its offset, and holds the
# decision of its latest edge.
proc ramp_table {offsets direction} {
    set rail 1.2
    set tap [expr {0.5968 * $rail}]
    set fast [expr {0.607 * $rail}]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set from [expr {$fast - 4e-3 * $sign}]
    set slope [expr {8e-3 * $sign / 90e-9}]
    set columns [lrepeat 9 {}]
    for {set i 0} {$i <= 9500} {incr i} {
        set time [expr {$i * 1e-11}]
        set row [list $time]
        for {set c 0} {$c < 4} {incr c} {
            set output 0.0
            set last [expr {floor(($time - 0.5e-9 * (1 + $c)) / 2e-9)}]
            if {$last >= 0} {
                set at [expr {0.5e-9 * (1 + $c) + $last * 2e-9}]
                set reference [expr {$from + $slope * max(0.0, $at - 2e-9)}]
                if {$fast - $reference < [lindex $offsets $c]} {
                    set output $rail
                }
            }
            lappend row $output
        }
        set reference [expr {$from + $slope * max(0.0, $time - 2e-9)}]
        lappend row $rail $reference $fast $tap
        for {set c 0} {$c < 9} {incr c} {
            lset columns $c end+1 [lindex $row $c]
        }
    }
    dict create names {} columns $columns
}

# Rail-referred trip of an input offset on the table above.
proc expected {offset} {
    expr {($offset - (0.607 - 0.5968) * 1.2) / 0.607}
}

# Each trip within 0.5 mV of the expected one, in order.
proc trips_near {offsets direction} {
    set found [offset::trip_points [ramp_table $offsets $direction] 1e-9 93e-9]
    lmap offset $offsets value $found {
        expr {abs($value - [expected $offset]) < 0.5e-3 ? "ok" : $value}
    }
}

proc edges_along {offset differences} {
    lmap difference $differences {list [expr {$difference < $offset}] $difference}
}

# ---------------------------------------------------------------------------
# Threshold
# ---------------------------------------------------------------------------
test threshold-first "the threshold is the difference at the first changed edge" -body {
    offset::threshold [edges_along 1.0e-3 {4e-3 3e-3 2e-3 1.5e-3 0.5e-3 -0.5e-3}] 0
} -result 0.5e-3

test threshold-falling "a decision that starts flagging changes to quiet" -body {
    offset::threshold {{1 -2e-3} {1 -1e-3} {0 0.0} {0 1e-3}} 1
} -result 0.0

test threshold-later "a later change back does not move the threshold" -body {
    offset::threshold {{0 3e-3} {0 2e-3} {1 1e-3} {0 0.0} {1 -1e-3}} 0
} -result 1e-3

test threshold-start "a decision already changed at the first edge fails" -body {
    offset::threshold [edges_along 5e-3 {4e-3 3e-3 2e-3}] 0
} -returnCodes error -match glob -result {*first edge*}

test threshold-never "a decision that never changes fails" -body {
    offset::threshold [edges_along -5e-3 {4e-3 3e-3 2e-3}] 0
} -returnCodes error -match glob -result {*never changes*}

test threshold-garbled "a garbled edge fails" -body {
    offset::threshold {{0 3e-3} {0 nan-ish} {1 1e-3}} 0
} -returnCodes error -match glob -result {*reads*}

test threshold-short "a single edge fails" -body {
    offset::threshold {{0 3e-3}} 0
} -returnCodes error -match glob -result {*too few*}

# ---------------------------------------------------------------------------
# Trip points
# ---------------------------------------------------------------------------
test trips-rise "a rising REF gives each comparator's trip" -body {
    trips_near {1.5e-3 -2.0e-3 0.5e-3 -3.0e-3} rise
} -result {ok ok ok ok}

test trips-rise-order "unequal trips are found in the other order" -body {
    trips_near {-3.0e-3 0.5e-3 -2.0e-3 1.5e-3} rise
} -result {ok ok ok ok}

test trips-fall "a falling REF gives each comparator's trip" -body {
    trips_near {1.5e-3 -2.0e-3 0.5e-3 -3.0e-3} fall
} -result {ok ok ok ok}

test trips-fall-order "a falling REF in the other order" -body {
    trips_near {-3.0e-3 0.5e-3 -2.0e-3 1.5e-3} fall
} -result {ok ok ok ok}

# No offset trips 20.17 mV below the rail, and 6 mV of input offset moves
# the trip by 9.88 mV of rail.
test trips-referral "the trip is referred to the rail through FAST_UV's share" -body {
    set found [offset::trip_points [ramp_table {0.0 3.0e-3 -3.0e-3 0.0} rise] 1e-9 93e-9]
    list [expr {abs([lindex $found 0] + 20.17e-3) < 0.5e-3}] \
        [expr {abs([lindex $found 1] - [lindex $found 2] - 9.88e-3) < 0.5e-3}]
} -result {1 1}

test trips-never "a comparator beyond the end of the ramp fails and is named" -body {
    offset::trip_points [ramp_table {0.0 0.0 -6.0e-3 0.0} rise] 1e-9 93e-9
} -returnCodes error -match glob -result {*never changes*comparator 2*}

test trips-start "a comparator beyond the start of the ramp fails and is named" -body {
    offset::trip_points [ramp_table {0.0 6.0e-3 0.0 0.0} rise] 1e-9 93e-9
} -returnCodes error -match glob -result {*first edge*comparator 1*}

test trips-no-tap "a table without the REF_TAP column fails" -body {
    set table [ramp_table {0.0 0.0 0.0 0.0} rise]
    dict set table columns [lrange [dict get $table columns] 0 7]
    offset::trip_points $table 1e-9 93e-9
} -returnCodes error -match glob -result {*no column 8*}

test trips-missing "a missing table fails" -body {
    offset::read_trips [file join $cases offset_absent.dat] 1e-9 93e-9
} -returnCodes error -match glob -result {*no file*}

test trips-garbled "a garbled table fails" -body {
    offset::read_trips [file join $cases offset_garbled.dat] 1e-9 93e-9
} -returnCodes error -match glob -result {*no number*}

# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------
# A read of 727.2 mV at 1.220 V puts the ends at trips of +8 and -50 mV
# below a 1.2 V rail.
test ramp-ends "the ramp holds and then rises between its two trips" -body {
    set points [offset::ramp 0.7272 1.2]
    set trips [lmap {time volts} $points {format %.1f [expr {1e3 * (1.2 - 1.22 * $volts / 0.7272)}]}]
    list [lmap {time volts} $points {format %.0f [expr {$time * 1e9}]}] $trips
} -result {{0 4 104} {8.0 8.0 -50.0}}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The trim bench's conditions carry a 10 ps step for its trip run. The deck
# is written with placeholder paths, and only its .tran line is read.
proc tran_line {settings} {
    set saved [array get ::env]
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        set ::env($key) /nowhere
    }
    set text [offset::deck $settings]
    array unset ::env
    array set ::env $saved
    set found [regexp -inline -line {^\.tran .*$} $text]
    if {[llength $found] != 1} {
        error "no single .tran line in the deck"
    }
    return [lindex $found 0]
}

proc ramp_settings {step} {
    dict create name offset title "ramp" vdd 1.2 vddh 3.3 temp 27 rail 1.2 \
        codes {8 8 8 8} trim_mode 1 enable 0 step $step stop 106.1e-9 \
        vref [offset::ramp 0.7272 1.2] halt [list 4e-9 flagged 3.2e-9]
}

test deck-step "the step of the settings does not reach the deck" -body {
    set short [tran_line [ramp_settings 10e-12]]
    set long [tran_line [ramp_settings 50e-12]]
    list [expr {$short eq $long}] [lindex $short end]
} -result [list 1 $offset::largest_step]

test deck-step-kept "writing a deck leaves the bench's own step limit alone" -body {
    set before $offset::largest_step
    tran_line [ramp_settings 10e-12]
    expr {$offset::largest_step == $before}
} -result 1

test deck-stop "the run stops at the time the settings give" -body {
    lindex [tran_line [ramp_settings 10e-12]] 2
} -result 1.061e-07

test deck-halt "the run halts once every comparator flags, and its table is not padded" -body {
    set saved [array get ::env]
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        set ::env($key) /nowhere
    }
    set text [offset::deck [ramp_settings 10e-12]]
    array unset ::env
    array set ::env $saved
    list [regexp -line {^stop when time > 4e-09 when v\(uv0\) > 0\.6 when v\(uv1\) > 0\.6 when v\(uv2\) > 0\.6 when v\(uv3\) > 0\.6$} $text] \
        [regexp -line {^  let halt = last \+ 3\.2e-09$} $text] \
        [expr {[string first "resume" $text] < [string first "wrdata" $text]}] \
        [expr {[string first "linearize" $text] < 0}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Halted runs
# ---------------------------------------------------------------------------
proc truncated {table end} {
    set times [waveform::column $table 0]
    set last [expr {[lsearch -sorted -real -bisect $times $end]}]
    dict set table columns [lmap column [dict get $table columns] {lrange $column 0 $last}]
    return $table
}

test last-edge-end "a table that ends early bounds the edges read" -body {
    format %.3g [offset::last_edge [truncated [ramp_table {0 0 0 0} rise] 60e-9] 93e-9]
} -result 5.8e-08

test last-edge-until "a full table is read up to the time given" -body {
    format %.3g [offset::last_edge [ramp_table {0 0 0 0} rise] 80e-9]
} -result 8e-08

# On the table above comparator c flags once REF has risen past 4 mV less
# its offset, 2 ns plus 11.25 ns a mV into the ramp, so with offsets of +1.5
# to -3.0 mV every comparator has flagged by 83 ns.
test trips-halted "a run halted after the last flag reads the same trips" -body {
    set table [truncated [ramp_table {1.5e-3 -2.0e-3 0.5e-3 -3.0e-3} rise] 86e-9]
    set found [offset::trip_points $table 1e-9 [offset::last_edge $table 93e-9]]
    lmap offset {1.5e-3 -2.0e-3 0.5e-3 -3.0e-3} value $found {
        expr {abs($value - [expected $offset]) < 0.5e-3 ? "ok" : $value}
    }
} -result {ok ok ok ok}

test trips-halted-order "the same in the other order" -body {
    set table [truncated [ramp_table {-3.0e-3 0.5e-3 -2.0e-3 1.5e-3} rise] 86e-9]
    set found [offset::trip_points $table 1e-9 [offset::last_edge $table 93e-9]]
    lmap offset {-3.0e-3 0.5e-3 -2.0e-3 1.5e-3} value $found {
        expr {abs($value - [expected $offset]) < 0.5e-3 ? "ok" : $value}
    }
} -result {ok ok ok ok}

test trips-halted-short "a table that ends before a comparator flags fails" -body {
    set table [truncated [ramp_table {1.5e-3 -2.0e-3 0.5e-3 -3.0e-3} rise] 60e-9]
    offset::trip_points $table 1e-9 [offset::last_edge $table 93e-9]
} -returnCodes error -match glob -result {*never changes*comparator 1*}

# ---------------------------------------------------------------------------
# Halt lines
# ---------------------------------------------------------------------------
test halt-none "no halt runs straight through" -body {
    detector::run_lines "" 1.2 100e-9
} -result run

test halt-released "a halt on release waits for every output to fall" -body {
    lindex [detector::run_lines [list 5e-9 released 3.2e-9] 1.0 100e-9] 0
} -result {stop when time > 5e-09 when v(uv0) < 0.5 when v(uv1) < 0.5 when v(uv2) < 0.5 when v(uv3) < 0.5}

test halt-garbled "a halt without its delay fails" -body {
    detector::run_lines [list 5e-9 flagged] 1.2 100e-9
} -returnCodes error -match glob -result {*a time, a side and a delay*}

test halt-side "a halt on an unknown side fails" -body {
    detector::run_lines [list 5e-9 sideways 3.2e-9] 1.2 100e-9
} -returnCodes error -match glob -result {*sideways*}

cleanupTests
