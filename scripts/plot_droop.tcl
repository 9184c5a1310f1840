#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plot_droop.tcl    droop bench waveforms as a small PNG
# ---------------------------------------------------------------------------
# Plots die VDD minus VSS for both cases, the four switch gates and the four
# slices' top plates, from the droop bench's droop.dat. Needs gnuplot.
source [file join [file dirname [info script]] waveform.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_droop.tcl DROOP_DAT OUTPUT_PNG"
    exit 2
}
lassign $argv data image

# check the table before plotting it
if {[catch {waveform::read $data} table]} {
    puts stderr "Error: $table"
    exit 1
}
set times [waveform::column $table 0]
set start [waveform::crossing $times [waveform::column $table 3] 0.01 rise]

set script [join [list \
    "set terminal pngcairo size 800,760 font 'sans,10'" \
    "set output '$image'" \
    "set multiplot layout 3,1" \
    "set xrange \[-4:30\]" \
    "set grid" \
    "set ylabel 'VDD - VSS (V)'" \
    "set key bottom right" \
    "plot '$data' every ::1 using ((\$1-$start)*1e9):2 with lines lw 2 title 'active', \
          '' every ::1 using ((\$1-$start)*1e9):3 with lines lw 2 title 'passive'" \
    "set ylabel 'switch gate (V)'" \
    "set key top right" \
    "plot for \[i=5:8\] '$data' every ::1 using ((\$1-$start)*1e9):i with lines title sprintf('GN%d', i-5)" \
    "set xlabel 'time after the load step (ns)'" \
    "set ylabel 'slice top plate (V)'" \
    "set key bottom right" \
    "plot for \[i=11:14\] '$data' every ::1 using ((\$1-$start)*1e9):i with lines title sprintf('CT%d', i-11)" \
    "unset multiplot"] "\n"]

set handle [open "|gnuplot" w]
puts $handle $script
if {[catch {close $handle} message]} {
    puts stderr "Error: gnuplot: $message"
    exit 1
}
puts "wrote $image"
