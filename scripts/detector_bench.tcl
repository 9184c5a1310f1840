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
    variable step_time 2.3e-9
    variable settle 6e-9
    variable runs 0
    variable run_limit 40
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

# evaluate takes a rail step in volts and returns, for each comparator, a
# pair: its decision and the rail deviation it saw at its sampling edge.
# Each run narrows every comparator whose interval holds the step, and the
# widest interval is halved next. Returns the deviation at each trip point,
# or the end of the range where a comparator never or always trips.
proc detector::trip_search {evaluate low high resolution limit} {
    set bounds {}
    foreach pair [{*}$evaluate $low] {
        lassign $pair flag seen
        # low, high, deviation seen at each, and whether it is bracketed
        lappend bounds [list $low $high $seen {} [expr {!$flag}]]
    }
    set index 0
    foreach pair [{*}$evaluate $high] {
        lassign $pair flag seen
        lassign [lindex $bounds $index] a b seen_low seen_high open
        if {!$open} {
            lset bounds $index [list $low $low $seen_low $seen_low 0]
        } elseif {!$flag} {
            lset bounds $index [list $high $high $seen $seen 0]
        } else {
            lset bounds $index [list $low $high $seen_low $seen 1]
        }
        incr index
    }

    for {set run 2} {1} {incr run} {
        set widest -1
        set width $resolution
        set index 0
        foreach bound $bounds {
            lassign $bound a b
            if {$b - $a > $width} {
                set width [expr {$b - $a}]
                set widest $index
            }
            incr index
        }
        if {$widest < 0} break
        if {$run >= $limit} {
            error "detector: the trip search needed more than $limit runs"
        }

        lassign [lindex $bounds $widest] a b
        set step [expr {0.5 * ($a + $b)}]
        set index 0
        foreach pair [{*}$evaluate $step] {
            lassign $pair flag seen
            lassign [lindex $bounds $index] a b seen_low seen_high open
            if {$step > $a && $step < $b} {
                if {$flag} {
                    lset bounds $index [list $a $step $seen_low $seen 1]
                } else {
                    lset bounds $index [list $step $b $seen $seen_high 1]
                }
            }
            incr index
        }
    }
    return [lmap bound $bounds {
        lassign $bound a b seen_low seen_high
        expr {0.5 * ($seen_low + $seen_high)}
    }]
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

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
proc detector::deck {settings} {
    variable root
    variable step_time
    dict with settings {}
    set lines [list "* undershoot detectors, $title" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$root/benches/package.inc\"" \
        ".include \"$root/benches/detector.inc\"" \
        ".param vdd=$vdd vddh=$vddh" \
        ".temp $temp" \
        ".param code0=[lindex $codes 0] code1=[lindex $codes 1] code2=[lindex $codes 2] code3=[lindex $codes 3]" \
        ".param trim_mode=$trim_mode enable=$enable rail=$rail"]

    # die rail step: a charge pulse, then the current that holds the rail
    # against the package inductance and resistance
    set charge [expr {$decap * $step}]
    set t0 $step_time
    set t1 [expr {$t0 + 100e-12}]
    set hold [expr {$step / 0.2}]
    set ramp [expr {$step / 4e-9}]
    set end [expr {$stop + 1e-9}]
    lappend lines [format "Iload vdd_a vss_a pwl(0 0 %g 0 %g %g %g %g %g %g %g %g)" \
        $t0 [expr {$t0 + 1e-12}] [expr {$charge / 100e-12}] $t1 [expr {$charge / 100e-12}] \
        [expr {$t1 + 1e-12}] [expr {$hold + $ramp * 100e-12}] $end [expr {$hold + $ramp * ($end - $t0)}]]

    if {$vref eq "open"} {
        lappend lines "Rvref vref vss_a 100meg" ".op" ".control" "run" \
            "print v(vref)-v(vss_a)" ".endc"
    } else {
        lappend lines "Vvref vref_source vss_a $vref" "Rvref vref_source vref 100" \
            ".tran 10p $stop" ".save v(uv0) v(uv1) v(uv2) v(uv3) v(vdd_a) v(vss_a) v(ref) v(fast_uv)" \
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
    set name [dict get $settings name]
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [deck $settings]
    close $handle
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1}] || ![file exists $log]} {
        error "detector: ngspice failed on $name; see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "detector: ngspice on $name: $line"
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
        trim_mode 0 enable 1 vref 0 step 0.0 stop 6.1e-9 decap [expr {3.6e-9 * $factor + 10e-12}]]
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

# First sampling edge of each comparator at least settle after the rail
# step. FAST_UV's lead capacitor makes the tap overshoot a fast step for a
# few nanoseconds, so the edge waits for it, and the drift of REF through its
# filter in that time is taken out of the trip point.
proc detector::trip_run {settings step} {
    variable runs
    variable step_time
    variable settle
    dict set settings name "trip$runs"
    dict set settings title "rail step of [format %.2f [expr {$step * 1e3}]] mV"
    dict set settings step $step
    dict set settings stop [expr {$step_time + $settle + 3.2e-9}]
    simulate $settings
    set table [waveform::read [file join $::env(SIGNOFF_DIR) [dict get $settings name].dat]]
    set result {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        set cycle 0
        while {[edge $comparator $cycle] < $step_time + $settle} {
            incr cycle
        }
        set sample [edge $comparator $cycle]
        lappend result [list [decision $table $comparator $sample] [static_deviation $table $sample]]
    }
    return $result
}

# Rail deviation below the level before the step, at the sampling edge,
# referred to a REF that had stayed at its settled value: the fall of REF is
# divided by FAST_UV's ratio to the rail and taken off.
proc detector::static_deviation {table sample} {
    variable step_time
    set times [waveform::column $table 0]
    set start [expr {$step_time - 0.5e-9}]
    set at [expr {$sample - 20e-12}]
    set rail [waveform::column $table 5]
    set reference [waveform::column $table 6]
    set tap [waveform::column $table 7]
    set rail_before [waveform::average $times $rail $start $step_time]
    set ratio [expr {[waveform::average $times $tap $start $step_time] / $rail_before}]
    set fall [expr {[waveform::average $times $reference $start $step_time] - [waveform::average $times $reference $at $sample]}]
    set deviation [expr {$rail_before - [waveform::average $times $rail $at $sample]}]
    return [expr {$deviation - $fall / $ratio}]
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
    set trips [trip_search [list detector::trip_run $corner] 0.005 0.035 0.5e-3 16]
    foreach trip $trips {
        puts [format "trip_mv = %.3f" [expr {-1e3 * $trip}]]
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
