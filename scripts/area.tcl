#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# area.tcl    macro area from the bank outline and device areas
# ---------------------------------------------------------------------------
namespace eval area {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # reference of the specification: 400 pF of passive cap_cmim
    variable reference_pf  400.0
    variable mim_ff_um2    1.5

    # bank floor plan
    variable bank_rows     4

    variable mos       {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable mim       {cap_cmim}
    variable resistors {rppd rhigh rsil}
    # estimated wire loads, whose area the layout factor carries
    variable loads     {cparasitic}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
proc area::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$} $text -> number suffix]} {
        error "area: '$text' is no number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Lines of a SPICE file with continuations joined and comments dropped.
proc area::statements {path} {
    if {![file exists $path]} {
        error "area: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {\s[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$joined eq {}} {
                error "area: $path starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Subcircuits of the given files as a dict: name -> list of instances, each
# a dict of name, cell (model or subcircuit) and params.
proc area::netlist {paths} {
    set cells [dict create]
    foreach path $paths {
        set current {}
        foreach statement [statements $path] {
            set words [regexp -all -inline {\S+} $statement]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$current ne ""} {
                    error "area: $path opens [lindex $words 1] inside $current"
                }
                set current [lindex $words 1]
                if {[dict exists $cells $current]} {
                    error "area: $current is defined twice"
                }
                dict set cells $current {}
            } elseif {$first eq ".ends"} {
                if {$current eq ""} {
                    error "area: $path closes a subcircuit that was never opened"
                }
                set current {}
            } elseif {[string index $first 0] eq "x"} {
                if {$current eq ""} {
                    error "area: $path has [lindex $words 0] outside a subcircuit"
                }
                set params [dict create]
                set cell {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
                        dict set params [string tolower $key] $text
                    } elseif {[dict size $params] > 0} {
                        error "area: $path, [lindex $words 0] has '$word' after its parameters"
                    } else {
                        set cell $word
                    }
                }
                dict lappend cells $current [dict create name [lindex $words 0] cell $cell params $params]
            } elseif {[string index $first 0] ne "."} {
                error "area: $path has '$first', which is no subcircuit instance"
            }
        }
        if {$current ne ""} {
            error "area: $path leaves $current open"
        }
    }
    return $cells
}

# Standard cell areas from a LEF file: macro -> width times height in um2.
proc area::lef {path} {
    if {![file exists $path]} {
        error "area: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [dict create]
    set macro {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "area: $path gives $macro the size '$width BY $height'"
            }
            dict set cells $macro [expr {$width * $height}]
            set macro {}
        }
    }
    if {[dict size $cells] == 0} {
        error "area: $path holds no cell sizes"
    }
    return $cells
}

# Minimum MIM spacing, rule MIM.b of the kit's layout rules, from the rule
# values that the kit's KLayout DRC deck reads (key Mim_b), in um.
proc area::mim_space {path} {
    if {![file exists $path]} {
        error "area: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline {"Mim_b"\s*:\s*([^,\s]+)} $text]
    if {[llength $found] != 2} {
        error "area: $path gives Mim_b [expr {[llength $found] / 2}] times, not once"
    }
    set space [lindex $found 1]
    if {![string is double -strict $space] || $space <= 0} {
        error "area: $path gives Mim_b as '$space'"
    }
    return $space
}

# ---------------------------------------------------------------------------
# Device areas
# ---------------------------------------------------------------------------
proc area::param {instance key {default {}}} {
    set params [dict get $instance params]
    if {[dict exists $params $key]} {
        return [value [dict get $params $key]]
    }
    if {$default eq {}} {
        error "area: [dict get $instance name] ([dict get $instance cell]) has no $key"
    }
    return $default
}

# Device area of one subcircuit in um2, split into mim, other (MOS and
# resistors) and cells (standard cells at their LEF size), with every level
# below it. The kit's w is the total width of all ng fingers, and as and ad
# are totals too, so ng multiplies nothing.
proc area::device_area {cells standard name {stack {}}} {
    variable mos
    variable mim
    variable resistors
    variable loads
    if {$name in $stack} {
        error "area: $name contains itself"
    }
    if {![dict exists $cells $name]} {
        error "area: no subcircuit $name"
    }
    set total [dict create mim 0.0 other 0.0 cells 0.0]
    foreach instance [dict get $cells $name] {
        set cell [string tolower [dict get $instance cell]]
        set count [param $instance m 1]
        if {$count <= 0 || $count != round($count)} {
            error "area: [dict get $instance name] has m = $count"
        }
        if {$cell in $mos} {
            set fingers [param $instance ng 1]
            if {$fingers < 1 || $fingers != round($fingers)} {
                error "area: [dict get $instance name] has ng = $fingers"
            }
            set gate [expr {[param $instance w] * [param $instance l] * 1e12}]
            set diffusion [expr {([param $instance as 0.0] + [param $instance ad 0.0]) * 1e12}]
            set kind other
            set size [expr {$gate + $diffusion}]
        } elseif {$cell in $mim || $cell in $resistors} {
            set kind [expr {$cell in $mim ? "mim" : "other"}]
            set size [expr {[param $instance w] * [param $instance l] * 1e12}]
        } elseif {$cell in $loads} {
            continue
        } elseif {[dict exists $standard [dict get $instance cell]]} {
            set kind cells
            set size [dict get $standard [dict get $instance cell]]
        } elseif {[dict exists $cells [dict get $instance cell]]} {
            set below [device_area $cells $standard [dict get $instance cell] [linsert $stack end $name]]
            foreach kind {mim other cells} {
                dict set total $kind [expr {[dict get $total $kind] + $count * [dict get $below $kind]}]
            }
            continue
        } else {
            error "area: [dict get $instance name] in $name is a '[dict get $instance cell]', which has no area rule"
        }
        if {$size <= 0} {
            error "area: [dict get $instance name] has no area"
        }
        dict set total $kind [expr {[dict get $total $kind] + $count * $size}]
    }
    return $total
}

# MIM squares of one subcircuit: count and side in um. Every square must
# have the same side.
proc area::squares {cells name} {
    variable mim
    set side {}
    set count 0
    foreach instance [dict get $cells $name] {
        if {[string tolower [dict get $instance cell]] ni $mim} continue
        set width [expr {[param $instance w] * 1e6}]
        set length [expr {[param $instance l] * 1e6}]
        if {abs($width - $length) > 1e-6 || ($side ne {} && abs($width - $side) > 1e-6)} {
            error "area: the MIM of $name is not one size of square"
        }
        set side $width
        incr count [expr {int([param $instance m 1])}]
    }
    if {$count == 0} {
        error "area: $name holds no MIM"
    }
    return [list $count $side]
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Outline of count squares of side um in rows rows, spaced by space um:
# returns width and height, the width along a row.
proc area::bank_outline {count side space rows} {
    if {$count % $rows != 0} {
        error "area: $count squares do not make $rows equal rows"
    }
    set columns [expr {$count / $rows}]
    return [list [expr {$columns * $side + ($columns - 1) * $space}] \
                 [expr {$rows * $side + ($rows - 1) * $space}]]
}

# An outline fits inside another in either orientation.
proc area::fits {width height outer_width outer_height} {
    return [expr {($width <= $outer_width && $height <= $outer_height)
                  || ($height <= $outer_width && $width <= $outer_height)}]
}

# Drawn area over device area, after the MIM and standard cells that the
# layout holds at their own size: an estimate of this form then gives the
# drawn block its drawn area back.
proc area::layout_factor {drawn devices} {
    set routed [expr {$drawn - [dict get $devices mim] - [dict get $devices cells]}]
    if {[dict get $devices other] <= 0 || $routed <= 0} {
        error "area: the drawn block leaves no area for its devices"
    }
    return [expr {$routed / [dict get $devices other]}]
}

# Places the blocks, a list of dicts (name, count, mim, other, cells and,
# where drawn, width and height), against a bank of width by height. The
# MIM of the block named bank is the outline and counts nowhere else. A
# drawn block goes under the bank only if its outline fits inside the
# bank's and it holds no MIM. Of an undrawn block, the MIM stands beside
# the bank and the rest can go under it. Each instance is one piece, and
# the pieces go under the bank smallest first while their total fits the
# outline's area. Returns the placed blocks (area, under and beside of all
# their instances) and the totals.
proc area::place {blocks factor width height bank} {
    set outline [expr {$width * $height}]
    set rows {}
    set pieces {}
    foreach block $blocks {
        set name [dict get $block name]
        set count [dict get $block count]
        if {[dict exists $block width]} {
            set size [expr {[dict get $block width] * [dict get $block height]}]
            set row [dict create name $name count $count drawn 1 \
                         area [expr {$count * $size}] under 0.0 beside 0.0]
            if {[dict get $block mim] == 0
                && [fits [dict get $block width] [dict get $block height] $width $height]} {
                lappend pieces {*}[lrepeat $count [list $size $name]]
            } else {
                dict set row beside [expr {$count * $size}]
            }
        } else {
            set rest [expr {$factor * [dict get $block other] + [dict get $block cells]}]
            set mim [expr {$name eq $bank ? 0.0 : [dict get $block mim]}]
            set row [dict create name $name count $count drawn 0 \
                         area [expr {$count * ($rest + $mim)}] under 0.0 \
                         beside [expr {$count * $mim}]]
            lappend pieces {*}[lrepeat $count [list $rest $name]]
        }
        dict set rows $name $row
    }

    set used 0.0
    foreach piece [lsort -real -index 0 [lsort -index 1 $pieces]] {
        lassign $piece size name
        set side [expr {$used + $size <= $outline ? "under" : "beside"}]
        if {$side eq "under"} {
            set used [expr {$used + $size}]
        }
        dict set rows $name $side [expr {[dict get $rows $name $side] + $size}]
    }

    set beside 0.0
    foreach name [lsort [dict keys $rows]] {
        set beside [expr {$beside + [dict get $rows $name beside]}]
    }
    return [dict create rows $rows under $used beside $beside \
                total [expr {$outline + $beside}]]
}

# ---------------------------------------------------------------------------
# Drawn outlines
# ---------------------------------------------------------------------------
# Top cell name, width and height in um of a GDS file, read with KLayout's
# Python module.
proc area::gds_outline {path} {
    if {![file exists $path]} {
        error "area: no layout $path (make layout)"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print(tops[0].name, box.width(), box.height())
}
    if {[catch {exec $python -c $script $path 2>@1} output]} {
        error "area: KLayout could not read $path: $output"
    }
    if {![regexp {^(\S+) (\S+) (\S+)$} [string trim $output] -> name width height]
        || ![string is double -strict $width] || ![string is double -strict $height]
        || $width <= 0 || $height <= 0} {
        error "area: KLayout gave '$output' for $path"
    }
    return [list $name $width $height]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
proc area::report {layouts} {
    variable root
    variable reference_pf
    variable mim_ff_um2
    variable bank_rows

    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set cells [netlist [lsort [glob -directory [file join $root cells] *.sp]]]
    set standard [lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set space [mim_space [file join $kit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]]

    # blocks of the macro
    set counts [dict create]
    foreach instance [dict get $cells cuadecap] {
        dict incr counts [dict get $instance cell]
    }
    if {![dict exists $counts bank_slice]} {
        error "area: cuadecap holds no bank_slice"
    }

    # bank outline
    lassign [squares $cells bank_slice] squares side
    set squares [expr {$squares * [dict get $counts bank_slice]}]
    lassign [bank_outline $squares $side $space $bank_rows] width height

    # drawn blocks and the layout factor
    set drawn [dict create]
    foreach path $layouts {
        lassign [gds_outline $path] name drawn_width drawn_height
        if {![dict exists $counts $name]} {
            error "area: $path draws $name, which is no block of cuadecap"
        }
        dict set drawn $name [list $drawn_width $drawn_height]
    }
    if {[dict size $drawn] != 1} {
        error "area: the layout factor needs exactly one drawn block, got [dict size $drawn]"
    }
    set calibration [lindex [dict keys $drawn] 0]
    lassign [dict get $drawn $calibration] drawn_width drawn_height
    set calibration_devices [device_area $cells $standard $calibration]
    set factor [layout_factor [expr {$drawn_width * $drawn_height}] $calibration_devices]

    # blocks with their device areas, drawn outlines where they have them
    set blocks {}
    dict for {name count} $counts {
        set block [dict merge [dict create name $name count $count] [device_area $cells $standard $name]]
        if {[dict exists $drawn $name]} {
            lassign [dict get $drawn $name] block_width block_height
            dict set block width $block_width
            dict set block height $block_height
        }
        lappend blocks $block
    }
    set placed [place $blocks $factor $width $height bank_slice]
    set reference [expr {$reference_pf * 1e3 / $mim_ff_um2}]

    # table
    puts "Device areas of one instance (mim, other, cells) and areas of every instance, in um2"
    puts [format "%-16s %5s %10s %10s %8s %10s %10s %10s" \
        block count mim other cells area under beside]
    puts [format "%-16s %5d %10s %10s %8s %10.0f %10s %10s  %.1f x %.1f um" \
        "bank outline" $squares - - - [expr {$width * $height}] - - $width $height]
    foreach block $blocks {
        set row [dict get $placed rows [dict get $block name]]
        puts [format "%-16s %5d %10.0f %10.0f %8.0f %10.0f %10.0f %10.0f%s" \
            [dict get $block name] [dict get $block count] [dict get $block mim] \
            [dict get $block other] [dict get $block cells] [dict get $row area] \
            [dict get $row under] [dict get $row beside] \
            [expr {[dict get $row drawn] ? "  drawn" : ""}]]
    }
    puts ""

    # figures
    set figures [list \
        mim_space_um           $space \
        bank_squares           $squares \
        bank_width_um          $width \
        bank_height_um         $height \
        bank_outline_um2       [expr {$width * $height}] \
        ${calibration}_width_um  $drawn_width \
        ${calibration}_height_um $drawn_height \
        ${calibration}_drawn_um2 [expr {$drawn_width * $drawn_height}] \
        ${calibration}_devices_um2 [dict get $calibration_devices other] \
        layout_factor          $factor]
    foreach block $blocks {
        set name [dict get $block name]
        lappend figures ${name}_area_um2 [dict get $placed rows $name area]
    }
    lappend figures \
        under_bank_um2         [dict get $placed under] \
        beside_bank_um2        [dict get $placed beside] \
        macro_area_um2         [dict get $placed total] \
        reference_area_um2     $reference \
        area_ratio             [expr {[dict get $placed total] / $reference}]
    foreach {name number} $figures {
        puts [format "%s = %.6g" $name $number]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "area.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: area.tcl LAYOUT.gds (the one drawn block)"
        exit 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "Error: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {area::report $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
