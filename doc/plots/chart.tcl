# Line charts as SVG, rendered to PNG
#
# A figure is one SVG page holding one or more panels. Each panel has its own axes and
# series; a series is drawn as a line, as markers or as bars.

namespace eval chart {
    variable page {}
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d4820a}
    variable font "DejaVu Sans"
}

# Tick values for an axis span, about count of them, on 1-2-5 steps
proc chart::ticks {low high {count 5}} {
    if {$high <= $low} { error "chart: empty axis span $low to $high" }
    set raw [expr {($high - $low) / double($count)}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $decade}]
        if {$step >= $raw} break
    }
    set result {}
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    for {set value $first} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend result [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $result
}

# Tick label without trailing zeros
proc chart::label_of {value} {
    set text [format %.6g $value]
    return $text
}

proc chart::escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# Start a page of the given size in pixels
proc chart::begin {width height} {
    variable page
    variable font
    set page [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"$font\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"]
}

proc chart::emit {line} {
    variable page
    lappend page $line
}

# Draw one panel: options are a dict (title xlabel ylabel xmin xmax ymin ymax xlog legend_left),
# series a list of dicts (label points style colour), points a flat x y list
proc chart::panel {left top width height options series} {
    variable colours
    set xlog [expr {[dict exists $options xlog] && [dict get $options xlog]}]
    foreach key {xmin xmax ymin ymax} {
        if {![dict exists $options $key]} { error "chart: panel lacks $key" }
        set $key [dict get $options $key]
    }
    set margin_left 70
    set margin_bottom 50
    set margin_top 34
    set plot_left [expr {$left + $margin_left}]
    set plot_top [expr {$top + $margin_top}]
    set plot_width [expr {$width - $margin_left - 20}]
    set plot_height [expr {$height - $margin_top - $margin_bottom}]

    # Map data to pixels
    if {$xlog} {
        if {$xmin <= 0} { error "chart: log axis from $xmin" }
        set xa [expr {log10($xmin)}]
        set xb [expr {log10($xmax)}]
    } else {
        set xa $xmin
        set xb $xmax
    }
    set to_x [list apply {{xa xb xlog left width x} {
        if {$xlog} { set x [expr {log10($x)}] }
        expr {$left + $width * ($x - $xa) / double($xb - $xa)}
    }} $xa $xb $xlog $plot_left $plot_width]
    set to_y [list apply {{ya yb top height y} {
        expr {$top + $height * (1.0 - ($y - $ya) / double($yb - $ya))}
    }} $ymin $ymax $plot_top $plot_height]

    # Frame, grid and tick labels
    emit "<rect x=\"$plot_left\" y=\"$plot_top\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"#444\"/>"
    if {$xlog} {
        set xticks {}
        for {set e [expr {int(floor($xa))}]} {$e <= int(ceil($xb))} {incr e} {
            set value [expr {10.0 ** $e}]
            if {$value >= $xmin * 0.999 && $value <= $xmax * 1.001} { lappend xticks $value }
        }
    } else {
        set xticks [ticks $xmin $xmax 6]
    }
    foreach value $xticks {
        set px [format %.1f [{*}$to_x $value]]
        emit "<line x1=\"$px\" y1=\"$plot_top\" x2=\"$px\" y2=\"[expr {$plot_top + $plot_height}]\" stroke=\"#ddd\"/>"
        emit "<text x=\"$px\" y=\"[expr {$plot_top + $plot_height + 18}]\" font-size=\"13\" text-anchor=\"middle\">[label_of $value]</text>"
    }
    foreach value [ticks $ymin $ymax 5] {
        set py [format %.1f [{*}$to_y $value]]
        emit "<line x1=\"$plot_left\" y1=\"$py\" x2=\"[expr {$plot_left + $plot_width}]\" y2=\"$py\" stroke=\"#ddd\"/>"
        emit "<text x=\"[expr {$plot_left - 6}]\" y=\"[expr {$py + 4}]\" font-size=\"13\" text-anchor=\"end\">[label_of $value]</text>"
    }
    if {[dict exists $options title]} {
        emit "<text x=\"$plot_left\" y=\"[expr {$top + 22}]\" font-size=\"16\">[escape [dict get $options title]]</text>"
    }
    if {[dict exists $options xlabel]} {
        emit "<text x=\"[expr {$plot_left + $plot_width / 2}]\" y=\"[expr {$top + $height - 10}]\" font-size=\"14\" text-anchor=\"middle\">[escape [dict get $options xlabel]]</text>"
    }
    if {[dict exists $options ylabel]} {
        set cx [expr {$left + 16}]
        set cy [expr {$plot_top + $plot_height / 2}]
        emit "<text x=\"$cx\" y=\"$cy\" font-size=\"14\" text-anchor=\"middle\" transform=\"rotate(-90 $cx $cy)\">[escape [dict get $options ylabel]]</text>"
    }

    # Series, clipped to the frame
    set clip "clip[clock clicks]"
    emit "<clipPath id=\"$clip\"><rect x=\"$plot_left\" y=\"$plot_top\" width=\"$plot_width\" height=\"$plot_height\"/></clipPath>"
    set index 0
    foreach one $series {
        set colour [expr {[dict exists $one colour] ? [dict get $one colour] : [lindex $colours [expr {$index % [llength $colours]}]]}]
        set style [expr {[dict exists $one style] ? [dict get $one style] : "line"}]
        set points [dict get $one points]
        if {[llength $points] % 2 != 0 || [llength $points] == 0} { error "chart: series [dict get $one label] has an odd or empty point list" }
        switch $style {
            line {
                set path {}
                foreach {x y} $points {
                    lappend path "[format %.2f [{*}$to_x $x]],[format %.2f [{*}$to_y $y]]"
                }
                emit "<polyline clip-path=\"url(#$clip)\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.6\" points=\"[join $path { }]\"/>"
            }
            markers {
                foreach {x y} $points {
                    emit "<circle cx=\"[format %.2f [{*}$to_x $x]]\" cy=\"[format %.2f [{*}$to_y $y]]\" r=\"3.5\" fill=\"$colour\"/>"
                }
            }
            bars {
                set half [expr {[dict get $one width] / 2.0}]
                set base [{*}$to_y 0.0]
                foreach {x y} $points {
                    set x0 [{*}$to_x [expr {$x - $half}]]
                    set x1 [{*}$to_x [expr {$x + $half}]]
                    set y1 [{*}$to_y $y]
                    emit "<rect x=\"[format %.2f $x0]\" y=\"[format %.2f $y1]\" width=\"[format %.2f [expr {$x1 - $x0 - 1}]]\" height=\"[format %.2f [expr {$base - $y1}]]\" fill=\"$colour\"/>"
                }
            }
            default { error "chart: unknown style $style" }
        }

        # Legend entry
        set ly [expr {$plot_top + 18 + 18 * $index}]
        set lx [expr {[dict exists $options legend_left] ? $plot_left + 10 : $plot_left + $plot_width - 250}]
        emit "<rect x=\"$lx\" y=\"[expr {$ly - 9}]\" width=\"14\" height=\"10\" fill=\"$colour\"/>"
        emit "<text x=\"[expr {$lx + 20}]\" y=\"$ly\" font-size=\"13\">[escape [dict get $one label]]</text>"
        incr index
    }
}

# Write the page as SVG, then as PNG through rsvg-convert
proc chart::finish {png} {
    variable page
    emit "</svg>"
    file mkdir build/plots
    set svg [file join build plots [file rootname [file tail $png]].svg]
    set out [open $svg w]
    puts $out [join $page \n]
    close $out
    exec rsvg-convert -b white $svg -o $png
    puts "chart: wrote $png"
}
