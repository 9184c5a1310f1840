#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    runs every project test and prints one closing line
# ---------------------------------------------------------------------------
# Each test file runs in its own tclsh, so one file's state cannot mask
# another's failure. Known misses are listed in tests/misses and printed, and
# they do not fail the run.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $here test_*.tcl]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$total == 0 || $skip > 0} {
        lappend broken "$name (ran $total, skipped $skip)"
        incr failed
    }
}

set misses [file join $here misses]
if {[file exists $misses]} {
    puts "Known misses, which do not fail the run:"
    set handle [open $misses r]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            puts "  $line"
        }
    }
    close $handle
}

foreach name $broken {
    puts "no result or skipped tests from $name"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
