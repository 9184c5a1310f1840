# ---------------------------------------------------------------------------
# test_model_records.tcl    train, release, resonance and recovery records
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_records.tcl]

set script [file join [file dirname [file normalize [info script]]] .. scripts model_records.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
set folder [makeDirectory record_cases]
set pi 3.141592653589793

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rows of the droop bench's columns, written with its header line.
proc write_table {name rows} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle "time active passive step gn0 gn1 gn2 gn3 ov vddh ct0 ct1 ct2 ct3 ph0 ph1 ph2 ph3"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc table_of {rows} {
    waveform::read [write_table table.dat $rows]
}

# Rails, load and a bank at rest: gates low, plates at 3.3 V.
proc quiet_row {time active passive load} {
    list $time $active $passive $load 0 0 0 0 0 3.3 3.3 3.3 3.3 3.3 0 0 0 0
}

# ---------------------------------------------------------------------------
# Step train
# ---------------------------------------------------------------------------
# Steps at 4 ns + 200 ns k, each held 100 ns with 1 ns edges. The rail
# stands 2 mV higher in each step's period, so a droop read from a fixed
# level is off, and dips by a half sine of the step's depth over 14 ns.
proc train_rows {active passive {count 10}} {
    set rows {}
    for {set i 0} {$i <= 2004} {incr i} {
        set time [expr {$i * 1e-9}]
        set period [expr {min($count - 1, max(0, int(floor(($time + 96e-9) / 200e-9))))}]
        set start [expr {4e-9 + 200e-9 * $period}]
        set since [expr {$time - $start}]
        set load 0.0
        if {$since > 0 && $since < 101e-9} {
            set load [expr {min(1.0, $since / 1e-9, (101e-9 - $since) / 1e-9)}]
        }
        set shape 0.0
        if {$since > 0 && $since < 14e-9} {
            set shape [expr {-sin($::pi * $since / 14e-9)}]
        }
        set base [expr {1.2 + 0.002 * $period}]
        lappend rows [quiet_row [format %.6e $time] \
            [format %.8f [expr {$base + [lindex $active $period] * $shape}]] \
            [format %.8f [expr {$base + [lindex $passive $period] * $shape}]] \
            [format %.6f $load]]
    }
    return $rows
}

set active_depths  {0.050 0.052 0.054 0.056 0.058 0.070 0.057 0.055 0.053 0.051}
set passive_depths {0.100 0.100 0.100 0.100 0.100 0.100 0.100 0.060 0.100 0.100}

test train-known "each step's droop and the worst droop and ratio with their steps" -body {
    set f [records::train [table_of [train_rows $active_depths $passive_depths]]]
    list [near [dict get $f train_active_1_mv] 50 0.05] \
         [near [dict get $f train_passive_8_mv] 60 0.05] \
         [near [dict get $f train_worst_active_mv] 70 0.05] \
         [dict get $f train_worst_active_step] \
         [near [dict get $f train_worst_ratio] [expr {55 / 60.0}] 1e-3] \
         [dict get $f train_worst_ratio_step]
} -result {1 1 1 6 1 8}

test train-order "the worst droop and ratio are found in the other order" -body {
    set f [records::train [table_of [train_rows [lreverse $active_depths] [lreverse $passive_depths]]]]
    list [near [dict get $f train_worst_active_mv] 70 0.05] \
         [dict get $f train_worst_active_step] \
         [near [dict get $f train_worst_ratio] [expr {55 / 60.0}] 1e-3] \
         [dict get $f train_worst_ratio_step]
} -result {1 5 1 3}

test train-swapped "active and passive are not interchangeable" -body {
    set f [records::train [table_of [train_rows $passive_depths $active_depths]]]
    near [dict get $f train_worst_ratio] 2.0 2e-3
} -result 1

test train-short "a train of nine steps is refused" -body {
    records::train [table_of [train_rows $active_depths $passive_depths 9]]
} -returnCodes error -match glob -result {*holds 9 steps, not 10*}

test train-sign "a rail that rises at each step reads no droop" -body {
    set rising [lmap depth $active_depths {expr {-$depth}}]
    set f [records::train [table_of [train_rows $rising $passive_depths]]]
    list [near [dict get $f train_worst_active_mv] 0.0 0.01] [near [dict get $f train_worst_ratio] 0.0 1e-4]
} -result {1 1}

test train-flat "a passive rail that does not droop is refused" -body {
    records::train [table_of [train_rows $active_depths [lrepeat 10 0.0]]]
} -returnCodes error -match glob -result {*does not droop at step 1*}

test train-edge "a train of releases is no train of steps" -body {
    set rows [lmap row [train_rows $active_depths $passive_depths] {
        lreplace $row 3 3 [expr {1.0 - [lindex $row 3]}]
    }]
    records::train [table_of $rows]
} -returnCodes error -match glob -result {*does not droop*}

# ---------------------------------------------------------------------------
# Load release
# ---------------------------------------------------------------------------
# The load falls from 1 at 10 ns in 1 ns. Each rail stands at 1.18 V and
# rises by a half sine of its height over 14 ns from the release, then rings
# down to a third of it below.
proc release_rows {active passive {edge fall} {stop 40e-9}} {
    set rows {}
    for {set i 0} {$i <= int(round($stop / 0.1e-9))} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set since [expr {$time - 10e-9}]
        set load [expr {$since <= 0 ? 1.0 : max(0.0, 1.0 - $since / 1e-9)}]
        if {$edge eq "rise"} {
            set load [expr {1.0 - $load}]
        }
        set shape 0.0
        if {$since > 0 && $since < 14e-9} {
            set shape [expr {sin($::pi * $since / 14e-9)}]
        } elseif {$since >= 14e-9 && $since < 28e-9} {
            set shape [expr {-sin($::pi * ($since - 14e-9) / 14e-9) / 3.0}]
        }
        lappend rows [quiet_row [format %.6e $time] \
            [format %.8f [expr {1.18 + $active * $shape}]] \
            [format %.8f [expr {1.18 + $passive * $shape}]] [format %.6f $load]]
    }
    return $rows
}

test release-known "overshoot above the rail before the release" -body {
    set f [records::release [table_of [release_rows 0.060 0.100]]]
    list [near [dict get $f release_active_mv] 60 0.05] \
         [near [dict get $f release_passive_mv] 100 0.05] \
         [near [dict get $f release_ratio] 0.6 1e-3]
} -result {1 1 1}

test release-swapped "active and passive are not interchangeable" -body {
    set f [records::release [table_of [release_rows 0.100 0.060]]]
    near [dict get $f release_ratio] [expr {1 / 0.6}] 2e-3
} -result 1

test release-edge "a rising load is no release" -body {
    records::release [table_of [release_rows 0.060 0.100 rise]]
} -returnCodes error -match glob -result {*never crosses 0.99 (fall)*}

# Rails that fall at the release rise later by a third of their fall.
test release-sign "rails that fall at the release read only their later rise" -body {
    set f [records::release [table_of [release_rows -0.060 -0.100]]]
    list [near [dict get $f release_active_mv] 20 0.05] [near [dict get $f release_passive_mv] 33.33 0.05]
} -result {1 1}

test release-flat "a passive rail that does not rise is refused" -body {
    records::release [table_of [release_rows 0.060 0.0]]
} -returnCodes error -match glob -result {*does not overshoot*}

test release-short "a run that ends 10 ns after the release" -body {
    records::release [table_of [release_rows 0.060 0.100 fall 20e-9]]
} -returnCodes error -match glob -result {*too soon*}

# ---------------------------------------------------------------------------
# Resonance
# ---------------------------------------------------------------------------
# A square wave of 25 ns from 4 ns, its rising edges 1 ns long. Each rail
# rings as a sine in step with the load, at an amplitude of its own in each
# cycle and at a small one after the train, sampled every 0.25 ns so that
# the peaks fall on samples.
proc resonance_rows {active passive {cycles 10} {stop 400e-9}} {
    set rows {}
    for {set i 0} {$i <= int(round($stop / 0.25e-9))} {incr i} {
        set time [expr {$i * 0.25e-9}]
        set since [expr {$time - 4e-9}]
        set cycle [expr {int(floor($since / 25e-9))}]
        set phase [expr {$since - 25e-9 * $cycle}]
        set load 0.0
        if {$since > 0 && $cycle < $cycles} {
            set load [expr {$phase < 12.5e-9 ? min(1.0, $phase / 1e-9) : max(0.0, 1.0 - ($phase - 12.5e-9) / 1e-9)}]
        }
        set wave [expr {$since > 0 ? sin(2 * $::pi * $since / 25e-9) : 0.0}]
        set index [expr {max(0, min($cycle, 10))}]
        lappend rows [quiet_row [format %.6e $time] \
            [format %.8f [expr {1.2 + [lindex $active $index] * $wave}]] \
            [format %.8f [expr {1.2 + [lindex $passive $index] * $wave}]] \
            [format %.6f $load]]
    }
    return $rows
}

# The passive rail rings hardest in the last cycle, and the active rail
# harder before the window and after the train than within it, so a window
# shifted by a cycle either way, or one that runs to the end, reads
# otherwise.
set active_rings  {0.08 0.08 0.08 0.08 0.08 0.05 0.05 0.05 0.05 0.05 0.07}
set passive_rings {0.20 0.22 0.24 0.26 0.28 0.25 0.25 0.25 0.25 0.30 0.10}

test resonance-known "peak-to-peak over the last five cycles" -body {
    set f [records::resonance [table_of [resonance_rows $active_rings $passive_rings]]]
    list [near [dict get $f resonance_period_ns] 25 0.01] \
         [near [dict get $f resonance_active_mv] 100 0.05] \
         [near [dict get $f resonance_passive_mv] 600 0.05] \
         [near [dict get $f resonance_ratio] [expr {1 / 6.0}] 1e-4]
} -result {1 1 1 1}

test resonance-swapped "active and passive are not interchangeable" -body {
    set f [records::resonance [table_of [resonance_rows $passive_rings $active_rings]]]
    near [dict get $f resonance_ratio] 6.0 1e-3
} -result 1

test resonance-cycles "a train of nine cycles is refused" -body {
    records::resonance [table_of [resonance_rows $active_rings $passive_rings 9]]
} -returnCodes error -match glob -result {*holds 9 cycles, not 10*}

test resonance-short "a run that ends inside the last cycle" -body {
    records::resonance [table_of [resonance_rows $active_rings $passive_rings 10 250e-9]]
} -returnCodes error -match glob -result {*before the last cycle*}

# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------
# Step at 10 ns. A slice that fires has its gate at VDDH from 12 to 20 ns,
# its top plate at 2 V, and recharges with 50 ns from 20 ns on. Its gate
# falls at once, or over fall ns from 300 ns where fall is given.
proc recovery_rows {fired {high 3.3} {stop 800e-9} {fall {}} {glitch {}}} {
    set rows {}
    for {set k 0} {$k <= int(round($stop / 1e-9))} {incr k} {
        set time [expr {$k * 1e-9}]
        set gates {}
        set plates {}
        foreach on $fired {
            set gate [expr {$on && $time >= 12e-9 && $time < 20e-9 ? $high : 0.0}]
            if {$on && $fall ne {} && $time >= 20e-9} {
                set gate [expr {$time < 300e-9 ? $high : max(0.0, $high * (1.0 - ($time - 300e-9) / $fall))}]
            }
            if {$on && $glitch ne {} && $time >= $glitch && $time < $glitch + 2e-9} {
                set gate 0.5
            }
            lappend gates $gate
            if {!$on || $time < 12e-9} {
                lappend plates $high
            } elseif {$time < 20e-9} {
                lappend plates 2.0
            } else {
                lappend plates [expr {$high - ($high - 2.0) * exp(-($time - 20e-9) / 50e-9)}]
            }
        }
        lappend rows [list $time 1.2 1.2 [expr {$time >= 11e-9 ? 1.0 : ($time > 10e-9 ? 0.5 : 0.0)}] \
            {*}$gates 0 $high {*}$plates 0 0 0 0]
    }
    return $rows
}

# ready at 20 ns + 50 ns ln(1.3/0.033), 193.7 ns after the step
test recovery-known "ready once the last fired slice is within 1% of VDDH" -body {
    set f [records::recovery [table_of [recovery_rows {1 0 1 0}]]]
    list [near [dict get $f recovery_ns] 193.7 1.0] [dict get $f recovery_slices_fired]
} -result {1 2}

# ready at 20 ns + 50 ns ln(1.0/0.030), 185.3 ns after the step
test recovery-high "the top plates are held to the VDDH column" -body {
    near [dict get [records::recovery [table_of [recovery_rows {1 0 1 0} 3.0]]] recovery_ns] 185.3 1.0
} -result 1

test recovery-order "the slowest slice decides, wherever it stands" -body {
    set a [records::recovery [table_of [recovery_rows {1 0 0 0}]]]
    set b [records::recovery [table_of [recovery_rows {0 0 0 1}]]]
    list [near [dict get $a recovery_ns] 193.7 1.0] [expr {[dict get $a recovery_ns] == [dict get $b recovery_ns]}]
} -result {1 1}

# The gate falls from 3.3 V at 300 ns to zero at 400 ns, so it passes 0.3 V
# at 390.9 ns, 380.9 ns after the step, and half of VDDH at 350 ns.
test recovery-gate "a gate is done once below 0.3 V, not below half of VDDH" -body {
    set f [records::recovery [table_of [recovery_rows {0 1 0 0} 3.3 800e-9 100e-9]]]
    near [dict get $f recovery_ns] 380.9 1.0
} -result 1

test recovery-glitch "a gate that comes back above 0.3 V starts the wait again" -body {
    set f [records::recovery [table_of [recovery_rows {1 0 0 0} 3.3 800e-9 {} 500e-9]]]
    near [dict get $f recovery_ns] 492.0 1.0
} -result 1

test recovery-quiet "a bank that never fires is ready at the step" -body {
    set f [records::recovery [table_of [recovery_rows {0 0 0 0}]]]
    list [near [dict get $f recovery_ns] 0.0 1.0] [dict get $f recovery_slices_fired]
} -result {1 0}

test recovery-unfinished "a run that ends before the bank is ready" -body {
    records::recovery [table_of [recovery_rows {1 1 1 1} 3.3 150e-9]]
} -returnCodes error -match glob -result {*not ready*}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
test input-missing "a missing table fails the script" -body {
    exec tclsh $script train [file join $folder nothing.dat]
} -returnCodes error -match glob -result {*no file*}

test input-garbled "a garbled table fails the script" -body {
    exec tclsh $script release [file join $cases records_garbled.dat]
} -returnCodes error -match glob -result {*no number*}

test input-columns "a table without the bank's columns fails" -body {
    records::recovery [waveform::read [file join $cases records_columns.dat]]
} -returnCodes error -match glob -result {*no column*}

test input-scenario "an unknown record fails the script" -body {
    exec tclsh $script ringing [file join $cases records_columns.dat]
} -returnCodes error -match glob -result {*usage*}

test input-printed "the script prints each figure as name = number" -body {
    set path [write_table printed.dat [release_rows 0.060 0.100]]
    set lines [split [exec tclsh $script release $path] "\n"]
    list [llength $lines] [regexp {^release_active_mv = (\S+)$} [lindex $lines 0] -> value] [near $value 60 0.05]
} -result {3 1 1}

cleanupTests
