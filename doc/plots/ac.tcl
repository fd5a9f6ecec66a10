#!/usr/bin/env tclsh
# Datasheet plot: frequency response of the channel
#
# Usage: tclsh doc/plots/ac.tcl DATAFILE PNG
# DATAFILE holds the ac bench's wrdata columns: frequency, gain in dB, frequency, phase.

set here [file dirname [info script]]
source [file join $here chart.tcl]
lassign $argv data png
if {$png eq ""} { error "usage: ac.tcl DATAFILE PNG" }

set gain {}
set phase {}
set previous 0.0
set turns 0.0
set in [open $data]
while {[gets $in line] >= 0} {
    if {[string trim $line] eq ""} continue
    if {[scan $line "%g %g %g %g" f db f2 degrees] != 4} { error "ac: unparsed line: $line" }
    # Unwrap the phase where it jumps by more than half a turn
    set degrees [expr {$degrees + $turns}]
    if {$degrees - $previous > 180} { set turns [expr {$turns - 360}]; set degrees [expr {$degrees - 360}] }
    set previous $degrees
    lappend gain $f $db
    lappend phase $f $degrees
}
close $in
puts "ac: [expr {[llength $gain] / 2}] frequencies"

chart::begin 1000 640
chart::panel 0 0 1000 340 {
    title "Gain from the held difference T2 - T1 to OUT, tt_37C_3v1, extracted core, 2 pF load"
    xlabel "frequency (Hz)" ylabel "gain (dB)" xmin 0.1 xmax 10000 ymin -40 ymax 30 xlog 1
} [list [dict create label "20 log |OUT / drop|" points $gain]]
chart::panel 0 330 1000 310 {
    xlabel "frequency (Hz)" ylabel "phase (degrees)" xmin 0.1 xmax 10000 ymin -270 ymax 0 xlog 1
} [list [dict create label "phase of OUT" points $phase colour "#c0392b"]]
chart::finish $png
