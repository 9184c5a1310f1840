#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# phases.tcl    phase timing and clock loss from the phases bench
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] waveform.tcl]

namespace eval phases {
    # edges before this time belong to the start from initial conditions
    variable settle 2.5e-9
    # at most this many phase periods are judged after settle
    variable periods 50
}

proc phases::within {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

# Columns: time, VDD, CLK, ARM, PH0 to PH3, WATCH_HI, WATCH_LO.
proc phases::figures {table} {
    variable settle
    variable periods
    set times [waveform::column $table 0]
    set rail [lindex [waveform::column $table 1] 0]
    set half [expr {0.5 * $rail}]

    # the clock stops at its last edge
    set clock [waveform::column $table 2]
    set clock_edges [lsort -real [concat [waveform::crossings $times $clock $half rise] \
                                         [waveform::crossings $times $clock $half fall]]]
    set stopped [lindex $clock_edges end]

    # window: the first phase periods after settle
    set first [lindex [within [waveform::crossings $times [waveform::column $table 4] $half rise] $settle $stopped] 0]
    if {$first eq {}} {
        error "phases: PH0 never rises while the clock runs"
    }
    set whole [expr {int(($stopped - $first) / 2e-9 - 0.25)}]
    if {$whole < 2} {
        error "phases: the clock stops [expr {($stopped - $first) * 1e9}] ns after the first PH0 edge, too soon for two periods"
    }
    set last [expr {$first + (min($periods, $whole) + 0.25) * 2e-9}]

    set period_min {}
    set period_max {}
    set low_min {}
    set all {}
    for {set i 0} {$i < 4} {incr i} {
        set values [waveform::column $table [expr {4 + $i}]]
        set rises [within [waveform::crossings $times $values $half rise] $first $last]
        set falls [within [waveform::crossings $times $values $half fall] $first $last]
        if {[llength $rises] < 2} {
            error "phases: PH$i rises [llength $rises] times in the window"
        }
        foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
            set period [expr {$later - $earlier}]
            if {$period_min eq {} || $period < $period_min} { set period_min $period }
            if {$period_max eq {} || $period > $period_max} { set period_max $period }
        }
        foreach fall $falls {
            foreach rise $rises {
                if {$rise > $fall} {
                    set low [expr {$rise - $fall}]
                    if {$low_min eq {} || $low < $low_min} { set low_min $low }
                    break
                }
            }
        }
        foreach rise $rises {
            lappend all [list $rise $i]
        }
    }

    # successive rising edges, any phase, must step PH0, PH1, PH2, PH3, PH0
    set all [lsort -real -index 0 $all]
    set spacing_min {}
    set spacing_max {}
    set order_errors 0
    foreach earlier [lrange $all 0 end-1] later [lrange $all 1 end] {
        lassign $earlier t0 p0
        lassign $later t1 p1
        if {($p1 - $p0 + 4) % 4 != 1} {
            incr order_errors
        }
        set spacing [expr {$t1 - $t0}]
        if {$spacing_min eq {} || $spacing < $spacing_min} { set spacing_min $spacing }
        if {$spacing_max eq {} || $spacing > $spacing_max} { set spacing_max $spacing }
    }

    # clock loss: ARM must hold while the clock runs and fall after it stops
    set arm [waveform::column $table 3]
    set arm_drops [llength [within [waveform::crossings $times $arm $half fall] 0 $stopped]]
    set disarm [lindex [within [waveform::crossings $times $arm $half fall] $stopped [lindex $times end]] 0]
    if {$disarm eq {}} {
        set disarm [lindex $times end]
    }
    set watch 0.0
    foreach column {8 9} {
        lassign [waveform::extreme max $times [waveform::column $table $column] $settle $stopped] peak
        set watch [expr {max($watch, $peak)}]
    }

    return [dict create \
        period_min_ns  [expr {1e9 * $period_min}] \
        period_max_ns  [expr {1e9 * $period_max}] \
        low_min_ns     [expr {1e9 * $low_min}] \
        spacing_min_ns [expr {1e9 * $spacing_min}] \
        spacing_max_ns [expr {1e9 * $spacing_max}] \
        order_errors   $order_errors \
        arm_drops      $arm_drops \
        watch_peak_v   $watch \
        disarm_ns      [expr {1e9 * ($disarm - $stopped)}]]
}

if {[info exists argv0] && [file tail $argv0] eq "phases.tcl"} {
    waveform::post phases.tcl phases::figures $argv
}
