# Tests of doc/plots/table.tcl, the datasheet's table of rows
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases datasheet]

# The table's line of one row, run from the project's root
proc table_line {csv pattern} {
    global root
    set text [exec sh -c "cd '$root' && tclsh doc/plots/table.tcl '$csv'"]
    foreach line [split $text \n] {
        if {[string match $pattern $line]} { return $line }
    }
    return "no line"
}

test table-1 {min, typ at tt and max over the corners, whatever their order} -body {
    table_line [file join $cases values.csv] "| Gain from the cell's drop*"
} -match glob -result "*| 19.5 | 19.8 | 20.1 | V/V | min 19, max 21 | schematic, extracted core |"

test table-2 {mismatch samples: typ is the median, min and max the extremes} -body {
    table_line [file join $cases values.csv] "| Input-referred offset after*"
} -match glob -result "*| 0.1 | 0.2 | 0.4 | mV | max 1.0 |*"

test table-3 {a row the run did not measure is said so} -body {
    table_line [file join $cases values.csv] "| Model's gain*"
} -match glob -result "*not measured in this run |"

test table-4 {a garbled line fails} -body {
    exec sh -c "cd '$root' && tclsh doc/plots/table.tcl '[file join $cases garbled.csv]'"
} -returnCodes error -match glob -result "*unparsed line*"

test table-5 {a missing file fails} -body {
    exec sh -c "cd '$root' && tclsh doc/plots/table.tcl '[file join $cases none.csv]'"
} -returnCodes error -match glob -result "*none.csv*"

test table-6 {a row measured at one operating point names it} -body {
    table_line [file join $cases values.csv] "| -3 dB frequency*"
} -match glob -result "*, at a 25 mV held difference (OUT near 0.6 V); lower near the zero reading |*"

cleanupTests
