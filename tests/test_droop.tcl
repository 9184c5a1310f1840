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

# Switch gate i rises from 0 to 3.3 V in 0.2 ns from fires(i) ns after the
# step, or stays at 0 where fires(i) is empty.
proc gate {time fire} {
    if {$fire eq {}} {
        return 0.0
    }
    set start [expr {20e-9 + $fire * 1e-9}]
    return [expr {$time < $start ? 0.0 : min(3.3, 3.3 * ($time - $start) / 0.2e-9)}]
}

proc write_case {path first second {edge rise} {fires {2 2.5 3 3.5}}} {
    set handle [open $path w]
    puts $handle "time active passive step gn0 gn1 gn2 gn3 ov vddh ct0 ct1 ct2 ct3 ph0 ph1 ph2 ph3"
    for {set i 0} {$i <= 800} {incr i} {
        set time [expr {$i * 1e-10}]
        set step [expr {$time < 20e-9 ? 0 : ($time < 21e-9 ? ($time - 20e-9) / 1e-9 : 1)}]
        if {$edge eq "fall"} {
            set step [expr {1 - $step}]
        }
        set gates [lmap fire $fires {format %.6e [gate $time $fire]}]
        set phases [lmap phase {0 1 2 3} {expr {($phase + int($time / 0.5e-9)) % 4 < 2 ? 1.2 : 0}}]
        puts $handle [format "%.6e %.6e %.6e %.6e %s 0 3.3 3.3 3.3 3.3 3.3 %s" $time \
            [rail $time {*}$first] [rail $time {*}$second] $step $gates $phases]
    }
    close $handle
}

set folder [makeDirectory droop_cases]
write_case [file join $folder known.dat] {0.05 0.02} {0.10 0.06}
write_case [file join $folder swapped.dat] {0.10 0.06} {0.05 0.02}
write_case [file join $folder falling.dat] {0.05 0.02} {0.10 0.06} fall
write_case [file join $folder flat.dat] {0.05 0.02} {0.0 0.0}
write_case [file join $folder reordered.dat] {0.05 0.02} {0.10 0.06} rise {3.5 1 {} 2}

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

test droop-firing "each slice's firing time is read from its own gate" -body {
    set f [figures_of known.dat]
    list [near [dict get $f fire0_ns] 2.1 0.02] [near [dict get $f fire3_ns] 3.6 0.02] \
         [dict get $f slices_fired]
} -result {1 1 4}

test droop-firing-order "a late slice, an early one and a silent one keep their places" -body {
    set f [figures_of reordered.dat]
    list [near [dict get $f fire0_ns] 3.6 0.02] [near [dict get $f fire1_ns] 1.1 0.02] \
         [dict exists $f fire2_ns] [near [dict get $f fire3_ns] 2.1 0.02] [dict get $f slices_fired]
} -result {1 1 0 1 3}

test droop-excursion "phases at the rail during a droop stand outside it" -body {
    # The phases sit at 1.2 V while the active rail droops by 50 mV, so
    # they stand 50 mV above it at the bottom of the droop.
    near [dict get [figures_of known.dat] excursion_v] 0.05 1e-3
} -result 1

test excursion-order "the worst excursion is found on either side and in either order" -body {
    list [waveform::excursion {0.5 1.5 0.2} {1.2 1.2 1.2}] \
         [waveform::excursion {0.2 1.5 0.5} {1.2 1.2 1.2}] \
         [waveform::excursion {-0.4 1.3 0.5} {1.2 1.2 1.2}] \
         [waveform::excursion {0.5 0.6} {1.2 1.2}]
} -result {0.30000000000000004 0.30000000000000004 0.4 -0.5}

test excursion-length "a signal and a rail of other lengths are refused" -body {
    waveform::excursion {0.1 0.2} {1.2}
} -returnCodes error -match glob -result {*differ in length*}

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
