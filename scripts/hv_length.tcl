#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# hv_length.tcl    thick-oxide gate lengths against the 3.3 V rating
# ---------------------------------------------------------------------------
# The kit rates 3.3 V on sg13_hv devices only from these lengths on, and
# every sg13_hv device of the macro sits on the high rail.
namespace eval hv_length {
    variable shortest [dict create sg13_hv_nmos 0.6e-6 sg13_hv_pmos 0.5e-6]
    # the kit's default length when an instance gives none
    variable default 0.34e-6
}

proc hv_length::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "hv_length: '$text' is no length"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Lines of a SPICE file with continuations joined and comments dropped.
proc hv_length::statements {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {\s[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$joined eq {}} {
                error "hv_length: $path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Returns a list of faults, one a device: file, instance, model, length.
proc hv_length::faults {paths} {
    variable shortest
    variable default
    set found {}
    foreach path $paths {
        foreach statement [statements $path] {
            set words [regexp -all -inline {\S+} $statement]
            if {![string match -nocase x* [lindex $words 0]]} continue
            set model {}
            set length $default
            foreach word [lrange $words 1 end] {
                if {[dict exists $shortest [string tolower $word]]} {
                    set model [string tolower $word]
                } elseif {[regexp -nocase {^l=(.*)$} $word -> text]} {
                    set length [value $text]
                }
            }
            if {$model ne "" && $length < [dict get $shortest $model] - 1e-12} {
                lappend found [list [file tail $path] [lindex $words 0] $model $length]
            }
        }
    }
    return $found
}

if {[info exists argv0] && [file tail $argv0] eq "hv_length.tcl"} {
    if {$argc == 0} {
        puts stderr "usage: hv_length.tcl FILE ..."
        exit 2
    }
    if {[catch {hv_length::faults $argv} faults]} {
        puts stderr "Error: $faults"
        exit 2
    }
    foreach fault $faults {
        lassign $fault file instance model length
        puts [format "%s: %s %s has L = %.3g um" $file $instance $model [expr {$length * 1e6}]]
    }
    puts "hv_length: [llength $faults] short thick-oxide devices in [llength $argv] files"
    exit [expr {[llength $faults] > 0}]
}
