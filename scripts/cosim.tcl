#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cosim.tcl    trim_search in Icarus against the transistor detectors
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] detector_bench.tcl]

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt
    variable sample 1

    # trim_search and its tester
    # The search settles 4 cycles a step in place of the 128 of sign-off,
    # which keeps the run near 1 us of detector time. The code pins and
    # VREF_TRIM settle within a few ns, and the decisions are counted after
    # the two synchroniser cycles as well.
    variable settle_cycles 4
    variable decisions     15
    variable clock         10e-9
    variable start_cycle   2
    variable steps         5

    # XSPICE bridges and the cosim output default to 1 ns delays
    variable cosim_delay  50e-12
    variable bridge_delay 10e-12
    variable logic_edge   50e-12
    variable step         50e-12

    # A code bit must stand within this share of a rail to be read.
    variable bit_margin 0.1
    # The measured VREF_TRIM step may differ from half an LSB by this share.
    variable shift_tolerance 0.1
}

# ---------------------------------------------------------------------------
# Output vector and codes
# ---------------------------------------------------------------------------
# Names of the cosim's output vector, in order. The Icarus shim gives each
# port in declaration order, with its most significant bit first.
proc cosim::outputs {} {
    set names {}
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend names trim${comparator}_$bit
        }
    }
    return [concat $names vref_shift done]
}

# Logic value of a level from a bridge of 0 to 1 V.
proc cosim::bit {level} {
    variable bit_margin
    if {![string is double -strict $level]} {
        error "cosim: a logic level reads '$level', not a number"
    }
    if {$level < $bit_margin} {
        return 0
    }
    if {$level > 1.0 - $bit_margin} {
        return 1
    }
    error "cosim: a logic level stands at [format %.3g $level] V, between 0 and 1"
}

# Four codes from the sixteen code levels of the output vector, in its
# order.
proc cosim::codes {levels} {
    if {[llength $levels] != 16} {
        error "cosim: [llength $levels] code levels, not 16"
    }
    set codes {0 0 0 0}
    foreach name [lrange [outputs] 0 15] level $levels {
        scan $name trim%d_%d comparator position
        lset codes $comparator [expr {[lindex $codes $comparator] | ([bit $level] << $position)}]
    }
    return $codes
}

# ---------------------------------------------------------------------------
# Search timing and the half-LSB shift
# ---------------------------------------------------------------------------
# Time at which DONE rises and the stop time of the run, a step of the
# search being the settling, the decisions and one cycle to decide. The
# tester raises START on the falling edge after reset, and the search
# starts on the next rising edge.
proc cosim::schedule {} {
    variable settle_cycles
    variable decisions
    variable clock
    variable start_cycle
    variable steps
    set done [expr {($start_cycle + 1.5 + $steps * ($settle_cycles + $decisions + 1)) * $clock}]
    return [list $done [expr {$done + 2 * $clock}]]
}

proc cosim::step_time {} {
    variable settle_cycles
    variable decisions
    variable clock
    return [expr {($settle_cycles + $decisions + 1) * $clock}]
}

# VREF_TRIM with VREF_SHIFT low and high. The shift holds it half an LSB
# lower, 0.6 mV at VREF_TRIM.
proc cosim::vref_levels {reference} {
    if {![string is double -strict $reference] || $reference <= 0.0} {
        error "cosim: '$reference' is no REF read"
    }
    return [list $reference [expr {$reference - 0.5 * $detector::lsb_input}]]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Compiles the tester with trim_search into an Icarus image.
proc cosim::compile {folder} {
    variable root
    variable settle_cycles
    variable decisions
    variable clock
    variable start_cycle
    set image [file join $folder trim_tester.vvp]
    file delete $image
    set parameters {}
    foreach {name value} [list SETTLE_CYCLES $settle_cycles DECISIONS $decisions \
            CLOCK_NS [format %.6g [expr {$clock * 1e9}]] START_CYCLE $start_cycle] {
        lappend parameters -P trim_tester.$name=$value
    }
    # trim_search has no timescale of its own and takes the tester's.
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s trim_tester {*}$parameters -o $image \
            [file join $root tb trim_tester.sv] [file join $root rtl trim_search.sv] 2>@1} message]} {
        error "cosim: iverilog stopped:\n$message"
    }
    return $image
}

proc cosim::deck {settings reference image} {
    variable cosim_delay
    variable bridge_delay
    variable logic_edge
    variable step
    set vdd [dict get $settings vdd]
    lassign [vref_levels $reference] level shifted
    lassign [schedule] done stop
    set outputs [outputs]
    set levels [lmap name $outputs {string cat $name _l}]
    set digital [lmap name $outputs {string cat $name _d}]

    set lines [detector::deck_head "undershoot detectors, trim_search in Icarus" $settings]
    lappend lines "" "* tester" "Iload vdd_a vss_a 0" \
        "Bvref vref_source vss_a V = [format %.11g $level] - [format %.6g [expr {$level - $shifted}]] * v(vref_shift_l)" \
        "Rvref vref_source vref 100"

    lappend lines "" "* trim_search and its bridges" \
        ".model uv_bridge adc_bridge(in_low=[format %.4g [expr {0.5 * $vdd}]] in_high=[format %.4g [expr {0.5 * $vdd}]] rise_delay=[format %.3g $bridge_delay] fall_delay=[format %.3g $bridge_delay])" \
        ".model logic_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=[format %.3g $logic_edge] t_fall=[format %.3g $logic_edge])" \
        ".model tester d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=[format %.3g $cosim_delay]" \
        "Auv \[uv0 uv1 uv2 uv3\] \[uv0_d uv1_d uv2_d uv3_d\] uv_bridge" \
        "Atester \[uv0_d uv1_d uv2_d uv3_d\] \[$digital\] tester" \
        "Alogic \[$digital\] \[$levels\] logic_bridge"
    for {set comparator 0} {$comparator < 4} {incr comparator} {
        lappend lines "Xlogic$comparator t${comparator}0 t${comparator}1 t${comparator}2 t${comparator}3\
            trim${comparator}_0_l trim${comparator}_1_l trim${comparator}_2_l trim${comparator}_3_l vdd_a vss_a logic_pins"
    }

    # With an A device in the circuit, XSPICE lowers trtol from 7 to 1 for
    # every device, and the first run stopped at 297 ns with a time step too
    # small. xtrtol keeps the 7 that the trim bench runs with.
    lappend lines "" ".tran [format %.3g $step] [format %.6g $stop]" \
        ".save [join [lmap name $levels {string cat v( $name )}]] v(uv0) v(uv1) v(uv2) v(uv3) v(vref) v(vdd_a) v(vss_a)" \
        ".control" "set xtrtol=7" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata $::env(SIGNOFF_DIR)/cosim.dat [join [lmap name $levels {string cat v( $name )}]]\
            v(uv0,vss_a) v(uv1,vss_a) v(uv2,vss_a) v(uv3,vss_a) v(vref,vss_a)" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# A log that shows the cosim not running as meant fails.
proc cosim::check_log {text} {
    foreach pattern {
        {mismatched XSPICE/co-simulator [a-z]+ counts[^\n]*}
        {Icarus shim failed[^\n]*}
        {d_cosim failed[^\n]*}
        {Cannot open shared library[^\n]*}
        {ERROR: no entry function[^\n]*}
        {output scheduled with impossible delay[^\n]*}
        {[Ee]vent queue overflow[^\n]*}
        {time reversal[^\n]*}
    } {
        if {[regexp $pattern $text line]} {
            error "cosim: $line"
        }
    }
}

# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------
# Column of a table by its name in the header, v(NODE) or v(NODE,vss_a).
proc cosim::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "cosim: the table has no column $name"
    }
    return [waveform::column $table $index]
}

# Value of a column at a time, from the row at or before it.
proc cosim::value_at {table name at} {
    set times [waveform::column $table 0]
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || $at > [lindex $times end]} {
        error "cosim: [format %.4g $at] s lies outside the table"
    }
    return [lindex [column $table $name] $index]
}

proc cosim::codes_at {table at} {
    return [codes [lmap name [lrange [outputs] 0 15] {value_at $table v(${name}_l) $at}]]
}

# The search's result: the time DONE rose, the codes tried in each step
# (read half a cycle before it ends), the final codes at the end of the
# run, and the step of VREF_TRIM while VREF_SHIFT was high. DONE must rise
# once and stay high, and VREF_SHIFT must rise one step before it.
proc cosim::result {table} {
    variable clock
    variable steps
    set times [waveform::column $table 0]
    set done [column $table v(done_l)]
    set rises [waveform::crossings $times $done 0.5 rise]
    if {[llength $rises] == 0} {
        error "cosim: DONE never rose within [format %.4g [lindex $times end]] s"
    }
    if {[llength $rises] > 1 || [llength [waveform::crossings $times $done 0.5 fall]] > 0} {
        error "cosim: DONE rose [llength $rises] times or fell again"
    }
    set finish [lindex $rises 0]
    set period [step_time]

    set trials {}
    for {set index 1} {$index <= $steps} {incr index} {
        lappend trials [codes_at $table [expr {$finish - ($steps - $index) * $period - 0.5 * $clock}]]
    }
    if {[bit [value_at $table v(done_l) [lindex $times end]]] != 1} {
        error "cosim: DONE is low at the end of the run"
    }
    set codes [codes_at $table [lindex $times end]]

    set shift [column $table v(vref_shift_l)]
    set raised [waveform::crossings $times $shift 0.5 rise]
    if {[llength $raised] != 1 || abs([lindex $raised 0] - ($finish - $period)) > 0.5 * $clock} {
        error "cosim: VREF_SHIFT did not rise once, one step before DONE"
    }
    set vref [column $table v(vref,vss_a)]
    set before [waveform::average $times $vref [expr {[lindex $raised 0] - 2.5 * $clock}] [expr {[lindex $raised 0] - 0.5 * $clock}]]
    set during [waveform::average $times $vref [expr {$finish - 2.5 * $clock}] [expr {$finish - 0.5 * $clock}]]
    return [dict create done $finish trials $trials codes $codes shift [expr {$during - $before}]]
}

# The measured VREF_TRIM step must be half an LSB down.
proc cosim::check_shift {shift} {
    variable shift_tolerance
    set expected [expr {-0.5 * $detector::lsb_input}]
    if {abs($shift - $expected) > $shift_tolerance * abs($expected)} {
        error [format "cosim: VREF_TRIM moved %.3f mV under VREF_SHIFT, not %.3f mV" \
            [expr {1e3 * $shift}] [expr {1e3 * $expected}]]
    }
}

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
# CPU seconds of a process and its waited children, from a line of
# /proc/PID/stat and the clock ticks a second.
proc cosim::cpu_seconds {line ticks} {
    set close [string last ")" $line]
    if {$close < 0} {
        error "cosim: '$line' is no process status line"
    }
    set fields [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    # user, system, children's user and system: fields 14 to 17 of the line
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "cosim: the process status line is cut short"
    }
    set total 0
    foreach value $times {
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "cosim: the process status line has '$value' for a CPU time"
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

proc cosim::cpu_now {} {
    set handle [open /proc/[pid]/stat r]
    set line [read $handle]
    close $handle
    return [cpu_seconds $line [exec getconf CLK_TCK]]
}

proc cosim::commit {} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain]] ne ""} {
        append commit -dirty
    }
    return $commit
}

# Prints a line and appends it to the record.
proc cosim::report {record line} {
    puts $line
    flush stdout
    set handle [open $record a]
    puts $handle $line
    close $handle
}

proc cosim::start_record {record} {
    if {[file exists $record]} return
    file mkdir [file dirname $record]
    set handle [open $record w]
    puts $handle "# Written by scripts/cosim.tcl (make cosim): trim_search in Icarus through"
    puts $handle "# ngspice's d_cosim, against sense_divider and detector_core extracted, at"
    puts $handle "# tt on one mismatch sample, with SETTLE_CYCLES = 4. Each run appends its"
    puts $handle "# codes, trip points after trim at tt and CPU time, or its error."
    close $handle
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# Header of the sample: the typical corner with mismatch, seeded by the
# sample's number, and the sign-off's own solver options.
proc cosim::header {sample} {
    variable root
    set handle [open [file join $root signoff cuadecap.toml] r]
    set text [read $handle]
    close $handle
    if {![regexp {\[spice\]\s*\noptions\s*=\s*"([^"]*)"} $text -> options]} {
        error "cosim: signoff/cuadecap.toml gives no \[spice\] options"
    }
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    return [join [list "* tt sample $sample" \
        ".lib $models/cornerMOSlv.lib mos_tt_mismatch" \
        ".lib $models/cornerMOShv.lib mos_tt_mismatch" \
        ".lib $models/cornerRES.lib res_typ_mismatch" \
        ".lib $models/cornerCAP.lib cap_typ_mismatch" \
        ".lib $models/cornerHBT.lib hbt_typ_mismatch" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=$sample $options" \
        ".temp 27" ".param vdd=1.2" ".param vddh=3.3"] "\n"]
}

proc cosim::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Header, netlist, ngspice settings and corner for the detector procedures,
# all in the run folder.
proc cosim::prepare {folder sample} {
    variable root
    set core [file join $root build layout detector_core.merged.spice]
    if {![file exists $core]} {
        error "cosim: no $core; run make extraction"
    }
    file delete -force $folder
    file mkdir $folder
    write [file join $folder header.spice] [header $sample]
    write [file join $folder cells.spice] [join [list "* detector_core extracted, sense_divider schematic" \
        ".include \"$core\"" ".include \"[file join $root cells sense_divider.sp]\""] "\n"]
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    write [file join $folder .spiceinit] [join [list "set num_threads=1" "set ng_nomodcheck" \
        "set norefvalue" "set numdgt=10" \
        "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" \
        "osdi $osdi/r3_cmc.osdi"] "\n"]
    array set ::env [list SPICE_USERINIT_DIR $folder SIGNOFF_DIR $folder \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
        SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_VDDH 3.3 SIGNOFF_TEMP 27 \
        SIGNOFF_CAP typ SIGNOFF_RES typ SIGNOFF_HBT typ SIGNOFF_SEED $sample]
}

proc cosim::run {record} {
    variable root
    variable corner
    variable sample
    variable settle_cycles
    if {[catch {
        set commit [commit]
        start_record $record
        report $record ""
        report $record "run on commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
        report $record "corner = $corner"
        report $record "sample = $sample"
        report $record "settle_cycles = $settle_cycles"

        set folder [file join $root build cosim]
        prepare $folder $sample
        set image [compile $folder]

        # trim condition, as the trim bench sets it
        set corner_settings [detector::conditions]
        set nominal [dict merge $corner_settings {temp 27 vdd 1.2 rail 1.2 vddh 3.3 trim_mode 1 enable 0}]
        set reference [detector::read_reference [dict merge $nominal {enable 1}]]
        report $record [format "vref_read_mv = %.4f" [expr {$reference * 1e3}]]

        # search by the logic, with the pins of code_pins left open
        dict set nominal codes {-1 -1 -1 -1}
        set log [detector::run_deck cosim [deck $nominal $reference $image]]
        check_log $log
        set found [result [waveform::read [file join $folder cosim.dat]]]
        foreach trial [dict get $found trials] index {1 2 3 4 5} {
            report $record "trial$index = $trial"
        }
        report $record [format "done_ns = %.2f" [expr {1e9 * [dict get $found done]}]]
        report $record [format "vref_shift_mv = %.4f" [expr {1e3 * [dict get $found shift]}]]
        check_shift [dict get $found shift]
        set codes [dict get $found codes]
        foreach code $codes index {0 1 2 3} {
            report $record "code$index = $code"
        }

        # trip points at the corner with the logic's codes
        dict set corner_settings codes $codes
        dict set corner_settings vref 0
        set trip [detector::trip_run $corner_settings]
        foreach value [dict get $trip trips] index {0 1 2 3} {
            report $record [format "trip%d_mv = %.3f" $index [expr {1e3 * $value}]]
        }
    } message]} {
        if {[catch {report $record "error: $message"}]} {
            puts stderr "error: $message"
        }
        catch {report $record [format "cpu_minutes = %.1f" [expr {[cpu_now] / 60.0}]]}
        return 1
    }
    report $record [format "cpu_minutes = %.1f" [expr {[cpu_now] / 60.0}]]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "cosim.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: cosim.tcl RECORD (make cosim appends to runs/cosim.txt)"
        exit 2
    }
    exit [cosim::run [lindex $argv 0]]
}
