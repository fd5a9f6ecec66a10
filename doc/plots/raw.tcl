# ngspice binary raw files

# Read the named vectors of a real (transient) raw file, keeping one point per step of
# the first vector (time); returns a dict of name -> list
proc raw_read {path names step} {
    set in [open $path rb]
    set header {}
    while {[gets $in line] >= 0} {
        if {[string match "Binary:*" $line]} break
        lappend header $line
    }
    if {![string match "Binary:*" $line]} { error "raw: $path has no binary section" }
    set count -1
    set points -1
    set variables {}
    set reading 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} { error "raw: $path is $flags, not real" }
        if {[string match "Variables:*" $line]} { set reading 1; continue }
        if {$reading && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            dict set variables [string tolower $name] $index
        }
    }
    if {$count <= 0 || $points <= 0} { error "raw: $path gives no variable or point count" }
    set wanted {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $variables $key]} { error "raw: $path has no vector $name" }
        lappend wanted [dict get $variables $key]
    }
    set record [expr {8 * $count}]
    set result [dict create]
    foreach name $names { dict set result $name {} }
    set next -1e99
    for {set k 0} {$k < $points} {incr k} {
        set bytes [read $in $record]
        if {[string length $bytes] != $record} { error "raw: $path ends at point $k of $points" }
        binary scan $bytes q* values
        set time [lindex $values 0]
        if {$time < $next && $k != $points - 1} continue
        set next [expr {$time + $step}]
        foreach name $names index $wanted {
            dict lappend result $name [lindex $values $index]
        }
    }
    close $in
    return $result
}
