#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# merge_fingers.tcl    extracted fingers back into multi-finger devices
# ---------------------------------------------------------------------------
# Magic extracts every finger of a drawn transistor as a device of its own.
# Fingers that share model, length, gate, bulk and source and drain nets are
# written back as one device with their total width, areas and perimeters
# and ng set to their count, as the schematic gives them. Every other line,
# the wiring capacitors too, is kept as it is.

namespace eval merge {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    variable summed {w as ad ps pd}
}

proc merge::value {text} {
    variable scale
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> number suffix]} {
        error "merge: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Card lines of a SPICE file, with continuation lines joined.
proc merge::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line]} {
            if {[llength $cards] == 0} {
                error "merge: a continuation line opens the file"
            }
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Instance card of a kit transistor as a dict, or {} for any other card.
proc merge::transistor {card} {
    set words [regexp -all -inline {\S+} $card]
    if {![string match -nocase "x*" [lindex $words 0]] ||
        ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
        return {}
    }
    lassign $words name drain gate source bulk model
    set device [dict create name $name drain $drain gate $gate source $source \
        bulk $bulk model $model ng 1 other {}]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
            error "merge: '$word' in $name is no parameter"
        }
        switch -- $key {
            w - as - ad - ps - pd { dict set device $key [value $text] }
            l  { dict set device l $text }
            ng { dict set device ng [expr {int([value $text])}] }
            default { dict lappend device other $word }
        }
    }
    foreach key {w l as ad ps pd} {
        if {![dict exists $device $key]} {
            error "merge: $name has no $key"
        }
    }
    return $device
}

proc merge::key {device} {
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
        [dict get $device l] $ends [dict get $device other]]
}

proc merge::card {device} {
    set card [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model]]
    lappend card "w=[format %.6g [dict get $device w]]" "l=[dict get $device l]" \
        "ng=[dict get $device ng]"
    foreach key {as ad ps pd} {
        lappend card "$key=[format %.6g [dict get $device $key]]"
    }
    return [join [concat $card [dict get $device other]] " "]
}

# Merged text of an extracted netlist. A finger whose drain is the first
# finger's source adds its source area to the drain's and the other way round.
proc merge::netlist {text} {
    variable summed
    set cards [cards $text]
    if {[lsearch -regexp $cards {(?i)^\.subckt\s}] < 0} {
        error "merge: no .subckt in the netlist"
    }
    set order {}
    set groups [dict create]
    set fingers 0
    foreach card $cards {
        set device [transistor $card]
        if {$device eq {}} {
            lappend order [list card $card]
            continue
        }
        incr fingers
        set key [key $device]
        if {![dict exists $groups $key]} {
            dict set groups $key $device
            lappend order [list device $key]
            continue
        }
        set first [dict get $groups $key]
        if {[dict get $device drain] ne [dict get $first drain]} {
            set device [dict merge $device [dict create \
                as [dict get $device ad] ad [dict get $device as] \
                ps [dict get $device pd] pd [dict get $device ps]]]
        }
        foreach quantity $summed {
            dict set first $quantity [expr {[dict get $first $quantity] + [dict get $device $quantity]}]
        }
        dict set first ng [expr {[dict get $first ng] + [dict get $device ng]}]
        dict set groups $key $first
    }
    if {$fingers == 0} {
        error "merge: no kit transistor in the netlist"
    }

    set lines {}
    foreach item $order {
        lassign $item kind content
        if {$kind eq "card"} {
            lappend lines $content
        } else {
            lappend lines [card [dict get $groups $content]]
        }
    }
    return [list [join $lines "\n"] $fingers [dict size $groups]]
}

proc merge::main {source target} {
    if {![file readable $source]} {
        error "merge: no file $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    lassign [netlist $text] merged fingers devices
    set handle [open $target w]
    puts $handle "* written by scripts/merge_fingers.tcl from [file tail $source]"
    puts -nonewline $handle $merged
    close $handle
    puts "merged $fingers fingers into $devices devices: $target"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {$argc != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {merge::main {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
