#!/usr/bin/env tclsh
# Datasheet plot: offset before and after the start-up trim over the mismatch samples
#
# Usage: tclsh doc/plots/residue.tcl TRIMDIR PNG
# TRIMDIR is a sign-off run's spec/trim folder with one run folder a mismatch sample.

set here [file dirname [info script]]
source [file join $here chart.tcl]
lassign $argv trimdir png
if {$png eq ""} { error "usage: residue.tcl TRIMDIR PNG" }

set before {}
set after {}
foreach log [glob -directory $trimdir tt_37C_3v1_sample_*/run.log] {
    set in [open $log]
    set text [read $in]
    close $in
    if {![regexp -line {^pretrim_mv\s*=\s*(\S+)} $text -> pretrim]
        || ![regexp -line {^offset_signed_mv\s*=\s*(\S+)} $text -> residue]} {
        error "residue: $log lacks pretrim_mv or offset_signed_mv"
    }
    lappend before $pretrim
    lappend after $residue
}
if {[llength $after] == 0} { error "residue: no sample runs in $trimdir" }
puts "residue: [llength $before] samples before, [llength $after] after the trim"

# Histogram counts on bins of the given width
proc histogram {values width} {
    set counts [dict create]
    foreach value $values {
        set centre [expr {$width * round($value / $width)}]
        dict incr counts $centre
    }
    set points {}
    foreach centre [lsort -real [dict keys $counts]] {
        lappend points $centre [dict get $counts $centre]
    }
    return $points
}

chart::begin 1000 640
chart::panel 0 0 1000 320 {
    title "Input-referred offset before the trim (amplifier's own, mismatch samples, tt_37C_3v1)"
    xlabel "offset (mV)" ylabel "samples" xmin -12 xmax 12 ymin 0 ymax 10
} [list [dict create label "before trim" points [histogram $before 1.0] style bars width 1.0]]
chart::panel 0 320 1000 320 {
    title "Offset after the trim (the limit is 1 mV on the worst sample)"
    xlabel "offset (mV)" ylabel "samples" xmin -1.2 xmax 1.2 ymin 0 ymax 10
} [list [dict create label "after trim" points [histogram $after 0.05] style bars width 0.05 colour "#2e8b57"]]
chart::finish $png
