#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweep.tcl    crossed supplies and corners, recorded under runs/
# ---------------------------------------------------------------------------
# The locked corners move VDD and VDDH together, and passives with the
# transistors. These runs cross them, outside the sign-off, and append what
# each bench prints to runs/, failures included. A run that prints no
# figures is a failure and fails the sweep; a missed row is recorded.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

namespace eval sweep {
    variable config signoff/cuadecap.toml
    variable crossed build/sweep/crossed.toml
    variable offsets {0 62.5 125 187.5 250 312.5 375 437.5}

    # droop runs at the crossed supplies
    variable supplies {
        ss_cold {vdd=1.26 vddh=3.0}
        ss_hot  {vdd=1.26 vddh=3.0}
        ff_hot  {vdd=1.14 vddh=3.3}
    }

    # crossed corners: name, process, temperature, VDD, VDDH, passives
    variable corners {
        ff_hot_low   ff  125 1.14 3.0 bcs
        ss_cold_high ss  -40 1.26 3.0 wcs
        ss_hot_fastrc ss 125 1.14 3.0 bcs
        ff_cold_slowrc ff -40 1.26 3.3 wcs
    }

    # each block's shortest bench
    variable benches {
        divider    {}
        slice      {}
        chain      {}
        comparator {}
        trim       {--samples 0}
        phases     {--at duty=0.45,0.55}
        idle       {}
    }
}

# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
# Runs one signoff sim command and returns its figure and row lines, with
# the count of runs that printed no figures.
proc sweep::run {command bench expected} {
    catch {exec {*}$command 2>@1} output
    set lines {}
    set figures 0
    foreach line [split $output "\n"] {
        if {[regexp "^$bench \\S+.*: \\S+=" $line]} {
            incr figures
            lappend lines $line
        } elseif {[string match "row *" $line] || [regexp -nocase {error|failed} $line]} {
            lappend lines $line
        }
    }
    return [list $lines [expr {max(0, $expected - $figures)}]]
}

proc sweep::record {path lines} {
    set handle [open $path a]
    foreach line $lines {
        puts $handle $line
    }
    close $handle
}

proc sweep::header {path} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set stamp [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M}]
    record $path [list "# written by scripts/sweep.tcl on commit $commit, $stamp UTC, from the schematic with detector_core extracted"]
}

# Crossed corners join the locked ones in a configuration of their own, so
# the rows with no corner list are judged at them too.
proc sweep::write_crossed {} {
    variable config
    variable crossed
    variable corners
    file mkdir [file dirname $crossed]
    set handle [open signoff/cuadecap.limits.toml r]
    set text [read $handle]
    close $handle
    foreach {name process temp vdd vddh passives} $corners {
        append text "\n\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\n"
        append text "vdd     = $vdd\ntemp    = $temp\nres     = \"$passives\"\n"
        append text "cap     = \"$passives\"\nhbt     = \"$passives\"\nparams  = {vddh = $vddh}\n"
    }

    # the project's blocks, benches and rows, without the include and the faults
    set handle [open $config r]
    set skip 0
    foreach line [split [read $handle] "\n"] {
        if {[string match "include*" $line]} continue
        if {$line eq {[[fault]]}} {
            set skip 1
        }
        if {$skip} {
            if {[string trim $line] eq ""} {
                set skip 0
            }
            continue
        }
        append text "$line\n"
    }
    close $handle

    set handle [open $crossed w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
proc sweep::supplies {} {
    variable config
    variable supplies
    variable offsets
    set path runs/crossed_supplies.txt
    header $path
    set failed 0
    foreach {corner settings} $supplies {
        set command [list signoff sim $config droop --corner $corner --at step_offset_ps=[join $offsets ,]]
        foreach setting $settings {
            lappend command --at $setting
        }
        lassign [run $command droop [llength $offsets]] lines missing
        record $path $lines
        incr failed $missing
    }
    return $failed
}

proc sweep::corners {} {
    variable crossed
    variable corners
    variable benches
    write_crossed
    set path runs/crossed_corners.txt
    header $path
    set failed 0
    foreach {name process temp vdd vddh passives} $corners {
        foreach {bench options} $benches {
            set expected [expr {$bench eq "phases" ? 2 : 1}]
            set command [concat [list signoff sim $crossed $bench --corner $name] $options]
            lassign [run $command $bench $expected] lines missing
            record $path $lines
            incr failed $missing
        }
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    set parts [expr {$argc ? $argv : {supplies corners}}]
    file mkdir runs
    set failed 0
    foreach part $parts {
        if {$part ni {supplies corners}} {
            puts stderr "usage: sweep.tcl ?supplies? ?corners?"
            exit 2
        }
        incr failed [sweep::$part]
    }
    puts "sweep: $failed runs printed no figures; recorded under runs/"
    exit [expr {$failed > 0}]
}
