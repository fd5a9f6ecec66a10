#!/usr/bin/env tclsh
# Datasheet plot: one cycle's OUT with READY
#
# Usage: tclsh doc/plots/cycle.tcl RAWFILE PNG
# RAWFILE is the binary raw file of the cycle bench's deck, run at tt_37C_3v1 with -r.

set here [file dirname [info script]]
source [file join $here chart.tcl]
source [file join $here raw.tcl]
lassign $argv raw png
if {$png eq ""} { error "usage: cycle.tcl RAWFILE PNG" }

puts "cycle: reading $raw"
set data [raw_read $raw {time v(out) v(ready) v(cell)} 0.1e-3]
set out {}
set ready {}
foreach t [dict get $data time] v [dict get $data v(out)] r [dict get $data v(ready)] {
    lappend out [expr {1e3 * $t}] $v
    lappend ready [expr {1e3 * $t}] $r
}
puts "cycle: [expr {[llength $out] / 2}] points kept"

chart::begin 1000 420
chart::panel 0 0 1000 420 {
    title "One measurement cycle at tt_37C_3v1 (2.4 V, 5 kohm): wake, trim, zero, step, hold, voltage"
    xlabel "time (ms)" ylabel "V" xmin 0 xmax 880 ymin 0 ymax 1.3 legend_left 1
} [list [dict create label "OUT" points $out] [dict create label "READY (VDDD level)" points $ready]]
chart::finish $png
