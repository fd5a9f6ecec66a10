#!/usr/bin/env tclsh
# Datasheet table: every row with min, typ and max
#
# Usage: tclsh doc/plots/table.tcl VALUES_CSV > table.md
# Reads the rows' words and limits from signoff/cabimon.limits.toml and signoff/cabimon.toml,
# and the figures from a sign-off run's spec/values.csv. Typ is the value at tt_37C_3v1 (the
# median where the row runs mismatch samples); min and max span the corners and samples.

set csv [lindex $argv 0]
if {$csv eq ""} { error "usage: table.tcl VALUES_CSV" }

# Benches whose decks simulate the drawn Gm-C core's extraction
set extracted {transfer ac trim supply vpath noise stab cycle core_dc dac dcgain}

# The operating point of a row whose bench runs at one point only, added to its words
set conditions {
    bandwidth "at a 25 mV held difference (OUT near 0.6 V); lower near the zero reading"
}

# Rows of one configuration file: name -> dict of figure, about, min, max, unit
proc read_rows {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set rows [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start+1 end]
        set stop [string first "\n\[" $rest]
        if {$stop >= 0} { set rest [string range $rest 0 $stop] }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} { error "table: a row in $path has no name" }
        set row [dict create min {} max {} unit {} about {} figure {}]
        foreach key {figure about unit} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $rest -> value]} { dict set row $key $value }
        }
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $rest -> value]} { dict set row $key $value }
        }
        dict set rows $name $row
    }
    return $rows
}

set rows [dict merge [read_rows signoff/cabimon.limits.toml] [read_rows signoff/cabimon.toml]]

# Figures of the run: row -> list of {where value}
set figures [dict create]
set in [open $csv]
gets $in header
if {![string match "row,where,value,unit*" $header]} { error "table: $csv is not a values table" }
while {[gets $in line] >= 0} {
    if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]+),} $line -> name where value]} { error "table: unparsed line: $line" }
    dict lappend figures $name [list [string trim $where \"] $value]
}
close $in

proc number {value} { format %.4g $value }

puts "| Parameter | Min | Typ | Max | Unit | Limit | Source |"
puts "|---|---|---|---|---|---|---|"
dict for {name row} $rows {
    set about [regsub {^((DR|R)-[0-9]+(, )?)+: } [dict get $row about] ""]
    set about [string toupper $about 0 0]
    if {[dict exists $conditions $name]} { append about ", " [dict get $conditions $name] }
    set limit {}
    if {[dict get $row min] ne ""} { lappend limit "min [dict get $row min]" }
    if {[dict get $row max] ne ""} { lappend limit "max [dict get $row max]" }
    set limit [expr {$limit eq "" ? "printed" : [join $limit ", "]}]
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        model   { set source "model and block schematics" }
        logic   { set source "logic, Icarus" }
        flow    { set source "logic, stock flow" }
        default { set source [expr {$bench in $extracted ? "schematic, extracted core" : "schematic"}] }
    }
    if {![dict exists $figures $name]} {
        puts "| $about | | | | [dict get $row unit] | $limit | not measured in this run |"
        continue
    }
    set values {}
    set typical {}
    foreach pair [dict get $figures $name] {
        lassign $pair where value
        lappend values $value
        if {[string match "tt_37C_3v1*" $where]} { lappend typical $value }
    }
    set sorted [lsort -real $values]
    set typical [lsort -real $typical]
    set typ ""
    if {[llength $typical]} { set typ [number [lindex $typical [expr {[llength $typical] / 2}]]] }
    puts "| $about | [number [lindex $sorted 0]] | $typ | [number [lindex $sorted end]] | [dict get $row unit] | $limit | $source |"
}
