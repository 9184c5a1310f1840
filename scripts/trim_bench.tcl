#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_bench.tcl    runs a trim_search testbench in Icarus
# ---------------------------------------------------------------------------
namespace eval trimbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # bench, top module, sources and the figures it must print
    variable benches {
        logic {
            top     trim_logic_tb
            sources {rtl/trim_search.sv tb/comparator_model.sv tb/trim_logic_tb.sv}
            figures {failures code_error_lsb}
        }
        reset {
            top     trim_reset_tb
            sources {rtl/trim_search.sv tb/trim_reset_tb.sv}
            figures {unknown_outputs}
        }
    }
}

# ---------------------------------------------------------------------------
# Reading the simulation
# ---------------------------------------------------------------------------
# Figures printed as "name = number", as a dict. Each named figure must be
# printed exactly once, as a whole number.
proc trimbench::figures {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![string is integer -strict $value]} {
            error "trimbench: $name reads '$value', not a number"
        }
        if {[dict exists $found $name]} {
            error "trimbench: $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "trimbench: the simulation printed no $name"
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
proc trimbench::run {bench folder} {
    variable root
    variable benches
    if {![dict exists $benches $bench]} {
        error "trimbench: no bench '$bench'; choose one of [join [dict keys $benches] {, }]"
    }
    set top [dict get $benches $bench top]
    set sources {}
    foreach source [dict get $benches $bench sources] {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "trimbench: missing $source"
        }
        lappend sources $path
    }

    file mkdir $folder
    set image [file join $folder $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        error "trimbench: iverilog stopped on $bench:\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "trimbench: vvp stopped on $bench:\n$text"
    }
    set handle [open [file join $folder $top.log] w]
    puts -nonewline $handle $text
    close $handle
    return [list $text [figures $text [dict get $benches $bench figures]]]
}

proc trimbench::main {bench} {
    set folder [file join build trim_bench]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    }
    lassign [run $bench $folder] text found
    foreach line [split $text "\n"] {
        if {![regexp {^\s*\w+\s*=} $line] && [string trim $line] ne ""
            && ![string match "*\$finish called*" $line]} {
            puts $line
        }
    }
    dict for {name value} $found {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "trim_bench.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: trim_bench.tcl logic|reset"
        exit 2
    }
    if {[catch {trimbench::main [lindex $argv 0]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
