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
} -returnCodes error -match glob -result {*39 of the 40*}

test model-garbled {a parameter record cut short} -body {
    set path [write_file cut_params.txt "cap_unit 1 1e-12\npin_delay 1 7e-11\nslice_top 3 0.8 1.0\n"]
    run_model $path [file join $folder cut.dat]
} -returnCodes error -match glob -result {*short*}

test model-none {no parameter file} -body {
    run_model [file join $folder nowhere.txt] [file join $folder none.dat]
} -returnCodes error -match glob -result {*no parameter file*}

cleanupTests
