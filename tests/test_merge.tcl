# ---------------------------------------------------------------------------
# test_merge.tcl    merging extracted fingers
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts merge_fingers.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc merged_cards {name} {
    lassign [merge::netlist [read_case $name]] text
    return [split $text "\n"]
}

proc card_of {cards name} {
    return [lsearch -inline -regexp $cards "^$name "]
}

test merge-count "fingers of one device merge and others stay apart" -body {
    lrange [merge::netlist [read_case fingers.spice]] 1 2
} -result {7 4}

test merge-sums "width, areas and ng add up, with a turned finger's ends swapped" -body {
    card_of [merged_cards fingers.spice] X0
} -result {X0 OUTP INP TAIL VSS sg13_lv_nmos w=3e-06 l=0.5u ng=3 as=1.8e-12 ad=1.2e-12 ps=9.6e-06 pd=8.4e-06 pre_layout=0}

test merge-ng "fingers that already carry ng add their ng" -body {
    card_of [merged_cards fingers.spice] X5
} -result {X5 OUTP VSS VDD VDD sg13_hv_pmos w=4e-06 l=0.5u ng=4 as=2e-12 ad=2e-12 ps=1e-05 pd=1e-05 pre_layout=0}

test merge-apart "another gate or another length keeps its own device" -body {
    set cards [merged_cards fingers.spice]
    list [string match "*INM*ng=1 *" [card_of $cards X3]] [string match "*l=0.6u ng=1 *" [card_of $cards X4]] \
        [card_of $cards X1] [card_of $cards X2] [card_of $cards X6]
} -result {1 1 {} {} {}}

test merge-kept "resistors, wiring capacitors and the subcircuit lines stay as they are" -body {
    set cards [merged_cards fingers.spice]
    list [card_of $cards X7] [card_of $cards Cw0] [lindex $cards 1] [lindex $cards end-1]
} -result {{X7 net1 net2 VSS rhigh l=10u w=0.5u b=0} {Cw0 OUTP OUTM 1.5e-16} {.subckt pair VDD VSS INP INM OUTP OUTM TAIL} {.ends pair}}

test merge-value "suffixes scale and a bare number stands" -body {
    list [merge::value 0.5u] [merge::value 2p] [merge::value 3e-6] [merge::value 4]
} -result {5e-7 2e-12 3e-6 4.0}

test merge-garbled "a width that is no number fails" -body {
    merge::netlist [read_case fingers_garbled.spice]
} -returnCodes error -match glob -result "*1x*not a number*"

test merge-missing-width "a transistor with no width fails" -body {
    merge::netlist ".subckt a B\nX0 d g s b sg13_lv_nmos l=1u as=1p ad=1p ps=1u pd=1u\n.ends"
} -returnCodes error -match glob -result "*has no w*"

test merge-no-subckt "a file with no subcircuit fails" -body {
    merge::netlist "X0 d g s b sg13_lv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u"
} -returnCodes error -match glob -result "*no .subckt*"

test merge-no-transistor "a netlist with no kit transistor fails" -body {
    merge::netlist ".subckt a B\nR1 B 0 1k\n.ends"
} -returnCodes error -match glob -result "*no kit transistor*"

test merge-missing-file "a missing netlist fails" -body {
    merge::main [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result "*no file*"

cleanupTests
