# ---------------------------------------------------------------------------
# test_trim_bench.tcl    figures of the trim_search testbenches
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts trim_bench.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test figures-known "both figures are read from the simulation log" -body {
    trimbench::figures [case trim_logic.log] {failures code_error_lsb}
} -result {failures 0 code_error_lsb 1}

test figures-missing "a figure that is not printed fails" -body {
    trimbench::figures [case trim_logic_short.log] {failures code_error_lsb}
} -returnCodes error -match glob -result {*printed no code_error_lsb*}

test figures-garbled "a figure that is not a number fails" -body {
    trimbench::figures [case trim_logic_garbled.log] {failures code_error_lsb}
} -returnCodes error -match glob -result {*not a number*}

test figures-twice "a figure printed twice fails" -body {
    trimbench::figures [case trim_logic_twice.log] {failures code_error_lsb}
} -returnCodes error -match glob -result {*printed twice*}

test figures-empty "an empty log fails" -body {
    trimbench::figures "" {unknown_outputs}
} -returnCodes error -match glob -result {*printed no unknown_outputs*}

test bench-unknown "a bench that does not exist fails" -body {
    trimbench::run nokit [makeDirectory trim_bench]
} -returnCodes error -match glob -result {*no bench 'nokit'*}

cleanupTests
