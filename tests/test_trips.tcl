# ---------------------------------------------------------------------------
# test_trips.tcl    trip points after trim from values.csv
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file join [file dirname [info script]] ..]
source [file join $root scripts plot_trips.tcl]
set cases [file join $root tests cases]

test trips-read "each sample keeps its four trip points in comparator order" -body {
    set trips [trips::read [file join $cases trips_values.csv]]
    list [lsort [dict keys $trips]] [dict get $trips tt 2] [dict keys [dict get $trips ss_cold]]
} -result {{ff_hot ss_cold ss_hot tt} {-19.182 -19.593 -21.536 -20.467} {1 2}}

test trips-extremes "lowest and highest with their corner, sample and comparator" -body {
    trips::extremes [trips::read [file join $cases trips_values.csv]]
} -result {least {-24.5 ss_cold 2 3} most {-15.2 ff_hot 1 0}}

# the same values with the extremes moved from last to first
test trips-extremes-order "the extremes are found whichever comes first" -body {
    set first [dict create a [dict create 1 {-24.0 -20.0 -20.0 -14.5}]]
    set last  [dict create a [dict create 1 {-14.5 -20.0 -20.0 -24.0}]]
    list [trips::extremes $first] [trips::extremes $last]
} -result {{least {-24.0 a 1 0} most {-14.5 a 1 3}} {least {-24.0 a 1 3} most {-14.5 a 1 0}}}

test trips-no-corner "a corner with no trip points fails" -body {
    trips::read [file join $cases trips_no_corner.csv]
} -returnCodes error -match glob -result {*no trip_point at ff_hot*}

test trips-three "a sample with three trip points fails" -body {
    trips::read [file join $cases trips_three.csv]
} -returnCodes error -match glob -result {*tt sample 2 has 3 trip points*}

test trips-garbled "a trip point that is no number fails" -body {
    trips::read [file join $cases trips_garbled.csv]
} -returnCodes error -match glob -result {*reads '-1b.6'*}

test trips-missing "a missing file fails" -body {
    trips::read [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
