# ---------------------------------------------------------------------------
# test_model.tcl    model bench measurements and the model itself
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_bench.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set folder [makeDirectory model_cases]

# ---------------------------------------------------------------------------
# Choice of the compared offset
# ---------------------------------------------------------------------------
test steadiest-known {the offset whose droop differs least from both neighbours} -body {
    model::steadiest {10 12 12.1 12.2 15 20 20.1 25}
} -result 2

test steadiest-reversed {the same droops in the other order} -body {
    model::steadiest {25 20.1 20 15 12.2 12.1 12 10}
} -result 5

test steadiest-ends {an end has one neighbour only and is never chosen} -body {
    model::steadiest {5 9 14 14}
} -result 2

test steadiest-short {two droops have no middle} -body {
    model::steadiest {10 12}
} -returnCodes error -match glob -result {*three droops*}

test steadiest-garbled {a droop that is no number} -body {
    model::steadiest {10 x 12 13}
} -returnCodes error -match glob -result {*no number*}

# ---------------------------------------------------------------------------
# Lead of FAST_UV
# ---------------------------------------------------------------------------
# A rail that falls 40 mV in 2 ns and a tap that leads it by a known
# first-order response, tau dL/dt + L = gain dv/dt, solved exactly for the
# ramp.
proc lead_case {gain tau} {
    set times {}
    set rail {}
    set tap {}
    set slope -20e6
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-12}]
        set v [expr {$t < 2e-9 ? 1.2 : ($t < 4e-9 ? 1.2 + $slope * ($t - 2e-9) : 1.16)}]
        if {$t < 2e-9} {
            set lead 0.0
        } elseif {$t < 4e-9} {
            set lead [expr {$gain * $slope * (1 - exp(-($t - 2e-9) / $tau))}]
        } else {
            set lead [expr {$gain * $slope * (1 - exp(-2e-9 / $tau)) * exp(-($t - 4e-9) / $tau)}]
        }
        lappend times $t
        lappend rail $v
        lappend tap [expr {0.607 * $v + $lead}]
    }
    return [list $times $rail $tap]
}

test lead-known {gain and time constant of a known lead, within 4%} -body {
    lassign [lead_case 0.55e-9 1.2e-9] times rail tap
    lassign [model::lead_fit $times $rail $tap 0.607] gain tau
    list [expr {abs($gain / 0.55e-9 - 1) < 0.04}] [expr {abs($tau / 1.2e-9 - 1) < 0.04}]
} -result {1 1}

test lead-slower {a lead twice as slow is told apart} -body {
    lassign [lead_case 0.55e-9 2.4e-9] times rail tap
    lassign [model::lead_fit $times $rail $tap 0.607] gain tau
    expr {abs($tau / 2.4e-9 - 1) < 0.04}
} -result 1

test lead-sign {a lag rather than a lead gives a negative gain} -body {
    lassign [lead_case -0.3e-9 1.2e-9] times rail tap
    lassign [model::lead_fit $times $rail $tap 0.607] gain tau
    expr {$gain < 0}
} -result 1

test lead-still {a rail that never moves cannot be fitted} -body {
    model::lead_fit {0 1e-9 2e-9 3e-9} {1.2 1.2 1.2 1.2} {0.73 0.73 0.73 0.73} 0.607
} -returnCodes error -match glob -result {*did not move*}

# ---------------------------------------------------------------------------
# Preamplifier lag
# ---------------------------------------------------------------------------
test lagged-step {a step is 63% through after one time constant} -body {
    set times {}
    set tap {}
    set reference {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend times [expr {$i * 5e-12}]
        lappend tap [expr {$i < 100 ? 0.012 : -0.008}]
        lappend reference 0.0
    }
    set seen [model::lagged $times $tap $reference 0.46e-9]
    set at [lindex $seen [expr {100 + 92}]]
    expr {abs(($at - 0.012) / -0.020 - 0.632) < 0.01}
} -result 1

# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------
proc write_file {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test dc-values {the second column of a sweep} -body {
    model::dc_values [write_file sweep.dat " 1.0 -2.0e-3\n 1.1 -2.5e-3\n 1.2 -3.0e-3\n"] 3
} -result {-2.0e-3 -2.5e-3 -3.0e-3}

test dc-values-count {a sweep with a point missing} -body {
    model::dc_values [write_file short.dat " 1.0 -2.0e-3\n 1.1 -2.5e-3\n"] 3
} -returnCodes error -match glob -result {*2 points, not 3*}

test dc-values-garbled {a line that holds no current} -body {
    model::dc_values [write_file garbled.dat " 1.0 -2.0e-3\n 1.1 nan-ish\n"] 2
} -returnCodes error -match glob -result {*not a sweep value*}

test dc-values-missing {no table} -body {
    model::dc_values [file join $folder none.dat] 2
} -returnCodes error -match glob -result {*no table*}

test printed-known {a figure echoed by a deck} -body {
    model::printed "x = 1\nslice_cap = 3.02715E-11\n" slice_cap
} -result 3.02715E-11

test printed-missing {a figure that the run did not print} -body {
    model::printed "slice_cap = 3e-11\n" unit_cap
} -returnCodes error -match glob -result {*printed no unit_cap*}

test printed-garbled {a figure that is no number} -body {
    model::printed "unit_cap = nan\n" unit_cap
} -returnCodes error -match glob -result {*printed no unit_cap*}

# ---------------------------------------------------------------------------
# Chain tables
# ---------------------------------------------------------------------------
proc run_of {decisions} {
    dict create decisions $decisions rises {4e-10} falls {3.6e-10} releases {1.2e-9} lags {3.6e-10}
}

test chain-tables-order {delays sorted by rising overdrive, whatever the run order} -body {
    set first [run_of {{0.012 8.2e-10} {0.002 9.1e-10} {0.012 8.1e-10} {} }]
    set second [run_of {{0.002 9.2e-10} {0.012 8.3e-10} {0.002 9.0e-10} {0.003 8.9e-10}}]
    set third [run_of {{} {} {} {0.013 8.0e-10}}]
    set figures [model::chain_tables [list $first $second $third]]
    list [dict get $figures overdrive0] [dict get $figures decision0] \
         [dict get $figures overdrive3] [dict get $figures decision3]
} -result {{0.002 0.012} {9.2e-10 8.2e-10} {0.003 0.013} {8.9e-10 8.0e-10}}

test chain-tables-short {a channel with one decision cannot be tabled} -body {
    model::chain_tables [list [run_of {{0.012 8.2e-10} {0.002 9.1e-10} {0.012 8.1e-10} {}}] \
                              [run_of {{0.002 9.2e-10} {0.012 8.3e-10} {0.002 9.0e-10} {0.003 8.9e-10}}]]
} -returnCodes error -match glob -result {*channel 3 decided*1 runs, not two*}

# ---------------------------------------------------------------------------
# Phase generator figures
# ---------------------------------------------------------------------------
# A clock source rising every 0.5 ns from 0.25 ns until 24 ns, its pin 70 ps
# later, phases rising 370 ps after the pin at 1.2 V and 440 ps after it at
# 1.1 V from 12.5 ns on, in Johnson order, and ARM falling 3.2 ns after the
# pin's last fall.
proc level {time edges width high} {
    foreach edge $edges {
        if {$time < $edge} {
            return 0.0
        }
        if {$time < $edge + $width} {
            return $high
        }
    }
    return 0.0
}

proc ramp_level {time edge high} {
    if {$time <= $edge} { return 0.0 }
    if {$time >= $edge + 30e-12} { return $high }
    return [expr {$high * ($time - $edge) / 30e-12}]
}

proc phase_case {path pin_delay nominal low} {
    set sources {}
    for {set k 0} {$k < 48} {incr k} {
        lappend sources [expr {0.25e-9 + $k * 0.5e-9}]
    }
    set handle [open $path w]
    puts $handle "time rail source clk ph0 ph1 ph2 ph3 arm"
    set last [expr {[lindex $sources end] + $pin_delay + 0.25e-9}]
    for {set i 0} {$i <= 6400} {incr i} {
        set t [expr {$i * 5e-12}]
        set rail [expr {$t < 12.5e-9 ? 1.2 : 1.1}]
        set source 0.0
        set pin 0.0
        foreach edge $sources {
            if {$t >= $edge && $t < $edge + 0.25e-9} {
                set source [ramp_level $t $edge $rail]
            }
            if {$t >= $edge + $pin_delay && $t < $edge + $pin_delay + 0.25e-9} {
                set pin [ramp_level $t [expr {$edge + $pin_delay}] $rail]
            }
        }
        set phases {}
        foreach k {0 1 2 3} {
            set value 0.0
            foreach edge $sources index [lsearch -all [lrepeat 48 x] x] {
                if {$index % 4 != $k} continue
                set start [expr {$edge + $pin_delay + ($edge + $pin_delay < 12.5e-9 ? $nominal : $low)}]
                if {$t >= $start && $t < $start + 1e-9} {
                    set value [ramp_level $t $start $rail]
                }
            }
            lappend phases $value
        }
        set arm [expr {$t < $last + 3.2e-9 ? $rail : 0.0}]
        puts $handle "$t $rail $source $pin [join $phases] $arm"
    }
    close $handle
}

test phase-figures {buffer, phase and clock-loss delays of a known run} -body {
    phase_case [file join $folder phases.dat] 70e-12 370e-12 440e-12
    set figures [model::phase_figures [waveform::read [file join $folder phases.dat]] 1.2]
    lmap name {pin_delay phase_delay phase_delay_low clock_loss} {
        format %.0f [expr {[dict get $figures $name] * 1e12}]
    }
} -result {70 370 440 3200}

test phase-figures-late {phases later than a CLK cycle, as at the slow corner} -body {
    phase_case [file join $folder late.dat] 90e-12 520e-12 640e-12
    set figures [model::phase_figures [waveform::read [file join $folder late.dat]] 1.2]
    lmap name {pin_delay phase_delay phase_delay_low} {
        format %.0f [expr {[dict get $figures $name] * 1e12}]
    }
} -result {90 520 640}

test phase-figures-lost {a phase rise that never comes} -body {
    set table [waveform::read [file join $folder phases.dat]]
    set columns [dict get $table columns]
    lset columns 6 [lrepeat [llength [lindex $columns 6]] 0.0]
    model::phase_figures [dict replace $table columns $columns] 1.2
} -returnCodes error -match glob -result {*missing or out of order*}

# ---------------------------------------------------------------------------
# Chain figures
# ---------------------------------------------------------------------------
# FAST_UV falls from 12 mV above REF to level at fall and rises back at
# restore. Phase k rises at 1.62 + 0.5 k ns and every 2 ns, as the chain
# deck's phases do after their pin drivers. A channel fires
# where it decides a settling time (1.3 ns) after the fall: its gate ramps from 0 to
# 3.3 V in 0.4 ns, centred delay after the edge, and falls in 0.3 ns,
# centred 1.2 ns after the first edge after the rise. GP falls 0.35 ns after
# GN has fallen past 1.7 V.
proc gate_level {t on off} {
    if {$on eq {} || $t < $on - 0.2e-9} { return 0.0 }
    if {$t < $on + 0.2e-9} { return [expr {3.3 * ($t - $on + 0.2e-9) / 0.4e-9}] }
    if {$off eq {} || $t < $off - 0.15e-9} { return 3.3 }
    if {$t < $off + 0.15e-9} { return [expr {3.3 * ($off + 0.15e-9 - $t) / 0.3e-9}] }
    return 0.0
}

proc chain_case {path level fall restore delays} {
    set ons {}
    set offs {}
    set opens {}
    foreach k {0 1 2 3} delay $delays {
        set on {}
        set off {}
        for {set n 0} {$n < 5} {incr n} {
            set edge [expr {1.62e-9 + 0.5e-9 * $k + 2e-9 * $n}]
            if {$on eq {} && $edge > $fall + 1.3e-9 && $edge < $restore} {
                set on [expr {$edge + $delay}]
            }
            if {$on ne {} && $off eq {} && $edge > $restore} {
                set off [expr {$edge + 1.2e-9}]
            }
        }
        lappend ons $on
        lappend offs $off
        # GN passes 1.7 V falling at off + 0.15 ns - 0.3 ns * 1.7 / 3.3
        lappend opens [expr {$off eq {} ? {} : $off + 0.15e-9 - 0.3e-9 * 1.7 / 3.3 + 0.35e-9}]
    }
    set handle [open $path w]
    puts $handle "time rail high uv ref ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3"
    for {set i 0} {$i <= 1900} {incr i} {
        set t [expr {$i * 5e-12}]
        set difference [expr {$t < $fall || $t >= $restore ? 0.012 : $level}]
        set row [list $t 1.2 3.3 [expr {0.716 + $difference}] 0.716]
        foreach k {0 1 2 3} {
            set phase [expr {fmod($t - 1.62e-9 - 0.5e-9 * $k + 8e-9, 2e-9)}]
            lappend row [expr {$t >= 1.62e-9 + 0.5e-9 * $k && $phase < 1e-9 ? 1.2 : 0.0}]
        }
        foreach on $ons off $offs {
            lappend row [gate_level $t $on $off]
        }
        foreach on $ons open $opens {
            lappend row [expr {$on ne {} && $t > $on - 0.3e-9 && ($open eq {} || $t < $open) ? 3.3 : 0.0}]
        }
        puts $handle [join $row]
    }
    close $handle
}

# decisions as overdrive in mV and delay in units of 10 ps
proc decisions_of {run} {
    lmap pair [dict get $run decisions] {
        if {$pair eq {}} {
            list
        } else {
            format "%.1f %.0f" [expr {[lindex $pair 0] * 1e3}] [expr {[lindex $pair 1] * 1e11}]
        }
    }
}

test chain-figures {overdrive, delay and gate timing of a known run} -body {
    chain_case [file join $folder chain.dat] -0.004 2.2e-9 5.2e-9 {0.9e-9 0.8e-9 0.7e-9 0.6e-9}
    set run [model::chain_figures [waveform::read [file join $folder chain.dat]] \
        {0.001 0.002 0.001 0.001} 1e-13 2.2e-9 5.2e-9]
    list [decisions_of $run] \
        [format %.0f [expr {[lindex [dict get $run rises] 0] * 1e11}]] \
        [format %.0f [expr {[lindex [dict get $run falls] 0] * 1e11}]] \
        [format %.0f [expr {[lindex [dict get $run releases] 0] * 1e11}]] \
        [format %.0f [expr {[lindex [dict get $run lags] 0] * 1e11}]]
} -result {{{5.0 90} {6.0 80} {5.0 70} {5.0 60}} 40 30 120 35}

test chain-figures-deeper {a deeper fall, later, gives the larger overdrives} -body {
    chain_case [file join $folder chain_late.dat] -0.016 3.2e-9 6.2e-9 {0.9e-9 0.8e-9 0.7e-9 0.6e-9}
    set run [model::chain_figures [waveform::read [file join $folder chain_late.dat]] \
        {0.001 0.002 0.001 0.001} 1e-13 3.2e-9 6.2e-9]
    decisions_of $run
} -result {{17.0 90} {18.0 80} {17.0 70} {17.0 60}}

test chain-figures-no-overdrive {a channel that fires with its input above its threshold} -body {
    chain_case [file join $folder chain_none.dat] -0.004 2.2e-9 5.2e-9 {0.9e-9 0.8e-9 0.7e-9 0.6e-9}
    model::chain_figures [waveform::read [file join $folder chain_none.dat]] \
        {-0.005 0.002 0.001 0.001} 1e-13 2.2e-9 5.2e-9
} -returnCodes error -match glob -result {*channel 0 fired with no overdrive*}

# ---------------------------------------------------------------------------
# Parameter file and the model
# ---------------------------------------------------------------------------
test parameters-garbled {a parameter that is no number is not written} -setup {
    set ::env(SIGNOFF_CORNER) tt
} -body {
    model::write_parameters [file join $folder bad.txt] {cap_unit 1e-12 gn_rise {4e-10 x}}
} -returnCodes error -match glob -result {*gn_rise holds 'x'*}

set icarus [file join [file dirname [info script]] .. build model cuadecap_bench.vvp]

proc run_model {params table args} {
    exec vvp -n $::icarus +cuadecap_params=$params +table=$table +record_ps=20 {*}$args 2>@1
}

# The passive network is the series RLC of the bench, 4 nH, 0.2 ohm and
# 4000 pF, with a 100 mA step of 1 ns edge: 104.32 mV of droop, by a
# fourth-order Runge-Kutta solution at 1 ps of the same circuit.
test model-passive {the model bench's passive droop against the RLC solution} -body {
    set table [file join $folder passive.dat]
    run_model [file join $cases model_params.txt] $table +step_offset_ps=0
    set figures [droop::figures [waveform::read $table]]
    list [expr {abs([dict get $figures droop_passive_mv] - 104.32) < 0.2}] [dict get $figures slices_fired]
} -result {1 0}

test model-missing {a parameter file without the clamp current} -body {
    set handle [open [file join $cases model_params.txt] r]
    set text [read $handle]
    close $handle
    set path [write_file short_params.txt [regsub -line {^clamp_current .*$} $text ""]]
    run_model $path [file join $folder short.dat]
} -returnCodes error -match glob -result {*41 of the 42*}

test model-garbled {a parameter record cut short} -body {
    set path [write_file cut_params.txt "cap_unit 1 1e-12\npin_delay 1 7e-11\nslice_top 3 0.8 1.0\n"]
    run_model $path [file join $folder cut.dat]
} -returnCodes error -match glob -result {*short*}

test model-none {no parameter file} -body {
    run_model [file join $folder nowhere.txt] [file join $folder none.dat]
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests
