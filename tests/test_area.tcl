# ---------------------------------------------------------------------------
# test_area.tcl    device areas, bank outline and placement
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set root [file join [file dirname [info script]] ..]
source [file join $root scripts area.tcl]
set cases [file join $root tests cases]

proc rounded {areas} {
    return [lmap kind {mim other cells} {format %.6g [dict get $areas $kind]}]
}

# ---------------------------------------------------------------------------
# Device areas
# ---------------------------------------------------------------------------
set standard [area::lef [file join $cases area_cells.lef]]
set devices [area::netlist [list [file join $cases area_devices.sp]]]

test area-units "suffixes scale by their factor" -body {
    lmap text {2u 2000n 2e-6 2 0.5p 1meg} {format %.6g [area::value $text]}
} -result {2e-06 2e-06 2e-06 2 5e-13 1e+06}

test area-lef "cell sizes are width times height" -body {
    list [dict get $standard sg13g2_inv_1] [dict get $standard sg13g2_nand2_1]
} -result {8 12}

test area-leaf "MOS with its diffusion, ng counted once, MIM apart, m on a resistor" -body {
    rounded [area::device_area $devices $standard area_leaf]
} -result {200 66 8}

test area-hierarchy "a subcircuit counts once a copy, m included" -body {
    rounded [area::device_area $devices $standard area_top]
} -result {600 198 24}

test area-squares "MIM squares of a bank, m counted" -body {
    lassign [area::squares $devices area_bank] count side
    list $count [format %.6g $side]
} -result {8 30}

test area-garbled "a width that is no number fails" -body {
    set garbled [area::netlist [list [file join $cases area_garbled.sp]]]
    area::device_area $garbled $standard area_garbled
} -returnCodes error -match glob -result {*is no number*}

test area-unknown "a device with no area rule fails" -body {
    set unknown [area::netlist [list [file join $cases area_unknown.sp]]]
    area::device_area $unknown $standard area_unknown
} -returnCodes error -match glob -result {*no area rule*}

test area-open "a subcircuit left open fails" -body {
    area::netlist [list [file join $cases area_open.sp]]
} -returnCodes error -match glob -result {*leaves area_open open*}

test area-missing "a missing netlist fails" -body {
    area::netlist [list [file join $cases nothing.sp]]
} -returnCodes error -match glob -result {*no file*nothing.sp*}

test area-no-cell "an instance of a subcircuit that is not there fails" -body {
    area::device_area $devices $standard area_nothing
} -returnCodes error -match glob -result {*no subcircuit area_nothing*}

test area-lef-garbled "a LEF file without sizes fails" -body {
    area::lef [file join $cases area_devices.sp]
} -returnCodes error -match glob -result {*no cell sizes*}

# ---------------------------------------------------------------------------
# Rules and outline
# ---------------------------------------------------------------------------
test area-rule "MIM spacing is read from the rule values" -body {
    area::mim_space [file join $cases area_rules.json]
} -result 0.75

test area-rule-garbled "a spacing that is no number fails" -body {
    area::mim_space [file join $cases area_rules_garbled.json]
} -returnCodes error -match glob -result {*Mim_b as*}

test area-rule-absent "a file without the rule fails" -body {
    area::mim_space [file join $cases area_cells.lef]
} -returnCodes error -match glob -result {*0 times*}

test area-outline "four rows of eight squares, width along a row" -body {
    lmap size [area::bank_outline 32 50 0.6 4] {format %.6g $size}
} -result {404.2 201.8}

test area-outline-rows "squares that do not fill the rows fail" -body {
    area::bank_outline 30 50 0.6 4
} -returnCodes error -match glob -result {*equal rows*}

test area-fits "an outline fits either way round, the drawn core in neither" -body {
    list [area::fits 300 150 404.2 201.8] [area::fits 150 300 404.2 201.8] \
        [area::fits 1041 127 404.2 201.8] [area::fits 127 1041 404.2 201.8] \
        [area::fits 405 100 404.2 201.8]
} -result {1 1 0 0 0}

test area-factor "drawn area less MIM and cells over device area" -body {
    area::layout_factor 1000.0 [dict create mim 200.0 other 70.0 cells 100.0]
} -result 10.0

test area-factor-empty "a block with no devices gives no factor" -body {
    area::layout_factor 1000.0 [dict create mim 200.0 other 0.0 cells 0.0]
} -returnCodes error -match glob -result {*no area for its devices*}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Bank 100 um by 100 um and a factor of 10. Pieces under the bank: small
# (10 x 50 + 20 = 520) and both bank slices (1000 each), 2520 in all. big
# (8000) then overflows, so it stands beside with its 500 of MIM, and the
# drawn strip (150 by 20) fits in neither orientation.
set blocks [list \
    [dict create name bank  count 2 mim 3000.0 other 100.0 cells 0.0] \
    [dict create name big   count 1 mim 500.0  other 800.0 cells 0.0] \
    [dict create name small count 1 mim 0.0    other 50.0  cells 20.0] \
    [dict create name strip count 1 mim 0.0    other 10.0  cells 0.0 width 150.0 height 20.0]]

proc summary {placed} {
    set rows [dict get $placed rows]
    return [list [format %.6g [dict get $placed under]] [format %.6g [dict get $placed beside]] \
        [format %.6g [dict get $placed total]] \
        {*}[lmap name {bank big small strip} {format %.6g [dict get $rows $name beside]}]]
}

test area-place "smaller pieces go under the bank, the rest and every MIM beside it" -body {
    summary [area::place $blocks 10.0 100.0 100.0 bank]
} -result {2520 11500 21500 0 8500 0 3000}

test area-place-reversed "the order of the blocks changes nothing" -body {
    summary [area::place [lreverse $blocks] 10.0 100.0 100.0 bank]
} -result {2520 11500 21500 0 8500 0 3000}

test area-place-bank "the bank's own MIM is the outline and adds nowhere" -body {
    set rows [dict get [area::place $blocks 10.0 100.0 100.0 bank] rows]
    list [format %.6g [dict get $rows bank area]] [format %.6g [dict get $rows big area]]
} -result {2000 8500}

test area-place-drawn "a drawn block that fits goes under the bank unless it holds MIM" -body {
    set fitting [dict create name core count 1 mim 0.0 other 10.0 cells 0.0 width 80.0 height 50.0]
    set holding [dict replace $fitting mim 100.0]
    list [summary2 [area::place [list $fitting] 10.0 100.0 100.0 bank]] \
        [summary2 [area::place [list $holding] 10.0 100.0 100.0 bank]]
} -setup {
    proc summary2 {placed} {
        return [list [format %.6g [dict get $placed under]] [format %.6g [dict get $placed beside]]]
    }
} -result {{4000 0} {0 4000}}

test area-place-split "a block of several instances is placed one instance at a time" -body {
    set slices [dict create name slice count 3 mim 0.0 other 400.0 cells 0.0]
    set placed [area::place [list $slices] 10.0 100.0 100.0 bank]
    list [format %.6g [dict get $placed under]] [format %.6g [dict get $placed beside]]
} -result {8000 4000}

# ---------------------------------------------------------------------------
# The macro's own netlists
# ---------------------------------------------------------------------------
test area-cells "every device of the macro has an area rule" -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set cells [area::netlist [glob -directory [file join $root cells] *.sp]]
    set kit_cells [area::lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set macro [area::device_area $cells $kit_cells cuadecap]
    lassign [area::squares $cells bank_slice] count side
    list $count [format %.6g $side] [expr {[dict get $macro mim] > 80000}]
} -result {8 50 1}

test area-layout-missing "a missing layout fails" -body {
    area::gds_outline [file join $cases nothing.gds]
} -returnCodes error -match glob -result {*no layout*}

cleanupTests
