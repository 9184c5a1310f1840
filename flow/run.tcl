#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    place and route trim_search, report slack and violations
# ---------------------------------------------------------------------------
namespace eval trimflow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work build/trim_flow
    variable platform ihp-sg13g2
    variable design trim_search
    variable corner_libs {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# ---------------------------------------------------------------------------
# Reading the reports
# ---------------------------------------------------------------------------
# Worst setup slack of one corner, in ns, from lines "worst_slack CORNER X".
proc trimflow::worst_slack {text corner} {
    set worst {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] ne "worst_slack" || [lindex $line 1] ne $corner} continue
        set value [lindex $line 2]
        if {[llength $line] != 3 || ![string is double -strict $value]} {
            error "trimflow: unreadable slack line '$line'"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "trimflow: no slack for the $corner corner"
    }
    return $worst
}

# Violations left by the detailed router, from its last iteration.
proc trimflow::route_violations {text} {
    set count {}
    foreach line [split $text "\n"] {
        if {[regexp {Number of violations\s*=\s*(\S*?)\.?\s*$} $line -> value]} {
            if {![string is digit -strict $value]} {
                error "trimflow: unreadable violation count '$line'"
            }
            set count $value
        }
    }
    if {$count eq ""} {
        error "trimflow: the routing log gives no violation count"
    }
    return $count
}

# Markers in the KLayout DRC database, as a dict of rule and count. The
# database must be complete, and every marker must name its rule.
proc trimflow::drc_markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "trimflow: the DRC database is missing or cut short"
    }
    set markers [dict create]
    set items [regexp -all -inline {<item>.*?</item>} $text]
    if {[llength $items] != [regexp -all {<item>} $text]} {
        error "trimflow: the DRC database holds an unclosed marker"
    }
    foreach item $items {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "trimflow: a DRC marker names no rule"
        }
        dict incr markers $rule
    }
    return $markers
}

# Global and 800 um window densities of Activ, GatPoly and the metals are
# rules of the filled chip, which a block far smaller than the window cannot
# meet alone. They are counted apart, and every other rule counts.
proc trimflow::chip_rule {rule} {
    return [regexp {^(AFil\.g\S*|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d)$} $rule]
}

proc trimflow::block_violations {markers} {
    set count 0
    dict for {rule number} $markers {
        if {![chip_rule $rule]} {
            incr count $number
        }
    }
    return $count
}

proc trimflow::read_text {path} {
    if {![file readable $path]} {
        error "trimflow: missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Flow and timing
# ---------------------------------------------------------------------------
proc trimflow::run_flow {flow_home} {
    variable root
    variable work
    set folder [file join $root $work]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder flow.log]
    if {[catch {
        exec make -C $folder -f [file join $flow_home Makefile] \
            FLOW_HOME=$flow_home WORK_HOME=$folder \
            DESIGN_CONFIG=[file join $root flow config.mk] finish drc >$log 2>@1
    }]} {
        error "trimflow: the flow stopped; see $log"
    }
    return $folder
}

# Timing of the routed block with its extracted parasitics, one corner at a
# time in one session, derated by 5% as the SDC says.
proc trimflow::timing {folder flow_home} {
    variable platform
    variable design
    variable corner_libs
    set results [file join $folder results $platform $design base]
    set libs [file join $flow_home platforms $platform lib]
    set script [list "read_db [file join $results 6_final.odb]" \
        "define_corners [dict keys $corner_libs]"]
    dict for {corner lib} $corner_libs {
        lappend script "read_liberty -corner $corner [file join $libs $lib]"
    }
    lappend script "read_sdc [file join $results 6_final.sdc]"
    dict for {corner lib} $corner_libs {
        lappend script "read_spef -corner $corner [file join $results 6_final.spef]"
    }
    lappend script "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -late 1.05" "set_timing_derate -early 0.95"
    dict for {corner lib} $corner_libs {
        lappend script "puts \"worst_slack $corner \[format %.4f \[sta::worst_slack -max -corner $corner\]\]\""
    }
    set path [file join $folder timing.tcl]
    set handle [open $path w]
    puts $handle [join $script "\n"]
    close $handle
    set log [file join $folder timing.log]
    if {[catch {exec openroad -no_init -exit $path >$log 2>@1}]} {
        error "trimflow: OpenROAD timing stopped; see $log"
    }
    return [read_text $log]
}

proc trimflow::main {} {
    variable platform
    variable design
    set flow_home /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set flow_home $::env(FLOW_HOME)
    }
    set folder [run_flow $flow_home]
    set report [timing $folder $flow_home]

    set route_log [file join $folder logs $platform $design base 5_2_route.log]
    set drc_file [file join $folder reports $platform $design base 6_drc.lyrdb]
    set routing [route_violations [read_text $route_log]]
    set markers [drc_markers [read_text $drc_file]]
    set chip [lsort [lmap rule [dict keys $markers] {expr {[chip_rule $rule] ? $rule : [continue]}}]]

    puts "detailed router: $routing violations"
    puts "KLayout DRC: [block_violations $markers] markers of block rules,\
        [llength $chip] chip density rules left to the filled chip ([join $chip {, }])"
    puts "slack_slow_ns = [worst_slack $report slow]"
    puts "slack_fast_ns = [worst_slack $report fast]"
    puts "route_violations = [expr {$routing + [block_violations $markers]}]"
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {trimflow::main} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
