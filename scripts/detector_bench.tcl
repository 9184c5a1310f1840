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

    # history run, as input difference referred to the rail
    # The sweeps cross the span that the trip run found, so every comparator
    # changes its decision inside them. At 0.3 mV/ns a comparator's edges lie
    # about 0.6 mV apart, against 1.5 mV on the trip ramp.
    variable history_start  1.0e-9
    variable history_fast   2e6
    variable history_rate   0.3e6
    variable history_lead   1.5e-3
    variable history_margin 0.4e-3
    variable history_dip    1.0e-3
    variable history_hold   2.0e-9
    variable history_reach  3.0e-3

    # Near its threshold at ss_cold a comparator's output crosses half the
    # rail up to 1.5 ns after the edge, so the history run reads it 2.4 ns
    # after, before the next decision can reach it.
    variable history_read   2.4e-9

    # Decisions are read just before the comparator's next edge on the same
    # phase, because near its threshold the drawn latch at ss_cold and
    # ss_hot takes more than 1 ns to bring its output to half the rail, and
    # a read at 1 ns took such a decision for the one before.
    variable read_delay 1.9e-9

    # package loop of package.inc, rail and return together
    variable loop_inductance 4e-9
    variable loop_resistance 0.2

    # The tester reads REF through the least meter resistance that the
    # trim procedure allows, so the trip points hold for every meter that
    # the datasheet lets a tester use.
    variable datasheet [file join $root doc datasheet.rst]
}

# ---------------------------------------------------------------------------
# Tester's meter
# ---------------------------------------------------------------------------
# Least input resistance of the meter on VREF_TRIM, in ohms, from the text
# of the datasheet's trim procedure: its one phrase "a meter of at least
# N Mohm", which may break across lines.
proc detector::meter_resistance {text} {
    set pattern {a\s+meter\s+of\s+at\s+least\s+(\S+)\s+([kMG]?)ohm\M}
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        error "detector: the datasheet names no least meter resistance"
    }
    if {[llength $found] > 3} {
        error "detector: the datasheet names the least meter resistance more than once"
    }
    lassign $found -> number prefix
    if {![string is double -strict $number] || $number <= 0.0} {
        error "detector: the least meter resistance reads '$number', not a positive number"
    }
    return [expr {$number * [dict get {"" 1.0 k 1e3 M 1e6 G 1e9} $prefix]}]
}

proc detector::datasheet_meter {} {
    variable datasheet
    if {![file readable $datasheet]} {
        error "detector: no datasheet at $datasheet to read the meter from"
    }
    set handle [open $datasheet r]
    set text [read $handle]
    close $handle
    return [meter_resistance $text]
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
    lassign [crossing $edges 0] before after
    return [expr {0.5 * ($before + $after)}]
}

# Threshold along a rising input after flagging edges, halfway between the
# last flagging edge and the first quiet one.
proc detector::release {edges} {
    lassign [crossing $edges 1] before after
    return [expr {0.5 * ($before + $after)}]
}

# Input differences at the last edge with the opening decision and at the
# first edge that differs from it.
proc detector::crossing {edges opening} {
    if {[llength $edges] < 2} {
        error "detector: too few sampling edges to place a threshold"
    }
    set last {}
    foreach pair $edges {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
            || ![string is double -strict [lindex $pair 1]]} {
            error "detector: a sampling edge reads '$pair', not a decision and a voltage"
        }
        lassign $pair flag difference
        if {($flag != 0) != $opening} {
            if {$last eq {}} {
                error [lindex {
                    "detector: the comparator flags undershoot from its first edge"
                    "detector: the comparator does not flag undershoot at the start of the rising side"
                } $opening]
            }
            return [list $last $difference]
        }
        set last $difference
    }
    error [lindex {
        "detector: the comparator never flags undershoot"
        "detector: the comparator never stops flagging on the rising side"
    } $opening]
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
# output read later (read_delay unless given), against half the rail.
proc detector::decision {table comparator edge {read {}}} {
    variable read_delay
    if {$read eq {}} {
        set read $read_delay
    }
    set times [waveform::column $table 0]
    set output [waveform::column $table [expr {1 + $comparator}]]
    set rail [waveform::column $table 5]
    set at [expr {$edge + $read}]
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
    if {[llength $servo] > 0} {
        # The load alone leaves the die rail ringing with the package by
        # about 0.6 mV after a fast change, so a 2 S servo holds it on the
        # intended rail.
        lappend lines "Bservo vdd_a vss_a I = 2 * (v(vdd_a, vss_a) - pwl(time, [join [lmap value $servo {format %.9g $value}] {, }]))"
    }

    if {$vref eq "open"} {
        # meter is "tester", the datasheet's least meter on VREF_TRIM, or
        # "none", no load at all
        if {$meter eq "tester"} {
            lappend lines "Rvref vref vss_a [format %.6g [datasheet_meter]]"
        } elseif {$meter ne "none"} {
            error "detector: no meter '$meter' on VREF_TRIM; choose tester or none"
        }
        lappend lines ".op" ".control" "run" "print v(vref)-v(vss_a)" ".endc"
    } else {
        lappend lines "Vvref vref_source vss_a $vref" "Rvref vref_source vref 100" \
            ".tran [format %.3g $step] $stop" ".save v(uv0) v(uv1) v(uv2) v(uv3) v(vdd_a) v(vss_a) v(ref) v(fast_uv)" \
            ".control" "set wr_singlescale" "set wr_vecnames"
        lappend lines {*}[run_lines $halt $vdd $stop]
        lappend lines "wrdata $::env(SIGNOFF_DIR)/$name.dat v(uv0,vss_a) v(uv1,vss_a) v(uv2,vss_a) v(uv3,vss_a) v(vdd_a,vss_a) v(ref,vss_a) v(fast_uv,vss_a)" ".endc"
    }
    lappend lines ".end"
    return [join $lines "\n"]
}

# Control lines that run the transient. halt is empty, or a time, a side
# (flagged or released) and a delay: the run stops once every comparator's
# output stands on that side after that time, and runs on by the delay so
# that the decision at the next edge can be read.
proc detector::run_lines {halt vdd stop} {
    if {$halt eq ""} {
        return [list run]
    }
    if {[llength $halt] != 3} {
        error "detector: a halt needs a time, a side and a delay, not '$halt'"
    }
    lassign $halt after side delay
    if {![dict exists {flagged > released <} $side]} {
        error "detector: no halt on the side '$side'"
    }
    set level [format %.4g [expr {0.5 * $vdd}]]
    set relation [dict get {flagged > released <} $side]
    return [list "stop when time > [format %.6g $after][join [lmap node {uv0 uv1 uv2 uv3} {
            string cat " when v($node) $relation $level"
        }] {}]" \
        "run" \
        "let last = time\[length(time) - 1\]" \
        "if last < [format %.6g [expr {$stop - 1e-12}]]" \
        "  let halt = last + [format %.3g $delay]" \
        "  delete all" \
        "  stop when time > \$&halt" \
        "  resume" \
        "end"]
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
    set failed [catch {exec ngspice -b $deck >$log 2>@1}]
    if {![file exists $log]} {
        error "ngspice failed on $name and wrote no log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "ngspice on $name: [string trim $line]"
    }
    if {$failed} {
        error "ngspice failed on $name; see $log"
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
        trim_mode 0 enable 1 vref 0 meter none load {} stop 6.1e-9 step 10e-12 halt "" servo "" \
        decap [expr {3.6e-9 * $factor + 10e-12}]]
}

# The tester's read of REF through the undriven VREF_TRIM pin, rail at
# 1.220 V, with the datasheet's least meter resistance on the pin (step 1 of
# the trim procedure). meter none reads the pin unloaded, at the rail given.
proc detector::read_reference {settings {meter tester} {rail 1.22}} {
    dict set settings name [expr {$meter eq "tester" ? "read" : "read_[string map {. _} $rail]"}]
    dict set settings title "REF read at $rail V, meter $meter"
    dict set settings vdd $rail
    dict set settings rail $rail
    dict set settings vref open
    dict set settings meter $meter
    set text [simulate $settings]
    if {![regexp -line {^v\(vref\)-v\(vss_a\)\s*=\s*(\S+)} $text -> volts] || ![string is double -strict $volts]} {
        error "detector: the read of REF printed no voltage"
    }
    return $volts
}

# Depth of the trim condition, in volts: how far the rail of step 2
# (1.200 V) stands below the settled rail whose unloaded REF equals the
# value read in step 1. Unloaded reads at 1.200 and 1.220 V place it, so a
# meter that loads the pin makes it less than 20 mV.
proc detector::trim_condition {settings reading} {
    set high [read_reference $settings none 1.22]
    set low [read_reference $settings none 1.2]
    if {!($high > $low)} {
        error "detector: REF reads [format %.4g $high] V at 1.220 V and [format %.4g $low] V at 1.200 V, so it does not follow the rail"
    }
    return [expr {0.02 * ($reading - $low) / ($high - $low)}]
}

proc detector::trim_run {settings reference codes shift} {
    variable majority
    variable read_delay
    variable runs
    dict set settings name "trim$runs"
    dict set settings title "trim search, codes $codes"
    dict set settings codes $codes
    dict set settings vref [expr {$reference + $shift}]
    dict set settings stop [expr {[edge 3 [expr {$majority + 1}]] + $read_delay + 0.2e-9}]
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
# The run ends a cycle after every comparator has flagged. Returns the trip
# points, the span of rail-referred input differences that brackets them
# (highest quiet edge, lowest flagging edge) and the model of REF.
proc detector::trip_run {settings} {
    variable history_read
    variable read_delay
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
    dict set settings halt [list $ramp_start flagged 3.2e-9]
    simulate $settings
    set table [waveform::read [file join $::env(SIGNOFF_DIR) trip.dat]]
    set end [lindex [waveform::column $table 0] end]
    set trips [trip_points $table $ramp_start [expr {min($bottom, $end - $read_delay)}]]

    # span for the history run, from decisions read as that run reads them
    lassign [settled $table] difference ratio
    set quiet {}
    set flagged {}
    foreach pair [trip_crossings $table $ramp_start [expr {min($bottom, $end - $history_read)}] $history_read] {
        lassign $pair before after
        lappend quiet [rail_trip $before $difference $ratio]
        lappend flagged [rail_trip $after $difference $ratio]
    }
    return [dict create trips $trips span [list [tcl::mathfunc::max {*}$quiet] [tcl::mathfunc::min {*}$flagged]] \
        model [reference_model $table]]
}

# Rail-referred trip point of each comparator, in volts, from a ramp run
# whose rail is settled before from and whose edges are read up to until.
proc detector::trip_points {table from until} {
    lassign [settled $table] difference ratio
    set trips {}
    foreach pair [trip_crossings $table $from $until] {
        lappend trips [rail_trip [expr {0.5 * ([lindex $pair 0] + [lindex $pair 1])}] $difference $ratio]
    }
    return $trips
}

# Input differences at the last quiet and the first flagging edge of each
# comparator, with decisions read as decision does.
proc detector::trip_crossings {table from until {read {}}} {
    set crossings {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        if {[catch {crossing [edges $table $comparator $from $until $read] 0} pair]} {
            error "$pair (comparator $comparator)"
        }
        lappend crossings $pair
    }
    return $crossings
}

# Decision and input difference at each sampling edge of one comparator
# from the time from to the time until, the decision read as decision does.
proc detector::edges {table comparator from until {read {}}} {
    set pairs {}
    for {set cycle 0} {[edge $comparator $cycle] <= $until} {incr cycle} {
        set at [edge $comparator $cycle]
        if {$at < $from} continue
        lappend pairs [list [decision $table $comparator $at $read] [input_difference $table $at]]
    }
    return $pairs
}

# Model of REF referred to the rail, fitted to a run that starts settled:
# a share of the rail's change at once, through the divider, and the rest
# through the filter of one time constant. Returns the two shares, the time
# constant, REF over FAST_UV and the rail, both settled. The share at once
# must lie from lowest up to 0.5.
proc detector::reference_model {table {lowest 0.0}} {
    set times [waveform::column $table 0]
    lassign [levels $table] rail_settled reference_settled tap_settled
    set scale [expr {$reference_settled / $rail_settled}]
    set step 0.1e-9
    set end [lindex $times end]
    set rail {}
    set reference {}
    set rail_column [waveform::column $table 5]
    set reference_column [waveform::column $table 6]
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        lappend rail [expr {[interpolate $times $rail_column $time] - $rail_settled}]
        lappend reference [expr {([interpolate $times $reference_column $time] - $reference_settled) / $scale}]
    }
    if {[tcl::mathfunc::max {*}[lmap change $rail {expr {abs($change)}}]] < 1e-3} {
        error "detector: the rail did not move enough to fit REF"
    }
    set best {}
    for {set tau 20e-9} {$tau < 400e-9} {set tau [expr {$tau * 1.05}]} {
        set filtered 0.0
        set lagging {}
        set across 0.0
        set square 0.0
        foreach change $rail value $reference {
            set lag [expr {$change - $filtered}]
            set across [expr {$across + ($value - $filtered) * $lag}]
            set square [expr {$square + $lag * $lag}]
            lappend lagging $filtered
            set filtered [expr {$filtered + $step * $lag / $tau}]
        }
        if {$square <= 0.0} continue
        set direct [expr {$across / $square}]
        set residual 0.0
        foreach change $rail value $reference filtered $lagging {
            set residual [expr {$residual + ($value - $filtered - $direct * ($change - $filtered)) ** 2}]
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $direct $tau]
        }
    }
    lassign $best residual direct tau
    if {$direct < $lowest || $direct >= 0.5} {
        error "detector: REF fits no filter ([format %.3g $direct] of the rail at once)"
    }
    set slow [expr {1.0 - $direct}]
    return [list $direct $slow $tau [expr {$reference_settled / $tap_settled}] $rail_settled]
}

# ---------------------------------------------------------------------------
# Threshold history
# ---------------------------------------------------------------------------
# Profile of the history run, as time and input difference referred to the
# rail (negative below the settled difference), from the span of the trip
# run. The input falls quickly to just above the span and slowly through it
# (quiet history), on to below it and holds for a cycle (flagging history),
# and then rises slowly through the span and on past it. Returns the
# profile, the time at which the input turns and the time at which it
# starts to rise.
proc detector::history_profile {top low} {
    variable history_start
    variable history_fast
    variable history_rate
    variable history_lead
    variable history_margin
    variable history_dip
    variable history_hold
    variable history_reach
    if {!($top > $low) || $top >= 0.0} {
        error "detector: the trip run's span from [format %.4g $top] to [format %.4g $low] V places no threshold"
    }
    set high [expr {$top + $history_margin + $history_lead}]
    set floor [expr {$low - $history_margin}]
    set deep [expr {$floor - $history_dip}]
    set peak [expr {$top + $history_reach}]
    set time $history_start
    set profile [list 0.0 0.0 $time 0.0]
    lappend profile [set time [expr {$time - $high / $history_fast}]] $high
    lappend profile [set time [expr {$time + ($high - $floor) / $history_rate}]] $floor
    lappend profile [set time [expr {$time + ($floor - $deep) / $history_fast}]] $deep
    set turn $time
    lappend profile [set time [expr {$time + $history_hold}]] $deep
    set rise $time
    lappend profile [set time [expr {$time + ($peak - $deep) / $history_rate}]] $peak
    return [list $profile $turn $rise]
}

# Rail depth that moves the input difference along profile, on a grid of
# step, by the model of reference_model. Returns time and depth pairs for
# rail_load, starting at the first change.
proc detector::history_rail {profile model step} {
    lassign $model direct slow tau beta
    set times [lmap {time value} $profile {set time}]
    set values [lmap {time value} $profile {set value}]
    set end [lindex $times end]
    set filtered 0.0
    set rail {}
    set started 0
    for {set time 0.0} {$time <= $end + 0.5 * $step} {set time [expr {$time + $step}]} {
        set difference [interpolate $times $values [expr {min($time, $end)}]]
        set change [expr {($difference + $beta * $slow * $filtered) / (1.0 - $beta * $direct)}]
        if {!$started && $difference != 0.0} {
            set started 1
            lappend rail [expr {$time - $step}] 0.0
        }
        if {$started} {
            lappend rail $time [expr {-$change}]
        }
        set filtered [expr {$filtered + $step * ($change - $filtered) / $tau}]
    }
    return $rail
}

proc detector::interpolate {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0) : $v1}]
}

# Threshold after the flagging history less threshold after the quiet one,
# for each comparator, referred to the rail in volts. Quiet edges are read
# up to rise and flagging ones from turn on. Where steps names a variable,
# it is set to each shift's resolution: half the input step across the two
# crossings, referred to the rail.
proc detector::history_points {table turn rise {steps ""}} {
    variable history_read
    if {$steps ne ""} {
        upvar 1 $steps resolution
    }
    lassign [settled $table] difference ratio
    set until [expr {[lindex [waveform::column $table 0] end] - $history_read}]
    set shifts {}
    set resolution {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        if {[catch {
            lassign [crossing [edges $table $comparator 0.0 [expr {min($rise, $until)}] $history_read] 0] quiet flagged
            lassign [crossing [edges $table $comparator $turn $until $history_read] 1] held released
        } message]} {
            error "$message (comparator $comparator)"
        }
        set shift [expr {0.5 * ($held + $released - $quiet - $flagged)}]
        lappend shifts [expr {[rail_trip $shift 0.0 $ratio]}]
        lappend resolution [expr {0.5 * ($quiet - $flagged + $released - $held) / $ratio}]
    }
    return $shifts
}

# The value of largest magnitude, with its sign.
proc detector::worst {values} {
    if {[llength $values] == 0} {
        error "detector: no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "detector: '$value' is no number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# One run on the same sample and codes as the trip run, from a settled rail.
# It ends a cycle after every comparator has stopped flagging. Returns the
# shifts and their resolutions, as history_points gives them.
proc detector::history_run {settings span model} {
    lassign [history_profile {*}$span] profile turn rise
    set depth [history_rail $profile $model 0.25e-9]
    set settled [lindex $model 4]
    dict set settings name history
    dict set settings title "threshold history"
    dict set settings load [rail_load $depth [dict get $settings decap]]
    # The pwl of a B source runs on straight past its ends, so the target is
    # held flat a second either side.
    set target [concat {*}[lmap {time value} $depth {list $time [expr {$settled - $value}]}]]
    dict set settings servo [concat -1.0 [lindex $target 1] $target 1.0 [lindex $target end]]
    dict set settings stop [expr {[lindex $profile end-1] + 1.2e-9}]
    dict set settings halt [list $rise released 3.2e-9]
    simulate $settings
    set table [waveform::read [file join $::env(SIGNOFF_DIR) history.dat]]
    set shifts [history_points $table $turn $rise steps]
    return [list $shifts $steps]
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
    lassign [levels $table] rail reference tap
    return [list [expr {$tap - $reference}] [expr {$tap / $rail}]]
}

# Rail, REF and FAST_UV at the operating point.
proc detector::levels {table} {
    set times [waveform::column $table 0]
    set rail [waveform::average $times [waveform::column $table 5] 0.0 0.3e-9]
    set reference [waveform::average $times [waveform::column $table 6] 0.0 0.3e-9]
    set tap [waveform::average $times [waveform::column $table 7] 0.0 0.3e-9]
    if {$rail <= 0.0} {
        error "detector: the rail stands at [format %.4g $rail] V before the ramp"
    }
    return [list $rail $reference $tap]
}

proc detector::main {} {
    set corner [conditions]

    # trim at 27 C and nominal supplies, on this sample
    set nominal [dict merge $corner {temp 27 vdd 1.2 rail 1.2 vddh 3.3 trim_mode 1 enable 0}]
    puts [format "meter_mohm = %.6g" [expr {[datasheet_meter] / 1e6}]]
    set reference [read_reference [dict merge $nominal {enable 1}]]
    puts [format "vref_read_mv = %.4f" [expr {$reference * 1e3}]]
    set condition [trim_condition [dict merge $nominal {enable 1}] $reference]
    puts [format "trim_condition_mv = %.3f" [expr {$condition * 1e3}]]
    set codes [trim_search [list detector::trim_run $nominal $reference]]
    foreach code $codes index {0 1 2 3} {
        puts "code$index = $code"
    }

    # trip point at the corner, same sample
    dict set corner codes $codes
    dict set corner vref 0
    set trip [trip_run $corner]
    foreach value [dict get $trip trips] {
        puts [format "trip_mv = %.3f" [expr {1e3 * $value}]]
    }

    # threshold history, same sample and codes
    # With the core extracted the history run costs more than the trim search
    # and the trip run together at ss_hot, so it is made at the typical
    # process alone. The comparator bench gives the history at every corner
    # without mismatch.
    if {$::env(SIGNOFF_PROCESS) ne "tt"} {
        return
    }
    lassign [history_run $corner [dict get $trip span] [dict get $trip model]] shifts steps
    foreach shift $shifts index {0 1 2 3} {
        puts [format "history%d_mv = %.3f" $index [expr {1e3 * $shift}]]
    }
    puts [format "history_mv = %.3f" [expr {1e3 * [worst $shifts]}]]
    puts [format "history_step_mv = %.3f" [expr {1e3 * [tcl::mathfunc::max {*}$steps]}]]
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
