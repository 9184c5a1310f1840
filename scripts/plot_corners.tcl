#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_corners.tcl    droop waveforms at each corner's worst offset
# ---------------------------------------------------------------------------
package require csv
source [file join [file dirname [info script]] waveform.tcl]

namespace eval corners {
    variable corners {tt ss_cold ss_hot ff_hot}
}

# ---------------------------------------------------------------------------
# Sign-off values
# ---------------------------------------------------------------------------
# Lines of a sign-off values.csv as a list of dicts (row, where, value).
# Every line must hold one field a column of the header. A where field
# such as "tt, 3sigma of 20 samples" comes quoted.
proc corners::values {path} {
    if {![file exists $path]} {
        error "corners: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [csv::split [lindex $lines 0]]
    foreach name {row where value} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "corners: $path has no column $name"
        }
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "corners: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        lappend found [dict create row [lindex $fields $column(row)] \
            where [lindex $fields $column(where)] value [lindex $fields $column(value)]]
    }
    return $found
}

# Largest value of a row at one corner over the step offsets: returns the
# offset as written in the results and the value.
proc corners::worst {values row corner} {
    set best {}
    foreach entry $values {
        if {[dict get $entry row] ne $row} continue
        set where [dict get $entry where]
        if {![regexp {^(\S+) step_offset_ps=(\S+)$} $where -> at offset]} {
            error "corners: $row at '$where' names no corner and step offset"
        }
        if {$at ne $corner} continue
        set value [dict get $entry value]
        if {![string is double -strict $value] || ![string is double -strict $offset]} {
            error "corners: $row at '$where' reads '$value'"
        }
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $offset $value]
        }
    }
    if {$best eq {}} {
        error "corners: no $row at $corner"
    }
    return $best
}

# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
proc corners::plot {folder image} {
    variable corners
    set values [values [file join $folder values.csv]]

    set panels {}
    foreach corner $corners {
        lassign [worst $values droop_ratio $corner] offset ratio
        set data [file join $folder droop ${corner}_step_offset_ps_$offset droop.dat]
        set table [waveform::read $data]
        set times [waveform::column $table 0]
        set start [waveform::crossing $times [waveform::column $table 3] 0.01 rise]
        puts [format "%-8s step offset %6s ps  droop ratio %.4f  %s" $corner $offset $ratio $data]
        lappend panels [list $corner $offset $ratio $data $start]
    }

    set lines [list \
        "set terminal pngcairo noenhanced size 900,640 font 'sans,9'" \
        "set output '$image'" \
        "set multiplot layout 2,2" \
        "set xrange \[-2:30\]" \
        "set grid" \
        "set key bottom right" \
        "set xlabel 'time after the load step (ns)'" \
        "set ylabel 'VDD - VSS at the die (V)'"]
    foreach panel $panels {
        lassign $panel corner offset ratio data start
        lappend lines \
            [format "set title '%s, step offset %g ps, droop ratio %.3f'" $corner $offset $ratio] \
            "plot '$data' every ::1 using ((\$1-$start)*1e9):2 with lines lw 2 title 'active', \
                  '' every ::1 using ((\$1-$start)*1e9):3 with lines lw 2 title 'passive'"
    }
    lappend lines "unset multiplot"

    set handle [open "|gnuplot" w]
    puts $handle [join $lines "\n"]
    if {[catch {close $handle} message]} {
        error "gnuplot: $message"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "plot_corners.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plot_corners.tcl SPEC_FOLDER OUTPUT_PNG"
        exit 2
    }
    if {[catch {corners::plot {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts "wrote [lindex $argv 1]"
}
