# cabimon_ctrl: flow report readers
# Each reader returns a number or raises an error, never a default.
namespace eval flowreport {}

# Read a file
proc flowreport::slurp {path} {
  if {![file isfile $path]} {
    error "missing report: $path"
  }
  set fh [open $path r]
  set text [read $fh]
  close $fh
  return $text
}

# Routing violations
# Take the detailed router's last count, and check it against the entries of its DRC
# report: an empty report alone cannot tell a clean route from a lost one.
proc flowreport::route_violations {log drc} {
  set counts [regexp -all -inline -line {Number of violations = (\S+)} $log]
  if {[llength $counts] == 0} {
    error "router log: no violation count"
  }
  set last [string trimright [lindex $counts end] .]
  if {![string is digit -strict $last]} {
    error "router log: unparsed violation count '$last'"
  }
  set entries [regexp -all -line {^\s*violation type:} $drc]
  if {$entries != $last} {
    error "router: log says $last violations, DRC report lists $entries"
  }
  return [scan $last %d]
}

# Antenna violations
# Count violating nets from exactly one check_antennas run.
proc flowreport::antenna_violations {text} {
  set found [regexp -all -inline -line {Found (\S+) net violations} $text]
  if {[llength $found] != 2} {
    error "antenna check: expected one net count, found [expr {[llength $found] / 2}]"
  }
  set count [lindex $found 1]
  if {![string is digit -strict $count]} {
    error "antenna check: unparsed net count '$count'"
  }
  return [scan $count %d]
}

# Worst slack of a report_checks report
# Every path must be of the expected type (max or min), and every slack line must parse.
proc flowreport::worst_slack {text type} {
  if {$type ni {max min}} {
    error "path type must be max or min, not '$type'"
  }
  foreach {line found} [regexp -all -inline -line {^\s*Path Type: (\S+)} $text] {
    if {$found ne $type} {
      error "timing report: a $found path where $type paths are expected"
    }
  }

  set worst ""
  foreach line [split $text \n] {
    if {![string match "*slack (*" $line]} continue
    if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]
        || ![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
      error "timing report: unparsed slack line '[string trim $line]'"
    }
    # Reject a verdict that disagrees with the sign
    if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value > 0)} {
      error "timing report: slack $value marked $verdict"
    }
    if {$worst eq "" || $value < $worst} {
      set worst $value
    }
  }
  if {$worst eq ""} {
    error "timing report: no slack"
  }
  return $worst
}
