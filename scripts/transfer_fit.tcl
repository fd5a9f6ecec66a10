#!/usr/bin/env tclsh
# Transfer fit: gain and linearity

namespace eval transfer_fit {
    # Full scale at the input, V
    variable full_scale_drop 0.050
}

# Read a decimal number as Python's float() does, rejecting hex and words
proc transfer_fit::number {name word} {
    if {[regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $word]} {
        return [scan $word %g]
    }
    if {[regexp -nocase {^[+-]?(?:inf|infinity|nan)$} $word]} {
        error "$name is not finite"
    }
    error "$name is not a number: '$word'"
}

# Points from the log text, as a list of {drop out} in index order. Errors on a value that
# is missing, printed twice or garbled, and on fewer than three points.
proc transfer_fit::read_points {text} {
    set found(drop) [dict create]
    set found(out) [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(drop|out)_([0-9]+)\s*=\s*(\S+)} $line -> kind index word]} {
            continue
        }
        set index [scan $index %d]
        set value [number ${kind}_$index $word]
        if {[dict exists $found($kind) $index]} {
            error "${kind}_$index is printed twice"
        }
        dict set found($kind) $index $value
    }

    # Pair drops with outputs
    set drops [lsort -integer [dict keys $found(drop)]]
    set outs [lsort -integer [dict keys $found(out)]]
    if {$drops ne $outs} {
        error "drops \[[join $drops {, }]\] and outputs \[[join $outs {, }]\] do not pair up"
    }
    if {[llength $drops] < 3} {
        error "only [llength $drops] points; a line needs at least 3"
    }
    set points {}
    foreach index $drops {
        lappend points [list [dict get $found(drop) $index] [dict get $found(out) $index]]
    }
    return $points
}

# Least-squares line through {drop out} points: {gain intercept inl_pct}
proc transfer_fit::fit {points} {
    variable full_scale_drop
    set n [llength $points]

    # Means
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]

    # Slope and intercept
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "every drop is the same: no slope can be fitted"
    }
    set gain [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $gain * $mean_x}]

    # Worst residue in % of the fitted span
    set span [expr {abs($gain) * $full_scale_drop}]
    if {$span == 0} {
        error "the fitted output span is zero"
    }
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set residue [expr {abs($y - ($intercept + $gain * $x))}]
        if {$residue > $worst} {
            set worst $residue
        }
    }
    return [list $gain $intercept [expr {100.0 * $worst / $span}]]
}

# Order points by drop, then by output
proc transfer_fit::by_drop {a b} {
    foreach i {0 1} {
        if {[lindex $a $i] < [lindex $b $i]} {return -1}
        if {[lindex $a $i] > [lindex $b $i]} {return 1}
    }
    return 0
}

proc transfer_fit::main {argv} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder ""
    }
    set path [file join $folder run.log]

    # Read and fit
    if {[catch {
        set stream [open $path r]
        fconfigure $stream -encoding iso8859-1
        set text [read $stream]
        close $stream
        set points [read_points $text]
        lassign [fit $points] gain intercept inl
    } message]} {
        puts stderr "transfer_fit: error: $message"
        return 1
    }

    # Figures
    set ordered [lsort -command transfer_fit::by_drop $points]
    puts [format "gain = %.6g" $gain]
    puts [format "inl_pct = %.6g" $inl]
    puts [format "out_zero_v = %.6g" [lindex $ordered 0 1]]
    puts [format "out_fs_v = %.6g" [lindex $ordered end 1]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [transfer_fit::main $::argv]
}
