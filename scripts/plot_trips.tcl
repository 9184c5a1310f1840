#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_trips.tcl    trip points after trim at every corner
# ---------------------------------------------------------------------------
source [file join [file dirname [info script]] plot_corners.tcl]

namespace eval trips {
    variable corners     {tt ss_cold ss_hot ff_hot}
    variable comparators 4
    variable limits      {-26 -14}
}

# Trip points of the trip_point row as a dict: corner -> sample -> list of
# the comparators' trip points in mV. The sign-off writes a sample's values
# in the order that the bench prints them, comparator 0 first. Every corner
# must be there, and every sample must hold one value a comparator.
proc trips::read {path} {
    variable corners
    variable comparators
    set found [dict create]
    foreach entry [corners::values $path] {
        if {[dict get $entry row] ne "trip_point"} continue
        set where [dict get $entry where]
        if {![regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample]} {
            error "trips: trip_point at '$where' names no corner and sample"
        }
        set value [dict get $entry value]
        if {![string is double -strict $value]} {
            error "trips: trip_point at '$where' reads '$value'"
        }
        set values {}
        if {[dict exists $found $corner $sample]} {
            set values [dict get $found $corner $sample]
        }
        dict set found $corner $sample [linsert $values end $value]
    }
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            error "trips: no trip_point at $corner"
        }
        dict for {sample values} [dict get $found $corner] {
            if {[llength $values] != $comparators} {
                error "trips: $corner sample $sample has [llength $values] trip points, not $comparators"
            }
        }
    }
    return $found
}

# Lowest and highest trip point and where: a dict with least and most, each
# a list of value, corner, sample and comparator.
proc trips::extremes {trips} {
    set least {}
    set most {}
    dict for {corner samples} $trips {
        dict for {sample values} $samples {
            set comparator 0
            foreach value $values {
                set here [list $value $corner $sample $comparator]
                if {$least eq {} || $value < [lindex $least 0]} {
                    set least $here
                }
                if {$most eq {} || $value > [lindex $most 0]} {
                    set most $here
                }
                incr comparator
            }
        }
    }
    return [dict create least $least most $most]
}

proc trips::plot {path image} {
    variable corners
    variable comparators
    variable limits
    set trips [read $path]

    # one column a comparator, the samples spread across each corner
    set rows {}
    set counts {}
    set index 0
    foreach corner $corners {
        set samples [lsort -integer [dict keys [dict get $trips $corner]]]
        lappend counts "$corner [llength $samples]"
        set slots [expr {[llength $samples] * $comparators}]
        set slot 0
        foreach sample $samples {
            set comparator 0
            foreach value [dict get $trips $corner $sample] {
                set x [expr {$index - 0.35 + 0.7 * ($slot + 0.5) / $slots}]
                lappend rows [format "%.4f %d %s" $x $comparator $value]
                incr slot
                incr comparator
            }
        }
        incr index
    }
    set extremes [extremes $trips]
    foreach kind {least most} {
        lassign [dict get $extremes $kind] value corner sample comparator
        puts [format "%-5s %8.3f mV at %s sample %s, comparator %d" $kind $value $corner $sample $comparator]
    }
    puts "samples: [join $counts {, }]"

    lassign $limits low high
    set tics [join [lmap corner $corners {format {"%s" %d} $corner [lsearch $corners $corner]}] ", "]
    set lines [list \
        "set terminal pngcairo noenhanced size 640,420 font 'sans,9'" \
        "set output '$image'" \
        "\$trips << EOD" {*}$rows "EOD" \
        "set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]" \
        "set yrange \[[expr {$low - 6}]:[expr {$high + 4}]\]" \
        "set xtics ($tics)" \
        "set grid ytics" \
        "set key inside bottom center horizontal maxcols 5 samplen 2" \
        "set ylabel 'trip point from the settled rail (mV)'" \
        "set title 'Trip point after trim, each comparator ([join $counts {, }] samples)'" \
        "plot for \[c=0:[expr {$comparators - 1}]\] \$trips using 1:(\$2 == c ? \$3 : NaN) with points pt 7 ps 0.8 title sprintf('comparator %d', c), \
              $low with lines dt 2 lw 2 lc 'black' title 'limits', \
              $high with lines dt 2 lw 2 lc 'black' notitle"]

    set handle [open "|gnuplot" w]
    puts $handle [join $lines "\n"]
    if {[catch {close $handle} message]} {
        error "gnuplot: $message"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "plot_trips.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plot_trips.tcl VALUES_CSV OUTPUT_PNG"
        exit 2
    }
    if {[catch {trips::plot {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts "wrote [lindex $argv 1]"
}
