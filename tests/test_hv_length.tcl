# ---------------------------------------------------------------------------
# test_hv_length.tcl    thick-oxide length rule
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file join [file dirname [info script]] ..]
source [file join $root scripts hv_length.tcl]
set cases [file join $root tests cases]

test hv-short "short devices are found, the rated and thin ones are not" -body {
    lmap fault [hv_length::faults [list [file join $cases hv_short.sp]]] {lindex $fault 1}
} -result {Xshort Xpmos Xdflt}

test hv-rated "rated lengths pass" -body {
    hv_length::faults [list [file join $cases hv_rated.sp]]
} -result {}

test hv-garbled "a length that is no number fails" -body {
    hv_length::faults [list [file join $cases hv_garbled.sp]]
} -returnCodes error -match glob -result {*no length*}

test hv-missing "a missing file fails" -body {
    hv_length::faults [list [file join $cases nothing.sp]]
} -returnCodes error -match glob -result {*nothing.sp*}

test hv-units "suffixes scale by their factor" -body {
    lmap text {0.6u 600n 6e-7 0.6} {expr {abs([hv_length::value $text] - 6e-7) < 1e-15}}
} -result {1 1 1 0}

test hv-cells "every cell of the macro keeps the rule" -body {
    hv_length::faults [glob -directory [file join $root cells] *.sp]
} -result {}

cleanupTests
