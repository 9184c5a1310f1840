#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# offset_bench.tcl    untrimmed trip points at the trim condition
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] detector_bench.tcl]

namespace eval offset {
    # VREF_TRIM ramp, as the trip points that its ends stand for
    # REF rises, so FAST_UV - REF falls as in a droop and every comparator
    # goes from quiet to flagging. REF lags VREF_TRIM by about 8 ns through
    # the trim switch, so at the die the ramp runs from +8.1 to -44.1 mV, in
    # 1.04 mV of rail between one comparator's sampling edges. That brackets
    # offsets of +28 and -24 mV around the nominal -20.1 mV, more than 4
    # sigma of the comparator's own spread.
    variable hold       4e-9
    variable duration   100e-9
    variable shallowest 8e-3
    variable deepest    -50e-3

    # time step
    # A decision can sit within a few uV of a comparator's threshold. At
    # 50 ps and at 0.2 ns the input at one such edge moved by 4 to 7 uV and
    # the trip by one ramp step, so the cap is 20 ps, which read the trips
    # of the 10 ps run within 6 uV. The settings carry the trim bench's own
    # step, which must not reach this deck.
    variable print_step   5e-12
    variable largest_step 20e-12
}

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
# Input-referred threshold of one comparator: the input difference
# FAST_UV - REF at its first sampling edge whose decision differs from the
# first edge's. edges is a list of decision and difference pairs in time
# order, and start is the decision that the ramp must open with.
proc offset::threshold {edges start} {
    if {[llength $edges] < 2} {
        error "offset: too few sampling edges to place a threshold"
    }
    foreach pair $edges {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
            || ![string is double -strict [lindex $pair 1]]} {
            error "offset: a sampling edge reads '$pair', not a decision and a voltage"
        }
    }
    if {[lindex $edges 0 0] != $start} {
        error "offset: the decision is already changed at the first edge, before the ramp"
    }
    foreach pair [lrange $edges 1 end] {
        lassign $pair decision difference
        if {$decision != $start} {
            return $difference
        }
    }
    error "offset: the decision never changes along the ramp"
}

# Input difference and FAST_UV's share of the rail as they stand at a
# settled rail. Trim mode holds REF apart from its tap, so REF_TAP (column
# 8) stands in for REF in the detector's own reading.
proc offset::settled {table} {
    set columns [dict get $table columns]
    lset columns 6 [waveform::column $table 8]
    return [detector::settled [dict replace $table columns $columns]]
}

# Rows of a table from one time to another, for short averages.
proc offset::window {table from to} {
    set times [waveform::column $table 0]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {[lsearch -sorted -real -bisect $times $to] + 1}]
    set columns [lmap column [dict get $table columns] {lrange $column $first $last}]
    return [dict replace $table columns $columns]
}

# Rail-referred trip point of each comparator, in volts, negative below the
# settled rail. Edges from the time from to the time until are read, and
# the ramp's direction sets the decision that every comparator opens with.
# The referral is the trim bench's, so the figures compare with its
# trip points.
proc offset::trip_points {table from until} {
    lassign [settled $table] settled ratio
    set trips {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        set edges {}
        for {set cycle 0} {[detector::edge $comparator $cycle] <= $until} {incr cycle} {
            set at [detector::edge $comparator $cycle]
            if {$at < $from} continue
            set near [window $table [expr {$at - 0.1e-9}] [expr {$at + $detector::read_delay + 0.1e-9}]]
            lappend edges [list [detector::decision $near $comparator $at] [detector::input_difference $near $at]]
        }
        set start [expr {[lindex $edges end 1] < [lindex $edges 0 1] ? 0 : 1}]
        if {[catch {threshold $edges $start} value]} {
            error "$value (comparator $comparator)"
        }
        lappend trips [detector::rail_trip $value $settled $ratio]
    }
    return $trips
}

# Edges are read up to until, or as far as a table that ends early lets a
# decision be read.
proc offset::read_trips {path from until} {
    set table [waveform::read $path]
    return [trip_points $table $from [last_edge $table $until]]
}

proc offset::last_edge {table until} {
    set end [lindex [waveform::column $table 0] end]
    return [expr {min($until, $end - $detector::read_delay - 0.1e-9)}]
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# VREF_TRIM as pwl pairs: held, then a straight ramp. reference is REF read
# with the rail settled at 1.220 V, and rail is the rail of the run.
proc offset::ramp {reference rail} {
    variable hold
    variable duration
    variable shallowest
    variable deepest
    set scale [expr {$reference / 1.22}]
    set low [expr {$scale * ($rail - $shallowest)}]
    set high [expr {$scale * ($rail - $deepest)}]
    return [list 0.0 $low $hold $low [expr {$hold + $duration}] $high]
}

proc offset::deck {settings} {
    variable print_step
    variable largest_step
    dict with settings {}
    set folder $::env(SIGNOFF_DIR)
    set lines [concat [detector::deck_head "untrimmed trip points, $title" $settings] [list \
        "Iload vdd_a vss_a 0" \
        "Vvref vref_source vss_a pwl([join [lmap value $vref {format %.9g $value}]])" \
        "Rvref vref_source vref 100" \
        ".tran $print_step [format %.6g $stop] 0 $largest_step" \
        ".save v(uv0) v(uv1) v(uv2) v(uv3) v(vdd_a) v(vss_a) v(ref) v(fast_uv) v(xdivider.ref_tap)" \
        ".control" "set wr_singlescale" "set wr_vecnames"] [detector::run_lines $halt $vdd $stop]]

    # The table holds the solver's own time points. A halted run ends
    # early, and linearize would pad it with zeros up to the stop time.
    lappend lines \
        "wrdata $folder/$name.dat v(uv0,vss_a) v(uv1,vss_a) v(uv2,vss_a) v(uv3,vss_a) v(vdd_a,vss_a) v(ref,vss_a) v(fast_uv,vss_a) v(xdivider.ref_tap,vss_a)" \
        ".endc" ".end"
    return [join $lines "\n"]
}

proc offset::simulate {settings} {
    set name [dict get $settings name]
    if {[catch {detector::run_deck $name [deck $settings]} message]} {
        error "offset: $message"
    }
}

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
proc offset::main {} {
    variable hold
    variable duration

    # trim condition at code 8
    set settings [dict merge [detector::conditions] \
        {temp 27 vdd 1.2 rail 1.2 vddh 3.3 trim_mode 1 enable 0 codes {8 8 8 8}}]
    set reference [detector::read_reference [dict merge $settings {enable 1}]]
    puts [format "vref_read_mv = %.4f" [expr {$reference * 1e3}]]

    # one ramp past every trip point
    # The run stops once every comparator flags, and runs on for the
    # decision at the last flagging edge to be read.
    set stop [expr {$hold + $duration + $detector::read_delay + 0.2e-9}]
    dict set settings halt [list $hold flagged 3.2e-9]
    dict set settings name offset
    dict set settings title "VREF_TRIM ramp at code 8"
    dict set settings vref [ramp $reference [dict get $settings rail]]
    dict set settings stop $stop
    simulate $settings

    set trips [read_trips [file join $::env(SIGNOFF_DIR) offset.dat] 0.0 [expr {$stop - $detector::read_delay - 0.1e-9}]]
    foreach trip $trips index {0 1 2 3} {
        puts [format "trip%d_mv = %.3f" $index [expr {1e3 * $trip}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "offset_bench.tcl"} {
    if {$argc != 0} {
        puts stderr "usage: offset_bench.tcl (run by the sign-off offset bench)"
        exit 2
    }
    if {[catch {offset::main} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
