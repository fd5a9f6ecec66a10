# Tests of scripts/transfer_fit.tcl
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases transfer]
source [file join $root scripts transfer_fit.tcl]

# Points on a line, drops 0 to 50 mV
proc line {gain zero {drops {0 0.01 0.02 0.03 0.04 0.05}}} {
    set points {}
    foreach d $drops {
        lappend points [list $d [expr {$zero + $gain * $d}]]
    }
    return $points
}

# A run.log of points, as the deck prints them
proc log_text {points} {
    set lines {}
    set k 0
    foreach point $points {
        lappend lines [format "drop_%d = %.9e" $k [lindex $point 0]] [format "out_%d = %.9e" $k [lindex $point 1]]
        incr k
    }
    return [join $lines \n]
}

# Add dy to the output of point k
proc bump {points k dy} {
    lassign [lindex $points $k] x y
    lset points $k [list $x [expr {$y + $dy}]]
    return $points
}

# Run the script on a folder; returns {exit-status stdout}
proc run_fit {folder} {
    set status [catch {exec tclsh [file join $::root scripts transfer_fit.tcl] $folder 2>/dev/null} text options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $text
        }
        set status [lindex $code 2]
    }
    return [list $status $text]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        lassign $e value tolerance
        if {![near $a $value $tolerance]} {return 0}
    }
    return 1
}}}

# ---- Known answers ----

test known-line {gain 20, zero 0.1 V, no bow} -body {
    transfer_fit::fit [line 20.0 0.1]
} -match near -result {{20.0 2e-8} {0.1 1e-12} {0.0 1e-9}}

test gain-of-ten {a gain of 10 is not read as 20} -body {
    lindex [transfer_fit::fit [line 10.0 0.1]] 0
} -match near -result {{10.0 1e-5}}

test swapped-sign {a negative gain keeps its sign} -body {
    lindex [transfer_fit::fit [line -20.0 1.1]] 0
} -match near -result {{-20.0 2e-5}}

test known-bow {5 mV at the third of six points} -body {
    set points [bump [line 20.0 0.1] 2 0.005]
    lassign [transfer_fit::fit $points] gain intercept inl
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, abs($y - ($intercept + $gain * $x)))}]
    }
    # 5 mV less its share in the fit, over a 1 V span
    list [near $inl [expr {100 * $worst / ($gain * 0.05)}] 1e-9] [expr {$inl > 0.3 && $inl < 0.5}]
} -result {1 1}

# ---- Worst residue in both orders ----

foreach {name first second} {end-high 0.004 -0.002 end-low -0.002 0.004} {
    test worst-both-orders-$name "unequal residues $first and $second at the ends" -body {
        set points [bump [bump [line 20.0 0.1] 0 $first] end $second]
        lassign [transfer_fit::fit $points] gain intercept inl_a
        set inl_b [lindex [transfer_fit::fit [lreverse $points]] 2]
        set worst 0.0
        foreach point $points {
            lassign $point x y
            set worst [expr {max($worst, abs($y - ($intercept + $gain * $x)))}]
        }
        list [near $inl_a $inl_b [expr {1e-12 * $inl_a}]] \
             [near $inl_a [expr {100 * $worst / ($gain * 0.05)}] [expr {1e-12 * $inl_a}]]
    } -result {1 1}
}

# ---- Case files ----

test reads-case-file {linear.log: gain 19.8, no bow} -body {
    set stream [open [file join $cases linear.log]]
    set text [read $stream]
    close $stream
    lrange [transfer_fit::fit [transfer_fit::read_points $text]] 0 end
} -match near -result {{19.8 2e-5} {0.1 1e-6} {0.0 1e-6}}

foreach name {missing_out garbled too_few flat twice} {
    test bad-input-$name "$name.log fails with no figure" -setup {
        set folder [makeDirectory fit_$name]
        file copy -force [file join $cases $name.log] [file join $folder run.log]
    } -body {
        lassign [run_fit $folder] status text
        list [expr {$status != 0}] [string match "*gain =*" $text]
    } -cleanup {
        removeDirectory fit_$name
    } -result {1 0}
}

test missing-log {a folder without run.log fails} -setup {
    set folder [makeDirectory fit_empty]
} -body {
    expr {[lindex [run_fit $folder] 0] != 0}
} -cleanup {
    removeDirectory fit_empty
} -result 1

test prints-figures {the figures from a log with other lines around} -setup {
    set folder [makeDirectory fit_good]
    makeFile "noise line\n[log_text [line 20.0 0.1]]\nmore = 1" run.log $folder
} -body {
    lassign [run_fit $folder] status text
    set values {}
    foreach row [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $row -> name value]} {
            dict set values $name $value
        }
    }
    list $status [dict get $values gain] [dict get $values out_zero_v] [dict get $values out_fs_v]
} -cleanup {
    removeDirectory fit_good
} -match near -result {{0 0} {20.0 2e-5} {0.1 1e-7} {1.1 1e-6}}

cleanupTests
