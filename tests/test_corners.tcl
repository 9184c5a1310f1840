# ---------------------------------------------------------------------------
# test_corners.tcl    worst step offset of each corner from values.csv
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file join [file dirname [info script]] ..]
source [file join $root scripts plot_corners.tcl]
set cases [file join $root tests cases]

test corners-worst-first "the largest ratio is found when it comes first" -body {
    set values [corners::values [file join $cases corners_worst_first.csv]]
    list [corners::worst $values droop_ratio tt] [corners::worst $values droop_ratio ss_hot]
} -result {{250.0 0.641} {375.0 0.728}}

test corners-worst-last "the largest ratio is found when it comes last" -body {
    set values [corners::values [file join $cases corners_worst_last.csv]]
    list [corners::worst $values droop_ratio tt] [corners::worst $values droop_ratio ss_hot]
} -result {{250.0 0.641} {375.0 0.728}}

test corners-other-rows "other rows and corners are left out" -body {
    set values [corners::values [file join $cases corners_worst_last.csv]]
    list [corners::worst $values droop_ratio_typical tt] [corners::worst $values overshoot_ratio ss_hot]
} -result {{437.5 0.699} {0.0 0.935}}

test corners-absent "a corner with no run fails" -body {
    corners::worst [corners::values [file join $cases corners_worst_first.csv]] droop_ratio ff_hot
} -returnCodes error -match glob -result {*no droop_ratio at ff_hot*}

test corners-garbled "a ratio that is no number fails" -body {
    corners::worst [corners::values [file join $cases corners_garbled.csv]] droop_ratio tt
} -returnCodes error -match glob -result {*reads '0.6x2'*}

test corners-short "a line with fields missing fails" -body {
    corners::values [file join $cases corners_short_line.csv]
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test corners-header "a file without the sign-off's columns fails" -body {
    corners::values [file join $cases droop_garbled.dat]
} -returnCodes error -match glob -result {*no column row*}

test corners-missing "a missing file fails" -body {
    corners::values [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
