#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# detector_bench.tcl    trim search and trip point of the detectors
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] waveform.tcl]

namespace eval detector {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lsb_input 1.2e-3
    # The tester takes 15 decisions a step. The simulation has no noise, so
    # every decision at one code is the same, and three show that.
    variable majority 3
    variable period 2e-9
    variable runs 0
    variable run_limit 40

    # trip ramp of the die rail, in volts below its settled level
    # REF follows the ramp through its filter, most at ff_hot, where a ramp
    # to 40 mV of rail took the inputs only as far as a settled droop of
    # 25.6 mV would.
    variable ramp_start 2.3e-9
    variable approach   13e-3
    variable fast_slope 2e6
    variable deepest    49e-3
    variable slow_slope 1.2e6

    # package loop of package.inc, rail and return together
    variable loop_inductance 4e-9
    variable loop_resistance 0.2
}

# ---------------------------------------------------------------------------
# Search logic
# ---------------------------------------------------------------------------
# evaluate takes a list of four codes and a shift of VREF_TRIM in volts, and
# returns four decisions (1: the comparator still flags undershoot). A higher
# code raises the threshold, so the search keeps a bit while the comparator
# still flags undershoot at the trim condition.
proc detector::trim_search {evaluate} {
    variable lsb_input
    set codes {0 0 0 0}
    foreach bit {8 4 2 1} {
        set trial [lmap code $codes {expr {$code | $bit}}]
        set flags [{*}$evaluate $trial 0.0]
        set codes [lmap code $codes try $trial flag $flags {expr {$flag ? $try : $code}}]
    }

    # A code that still flags with the input half an LSB less favourable
    # stands more than half an LSB below the condition, so the next code up
    # is nearer.
    set flags [{*}$evaluate $codes [expr {-0.5 * $lsb_input}]]
    return [lmap code $codes flag $flags {expr {$flag && $code < 15 ? $code + 1 : $code}}]
}

# Input-referred threshold of one comparator from its decisions along a
# falling input. edges is a list of pairs, the decision (1: flags
# undershoot) and the input difference FAST_UV - REF at that edge, in time
# order. The threshold is taken halfway between the last quiet edge and the
# first flagging one, and the quiet history before it must hold at least one
# edge, or the run says nothing about where the comparator trips.
proc detector::threshold {edges} {
    if {[llength $edges] < 2} {
        error "detector: too few sampling edges to place a threshold"
    }
    set quiet {}
    foreach pair $edges {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
            || ![string is double -strict [lindex $pair 1]]} {
            error "detector: a sampling edge reads '$pair', not a decision and a voltage"
        }
        lassign $pair flag difference
        if {$flag} {
            if {$quiet eq {}} {
                error "detector: the comparator flags undershoot from its first edge"
            }
            return [expr {0.5 * ($quiet + $difference)}]
        }
        set quiet $difference
    }
    error "detector: the comparator never flags undershoot"
}

# Trip point referred to the rail, in volts, negative below the settled
# level. settled is the input difference and ratio is FAST_UV over the rail,
# both at the settled rail.
proc detector::rail_trip {threshold settled ratio} {
    if {$ratio <= 0.0} {
        error "detector: FAST_UV stands at no positive fraction of the rail"
    }
    return [expr {($threshold - $settled) / $ratio}]
}

# ---------------------------------------------------------------------------
# Reading the bench
# ---------------------------------------------------------------------------
# Decision of a comparator at the sampling edge at time edge: its latched
# output one nanosecond later, against half the rail.
proc detector::decision {table comparator edge} {
    set times [waveform::column $table 0]
    set output [waveform::column $table [expr {1 + $comparator}]]
    set rail [waveform::column $table 5]
    set at [expr {$edge + 1e-9}]
    set level [waveform::average $times $output [expr {$at - 20e-12}] $at]
    set supply [waveform::average $times $rail [expr {$at - 20e-12}] $at]
    return [expr {$level > 0.5 * $supply}]
}

proc detector::edge {comparator cycle} {
    variable period
    return [expr {0.5e-9 * (1 + $comparator) + $cycle * $period}]
}

# Load current that moves the die rail along profile, a list of time and
# depth pairs (volts below the settled rail, linear between points, zero
# before the first). The decap takes the slope and the package loop the
# depth, so the rail neither rings nor runs on below the profile. Returns
# flat pwl pairs.
proc detector::rail_load {profile capacitance} {
    variable loop_inductance
    variable loop_resistance
    if {[llength $profile] < 4 || [llength $profile] % 2} {
        error "detector: a rail profile needs two or more time and depth pairs"
    }
    set grid 0.2e-9
    set points {}
    set current 0.0
    set time [lindex $profile 0]
    set depth [lindex $profile 1]
    set before 0.0
    lappend points 0.0 0.0
    foreach {next target} [lrange $profile 2 end] {
        if {$next <= $time} {
            error "detector: the rail profile does not move forward in time"
        }
        set slope [expr {($target - $depth) / ($next - $time)}]
        set count [expr {max(1, int(ceil(($next - $time) / $grid)))}]
        set width [expr {($next - $time) / $count}]
        lappend points [expr {$time - 0.5e-12}] [expr {$capacitance * $before + $current}]
        lappend points [expr {$time + 0.5e-12}] [expr {$capacitance * $slope + $current}]
        for {set i 1} {$i <= $count} {incr i} {
            set start [expr {$depth + $slope * ($i - 1) * $width}]
            set end [expr {$depth + $slope * $i * $width}]
            set current [expr {$current + $width * (0.5 * ($start + $end) - $loop_resistance * $current) / $loop_inductance}]
            if {$i < $count} {
                lappend points [expr {$time + $i * $width}] [expr {$capacitance * $slope + $current}]
            }
        }
        set time $next
        set depth $target
        set before $slope
    }
    lappend points [expr {$time - 0.5e-12}] [expr {$capacitance * $before + $current}]
    lappend points [expr {$time + 0.5e-12}] $current
    return $points
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# Title, includes and parameters that every detector deck opens with.
proc detector::deck_head {heading settings} {
    variable root
    dict with settings {}
    return [list "* $heading" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$root/benches/package.inc\"" \
        ".include \"$root/benches/detector.inc\"" \
        ".param vdd=$vdd vddh=$vddh" \
        ".temp $temp" \
        ".param code0=[lindex $codes 0] code1=[lindex $codes 1] code2=[lindex $codes 2] code3=[lindex $codes 3]" \
        ".param trim_mode=$trim_mode enable=$enable rail=$rail"]
}

proc detector::deck {settings} {
    dict with settings {}
    set lines [deck_head "undershoot detectors, $title" $settings]

    if {[llength $load] == 0} {
        lappend lines "Iload vdd_a vss_a 0"
    } else {
        lappend lines "Iload vdd_a vss_a pwl([join [lmap value $load {format %.6g $value}]])"
    }

    if {$vref eq "open"} {
        lappend lines "Rvref vref vss_a 100meg" ".op" ".control" "run" \
            "print v(vref)-v(vss_a)" ".endc"
    } else {
        lappend lines "Vvref vref_source vss_a $vref" "Rvref vref_source vref 100" \
            ".tran [format %.3g $step] $stop" ".save v(uv0) v(uv1) v(uv2) v(uv3) v(vdd_a) v(vss_a) v(ref) v(fast_uv)" \
            ".control" "set wr_singlescale" "set wr_vecnames" "run" \
            "wrdata $::env(SIGNOFF_DIR)/$name.dat v(uv0,vss_a) v(uv1,vss_a) v(uv2,vss_a) v(uv3,vss_a) v(vdd_a,vss_a) v(ref,vss_a) v(fast_uv,vss_a)" ".endc"
    }
    lappend lines ".end"
    return [join $lines "\n"]
}

proc detector::simulate {settings} {
    variable runs
    variable run_limit
    if {[incr runs] > $run_limit} {
        error "detector: more than $run_limit simulations"
    }
    if {[catch {run_deck [dict get $settings name] [deck $settings]} message]} {
        error "detector: $message"
    }
    return $message
}

# Writes a deck as NAME.sp in the run folder, runs ngspice on it and returns
# its log. A failed run or an error in the log fails.
proc detector::run_deck {name text} {
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1}] || ![file exists $log]} {
        error "ngspice failed on $name; see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "ngspice on $name: $line"
    }
    return $text
}

# ---------------------------------------------------------------------------
# Bench steps
# ---------------------------------------------------------------------------
proc detector::conditions {} {
    set factor [dict get {typ 1.0 wcs 1.1 bcs 0.9} $::env(SIGNOFF_CAP)]
    return [dict create title "" name run vdd $::env(SIGNOFF_VDD) vddh $::env(SIGNOFF_VDDH) \
        temp $::env(SIGNOFF_TEMP) rail $::env(SIGNOFF_VDD) codes {8 8 8 8} \
        trim_mode 0 enable 1 vref 0 load {} stop 6.1e-9 step 10e-12 decap [expr {3.6e-9 * $factor + 10e-12}]]
}

# The tester's read of REF through the undriven VREF_TRIM pin, rail at 1.220 V.
proc detector::read_reference {settings} {
    dict set settings name read
    dict set settings title "REF read at 1.220 V"
    dict set settings vdd 1.22
    dict set settings rail 1.22
    dict set settings vref open
    set text [simulate $settings]
    if {![regexp -line {^v\(vref\)-v\(vss_a\)\s*=\s*(\S+)} $text -> volts] || ![string is double -strict $volts]} {
        error "detector: the read of REF printed no voltage"
    }
    return $volts
}

proc detector::trim_run {settings reference codes shift} {
    variable majority
    variable runs
    dict set settings name "trim$runs"
    dict set settings title "trim search, codes $codes"
    dict set settings codes $codes
    dict set settings vref [expr {$reference + $shift}]
    dict set settings stop [expr {[edge 3 [expr {$majority + 1}]] + 1.2e-9}]
    # Only the latched decisions are read, so the time step may be long
    # between clock edges; the trip run keeps 10 ps for its input reads.
    dict set settings step 50e-12
    simulate $settings
    set table [waveform::read [file join $::env(SIGNOFF_DIR) [dict get $settings name].dat]]
    set flags {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        set count 0
        for {set cycle 2} {$cycle < 2 + $majority} {incr cycle} {
            incr count [decision $table $comparator [edge $comparator $cycle]]
        }
        lappend flags [expr {2 * $count > $majority}]
    }
    return $flags
}

# The rail falls quickly to the approach depth and then slowly past every
# trip point, with the clocks running. Each comparator's threshold is read at
# its inputs, so neither the lead on FAST_UV nor the drift of REF through its
# filter enters it, and it is referred to the rail through the settled taps.
# The operating point at the start gives the settled taps, because REF has
# no DC path but its filter and the comparators' kickback averages to zero.
proc detector::trip_run {settings} {
    variable ramp_start
    variable approach
    variable fast_slope
    variable deepest
    variable slow_slope
    set knee [expr {$ramp_start + $approach / $fast_slope}]
    set bottom [expr {$knee + ($deepest - $approach) / $slow_slope}]
    set profile [list $ramp_start 0.0 $knee $approach $bottom $deepest]
    dict set settings name trip
    dict set settings title "rail ramp to [format %.1f [expr {$deepest * 1e3}]] mV"
    dict set settings load [rail_load $profile [dict get $settings decap]]
    dict set settings stop [expr {$bottom + 1.2e-9}]
    simulate $settings
    set table [waveform::read [file join $::env(SIGNOFF_DIR) trip.dat]]
    return [trip_points $table $ramp_start $bottom]
}

# Rail-referred trip point of each comparator, in volts, from a ramp run
# whose rail is settled before from and whose edges are read up to until.
proc detector::trip_points {table from until} {
    lassign [settled $table] difference ratio
    set trips {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        set edges {}
        for {set cycle 0} {[edge $comparator $cycle] <= $until} {incr cycle} {
            set at [edge $comparator $cycle]
            if {$at < $from} continue
            lappend edges [list [decision $table $comparator $at] [input_difference $table $at]]
        }
        if {[catch {threshold $edges} value]} {
            error "$value (comparator $comparator)"
        }
        lappend trips [rail_trip $value $difference $ratio]
    }
    return $trips
}

# FAST_UV - REF over the 20 ps before the edge.
proc detector::input_difference {table at} {
    set times [waveform::column $table 0]
    set from [expr {$at - 20e-12}]
    set tap [waveform::average $times [waveform::column $table 7] $from $at]
    set reference [waveform::average $times [waveform::column $table 6] $from $at]
    return [expr {$tap - $reference}]
}

# Input difference and FAST_UV's fraction of the rail at the operating
# point, before the first clock edge.
proc detector::settled {table} {
    set times [waveform::column $table 0]
    set rail [waveform::average $times [waveform::column $table 5] 0.0 0.3e-9]
    set reference [waveform::average $times [waveform::column $table 6] 0.0 0.3e-9]
    set tap [waveform::average $times [waveform::column $table 7] 0.0 0.3e-9]
    if {$rail <= 0.0} {
        error "detector: the rail stands at [format %.4g $rail] V before the ramp"
    }
    return [list [expr {$tap - $reference}] [expr {$tap / $rail}]]
}

proc detector::main {} {
    set corner [conditions]

    # trim at 27 C and nominal supplies, on this sample
    set nominal [dict merge $corner {temp 27 vdd 1.2 rail 1.2 vddh 3.3 trim_mode 1 enable 0}]
    set reference [read_reference [dict merge $nominal {enable 1}]]
    puts [format "vref_read_mv = %.4f" [expr {$reference * 1e3}]]
    set codes [trim_search [list detector::trim_run $nominal $reference]]
    foreach code $codes index {0 1 2 3} {
        puts "code$index = $code"
    }

    # trip point at the corner, same sample
    dict set corner codes $codes
    dict set corner vref 0
    foreach trip [trip_run $corner] {
        puts [format "trip_mv = %.3f" [expr {1e3 * $trip}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "detector_bench.tcl"} {
    if {$argc != 0} {
        puts stderr "usage: detector_bench.tcl (run by the sign-off trim bench)"
        exit 2
    }
    if {[catch {detector::main} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
