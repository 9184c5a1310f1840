# ---------------------------------------------------------------------------
# test_stimulus.tcl    breakpoint-free pulse trains of the benches
# ---------------------------------------------------------------------------
# The whole-macro and detector benches draw their clock and phases with the
# trapezoid function of benches/package.inc. tests/cases/trapezoid.sp runs it
# beside the pulse sources it replaced; the known answer is the pulse's own
# mid-rail crossings.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs a deck under tests/cases and returns its measurements; a deck that
# fails or a log without one of them is an error.
proc run_deck {root deck} {
    set folder [file join $root build tests stimulus]
    file mkdir $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    # ngspice reads the include relative to the repository's root.
    set status [catch {exec sh -c "cd '$root' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    set values {}
    foreach name {clock_error phase_error swap_error clock_rise clock_fall phase_rise phase_fall} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $name in the ngspice log"
        }
        dict set values $name $value
    }
    return $values
}

set values [run_deck $root tests/cases/trapezoid.sp]

test trapezoid-clock-matches-pulse {the 2 GHz clock agrees with its pulse to 1 uV} -body {
    expr {[dict get $values clock_error] < 1e-6}
} -result 1

test trapezoid-phase-matches-pulse {a 500 MHz phase agrees with its pulse to 1 uV} -body {
    expr {[dict get $values phase_error] < 1e-6}
} -result 1

test trapezoid-swapped-differs {edge and width swapped give another waveform} -body {
    expr {[dict get $values swap_error] > 0.5}
} -result 1

# Third clock rise: 0.25 ns + 2 x 0.5 ns + 15 ps to mid-rail; its fall 0.25
# ns later. Second phase rise: 1.5 ns + 2 ns + 15 ps; its fall 1 ns later.
test trapezoid-clock-edges {mid-rail crossings of the clock} -body {
    list [format %.4f [expr {[dict get $values clock_rise] * 1e9}]] \
         [format %.4f [expr {[dict get $values clock_fall] * 1e9}]]
} -result {1.2650 1.5150}

test trapezoid-phase-edges {mid-rail crossings of a phase} -body {
    list [format %.4f [expr {[dict get $values phase_rise] * 1e9}]] \
         [format %.4f [expr {[dict get $values phase_fall] * 1e9}]]
} -result {3.5150 4.5150}

test trapezoid-missing-deck-fails {a missing deck is an error, not a pass} -body {
    run_deck $root tests/cases/no_such_deck.sp
} -returnCodes error -match glob -result {ngspice failed on tests/cases/no_such_deck.sp: *}

test trapezoid-unmeasured-log-fails {a log without the measurements is an error} -body {
    run_deck $root tests/cases/trapezoid_unmeasured.sp
} -returnCodes error -result {no clock_error in the ngspice log}

cleanupTests
