# ---------------------------------------------------------------------------
# test_sweep.tcl    corner supplies for the model records
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [info script]] .. scripts sweep.tcl]

set corners [file join $cases sweep_corners.toml]

test supplies-known "each corner's own VDD and VDDH, whatever stands between" -body {
    list [sweep::corner_supplies tt $corners] [sweep::corner_supplies ss_cold $corners] \
         [sweep::corner_supplies ff_hot $corners]
} -result {{1.2 3.3} {1.14 3.0} {1.26 3.25}}

test supplies-missing "a corner that the file does not hold" -body {
    sweep::corner_supplies ss_hot $corners
} -returnCodes error -match glob -result {*no corner ss_hot*}

test supplies-no-high "a corner without VDDH" -body {
    sweep::corner_supplies no_high $corners
} -returnCodes error -match glob -result {*no vdd or no vddh*}

test supplies-no-file "a limits file that is not there" -body {
    sweep::corner_supplies tt [file join $cases nothing.toml]
} -returnCodes error -match glob -result {*nothing.toml*}

cleanupTests
