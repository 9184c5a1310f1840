# ---------------------------------------------------------------------------
# test_trim_flow.tcl    slack and violations from the trim_search flow
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow run.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    trimflow::read_text [file join $::cases $name]
}

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
test slack-known "each corner's slack is read from the timing log" -body {
    set text [case trim_timing.log]
    list [trimflow::worst_slack $text slow] [trimflow::worst_slack $text fast]
} -result {6.3252 7.2537}

test slack-worst-rising "the least slack is taken when it comes first" -body {
    set text [case trim_timing_rising.log]
    list [trimflow::worst_slack $text slow] [trimflow::worst_slack $text fast]
} -result {-0.0410 0.8000}

test slack-worst-falling "the least slack is taken when it comes last" -body {
    set text [case trim_timing_falling.log]
    list [trimflow::worst_slack $text slow] [trimflow::worst_slack $text fast]
} -result {-0.0410 0.8000}

test slack-garbled "an unreadable slack fails" -body {
    trimflow::worst_slack [case trim_timing_garbled.log] fast
} -returnCodes error -match glob -result {*unreadable slack*}

test slack-missing-corner "a corner with no slack fails" -body {
    trimflow::worst_slack [case trim_timing.log] nokit
} -returnCodes error -match glob -result {*no slack*}

test slack-missing-file "a missing timing log fails" -body {
    case trim_timing_absent.log
} -returnCodes error -match glob -result {*missing*}

# ---------------------------------------------------------------------------
# Routing and DRC
# ---------------------------------------------------------------------------
test route-last "the count of the router's last iteration is taken" -body {
    trimflow::route_violations [case trim_route.log]
} -result 2

test route-garbled "an unreadable count fails" -body {
    trimflow::route_violations [case trim_route_garbled.log]
} -returnCodes error -match glob -result {*unreadable violation count*}

test route-cut "a log cut short before any count fails" -body {
    trimflow::route_violations [case trim_route_cut.log]
} -returnCodes error -match glob -result {*no violation count*}

test drc-markers "markers are counted by rule" -body {
    trimflow::drc_markers [case trim_drc.lyrdb]
} -result {M1.j/k 1 M2.b 2 TM2.c/d 1}

test drc-block "chip density rules are set apart and block rules count" -body {
    trimflow::block_violations [trimflow::drc_markers [case trim_drc.lyrdb]]
} -result 2

test drc-chip-rules "only the global and window density rules are the chip's" -body {
    lmap rule {AFil.g/g1 AFil.g2/g3 GFil.g M3.j/k M5Fil.h/k TM1.c/d M1.b GFil.d Act.a TM1.a} {
        trimflow::chip_rule $rule
    }
} -result {1 1 1 1 1 1 0 0 0 0}

test drc-cut "a DRC database cut short fails" -body {
    trimflow::drc_markers [case trim_drc_cut.lyrdb]
} -returnCodes error -match glob -result {*cut short*}

test drc-empty "an empty DRC file fails" -body {
    trimflow::drc_markers ""
} -returnCodes error -match glob -result {*cut short*}

cleanupTests
