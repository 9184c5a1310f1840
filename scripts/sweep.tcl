#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweep.tcl    droop runs at the crossed supplies, recorded under runs/
# ---------------------------------------------------------------------------
# The corners move VDD and VDDH together. These runs take slow silicon at
# the highest VDD with the lowest VDDH and fast silicon the other way round,
# at every step offset, and append what the droop bench prints to
# runs/crossed_supplies.txt, failures included.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir runs
set record [open [file join runs crossed_supplies.txt] a]
puts $record "# [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M}] UTC"

set cases {
    ss_cold {vdd=1.26 vddh=3.0}
    ss_hot  {vdd=1.26 vddh=3.0}
    ff_hot  {vdd=1.14 vddh=3.3}
}
set offsets {0 62.5 125 187.5 250 312.5 375 437.5}
set failed 0
foreach {corner supplies} $cases {
    foreach offset $offsets {
        set command [list signoff sim signoff/cuadecap.toml droop --corner $corner]
        foreach setting [concat $supplies step_offset_ps=$offset] {
            lappend command --at $setting
        }
        set status [catch {exec {*}$command 2>@1} output]
        set line [lindex [split $output "\n"] 0]
        puts $record "$corner $supplies step_offset_ps=$offset: $line"
        flush $record
        if {$status} {
            incr failed
        }
    }
}
close $record
puts "sweep: [expr {[llength $cases] / 2 * [llength $offsets]}] runs, $failed failed, recorded in runs/crossed_supplies.txt"
exit [expr {$failed > 0}]
