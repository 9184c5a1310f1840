# ---------------------------------------------------------------------------
# test_spec_table.tcl    datasheet table from the sign-off table
# ---------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spec_table.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test spec-table-rows "every row keeps its own cells, in order" -body {
    set rows [spec_table::read_table [file join $cases spec_table.md]]
    list [llength $rows] [lindex $rows 0 2] [lindex $rows 1 3] [lindex $rows 2 7]
} -result {3 0.70465 ns {met on the schematic}}

test spec-table-rst "the list-table holds the row, limit, worst, unit, where and status" -body {
    set rows [spec_table::read_table [file join $cases spec_table.md]]
    set text [spec_table::rst [lrange $rows 1 1]]
    lrange [split $text "\n"] 9 end
} -result {{   * - Sampling edge to switch gate at half the high rail} {     - at most 0.9} {     - 1.1524} {     - ns} {     - ss_hot} {     - missed on the schematic}}

test spec-table-count "the locked rows are counted in the limits file" -body {
    spec_table::count_rows [file join [file dirname [info script]] .. signoff cuadecap.limits.toml]
} -result 21

test spec-table-short-row "a row with a missing cell fails" -body {
    spec_table::read_table [file join $cases spec_table_short_row.md]
} -returnCodes error -match glob -result "*not 8*"

test spec-table-missing "a missing table fails" -body {
    spec_table::read_table [file join $cases no_such_table.md]
} -returnCodes error -match glob -result "*no file*"

test spec-table-header "a file that is not the sign-off table fails" -body {
    spec_table::read_table [file join $cases droop_garbled.dat]
} -returnCodes error -match glob -result "*header*"

cleanupTests
