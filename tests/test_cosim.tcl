# ---------------------------------------------------------------------------
# test_cosim.tcl    reading the trim logic's cosim run
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts cosim.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [waveform::read [file join $::cases $name]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Output vector
# ---------------------------------------------------------------------------
test outputs-order "each code is given MSB first, comparator 0 first, then VREF_SHIFT and DONE" -body {
    set names [cosim::outputs]
    list [llength $names] [lindex $names 0] [lindex $names 3] [lindex $names 4] [lindex $names 15] \
        [lindex $names 16] [lindex $names 17]
} -result {18 trim0_3 trim0_0 trim1_3 trim3_0 vref_shift done}

test codes-known "codes 7, 9, 12 and 11 from their bits, MSB first" -body {
    cosim::codes {0 1 1 1  1 0 0 1  1 1 0 0  1 0 1 1}
} -result {7 9 12 11}

test codes-msb "a lone first bit of a port is its MSB, not its LSB" -body {
    cosim::codes {1 0 0 0  0 0 0 1  0 1 0 0  0 0 1 0}
} -result {8 1 4 2}

test codes-levels "levels near the rails are read, not only 0 and 1" -body {
    cosim::codes {0.95 0.02 0 0  0 0 0 0.97  0 0 0 0  1 1 1 1}
} -result {8 1 0 15}

test codes-short "fifteen levels fail" -body {
    cosim::codes {0 1 1 1  1 0 0 1  1 1 0 0  1 0 1}
} -returnCodes error -match glob -result {*15 code levels, not 16*}

test codes-midway "a level between the rails fails" -body {
    cosim::codes {0 1 1 1  1 0 0.5 1  1 1 0 0  1 0 1 1}
} -returnCodes error -match glob -result {*between 0 and 1*}

test codes-garbled "a level that is no number fails" -body {
    cosim::codes {0 1 1 1  1 0 x 1  1 1 0 0  1 0 1 1}
} -returnCodes error -match glob -result {*reads 'x'*}

# ---------------------------------------------------------------------------
# Timing and the half-LSB shift
# ---------------------------------------------------------------------------
test schedule-known "DONE at 103.5 cycles and the stop two cycles later, 4 cycles of settling" -body {
    lmap value [concat [cosim::schedule] [cosim::step_time]] {format %.4g [expr {$value * 1e9}]}
} -result {1035 1055 200}

test shift-levels "VREF_SHIFT holds VREF_TRIM 0.6 mV lower" -body {
    lassign [cosim::vref_levels 0.72791408945] level shifted
    list [format %.11g $level] [format %.4f [expr {1e3 * ($shifted - $level)}]]
} -result {0.72791408945 -0.6000}

test shift-garbled "a REF read that is no number fails" -body {
    cosim::vref_levels 0.72x
} -returnCodes error -match glob -result {*no REF read*}

test shift-zero "a REF read at zero fails" -body {
    cosim::vref_levels 0.0
} -returnCodes error -match glob -result {*no REF read*}

test shift-check-known "a measured step of -0.6 mV passes" -body {
    cosim::check_shift -0.6e-3
} -result {}

test shift-check-sign "a step of +0.6 mV fails" -body {
    cosim::check_shift 0.6e-3
} -returnCodes error -match glob -result {*moved 0.600 mV*}

test shift-check-double "a step of -1.2 mV fails" -body {
    cosim::check_shift -1.2e-3
} -returnCodes error -match glob -result {*moved -1.200 mV*}

test shift-check-half "a step of -0.3 mV fails" -body {
    cosim::check_shift -0.3e-3
} -returnCodes error -match glob -result {*moved -0.300 mV*}

# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------
test result-codes "final codes and the codes of each step" -body {
    set found [cosim::result [case cosim.dat]]
    list [dict get $found codes] [dict get $found trials]
} -result {{7 9 12 11} {{8 8 8 8} {4 12 12 12} {6 10 10 10} {7 9 11 11} {6 9 11 10}}}

test result-times "DONE within a ramp of 1035 ns and VREF_TRIM 0.6 mV lower under VREF_SHIFT" -body {
    set found [cosim::result [case cosim.dat]]
    list [near [dict get $found done] 1035.075e-9 0.05e-9] [near [dict get $found shift] -0.6e-3 1e-9]
} -result {1 1}

test result-no-done "a run in which DONE never rises fails" -body {
    cosim::result [case cosim_no_done.dat]
} -returnCodes error -match glob -result {*DONE never rose*}

test result-garbled "a code bit between the rails at the end fails" -body {
    cosim::result [case cosim_garbled.dat]
} -returnCodes error -match glob -result {*between 0 and 1*}

test result-shift-late "VREF_SHIFT rising later than one step before DONE fails" -body {
    cosim::result [case cosim_shift_late.dat]
} -returnCodes error -match glob -result {*VREF_SHIFT did not rise once, one step before DONE*}

test result-no-vref "a table without VREF_TRIM fails" -body {
    cosim::result [case cosim_no_vref.dat]
} -returnCodes error -match glob -result {*no column v(vref,vss_a)*}

test log-mismatch "a port count that differs between ngspice and Icarus fails" -body {
    cosim::check_log "Reducing trtol to 1\nWarning: mismatched XSPICE/co-simulator input counts: 4/7.\nDone"
} -returnCodes error -match glob -result {*input counts: 4/7.}

test log-clean "a log without cosim messages passes" -body {
    cosim::check_log "Reducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 84210"
} -result {}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
proc cosim_deck {} {
    array set ::env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_DIR run PDK_ROOT kit}
    set settings [dict create vdd 1.2 vddh 3.3 temp 27 rail 1.2 codes {-1 -1 -1 -1} trim_mode 1 enable 0]
    return [cosim::deck $settings 0.72791408945 tester.vvp]
}

test deck-pins "bit b of comparator i drives TRIMi_b" -body {
    set deck [cosim_deck]
    regexp -line {^Xlogic2 .*$} $deck line
    set words [regexp -all -inline {\S+} $line]
    list [lrange $words 1 4] [lrange $words 5 8]
} -result {{t20 t21 t22 t23} {trim2_0_l trim2_1_l trim2_2_l trim2_3_l}}

test deck-vectors "the cosim's output vector runs in the order of outputs" -body {
    set deck [cosim_deck]
    regexp -line {^Atester \[([^\]]*)\] \[([^\]]*)\] tester$} $deck -> inputs outputs
    list $inputs [expr {$outputs eq [join [lmap name [cosim::outputs] {string cat $name _d}]]}]
} -result {{uv0_d uv1_d uv2_d uv3_d} 1}

test deck-vref "VREF_TRIM falls by 0.6 mV with VREF_SHIFT" -body {
    regexp -line {^Bvref .*$} [cosim_deck] line
    set line
} -result {Bvref vref_source vss_a V = 0.72791408945 - 0.0006 * v(vref_shift_l)}

test deck-delays "every bridge and the cosim set their own delays, and the run stops at 1055 ns" -body {
    set deck [cosim_deck]
    list [regexp {adc_bridge\([^)]*rise_delay=1e-11 fall_delay=1e-11\)} $deck] \
        [regexp {dac_bridge\([^)]*t_rise=5e-11 t_fall=5e-11\)} $deck] \
        [regexp {d_cosim simulation="ivlng" [^\n]* delay=5e-11} $deck] \
        [regexp -line {^\.tran 5e-11 1\.055e-06$} $deck]
} -result {1 1 1 1}

test deck-trtol "the deck keeps the transient tolerance of the trim bench" -body {
    regexp -line {^set xtrtol=7$} [cosim_deck]
} -result 1

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------
test cpu-known "own and children's user and system ticks add up" -body {
    cosim::cpu_seconds "4242 (tclsh) S 4200 4242 4200 0 -1 4194304 900 0 0 0 150 25 210000 3300 20 0 1 0 100 1000 200 18446744073709551615" 100
} -result 2134.75

test cpu-name "a process name with spaces and brackets is passed over" -body {
    cosim::cpu_seconds "4242 (a (b) c) S 4200 4242 4200 0 -1 4194304 900 0 0 0 100 0 0 0 20 0 1 0 100 1000 200" 100
} -result 1.0

test cpu-short "a status line cut short fails" -body {
    cosim::cpu_seconds "4242 (tclsh) S 4200 4242 4200 0 -1 4194304 900 0 0 0 150" 100
} -returnCodes error -match glob -result {*cut short*}

test cpu-garbled "a CPU time that is no number fails" -body {
    cosim::cpu_seconds "4242 (tclsh) S 4200 4242 4200 0 -1 4194304 900 0 0 0 150 x 210000 3300 20" 100
} -returnCodes error -match glob -result {*'x' for a CPU time*}

cleanupTests
