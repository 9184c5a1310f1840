#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweep.tcl    crossed supplies and corners, recorded under runs/
# ---------------------------------------------------------------------------
# The locked corners move VDD and VDDH together, and passives with the
# transistors. These runs cross them, outside the sign-off, and append what
# each bench prints to runs/, failures included. A run that prints no
# figures is a failure and fails the sweep; a missed row is recorded.
# The model part records the real-number model's long load records at the
# locked corners, from the parameters that model_sweep writes there.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts model_records.tcl]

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

    # model records
    variable model_corners {tt ss_cold ss_hot ff_hot}
    variable scenarios     {train release resonance recovery}
    variable records       runs/model_records.txt
    variable model_folder  build/sweep/model
    variable binary        build/model/Vcuadecap_bench
    variable at_once       2
}

# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
# Runs one signoff sim command and returns its figure and row lines, with
# the count of runs that printed no figures.
proc sweep::run {command bench expected} {
    catch {exec {*}$command 2>@1} output
    lassign [printed $output $bench] lines figures
    return [list $lines [expr {max(0, $expected - $figures)}]]
}

# Figure, row and error lines of a bench's output, and the count of figure
# lines among them.
proc sweep::printed {output bench} {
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
    return [list $lines $figures]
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

# ---------------------------------------------------------------------------
# Model records
# ---------------------------------------------------------------------------
# VDD and VDDH of a locked corner, from the limits file.
proc sweep::corner_supplies {corner {path signoff/cuadecap.limits.toml}} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set blocks {}
    set block {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend blocks $block
            }
            set inside [expr {[string trim $line] eq {[[corner]]}}]
            set block {}
        } elseif {$inside} {
            append block $line "\n"
        }
    }
    if {$inside} {
        lappend blocks $block
    }
    foreach block $blocks {
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> name] || $name ne $corner} continue
        if {![regexp -line {^\s*vdd\s*=\s*([0-9.]+)\s*$} $block -> vdd]
            || ![regexp -line {^\s*params\s*=\s*\{.*\mvddh\s*=\s*([0-9.]+)} $block -> vddh]} {
            error "sweep: corner $corner has no vdd or no vddh in $path"
        }
        return [list $vdd $vddh]
    }
    error "sweep: no corner $corner in $path"
}

proc sweep::commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain]] ne ""} {
        append commit " (dirty)"
    }
    return $commit
}

# Runs model_sweep at every corner, at_once at a time, each in its own out
# folder, and returns each corner's output and exit status.
proc sweep::characterise {corners} {
    variable config
    variable model_folder
    variable at_once
    variable finished
    variable outputs
    array unset outputs
    set queue $corners
    set running 0
    set results [dict create]
    while {[llength $queue] || $running} {
        while {$running < $at_once && [llength $queue]} {
            set queue [lassign $queue corner]
            set out [file join $model_folder $corner signoff]
            set outputs($corner) ""
            set pipe [open [list |signoff sim $config model_sweep --corner $corner --out $out 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list sweep::collect $corner $pipe]
            incr running
        }
        vwait ::sweep::finished
        lassign $finished corner status
        dict set results $corner [list $outputs($corner) $status]
        incr running -1
    }
    return $results
}

proc sweep::collect {corner pipe} {
    variable outputs
    variable finished
    append outputs($corner) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    if {$status} {
        append outputs($corner) "\n$message"
    }
    set finished [list $corner $status]
}

# One scenario of the model at a corner's supplies, measured; returns its
# figures as name=value pairs.
proc sweep::scenario {corner scenario parameters vdd vddh} {
    variable model_folder
    variable binary
    set table [file join $model_folder $corner $scenario.dat]
    file delete $table
    exec $binary +cuadecap_params=$parameters +table=$table +scenario=$scenario \
        +step_offset_ps=0 +vdd=$vdd +vddh=$vddh +record_ps=20
    set figures [records::$scenario [waveform::read $table]]
    set pairs {}
    dict for {name value} $figures {
        lappend pairs [format "%s=%.5g" $name $value]
    }
    return [join $pairs ", "]
}

proc sweep::model {} {
    variable model_corners
    variable scenarios
    variable records
    variable model_folder
    variable binary
    if {![file executable $binary]} {
        error "sweep: no model binary $binary; run make model"
    }
    # the tree's state before the records file is touched
    set commit [commit]
    if {![file exists $records]} {
        record $records [list \
            "# Long load records of the real-number model at the locked corners, appended by" \
            "# make records (scripts/sweep.tcl model). At each corner model_sweep characterises" \
            "# the blocks (detector_core extracted) and writes the model's parameters, and the" \
            "# model runs its train, release, resonance and recovery scenarios at the corner's" \
            "# supplies, measured by scripts/model_records.tcl. Every figure here is the model's."]
    }
    set stamp [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M}]
    record $records [list "# written by scripts/sweep.tcl on commit $commit, $stamp UTC"]

    file mkdir $model_folder
    set results [characterise $model_corners]
    set failed 0
    foreach corner $model_corners {
        lassign [dict get $results $corner] output status
        set out [file join $model_folder $corner signoff]
        set parameters [file join $out spec model_sweep $corner parameters.txt]
        lassign [printed $output model_sweep] lines figures
        set lines [linsert $lines 0 "corner $corner, model_sweep run in $out"]
        if {$figures == 0 || ![file exists $parameters]} {
            if {[llength $lines] == 1} {
                set last [lrange [split [string trim $output] "\n"] end-4 end]
                lappend lines "model_sweep $corner output ends: [join $last { / }]"
            }
            lappend lines "model_sweep $corner failed with status $status" \
                "model $corner: no records, for want of the model_sweep run's parameters"
            record $records $lines
            incr failed [expr {1 + [llength $scenarios]}]
            continue
        }
        if {[catch {corner_supplies $corner} supplies]} {
            lappend lines "model $corner failed: $supplies"
            record $records $lines
            incr failed [llength $scenarios]
            continue
        }
        lassign $supplies vdd vddh
        foreach scenario $scenarios {
            set settings "vdd=$vdd vddh=$vddh step_offset_ps=0"
            if {[catch {scenario $corner $scenario $parameters $vdd $vddh} figures]} {
                lappend lines "model $scenario $corner $settings failed: [string map {\n { / }} $figures]"
                incr failed
            } else {
                lappend lines "model $scenario $corner $settings: $figures"
            }
        }
        record $records $lines
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    set parts [expr {$argc ? $argv : {supplies corners model}}]
    file mkdir runs
    set failed 0
    foreach part $parts {
        if {$part ni {supplies corners model}} {
            puts stderr "usage: sweep.tcl ?supplies? ?corners? ?model?"
            exit 2
        }
        if {[catch {sweep::$part} count]} {
            puts stderr "sweep: $part: $count"
            incr failed
            continue
        }
        incr failed $count
    }
    puts "sweep: $failed runs failed or printed no figures; recorded under runs/"
    exit [expr {$failed > 0}]
}
