# Clock power: report_power's Total row, currents and corners
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
source $root/flow/clock_power.tcl

# A report as OpenROAD prints it
set report {Annotated 1300 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           9.0000e-08 1.0000e-09 2.0000e-08 1.1100e-07  76.4%
Combinational        1.0000e-09 1.0000e-09 3.0000e-08 3.2000e-08  23.6%
----------------------------------------------------------------
Total                9.1000e-08 2.0000e-09 5.0000e-08 1.4300e-07 100.0%
                          63.6%       1.4%      35.0%
}

proc near {a b} {
  return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

test report-total {the Total row's columns} -body {
  set power [clockpower::parse_report $report]
  list [near [dict get $power internal] 9.1e-8] [near [dict get $power switching] 2e-9] \
    [near [dict get $power leakage] 5e-8]
} -result {1 1 1}

test current-typ {dynamic power over 1.2 V, leakage left out: 93 nW gives 77.5 nA} -body {
  near [clockpower::typ_current [clockpower::parse_report $report] 1.2] 77.5e-9
} -result 1

test current-corner {the corners follow VDDD: 1.32 V gives 1.1 times typ} -body {
  list [near [clockpower::corner_current 77.5e-9 1.2 1.32] 85.25e-9] \
    [near [clockpower::corner_current 77.5e-9 1.2 1.08] 69.75e-9]
} -result {1 1}

test report-missing-total {a report without its Total row fails} -body {
  clockpower::parse_report [regsub -line {^Total.*$} $report ""]
} -returnCodes error -match glob -result "*0 Total rows"

test report-garbled {a garbled number fails} -body {
  clockpower::parse_report [string map {9.1000e-08 9.1O00e-08} $report]
} -returnCodes error -match glob -result "*unreadable Total row*"

test report-shifted {a Total that is not the sum of its columns fails} -body {
  clockpower::parse_report [string map {1.4300e-07 2.8600e-07} $report]
} -returnCodes error -match glob -result "*is not the sum*"

test report-no-activity {a report with no dynamic power fails} -body {
  clockpower::parse_report "Total 0.0 0.0 5.0e-08 5.0e-08 100.0%\n"
} -returnCodes error -match glob -result "*no dynamic power*"

test report-empty {an empty report fails} -body {
  clockpower::parse_report ""
} -returnCodes error -match glob -result "*0 Total rows"

test main-missing {a missing activity dump fails before OpenROAD runs} -body {
  set out [makeFile "" leakage.spice]
  clockpower::main $root/build/logic/no_such.v $root/build/logic/no_such.vcd $out
} -returnCodes error -match glob -result "missing *no_such.v"

cleanupTests
