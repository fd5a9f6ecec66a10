#!/usr/bin/env tclsh
# Datasheet plot: transfer and deviation from the best-fit line
#
# Usage: tclsh doc/plots/transfer.tcl RUNDIR PNG
# RUNDIR is a sign-off run's spec/transfer folder with one run folder a corner.

set here [file dirname [info script]]
source [file join $here chart.tcl]
lassign $argv rundir png
if {$png eq ""} { error "usage: transfer.tcl RUNDIR PNG" }

# Points drop_K, out_K of one run's log
proc read_points {log} {
    set in [open $log]
    set text [read $in]
    close $in
    set points {}
    for {set k 0} {1} {incr k} {
        if {![regexp -line "^drop_$k\\s*=\\s*(\\S+)" $text -> drop]} break
        if {![regexp -line "^out_$k\\s*=\\s*(\\S+)" $text -> out]} { error "transfer: $log has drop_$k but no out_$k" }
        lappend points [expr {$drop * 1e3}] $out
    }
    if {[llength $points] < 6} { error "transfer: $log has fewer than three points" }
    return $points
}

# Least-squares line through x y pairs: slope and intercept
proc fit_line {points} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

set curves {}
set deviations {}
foreach corner {tt_37C_3v1 ss_0C_2v9 ff_70C_3v3} {
    set points [read_points [file join $rundir $corner run.log]]
    lassign [fit_line $points] slope intercept
    set inl {}
    foreach {x y} $points {
        lappend inl $x [expr {100.0 * ($y - $slope * $x - $intercept) / ($slope * 50.0)}]
    }
    puts [format "transfer: %s gain %.3f V/V (per mV x 1000)" $corner [expr {$slope * 1e3}]]
    lappend curves [dict create label "$corner, gain [format %.2f [expr {$slope * 1e3}]]" points $points style markers]
    lappend deviations [dict create label $corner points $inl]
}

chart::begin 1000 700
chart::panel 0 0 1000 380 {
    title "OUT at READY against the cell's drop (transfer bench, 5 uA step on 0 to 10 kohm)"
    xlabel "drop V1 - V2 (mV)" ylabel "OUT (V)" xmin 0 xmax 50 ymin 0 ymax 1.2
} $curves
chart::panel 0 370 1000 330 {
    title "Deviation from each corner's best-fit line"
    xlabel "drop V1 - V2 (mV)" ylabel "% of full scale" xmin 0 xmax 50 ymin -0.5 ymax 0.5
} $deviations
chart::finish $png
