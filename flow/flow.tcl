#!/usr/bin/env tclsh
# cabimon_ctrl: stock OpenROAD flow and its sign-off figures
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# Build folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file normalize $env(SIGNOFF_DIR)]
} else {
  set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  fail "FLOW_HOME has no ORFS Makefile"
}
file mkdir $work
cd $work

# Start clean so that make reruns every step
foreach folder {logs objects reports results} {
  file delete -force $folder
}

# Run the flow
# Keep TMPDIR short: yosys-abc can hang under a long one.
set env(TMPDIR) /tmp
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=2 finish]
puts "flow: ORFS in $work (log flow.log)"
set start [clock seconds]
set log [open flow.log w]
set pipe [open |[concat $make [list 2>@1]] r]
while {[gets $pipe line] >= 0} {
  puts $log $line
  # Echo each step and its time
  if {[regexp {scripts/(?:flow|synth)\.sh (\S+)} $line -> step]} {
    puts "flow: step [file rootname [file tail $step]]"
  } elseif {[string match "Elapsed time:*" $line]} {
    puts "flow:   $line"
  }
}
close $log
if {[catch {close $pipe} message]} {
  fail "make failed (flow.log): [string range $message 0 200]"
}
puts "flow: ORFS done in [expr {[clock seconds] - $start}] s"

# Time the routed design, one corner at a time
set results $work/results/ihp-sg13g2/cabimon_ctrl/base
set reports $work/reports/ihp-sg13g2/cabimon_ctrl/base
set logs    $work/logs/ihp-sg13g2/cabimon_ctrl/base
set libs(slow) $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set libs(fast) $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
foreach corner {slow fast} {
  set env(FLOW_CORNER)  $corner
  set env(FLOW_LIBS)    $libs($corner)
  set env(FLOW_RESULTS) $results
  if {[catch {exec openroad -no_init -exit $root/flow/sta.tcl >& sta_$corner.log}]} {
    fail "timing at the $corner corner failed (sta_$corner.log)"
  }
  puts "flow: timed at $corner (sta_$corner.log)"
}

# Figures
if {[catch {
  set route [flowreport::route_violations \
    [flowreport::slurp $logs/5_2_route.log] [flowreport::slurp $reports/5_route_drc.rpt]]
  set slow [flowreport::slurp sta_slow.log]
  set fast [flowreport::slurp sta_fast.log]
  set antenna [flowreport::antenna_violations $slow]
  set setup [flowreport::worst_slack $slow max]
  set hold [flowreport::worst_slack $fast min]
} message]} {
  fail $message
}
puts "flow: $route routing and $antenna antenna violations"
puts "violations = [expr {$route + $antenna}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
