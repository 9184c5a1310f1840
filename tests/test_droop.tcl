# ---------------------------------------------------------------------------
# test_droop.tcl    droop and overshoot measurement
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts droop.tcl]

# ---------------------------------------------------------------------------
# Known waveforms
# ---------------------------------------------------------------------------
# A half sine of depth droop below the rail from 20 to 34 ns, then a half
# sine of height overshoot above it from 34 to 48 ns.
proc rail {time droop overshoot} {
    set pi 3.141592653589793
    if {$time < 20e-9 || $time >= 48e-9} {
        return 1.2
    } elseif {$time < 34e-9} {
        return [expr {1.2 - $droop * sin($pi * ($time - 20e-9) / 14e-9)}]
    }
    return [expr {1.2 + $overshoot * sin($pi * ($time - 34e-9) / 14e-9)}]
}

proc write_case {path first second {edge rise}} {
    set handle [open $path w]
    puts $handle "time active passive step"
    for {set i 0} {$i <= 800} {incr i} {
        set time [expr {$i * 1e-10}]
        set step [expr {$time < 20e-9 ? 0 : ($time < 21e-9 ? ($time - 20e-9) / 1e-9 : 1)}]
        if {$edge eq "fall"} {
            set step [expr {1 - $step}]
        }
        puts $handle [format "%.6e %.6e %.6e %.6e" $time \
            [rail $time {*}$first] [rail $time {*}$second] $step]
    }
    close $handle
}

set folder [makeDirectory droop_cases]
write_case [file join $folder known.dat] {0.05 0.02} {0.10 0.06}
write_case [file join $folder swapped.dat] {0.10 0.06} {0.05 0.02}
write_case [file join $folder falling.dat] {0.05 0.02} {0.10 0.06} fall
write_case [file join $folder flat.dat] {0.05 0.02} {0.0 0.0}

proc figures_of {name} {
    droop::figures [waveform::read [file join $::folder $name]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test droop-known "known droops and overshoots give their ratios" -body {
    set f [figures_of known.dat]
    list [near [dict get $f droop_ratio] 0.5 1e-3] \
         [near [dict get $f overshoot_ratio] [expr {1 / 3.0}] 1e-3] \
         [near [dict get $f droop_passive_mv] 100 0.1] \
         [near [dict get $f overshoot_active_mv] 20 0.1]
} -result {1 1 1 1}

test droop-swapped "active and passive are not interchangeable" -body {
    set f [figures_of swapped.dat]
    list [near [dict get $f droop_ratio] 2.0 2e-3] [near [dict get $f overshoot_ratio] 3.0 3e-3]
} -result {1 1}

test droop-edge "a falling step monitor is no step" -body {
    figures_of falling.dat
} -returnCodes error -match glob -result {*never crosses*}

test droop-flat "a passive rail with no droop is refused" -body {
    figures_of flat.dat
} -returnCodes error -match glob -result {*does not droop*}

test droop-missing "a missing file fails" -body {
    waveform::read [file join $folder nothing.dat]
} -returnCodes error -match glob -result {*no file*}

test droop-garbled "a garbled number fails" -body {
    waveform::read [file join [file dirname [info script]] cases droop_garbled.dat]
} -returnCodes error -match glob -result {*no number*}

test droop-short-row "a short row fails" -body {
    waveform::read [file join [file dirname [info script]] cases droop_short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 3 values*}

test extreme-order "the worst value is found in either order" -body {
    set times {0 1 2 3}
    list [lindex [waveform::extreme min $times {3 1 2 5} 0 3] 0] \
         [lindex [waveform::extreme min $times {1 3 2 5} 0 3] 0] \
         [lindex [waveform::extreme max $times {3 1 2 5} 0 3] 0] \
         [lindex [waveform::extreme max $times {5 1 2 3} 0 3] 0]
} -result {1 1 5 5}

test crossing-interpolates "a crossing is interpolated between samples" -body {
    near [waveform::crossing {0 1e-9 2e-9} {0 0 1} 0.25] 1.25e-9 1e-15
} -result 1

cleanupTests
