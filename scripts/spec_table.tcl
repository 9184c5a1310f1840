#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# spec_table.tcl    specification rows of a sign-off table, as RST
# ---------------------------------------------------------------------------
# Reads spec/table.md of a whole sign-off run and prints the rows of the
# locked limits file, which come first in it, as the datasheet's list-table.
namespace eval spec_table {}

proc spec_table::count_rows {limits} {
    set handle [open $limits r]
    set count [regexp -all -line {^\[\[spec\]\]\s*$} [read $handle]]
    close $handle
    if {$count == 0} {
        error "spec_table: $limits holds no rows"
    }
    return $count
}

# Cells of the markdown table, a list a row, header and rule left out.
proc spec_table::read_table {path} {
    if {![file exists $path]} {
        error "spec_table: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [lindex $lines 0]
    if {![string match "| Row | Limit | Worst | Unit | Where |*| Status |" $header]} {
        error "spec_table: $path does not start with the sign-off table's header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match "|*|" $line]} {
            error "spec_table: $path has a line that is no table row: $line"
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "spec_table: $path has a row of [llength $cells] cells, not 8"
        }
        lappend rows $cells
    }
    return $rows
}

proc spec_table::rst {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - Row" "     - Limit" "     - Worst" "     - Unit" "     - Where" "     - Status"]
    foreach row $rows {
        lassign $row name limit worst unit where least greatest status
        foreach cell [list $name $limit $worst $unit $where $status] prefix {"   * - " "     - " "     - " "     - " "     - " "     - "} {
            lappend lines [string trimright "$prefix$cell"]
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "spec_table.tcl"} {
    if {$argc != 2} {
        puts stderr "usage: spec_table.tcl TABLE.md LIMITS.toml"
        exit 2
    }
    if {[catch {
        set count [spec_table::count_rows [lindex $argv 1]]
        set rows [spec_table::read_table [lindex $argv 0]]
        if {[llength $rows] < $count} {
            error "spec_table: the table holds [llength $rows] rows, fewer than the $count locked ones"
        }
        puts [spec_table::rst [lrange $rows 0 [expr {$count - 1}]]]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
