# ---------------------------------------------------------------------------
# test_waveform.tcl    time average of a sampled signal
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts waveform.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# v = 2 t (t in ns) sampled every 1 ns from 0 to 10 ns: the mean over [a, b]
# is a + b.
set times  {0 1 2 3 4 5 6 7 8 9 10}
set values {0 2 4 6 8 10 12 14 16 18 20}

test average-aligned "a window on the samples gives the mean of a ramp" -body {
    near [waveform::average $times $values 2 6] 8.0 1e-12
} -result 1

test average-inside-step "a window inside one time step reads the interpolated mean" -body {
    list [near [waveform::average $times $values 4.2 4.4] 8.6 1e-12] \
        [near [waveform::average $times $values 9.9 10] 19.9 1e-12]
} -result {1 1}

test average-partial "a window that cuts two steps weighs each part by its length" -body {
    near [waveform::average $times $values 0.5 3.25] 3.75 1e-12
} -result 1

# A step from 0 to 1 between 4 and 5 ns: the mean over [3, 6] is 0.5, and the
# two halves differ, so a window taken backwards or the wrong half shows.
set step {0 0 0 0 0 1 1 1 1 1 1}
test average-step-halves "the early and the late half of a step differ" -body {
    list [near [waveform::average $times $step 3 6] 0.5 1e-12] \
        [near [waveform::average $times $step 3 4.5] [expr {0.125 / 1.5}] 1e-12] \
        [near [waveform::average $times $step 4.5 6] [expr {1.375 / 1.5}] 1e-12]
} -result {1 1 1}

test average-empty "a window of no length fails" -body {
    waveform::average $times $values 4 4
} -returnCodes error -match glob -result "*no samples between*"

test average-reversed "a window given backwards fails" -body {
    waveform::average $times $values 6 2
} -returnCodes error -match glob -result "*no samples between*"

test average-outside "a window beyond the table fails" -body {
    waveform::average $times $values 9 11
} -returnCodes error -match glob -result "*runs outside the table*"

test average-garbled "values that do not match the times fail" -body {
    waveform::average $times {0 2 4} 1 2
} -returnCodes error -match glob -result "*one value a time*"

cleanupTests
