# bench_lib: parsing and fitting for the model bench

namespace eval bench {}

# A plain decimal or exponent number, nothing else
proc bench::is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Lines of an ngspice log that void its results
proc bench::spice_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such vector|is not available or has zero length|Unable to open|no simulations run} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# name = number lines of an ngspice log, as a dict; a name printed twice keeps its last value
proc bench::spice_values {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![bench::is_number $value]} {
                error "garbled value of $name: '$value'"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    return $values
}

# The named values, or an error naming the first that is missing
proc bench::require {values names {what "log"}} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$what: no value of $name"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# One subcircuit's element lines, continuations joined
proc bench::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            return $lines
        }
        if {$inside && [string index $first 0] ne "*"} {
            lappend lines $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "no subcircuit $name in the netlist"
}

# Value of a SPICE number with an engineering suffix (1.5p, 55.4u, 2.59758e-15)
proc bench::spice_number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumk])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set suffix [string tolower $suffix]
    return [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
}

# Capacitance on one node of a subcircuit: the kit's cap_cmim units as {w l} pairs (their
# value needs a simulation) and the sum of plain C elements, in F
proc bench::node_caps {text subckt node} {
    set units {}
    set plain 0.0
    foreach line [bench::subckt_lines $text $subckt] {
        set words [regexp -all -inline {\S+} $line]
        set element [string tolower [lindex $words 0]]
        set a [lindex $words 1]
        set b [lindex $words 2]
        set on [expr {[string equal -nocase $a $node] || [string equal -nocase $b $node]}]
        if {!$on} continue
        if {[string index $element 0] eq "x" && [string equal -nocase [lindex $words 3] cap_cmim]} {
            set w ""
            set l ""
            foreach word [lrange $words 4 end] {
                regexp -nocase {^w=(\S+)$} $word -> w
                regexp -nocase {^l=(\S+)$} $word -> l
            }
            if {$w eq "" || $l eq ""} {
                error "cap_cmim without w or l: $line"
            }
            lappend units [list [bench::spice_number $w] [bench::spice_number $l]]
        } elseif {[string index $element 0] eq "c"} {
            set plain [expr {$plain + [bench::spice_number [lindex $words 3]]}]
        }
    }
    return [list $units $plain]
}

# Least-squares slope of y against x
proc bench::slope {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} {
        error "slope: need two or more x, y pairs (got [llength $xs] and [llength $ys])"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "slope: every x is the same"
    }
    return [expr {$sxy / $sxx}]
}

# tb_model's cycle lines as a list of dicts; any other line starting with 'cycle' is garbled
proc bench::model_cycles {text} {
    set keys {cycle cell_v cell_r cell_c offset_mv trim drop_mv residue_mv out_zero out_imp out_volt}
    set cycles {}
    foreach line [split $text "\n"] {
        if {![string match "cycle *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * [llength $keys]} {
            error "garbled model line: $line"
        }
        set cycle [dict create]
        foreach {key value} $words expected $keys {
            if {$key ne $expected || ![bench::is_number $value]} {
                error "garbled model line: $line"
            }
            dict set cycle $key [expr {double($value)}]
        }
        lappend cycles $cycle
    }
    return $cycles
}

# Gain of the impedance reading against the cell's sampled drop, over the cycles
proc bench::model_gain {cycles} {
    set drops {}
    set readings {}
    foreach cycle $cycles {
        lappend drops [expr {1e-3 * [dict get $cycle drop_mv]}]
        lappend readings [expr {[dict get $cycle out_imp] - [dict get $cycle out_zero]}]
    }
    return [bench::slope $drops $readings]
}

# Least-squares line: {gain intercept inl_pct}, inl_pct the largest residue in % of
# gain * span (the output's full scale over an input span)
proc bench::line_fit {xs ys span} {
    set gain [bench::slope $xs $ys]
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set intercept [expr {$my - $gain * $mx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $intercept - $gain * $x))}]
    }
    return [list $gain $intercept [expr {100.0 * $worst / abs($gain * $span)}]]
}

# Mean and sample standard deviation
proc bench::mean_sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "mean_sigma: need two or more values (got $n)"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# Counts in bins of width starting at low (values outside go to the end bins)
proc bench::histogram {values low width bins} {
    set counts [lrepeat $bins 0]
    foreach value $values {
        set k [expr {int(floor(($value - $low) / $width))}]
        set k [expr {min(max($k, 0), $bins - 1)}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    return $counts
}
