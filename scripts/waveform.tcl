# ---------------------------------------------------------------------------
# waveform.tcl    reading and measuring ngspice wrdata tables
# ---------------------------------------------------------------------------
namespace eval waveform {}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
# A table is a dict: names (column names) and columns (a list of lists).
# Every line after the header must hold exactly one number a column, and
# time must rise, or the file is refused.
proc waveform::read {path} {
    if {![file exists $path]} {
        error "waveform: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform: $path holds no waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set last -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "waveform: $path line $row has [llength $values] values, not $count"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "waveform: $path line $row has '$value', which is no number"
            }
        }
        set time [lindex $values 0]
        if {$time < $last} {
            error "waveform: $path line $row goes back in time"
        }
        set last $time
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
    }
    return [dict create names $names columns $columns]
}

proc waveform::column {table index} {
    set columns [dict get $table columns]
    if {$index >= [llength $columns]} {
        error "waveform: the table has no column $index"
    }
    return [lindex $columns $index]
}

# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
# First time the signal crosses level, in the given direction, by linear
# interpolation. Errors out when it never does.
proc waveform::crossing {times values level {direction rise}} {
    set found [crossings $times $values $level $direction]
    if {[llength $found] == 0} {
        error "waveform: the signal never crosses $level ($direction)"
    }
    return [lindex $found 0]
}

# Every crossing of level in one direction (rise or fall), in order, by
# linear interpolation. Empty where there is none.
proc waveform::crossings {times values level {direction rise}} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {($direction eq "rise" && $before < $level && $after >= $level)
            || ($direction eq "fall" && $before > $level && $after <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $before) / double($after - $before)}]
        }
    }
    return $found
}

# Time average over [from, to] by the trapezoid rule, with the signal taken
# as linear between samples, so a window narrower than the time step reads
# the interpolated mean. The window must lie within the table.
proc waveform::average {times values from to} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "waveform: an average needs two or more samples and one value a time"
    }
    if {!($to > $from)} {
        error "waveform: no samples between $from and $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "waveform: the window $from to $to runs outside the table"
    }
    set area 0.0
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} continue
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($b - $a) * ($va + $vb)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Extreme value and its time over [from, to]: kind is min or max.
proc waveform::extreme {kind times values from to} {
    set best {}
    set when {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$best eq {} || ($kind eq "min" && $value < $best) || ($kind eq "max" && $value > $best)} {
            set best $value
            set when $time
        }
    }
    if {$best eq {}} {
        error "waveform: no samples between $from and $to"
    }
    return [list $best $when]
}

# Largest excursion of a signal outside its rails, both taken against VSS:
# the low rail is zero and the high rail is a column of its own. A signal
# inside its rails gives a negative excursion.
proc waveform::excursion {signal high} {
    if {[llength $signal] != [llength $high] || [llength $signal] == 0} {
        error "waveform: a signal and its rail differ in length"
    }
    set worst {}
    foreach value $signal rail $high {
        set beyond [expr {max($value - $rail, -$value)}]
        if {$worst eq {} || $beyond > $worst} {
            set worst $beyond
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Post-processing entry point
# ---------------------------------------------------------------------------
# Runs figures (a command taking a table) on the file named on the command
# line, relative to SIGNOFF_DIR where that is set, and prints each figure as
# name = value. Any error is printed and ends the script with status 1.
proc waveform::post {script figures arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: $script FILE (relative to SIGNOFF_DIR where set)"
        exit 2
    }
    set path [lindex $arguments 0]
    if {[info exists ::env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {{*}$figures [waveform::read $path]} result]} {
        puts stderr "Error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
