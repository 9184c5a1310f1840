#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_bench.tcl    block characterisation and the real-number model
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] detector_bench.tcl]
source [file join [file dirname [info script]] droop.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # slice tables, volts against VSS
    variable rails     {1.0 1.1 1.2 1.3}
    variable top_from  0.8
    variable top_to    3.8
    variable top_step  0.05
    variable gate_to   3.8
    variable gate_step 0.1

    # chain runs: input difference FAST_UV - REF after its fall, in volts at
    # the taps (about 7 and 26 mV of rail past the trip point), the times of
    # the fall and of the rise once the last timed gate is high, and the
    # rail below the corner's. The first fall times channels 0 and 1, and
    # their release, the second channels 2 and 3. The last two runs give the
    # chain's slowing on a rail 0.1 V down, as it stands during a droop.
    variable levels {
        {-4e-3  2.2e-9 5.2e-9 0.0} {-16e-3 2.2e-9 5.2e-9 0.0}
        {-4e-3  3.2e-9 6.2e-9 0.0} {-16e-3 3.2e-9 6.2e-9 0.0}
        {-16e-3 2.2e-9 5.2e-9 0.1} {-16e-3 3.2e-9 6.2e-9 0.1}
    }

    # An edge this long after a step of the taps decides on a settled
    # preamplifier, whose outputs still carry about 7% of the step then.
    # The deciding edges of the chain runs come 1.40 ns after the fall at
    # ff_hot, where the phase buffers are fastest.
    variable settle 1.3e-9

    # the eight locked step offsets, and the sweep's
    variable offsets {0 62.5 125 187.5 250 312.5 375 437.5}
    variable sweep_count 64
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
proc model::head {title} {
    variable root
    return [list "* $title" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\"" \
        ".include \"$root/benches/package.inc\""]
}

proc model::corner {} {
    return [dict create vdd $::env(SIGNOFF_VDD) vddh $::env(SIGNOFF_VDDH) temp $::env(SIGNOFF_TEMP)]
}

proc model::simulate {name lines} {
    lappend lines ".end"
    detector::run_deck $name [join $lines "\n"]
}

proc model::path {name} {
    return [file join $::env(SIGNOFF_DIR) $name]
}

# wrdata table of a run, read back
proc model::table {name} {
    return [waveform::read [path $name]]
}

# ---------------------------------------------------------------------------
# Slice
# ---------------------------------------------------------------------------
# The top plate is driven from a source on the slice's inner node, so the
# switch and recharge currents come from DC sweeps. A ramp of the top plate
# and of one decap unit gives the slice and unit capacitance.
proc model::slice {} {
    variable rails
    variable top_from
    variable top_to
    variable top_step
    variable gate_to
    variable gate_step
    set settings [corner]
    dict with settings {}
    set lines [head "slice tables"]
    lappend lines \
        "Vrail  rail 0 $vdd" \
        "Vhigh  high 0 $vddh" \
        "Vgate  gate 0 0" \
        "Vgp    gp   0 $vddh" \
        "Xslice rail 0 high gate gp bank_slice" \
        "Vtop   xslice.ct 0 $vddh" \
        "Vsense rail_c 0 $vdd" \
        "Xcharge rail_c 0 high 0 high bank_slice" \
        "Vcharge xcharge.ct 0 pwl(0 $vdd 1n $vdd 3n $vddh 4n $vddh)" \
        "Vunit  unit 0 pwl(0 $vdd 1n $vdd 3n $vddh 4n $vddh)" \
        "Xunit  unit 0 die_decap units=1" \
        ".control" "set wr_singlescale"
    foreach rail $rails {
        lappend lines "alter vrail = $rail" \
            "dc vtop $top_from $top_to $top_step vgate 0 $gate_to $gate_step" \
            "wrdata [path slice_$rail.dat] i(vtop)"
    }
    lappend lines "alter vrail = $vdd" "alter vgp = 0" \
        "dc vtop $top_from $top_to $top_step" \
        "wrdata [path recharge.dat] i(vtop)" \
        "alter vgp = $vddh" \
        "tran 10p 4n" \
        "meas tran slice_charge integ i(vcharge) from=1n to=3.5n" \
        "meas tran unit_charge integ i(vunit) from=1n to=3.5n" \
        "let slice_cap = -slice_charge/([expr {$vddh - $vdd}])" \
        "let unit_cap = -unit_charge/([expr {$vddh - $vdd}])" \
        "echo \"slice_cap = \$&slice_cap\"" \
        "echo \"unit_cap = \$&unit_cap\"" \
        ".endc"
    set log [simulate slice $lines]

    set tops [axis $top_from $top_to $top_step]
    set gates [axis 0.0 $gate_to $gate_step]
    set currents {}
    foreach rail $rails {
        set values [dc_values [path slice_$rail.dat] [expr {[llength $tops] * [llength $gates]}]]
        # current from CT into VDD, the source's current reversed
        lappend currents {*}[lmap value $values {expr {-$value}}]
    }
    set recharge [dc_values [path recharge.dat] [llength $tops]]
    set drops {}
    set charging {}
    foreach top [lreverse $tops] value [lreverse $recharge] {
        lappend drops [expr {$vddh - $top}]
        lappend charging $value
    }
    return [dict create \
        slice_gate $gates slice_top $tops slice_rail $rails slice_current $currents \
        recharge_drop $drops recharge_current $charging \
        slice_cap [printed $log slice_cap] cap_unit [printed $log unit_cap]]
}

proc model::axis {from to step} {
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.6g [expr {$from + $i * $step}]]
    }
    return $values
}

# Second column of a DC wrdata table, which must hold count rows.
proc model::dc_values {path count} {
    if {![file exists $path]} {
        error "model: no table $path"
    }
    set handle [open $path r]
    set values {}
    foreach line [split [string trim [read $handle]] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![number [lindex $fields 1]]} {
            error "model: $path has a line '$line', not a sweep value and a current"
        }
        lappend values [lindex $fields 1]
    }
    close $handle
    if {[llength $values] != $count} {
        error "model: $path holds [llength $values] points, not $count"
    }
    return $values
}

# A finite number in ngspice's or Tcl's notation; Tcl's own test takes NaN.
proc model::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# A figure that a deck printed with echo as name = number.
proc model::printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![number $value]} {
        error "model: the run printed no $name"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------
# Two runs. In the first the rail is stepped down 40 mV through the package,
# held and stepped back, with the comparator inputs as plain capacitance,
# which gives the settled ratios and the reference filter's time constant
# over 160 ns. In the second the divider carries its real loads, the four
# undershoot comparators of detector_core and the four of the clamp,
# clocked, while a 100 mA load step droops the rail as in the droop bench.
# Their inputs couple REF to nodes that follow the rail, so REF takes a
# share of a fast rail change at once that the first run does not show
# (about 0.1 against 0.01). The lead of FAST_UV and that share come from the
# second run, with the first run's time constant.
proc model::divider {} {
    set settings [corner]
    dict with settings {}
    set low [expr {$vdd - 0.04}]
    set lines [head "divider taps against a moving rail"]
    lappend lines \
        "Vboard board 0 pwl(0 $vdd 10n $vdd 11.6n $low 70n $low 71.6n $vdd)" \
        "Xrail  board vdd_a package_rail" \
        "Xreturn 0 vss_a package_rail" \
        "Xdecap vdd_a vss_a die_decap units=3880" \
        "Rclear clr vss_a 1k" \
        "Renable vdd_a en 1k" \
        "Rtrim  tm vss_a 1k" \
        "Rvref  vref vss_a 100k" \
        "Xdivider vdd_a vss_a clr en tm vref fast_uv fast_ov ref sense_divider" \
        "Cuv  fast_uv vss_a 400f" \
        "Cov  fast_ov vss_a 400f" \
        "Cref ref     vss_a 800f" \
        ".tran 20p 160n" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [path divider.dat] v(vdd_a,vss_a) v(fast_uv,vss_a) v(fast_ov,vss_a) v(ref,vss_a)" \
        ".endc"
    simulate divider $lines
    set figures [divider_fit [table divider.dat]]

    set lines [head "divider taps with their comparators, rail drooping"]
    lappend lines \
        "Vboard_a board_a 0 $vdd" \
        "Vboard_h board_h 0 $vddh" \
        "Xrail_a board_a vdd_a package_rail" \
        "Xreturn 0 vss_a package_rail" \
        "Xrail_h board_h vddh_a package_rail" \
        "Xdecap_a vdd_a vss_a die_decap units=3880" \
        "Xdecap_h vddh_a vss_a die_decap units=1000"
    foreach k {0 1 2 3} {
        set start [expr {0.5 * (1 + $k)}]
        lappend lines "Bph$k ph${k}_in vss_a V = $vdd * trapezoid(time, ${start}n, 2n, 30p, 0.97n)" \
            "Xph$k ph${k}_in ph$k vdd_a vss_a pin_driver"
    }
    lappend lines \
        "Rclear clr vss_a 1k" \
        "Renable vdd_a en 1k" \
        "Rtrim  tm vss_a 1k" \
        "Rarm   arm vss_a 1k" \
        "Rvref  vref vss_a 100k" \
        "Xdivider vdd_a vss_a clr en tm vref fast_uv fast_ov ref sense_divider" \
        "Xcode0 t00 t01 t02 t03 vdd_a vss_a code_pins code=8" \
        "Xcode1 t10 t11 t12 t13 vdd_a vss_a code_pins code=8" \
        "Xcode2 t20 t21 t22 t23 vdd_a vss_a code_pins code=8" \
        "Xcode3 t30 t31 t32 t33 vdd_a vss_a code_pins code=8" \
        "Xcore vdd_a vss_a vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm" \
        "+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33" \
        "+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core" \
        "Xclamp vdd_a vss_a ph0 ph1 ph2 ph3 fast_ov ref clr arm ov overshoot_clamp" \
        "Cuv0 uv0 vss_a 50f" "Cuv1 uv1 vss_a 50f" "Cuv2 uv2 vss_a 50f" "Cuv3 uv3 vss_a 50f" "Cov ov vss_a 50f" \
        "Cfireb0 fireb0 vss_a 200f" "Cfireb1 fireb1 vss_a 200f" "Cfireb2 fireb2 vss_a 200f" "Cfireb3 fireb3 vss_a 200f" \
        "Iload vdd_a vss_a pwl(0 0 4n 0 5n 0.1)" \
        ".tran 10p 18n" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [path loaded.dat] v(vdd_a,vss_a) v(fast_uv,vss_a) v(ref,vss_a)" \
        ".endc"
    simulate loaded $lines
    return [dict merge $figures [loaded_fit [table loaded.dat] [dict get $figures filter_tau]]]
}

# Columns: time, rail, FAST_UV and REF against VSS, settled before 3.5 ns.
# Returns the lead of FAST_UV and REF's share at once, with the filter's
# time constant given.
proc model::loaded_fit {table tau} {
    set times [waveform::column $table 0]
    set rail [waveform::column $table 1]
    set tap [waveform::column $table 2]
    set reference [waveform::column $table 3]
    set settled [waveform::average $times $rail 1e-9 3.5e-9]
    set uv [expr {[waveform::average $times $tap 1e-9 3.5e-9] / $settled}]
    set ratio [expr {[waveform::average $times $reference 1e-9 3.5e-9] / $settled}]
    lassign [lead_fit $times $rail $tap $uv] gain lead_tau

    # REF = share * ratio * v + (1 - share) * filtered, least squares
    set step 5e-12
    set filtered [expr {$ratio * $settled}]
    set across 0.0
    set square 0.0
    set end [lindex $times end]
    for {set t $step} {$t <= $end} {set t [expr {$t + $step}]} {
        set v [detector::interpolate $times $rail $t]
        set filtered [expr {$filtered + $step * ($ratio * $v - $filtered) / $tau}]
        set moved [expr {$ratio * $v - $filtered}]
        set across [expr {$across + ([detector::interpolate $times $reference $t] - $filtered) * $moved}]
        set square [expr {$square + $moved * $moved}]
    }
    if {$square <= 0.0} {
        error "model: the rail did not move enough to fit REF"
    }
    return [dict create lead_gain $gain lead_tau $lead_tau ref_direct [expr {$across / $square}]]
}

# Columns: time, rail, FAST_UV, FAST_OV and REF, all against VSS, from a
# settled start.
proc model::divider_fit {table} {
    set times [waveform::column $table 0]
    set rail [waveform::column $table 1]
    set settled [waveform::average $times $rail 1e-9 9e-9]
    set ratios {}
    foreach index {2 3 4} {
        lappend ratios [expr {[waveform::average $times [waveform::column $table $index] 1e-9 9e-9] / $settled}]
    }
    lassign $ratios uv ov reference
    lassign [lead_fit $times $rail [waveform::column $table 2] $uv] gain tau

    # REF through the detector bench's fit, which reads rail, REF and
    # FAST_UV from columns 5 to 7 and takes the settled levels at the start.
    # A divider whose compensation is off puts a small share of a rail step
    # on REF with the opposite sign, so the share may be negative here.
    set columns [list $times $times $times $times $times $rail [waveform::column $table 4] [waveform::column $table 2]]
    lassign [detector::reference_model [dict create names {} columns $columns] -0.5] direct slow filter
    return [dict create uv_ratio $uv ov_ratio $ov ref_ratio $reference \
        lead_gain $gain lead_tau $tau ref_direct $direct filter_tau $filter]
}

# Lead of FAST_UV over its share of the rail: tau dL/dt + L = gain dv/dt,
# fitted on a 20 ps grid by least squares for the gain at each of a range
# of time constants.
proc model::lead_fit {times rail tap ratio} {
    set step 20e-12
    set end [lindex $times end]
    set slopes {}
    set leads {}
    set last [detector::interpolate $times $rail 0.0]
    for {set t $step} {$t <= $end} {set t [expr {$t + $step}]} {
        set now [detector::interpolate $times $rail $t]
        lappend slopes [expr {($now - $last) / $step}]
        lappend leads [expr {[detector::interpolate $times $tap $t] - $ratio * $now}]
        set last $now
    }
    if {[tcl::mathfunc::max {*}[lmap slope $slopes {expr {abs($slope)}}]] < 1e6} {
        error "model: the rail did not move enough to fit the lead"
    }
    set best {}
    for {set tau 0.2e-9} {$tau < 30e-9} {set tau [expr {$tau * 1.04}]} {
        set unit 0.0
        set across 0.0
        set square 0.0
        foreach slope $slopes lead $leads {
            set unit [expr {$unit + $step * ($slope - $unit) / $tau}]
            set across [expr {$across + $unit * $lead}]
            set square [expr {$square + $unit * $unit}]
        }
        set gain [expr {$across / $square}]
        set residual 0.0
        set unit 0.0
        foreach slope $slopes lead $leads {
            set unit [expr {$unit + $step * ($slope - $unit) / $tau}]
            set residual [expr {$residual + ($lead - $gain * $unit) ** 2}]
        }
        if {$best eq {} || $residual < [lindex $best 0]} {
            set best [list $residual $gain $tau]
        }
    }
    return [lrange $best 1 2]
}

# ---------------------------------------------------------------------------
# Phase generator
# ---------------------------------------------------------------------------
# From the armed start of the whole-macro benches, the delays at the
# corner's rail and then 0.1 V lower, and the disarm after the clock stops.
proc model::phases {} {
    set settings [corner]
    dict with settings {}
    set low [expr {$vdd - 0.1}]
    set load [phase_load]
    set lines [head "phase generator delays and clock loss"]
    lappend lines \
        ".option trtol=20" \
        "Vrail vdd_a 0 pwl(0 $vdd 12n $vdd 13n $low)" \
        "Vunit unit 0 pulse(0 1 0.25n 30p 30p 0.22n 0.5n 48)" \
        "Bclock clock_in 0 v = v(unit)*v(vdd_a)" \
        "Xclock clock_in clk vdd_a 0 pin_driver" \
        "Xenable vdd_a en vdd_a 0 pin_driver" \
        "Rtrim  tm 0 1k" \
        "Xphase vdd_a 0 clk en tm ph0 ph1 ph2 ph3 arm clr phase_gen" \
        "Cph0 ph0 0 $load" "Cph1 ph1 0 $load" "Cph2 ph2 0 $load" "Cph3 ph3 0 $load" \
        "Carm arm 0 40f" "Cclr clr 0 80f" \
        ".ic v(xphase.watch_hi)=0 v(xphase.watch_lo)=0 v(xphase.done)=$vdd v(xphase.done_bar)=0" \
        ".ic v(xphase.s0)=0 v(xphase.s1)=0 v(xphase.s2)=$vdd v(xphase.s3)=$vdd" \
        ".tran 10p 32n" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [path phases.dat] v(vdd_a) v(clock_in) v(clk) v(ph0) v(ph1) v(ph2) v(ph3) v(arm)" \
        ".endc"
    simulate phases $lines
    return [phase_figures [table phases.dat] $vdd]
}

# Load on one phase: the clock pins of detector_core and of the clamp that
# it drives, with their wiring, as the mean of the small-signal capacitance
# with the phase low and high.
proc model::phase_load {} {
    set settings [corner]
    dict with settings {}
    set lines [head "phase load"]
    lappend lines \
        "Vrail vdd_a 0 $vdd" \
        "Vhigh vddh_a 0 $vddh" \
        "Vph0 ph0 0 dc 0 ac 1" \
        "Vph1 ph1 0 0" "Vph2 ph2 0 0" "Vph3 ph3 0 0" \
        "Vuv  fast_uv 0 [expr {0.607 * $vdd}]" \
        "Vref ref 0 [expr {0.597 * $vdd}]" \
        "Vov  fast_ov 0 [expr {0.582 * $vdd}]" \
        "Vclr clr 0 0" \
        "Varm arm 0 $vdd" \
        "Xcode0 t00 t01 t02 t03 vdd_a 0 code_pins code=8" \
        "Xcode1 t10 t11 t12 t13 vdd_a 0 code_pins code=8" \
        "Xcode2 t20 t21 t22 t23 vdd_a 0 code_pins code=8" \
        "Xcode3 t30 t31 t32 t33 vdd_a 0 code_pins code=8" \
        "Xcore vdd_a 0 vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm" \
        "+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33" \
        "+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core" \
        "Xclamp vdd_a 0 ph0 ph1 ph2 ph3 fast_ov ref clr arm ov overshoot_clamp" \
        ".control" \
        "ac lin 1 100e6 100e6" \
        "let low = -imag(i(vph0))/(2*pi*100e6)" \
        "set low_value = \"\$&low\"" \
        "alter vph0 dc = $vdd" \
        "ac lin 1 100e6 100e6" \
        "let high = -imag(i(vph0))/(2*pi*100e6)" \
        "let phase_load = (\$low_value + high)/2" \
        "echo \"phase_load = \$&phase_load\"" \
        ".endc"
    set value [printed [simulate phase_load $lines] phase_load]
    if {$value <= 0.0} {
        error "model: the phase load reads [format %.3g $value] F"
    }
    return $value
}

# Columns: time, rail, clock source, CLK pin, PH0 to PH3 and ARM.
proc model::phase_figures {table vdd} {
    set times [waveform::column $table 0]
    set source [waveform::column $table 2]
    set clock [waveform::column $table 3]
    set arm [waveform::column $table 8]

    set buffer {}
    foreach edge [waveform::crossings $times $source [expr {0.5 * $vdd}] rise] {
        if {$edge < 2e-9 || $edge > 12e-9} continue
        lappend buffer [expr {[next_crossing $times $clock [expr {0.5 * $vdd}] rise $edge] - $edge}]
    }
    set nominal [phase_delay $table [expr {0.5 * $vdd}] 2e-9 12e-9]
    set low [phase_delay $table [expr {0.5 * ($vdd - 0.1)}] 14e-9 23.5e-9]

    # clock loss: last CLK edge to ARM low
    set last [lindex [waveform::crossings $times $clock [expr {0.5 * ($vdd - 0.1)}] fall] end]
    set lost [next_crossing $times $arm [expr {0.5 * ($vdd - 0.1)}] fall $last]
    return [dict create pin_delay [mean $buffer] phase_delay $nominal phase_delay_low $low \
        phase_rail $vdd clock_loss [expr {$lost - $last}]]
}

# Mean delay from a rising CLK edge to the phase rise that it causes, for
# the edges within a window, at the given level. From the armed start every
# rising CLK edge raises one phase in turn, PH0 first, so the n-th phase rise
# of the run belongs to the n-th CLK edge, however late it comes.
proc model::phase_delay {table level from to} {
    set times [waveform::column $table 0]
    set clock [waveform::crossings $times [waveform::column $table 3] $level rise]
    set rises {}
    foreach index {4 5 6 7} {
        lappend rises {*}[waveform::crossings $times [waveform::column $table $index] $level rise]
    }
    set rises [lsort -real $rises]
    set delays {}
    foreach edge $clock rise $rises {
        if {$edge eq {} || $edge < $from || $edge > $to} continue
        if {$rise eq {} || $rise <= $edge || $rise - $edge > 1e-9} {
            error "model: the phase rise of the CLK edge at [format %.4g $edge] s is missing or out of order"
        }
        lappend delays [expr {$rise - $edge}]
    }
    return [mean $delays]
}

proc model::next_crossing {times values level direction after {missing error}} {
    foreach at [waveform::crossings $times $values $level $direction] {
        if {$at > $after} {
            return $at
        }
    }
    if {$missing eq "error"} {
        error "model: no $direction crossing of [format %.4g $level] V after [format %.4g $after] s"
    }
    return $missing
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "model: nothing to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------
proc model::input_thresholds {table} {
    set end [lindex [waveform::column $table 0] end]
    set crossings [detector::trip_crossings $table $detector::ramp_start \
        [expr {$end - $detector::read_delay}]]
    return [lmap pair $crossings {expr {0.5 * ([lindex $pair 0] + [lindex $pair 1])}}]
}

# Each comparator's threshold at its inputs at the codes given, halfway
# between its last quiet and first flagging edge, from detector_core alone
# with REF driven through the filter's 13 kohm and FAST_UV through the
# 200 ohm of the divider's step. FAST_UV falls to 5 mV above REF and then at
# 0.2 mV/ns to 5 mV below it, so a comparator's edges lie 0.4 mV apart. A
# threshold 0.7 mV off moves a droop's first firing by a whole slot, and the
# trip run of the trim bench brackets them 1.5 mV apart.
proc model::fine_thresholds {codes} {
    set settings [corner]
    dict with settings {}
    set lines [head "thresholds at codes $codes"]
    set settled [expr {0.597 * $vdd}]
    lappend lines \
        "Vboard_a board_a 0 $vdd" \
        "Vboard_h board_h 0 $vddh" \
        "Xrail_a board_a vdd_a package_rail" \
        "Xreturn 0 vss_a package_rail" \
        "Xrail_h board_h vddh_a package_rail" \
        "Xdecap_a vdd_a vss_a die_decap units=3880" \
        "Xdecap_h vddh_a vss_a die_decap units=1000"
    foreach k {0 1 2 3} {
        set start [expr {0.5 * (1 + $k)}]
        lappend lines "Bph$k ph${k}_in vss_a V = $vdd * trapezoid(time, ${start}n, 2n, 30p, 0.97n)" \
            "Xph$k ph${k}_in ph$k vdd_a vss_a pin_driver" \
            "Cclamp$k ph$k vss_a 30f"
    }
    lappend lines \
        "Rclear clr vss_a 1k" \
        "Rarm   arm vss_a 1k" \
        "Vref   ref_tap vss_a $settled" \
        "Rref   ref_tap ref 13k" \
        "Cref   ref vss_a 4p" \
        "Vuv    uv_tap vss_a pwl(0 [expr {$settled + 0.012}] 2n [expr {$settled + 0.012}]\
         3n [expr {$settled + 0.005}] 53n [expr {$settled - 0.005}])" \
        "Ruv    uv_tap fast_uv 200" \
        "Xcode0 t00 t01 t02 t03 vdd_a vss_a code_pins code=[lindex $codes 0]" \
        "Xcode1 t10 t11 t12 t13 vdd_a vss_a code_pins code=[lindex $codes 1]" \
        "Xcode2 t20 t21 t22 t23 vdd_a vss_a code_pins code=[lindex $codes 2]" \
        "Xcode3 t30 t31 t32 t33 vdd_a vss_a code_pins code=[lindex $codes 3]" \
        "Xcore vdd_a vss_a vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm" \
        "+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33" \
        "+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core" \
        "Cuv0 uv0 vss_a 50f" "Cuv1 uv1 vss_a 50f" "Cuv2 uv2 vss_a 50f" "Cuv3 uv3 vss_a 50f" \
        "Cfireb0 fireb0 vss_a 200f" "Cfireb1 fireb1 vss_a 200f" "Cfireb2 fireb2 vss_a 200f" "Cfireb3 fireb3 vss_a 200f" \
        ".tran 20p 56n" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [path fine.dat] v(uv0,vss_a) v(uv1,vss_a) v(uv2,vss_a) v(uv3,vss_a) v(vdd_a,vss_a) v(ref,vss_a) v(fast_uv,vss_a)" \
        ".endc"
    simulate fine $lines
    return [input_thresholds [table fine.dat]]
}

# ---------------------------------------------------------------------------
# Detection chain
# ---------------------------------------------------------------------------
# detector_core with its gate drivers and slices, as the core bench loads
# it. The taps stand settled until FAST_UV falls through its lead capacitor,
# after every phase's first edge, and rises again once the last timed gate
# is high. Each channel decides at its first edge that comes a settling time
# after the fall, and its slice loads its gate driver. An AC run with the latches in reset gives the
# preamplifier's lag first.
proc model::chain {thresholds} {
    variable levels
    set settings [corner]
    dict with settings {}
    lassign [lindex $levels 0] level fall restore
    set lines [head "detection chain"]
    lappend lines \
        ".param level=$level fall=$fall restore=$restore rail=$vdd" \
        "Vboard_a board_a 0 {rail}" \
        "Vboard_h board_h 0 $vddh" \
        "Xrail_a board_a vdd_a package_rail" \
        "Xreturn 0 vss_a package_rail" \
        "Xrail_h board_h vddh_a package_rail" \
        "Xdecap_a vdd_a vss_a die_decap units=280" \
        "Xdecap_h vddh_a vss_a die_decap units=1000"
    foreach k {0 1 2 3} {
        set start [expr {1.5 + 0.5 * $k}]
        lappend lines "Bph$k ph${k}_in vss_a V = {rail} * trapezoid(time, ${start}n, 2n, 30p, 0.97n)" \
            "Xph$k ph${k}_in ph$k vdd_a vss_a pin_driver" \
            "Cclamp$k ph$k vss_a 30f"
    }
    lappend lines \
        "Vclear clear_in vss_a pwl(0 {rail} 0.8n {rail} 0.83n 0)" \
        "Xclear clear_in clr vdd_a vss_a pin_driver" \
        "Xarm   vdd_a arm vdd_a vss_a pin_driver" \
        ".param settled=12m" \
        "Vref   ref_tap vss_a {0.597*rail}" \
        "Rref   ref_tap ref 13k" \
        "Cref   ref vss_a 4p" \
        "Vuv    uv_tap vss_a {0.597*rail + settled}" \
        "Ruv    uv_tap fast_uv 3k" \
        "Clead  fast_uv lead 14p" \
        "Vlead  lead vss_a pwl(0 0 {fall} 0 {fall + 50p} {level - settled} {restore} {level - settled} {restore + 50p} 0) ac 1" \
        "Xcode0 t00 t01 t02 t03 vdd_a vss_a code_pins code=8" \
        "Xcode1 t10 t11 t12 t13 vdd_a vss_a code_pins code=8" \
        "Xcode2 t20 t21 t22 t23 vdd_a vss_a code_pins code=8" \
        "Xcode3 t30 t31 t32 t33 vdd_a vss_a code_pins code=8" \
        "Xcore vdd_a vss_a vddh_a ph0 ph1 ph2 ph3 fast_uv ref clr arm" \
        "+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33" \
        "+ uv0 uv1 uv2 uv3 fireb0 fireb1 fireb2 fireb3 detector_core" \
        "Cuv0 uv0 vss_a 50f" "Cuv1 uv1 vss_a 50f" "Cuv2 uv2 vss_a 50f" "Cuv3 uv3 vss_a 50f"
    foreach k {0 1 2 3} {
        lappend lines "Xdriver$k vddh_a vss_a fireb$k gn$k gp$k gate_driver" \
            "Xslice$k bank vss_a vddh_a gn$k gp$k bank_slice"
    }

    # The slices discharge into a rail of their own, so that a slice that
    # fires does not lift the rail of the comparators that decide after it.
    lappend lines "Vbank bank vss_a {rail}"

    # The preamplifier's loads are long rhigh resistors whose own
    # capacitance is spread along them, so its delay to a ramp is its group
    # delay near DC, about 2.5 times 1/(2 pi f3dB). That is its lag here.
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "ac dec 10 10e6 1e9" \
        "let transfer = (v(xcore.xcomp0_prep) - v(xcore.xcomp0_prem))/(v(ref) - v(fast_uv))" \
        "let phase = cph(transfer)" \
        "meas ac phase_low find phase at=100e6" \
        "let preamp_tau = -phase_low/(2*pi*100e6)" \
        "echo \"preamp_tau = \$&preamp_tau\""
    set index 0
    foreach run $levels {
        lassign $run level fall restore down
        lappend lines "alterparam level = $level" "alterparam fall = $fall" "alterparam restore = $restore" \
            "alterparam rail = [expr {$vdd - $down}]" \
            "reset" "tran 10p 9.5n" \
            "wrdata [path chain$index.dat] v(vdd_a,vss_a) v(vddh_a,vss_a) v(fast_uv,vss_a) v(ref,vss_a)\
             v(ph0,vss_a) v(ph1,vss_a) v(ph2,vss_a) v(ph3,vss_a)\
             v(gn0,vss_a) v(gn1,vss_a) v(gn2,vss_a) v(gn3,vss_a)\
             v(gp0,vss_a) v(gp1,vss_a) v(gp2,vss_a) v(gp3,vss_a)" \
            "destroy all"
        incr index
    }
    lappend lines ".endc"
    set log [simulate chain $lines]

    set tau [printed $log preamp_tau]
    set runs {}
    set lowered {}
    set index 0
    foreach run $levels {
        lassign $run level fall restore down
        set figures [chain_figures [table chain$index.dat] $thresholds $tau $fall $restore]
        if {$down == 0.0} {
            lappend runs $figures
        } else {
            lappend lowered [list $down $figures]
        }
        incr index
    }
    set tables [chain_tables $runs]
    return [dict merge [dict create preamp_tau $tau decision_rail $vdd] $tables [rail_slope $tables $lowered]]
}

# One chain run. Columns: time, rail, VDDH, FAST_UV, REF, PH0 to PH3, GN0 to
# GN3 and GP0 to GP3, against VSS. For each channel that decides a settling
# time after the fall and before the rise, the overdrive at its deciding
# edge (threshold less the input difference as the preamplifier sees it,
# one lag behind) and its delay to GN at VDDH/2; for each channel whose gate
# is high at the rise, the release timing from the edge that lets it fall.
proc model::chain_figures {table thresholds tau fall restore} {
    variable settle
    set times [waveform::column $table 0]
    set rail [waveform::average $times [waveform::column $table 1] 1.0e-9 1.4e-9]
    set high [waveform::average $times [waveform::column $table 2] 1.0e-9 1.4e-9]
    set seen [lagged $times [waveform::column $table 3] [waveform::column $table 4] $tau]
    set decisions {}
    set rises {}
    set falls {}
    set releases {}
    set lags {}
    foreach k {0 1 2 3} {
        set phase [waveform::column $table [expr {5 + $k}]]
        set gate [waveform::column $table [expr {9 + $k}]]
        set recharge [waveform::column $table [expr {13 + $k}]]
        set edges [waveform::crossings $times $phase [expr {0.5 * $rail}] rise]
        set decide {}
        foreach edge $edges {
            if {$decide eq {} && $edge > $fall + $settle && $edge < $restore} {
                set decide $edge
            }
        }
        # A channel that fired on an unsettled preamplifier, or whose only
        # edge after the fall came too soon, gives no decision in this run.
        set on [next_crossing $times $gate [expr {0.5 * $high}] rise $fall {}]
        if {$on eq {} || $decide eq {} || $on < $decide} {
            lappend decisions {}
            continue
        }
        set excess [expr {[lindex $thresholds $k] - [detector::interpolate $times $seen $decide]}]
        if {$excess <= 0.0} {
            error "model: channel $k fired with no overdrive ([format %.3g $excess] V) at its deciding edge"
        }
        set low [next_crossing $times $gate [expr {0.1 * $high}] rise $decide]
        set top [next_crossing $times $gate [expr {0.9 * $high}] rise $decide]
        lappend decisions [list $excess [expr {$on - $decide}]]
        lappend rises [expr {($top - $low) / 0.8}]
        # release: the gate's fall from the last edge before it, which
        # decided on the risen input
        if {[detector::interpolate $times $gate $restore] < 0.9 * $high} continue
        set off [next_crossing $times $gate [expr {0.5 * $high}] fall $restore]
        set release {}
        foreach edge $edges {
            if {$edge > $restore && $edge < $off} {
                set release $edge
            }
        }
        if {$release eq {}} continue
        set fallen_top [next_crossing $times $gate [expr {0.9 * $high}] fall $restore]
        set fallen_low [next_crossing $times $gate [expr {0.1 * $high}] fall $restore]
        set past [next_crossing $times $gate [expr {$rail + 0.5}] fall $restore]
        set opened [next_crossing $times $recharge [expr {0.5 * $high}] fall $restore]
        lappend falls [expr {($fallen_low - $fallen_top) / 0.8}]
        lappend releases [expr {$off - $release}]
        lappend lags [expr {$opened - $past}]
    }
    return [dict create decisions $decisions rises $rises falls $falls releases $releases lags $lags]
}

# FAST_UV - REF through one lag, from its value at the start.
proc model::lagged {times tap reference tau} {
    set seen [expr {[lindex $tap 0] - [lindex $reference 0]}]
    set last [lindex $times 0]
    set values {}
    foreach time $times uv $tap ref $reference {
        set step [expr {$time - $last}]
        set seen [expr {$seen + ($uv - $ref - $seen) * (1.0 - exp(-$step / $tau))}]
        lappend values $seen
        set last $time
    }
    return $values
}

# The runs' figures as the model's tables: each channel's delays against
# its overdrives in rising order, two at least, and the gate timing
# averaged.
proc model::chain_tables {runs} {
    set figures [dict create]
    foreach k {0 1 2 3} {
        set pairs {}
        foreach run $runs {
            set pair [lindex [dict get $run decisions] $k]
            if {$pair ne {}} {
                lappend pairs $pair
            }
        }
        if {[llength $pairs] < 2} {
            error "model: channel $k decided on a settled input in [llength $pairs] runs, not two"
        }
        set pairs [lsort -real -index 0 $pairs]
        dict set figures overdrive$k [lmap pair $pairs {lindex $pair 0}]
        dict set figures decision$k [lmap pair $pairs {lindex $pair 1}]
    }
    foreach {name key} {gn_rise rises gn_fall falls release_delay releases recharge_lag lags} {
        dict set figures $name [mean [concat {*}[lmap run $runs {dict get $run $key}]]]
    }
    return $figures
}

# Slowing of the decision on a lowered rail, in seconds per volt: each
# decision of the lowered runs against the table's delay at the same
# overdrive, averaged.
proc model::rail_slope {tables lowered} {
    set slopes {}
    foreach entry $lowered {
        lassign $entry down run
        foreach k {0 1 2 3} pair [dict get $run decisions] {
            if {$pair eq {}} continue
            lassign $pair excess delay
            set logs [lmap value [dict get $tables overdrive$k] {expr {log($value)}}]
            set nominal [detector::interpolate $logs [dict get $tables decision$k] [expr {log($excess)}]]
            lappend slopes [expr {($delay - $nominal) / $down}]
        }
    }
    if {[llength $slopes] == 0} {
        error "model: no channel decided on the lowered rail"
    }
    return [dict create decision_rail_slope [mean $slopes]]
}

# ---------------------------------------------------------------------------
# Clamp
# ---------------------------------------------------------------------------
# FAST_OV climbs slowly past REF, so one comparator trips first, and then
# stands well above it while the rail is raised to give the clamp current.
proc model::clamp {ratio} {
    set settings [corner]
    dict with settings {}
    set lines [head "overshoot clamp"]
    lappend lines \
        "Vrail vdd_a 0 pwl(0 $vdd 18n $vdd 34n [expr {$vdd + 0.24}])" \
        "Vclear clear_in 0 pwl(0 1 1n 1 1.03n 0)" \
        "Bclear clr_in 0 v = v(clear_in)*v(vdd_a)" \
        "Xclear clr_in clr vdd_a 0 pin_driver" \
        "Xarm vdd_a arm vdd_a 0 pin_driver"
    foreach k {0 1 2 3} {
        set start [expr {1.5 + 0.5 * $k}]
        lappend lines "Vunit$k unit$k 0 pulse(0 1 ${start}n 30p 30p 0.97n 2n)" \
            "Bph$k ph${k}_in 0 v = v(unit$k)*v(vdd_a)" \
            "Xph$k ph${k}_in ph$k vdd_a 0 pin_driver"
    }
    lappend lines \
        "Bref ref 0 v = $ratio*v(vdd_a)" \
        "Bov fast_ov 0 v = $ratio*v(vdd_a) + pwl(time, 0, -3m, 2n, -3m, 14n, 3m, 15n, 10m, 1, 10m)" \
        "Xclamp vdd_a 0 ph0 ph1 ph2 ph3 fast_ov ref clr arm ov overshoot_clamp" \
        "Cov ov 0 50f" \
        ".tran 20p 35n" \
        ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [path clamp.dat] v(vdd_a) i(vrail) v(fast_ov) v(ref) v(ph0) v(ph1) v(ph2) v(ph3)\
         v(xclamp.over0) v(xclamp.over1) v(xclamp.over2) v(xclamp.over3) v(xclamp.gate)" \
        ".endc"
    simulate clamp $lines
    return [clamp_figures [table clamp.dat] $vdd]
}

# Columns: time, rail, rail source current, FAST_OV, REF, PH0 to PH3, the
# four comparator outputs and the clamp gate.
proc model::clamp_figures {table vdd} {
    set times [waveform::column $table 0]
    set rail [waveform::column $table 1]
    set supply [waveform::column $table 2]
    set gate [waveform::column $table 13]
    set half [expr {0.5 * $vdd}]

    # each comparator's threshold, the lowest trips the clamp
    set trips {}
    set first {}
    foreach k {0 1 2 3} {
        set phase [waveform::column $table [expr {5 + $k}]]
        set output [waveform::column $table [expr {9 + $k}]]
        set before {}
        foreach edge [waveform::crossings $times $phase $half rise] {
            if {$edge < 2e-9 || $edge > 16e-9} continue
            set read [expr {$edge + 1.5e-9}]
            set flag [expr {[detector::interpolate $times $output $read] > $half}]
            set difference [expr {[detector::interpolate $times [waveform::column $table 3] $edge]
                                  - [detector::interpolate $times [waveform::column $table 4] $edge]}]
            if {$flag} {
                if {$before eq {}} {
                    error "model: clamp comparator $k flags from its first edge"
                }
                lappend trips [expr {0.5 * ($before + $difference)}]
                if {$first eq {} || $edge < $first} {
                    set first $edge
                }
                break
            }
            set before $difference
        }
    }
    if {[llength $trips] == 0} {
        error "model: no clamp comparator flagged"
    }
    set on [next_crossing $times $gate $half rise $first]

    # clamp current: source current less the current before the clamp
    set idle [waveform::average $times $supply [expr {$first - 4e-9}] [expr {$first - 0.5e-9}]]
    set rails {}
    set currents {}
    for {set from 18e-9} {$from < 34e-9} {set from [expr {$from + 2e-9}]} {
        set to [expr {$from + 2e-9}]
        lappend rails [waveform::average $times $rail $from $to]
        lappend currents [expr {$idle - [waveform::average $times $supply $from $to]}]
    }
    return [dict create clamp_threshold [tcl::mathfunc::min {*}$trips] \
        clamp_delay [expr {$on - $first}] clamp_rail $rails clamp_current $currents]
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
proc model::write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "# cuadecap model parameters, written by scripts/model_bench.tcl"
    puts $handle "# corner $::env(SIGNOFF_CORNER), from its block simulations"
    dict for {name values} $parameters {
        foreach value $values {
            if {![number $value]} {
                close $handle
                error "model: parameter $name holds '$value', which is no number"
            }
        }
        puts $handle "$name [llength $values] [join [lmap value $values {format %.8g $value}]]"
    }
    close $handle
}

proc model::characterise {} {
    set parameters [slice]
    set parameters [dict merge $parameters [divider]]
    set parameters [dict merge $parameters [phases]]
    set thresholds [fine_thresholds {8 8 8 8}]
    foreach value $thresholds k {0 1 2 3} {
        dict set parameters threshold$k $value
    }
    # Two codes either side of 8 move a threshold about 2.4 mV, inside the
    # ramp of the taps, whatever the divider does.
    set trimmed [fine_thresholds {10 10 6 6}]
    set steps {}
    foreach base $thresholds moved $trimmed code {10 10 6 6} {
        lappend steps [expr {($base - $moved) / ($code - 8)}]
    }
    dict set parameters trim_step [mean $steps]
    set parameters [dict merge $parameters [chain $thresholds]]
    set parameters [dict merge $parameters [clamp [dict get $parameters ref_ratio]]]
    write_parameters [path parameters.txt] $parameters
    return $parameters
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
# The model as built by make model: Verilator's binary of the bench, which
# runs it about thirty times faster than Icarus.
proc model::compile {} {
    variable root
    set binary [file join $root build model Vcuadecap_bench]
    if {![file executable $binary]} {
        error "model: no model binary $binary; run make model"
    }
    return $binary
}

# One model run of a scenario; returns the figures of its table through the
# droop bench's own measurement. The table keeps a row every record
# picoseconds; the sweep takes 40, which moved its worst ratio by 7e-6
# against 20 over 320 runs on the ss_cold parameters and halves the time
# spent reading their tables.
proc model::run_model {binary name arguments {record 20}} {
    set settings [corner]
    set table [path $name.dat]
    # The model takes the first of repeated plusargs, so the corner's
    # supplies come after those of the run.
    set arguments [concat $arguments [list +vdd=[dict get $settings vdd] +vddh=[dict get $settings vddh]]]
    if {[catch {exec $binary +cuadecap_params=[path parameters.txt] +table=$table +record_ps=$record {*}$arguments} message]} {
        error "model: the model run $name failed: $message"
    }
    return [droop::figures [waveform::read $table]]
}

# ---------------------------------------------------------------------------
# Transistor droop run
# ---------------------------------------------------------------------------
# The droop bench's own deck at one step offset, through the sign-off's
# header and netlist, its table written to the run folder.
proc model::transistor_droop {offset} {
    variable root
    set settings [corner]
    dict with settings {}
    set handle [open $root/benches/droop.sp r]
    set text [read $handle]
    close $handle
    set lines [lrange [head "droop of the whole macro at step offset $offset ps"] 0 3]
    set replaced 0
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set line ".include \"[file join $root $file]\""
        }
        if {[regsub {^wrdata droop\.dat} $line "wrdata [path transistor.dat]" line]} {
            incr replaced
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "model: the droop deck writes no droop.dat"
    }
    lappend lines ".param vdd=$vdd" ".param vddh=$vddh" ".param step_offset_ps=$offset"
    simulate transistor [lrange $lines 0 end]
    return [droop::figures [table transistor.dat]]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
# Index of the offset whose droop differs least from its two neighbours,
# among those that have two; the sum of both differences decides, and the
# earlier offset wins a tie.
proc model::steadiest {droops} {
    if {[llength $droops] < 3} {
        error "model: three droops or more are needed to find the steadiest"
    }
    set best {}
    for {set i 1} {$i < [llength $droops] - 1} {incr i} {
        set value [lindex $droops $i]
        if {![number $value]} {
            error "model: droop '$value' is no number"
        }
        set spread [expr {abs($value - [lindex $droops [expr {$i - 1}]])
                          + abs($value - [lindex $droops [expr {$i + 1}]])}]
        if {$best eq {} || $spread < [lindex $best 1]} {
            set best [list $i $spread]
        }
    }
    return [lindex $best 0]
}

proc model::fire_times {figures} {
    return [lmap k {0 1 2 3} {
        expr {[dict exists $figures fire${k}_ns] ? [format %.3f [dict get $figures fire${k}_ns]] : "none"}
    }]
}

proc model::agreement {} {
    variable offsets
    characterise
    set binary [compile]
    set droops {}
    set runs {}
    foreach offset $offsets {
        set figures [run_model $binary model_$offset [list +step_offset_ps=$offset]]
        lappend runs $figures
        lappend droops [dict get $figures droop_active_mv]
        puts [format "model_droop_%s_mv = %.3f" [string map {. p} $offset] [dict get $figures droop_active_mv]]
    }
    set chosen [steadiest $droops]
    set offset [lindex $offsets $chosen]
    set model [lindex $runs $chosen]
    set transistor [transistor_droop $offset]
    puts "compared_offset_ps = $offset"
    puts [format "model_droop_mv = %.3f" [dict get $model droop_active_mv]]
    puts [format "transistor_droop_mv = %.3f" [dict get $transistor droop_active_mv]]
    puts [format "model_ratio = %.4f" [dict get $model droop_ratio]]
    puts [format "transistor_ratio = %.4f" [dict get $transistor droop_ratio]]
    foreach k {0 1 2 3} m [fire_times $model] t [fire_times $transistor] {
        if {$m ne "none"} { puts "model_fire${k}_ns = $m" }
        if {$t ne "none"} { puts "transistor_fire${k}_ns = $t" }
    }
    puts [format "droop_error_mv = %.3f" \
        [expr {abs([dict get $model droop_active_mv] - [dict get $transistor droop_active_mv])}]]
}

# The model alone over many step offsets across the sampling cycle and at
# the crossed supplies.
proc model::sweep {} {
    variable sweep_count
    set parameters [characterise]
    set binary [compile]
    set settings [corner]
    dict with settings {}
    set worst {}
    foreach supplies [list [list $vdd $vddh] {1.14 3.0} {1.14 3.3} {1.26 3.0} {1.26 3.3}] {
        lassign $supplies rail high
        for {set i 0} {$i < $sweep_count} {incr i} {
            set offset [expr {2000.0 * $i / $sweep_count}]
            set figures [run_model $binary sweep [list +step_offset_ps=$offset +vdd=$rail +vddh=$high] 40]
            set ratio [dict get $figures droop_ratio]
            if {$worst eq {} || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $offset $rail $high]
            }
        }
    }
    lassign $worst ratio offset rail high
    puts [format "model_worst_ratio = %.4f" $ratio]
    puts [format "worst_offset_ps = %.1f" $offset]
    puts [format "worst_vdd = %.2f" $rail]
    puts [format "worst_vddh = %.2f" $high]
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {$argc != 1 || [lindex $argv 0] ni {agreement sweep}} {
        puts stderr "usage: model_bench.tcl agreement|sweep (run by the sign-off model benches)"
        exit 2
    }
    if {[catch {model::[lindex $argv 0]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
