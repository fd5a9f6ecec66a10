# Flow report readers
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file normalize $here/../..]
set cases $root/tests/cases/flow
source $root/flow/report.tcl

# One report_checks path
proc path {type slack verdict} {
  return "Startpoint: a (rising edge-triggered flip-flop clocked by CLK)
Endpoint: b (rising edge-triggered flip-flop clocked by CLK)
Path Group: CLK
Path Type: $type

-----------------------------------------------------------
         $slack   slack ($verdict)

"
}

proc case {name} {
  return [flowreport::slurp $::cases/$name]
}

# Routing violations
test route-known {router's last count, equal to the DRC report's entries} -body {
  flowreport::route_violations [case route.log] [case route_drc.rpt]
} -result 2

test route-clean {a clean route with an empty DRC report} -body {
  flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 7.
\[INFO DRT-0199\]   Number of violations = 0.\n" ""
} -result 0

test route-mismatch {a count that the DRC report does not hold fails} -body {
  flowreport::route_violations [case route.log] ""
} -returnCodes error -match glob -result "*log says 2*lists 0"

test route-missing {a log without a count fails} -body {
  flowreport::route_violations "\[INFO DRT-0198\] Complete detail routing.\n" ""
} -returnCodes error -result "router log: no violation count"

test route-garbled {a count that is not a whole number fails} -body {
  flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 1.5.\n" ""
} -returnCodes error -match glob -result "*unparsed violation count*"

test route-no-file {a missing report fails} -body {
  flowreport::slurp $cases/no_such.rpt
} -returnCodes error -match glob -result "missing report:*"

# Antenna violations
test antenna-known {net count of check_antennas} -body {
  flowreport::antenna_violations [case sta_slow.log]
} -result 3

test antenna-missing {a log without the check fails} -body {
  flowreport::antenna_violations [case sta_fast.log]
} -returnCodes error -match glob -result "*found 0"

test antenna-twice {two checks in one log fail} -body {
  flowreport::antenna_violations "Found 0 net violations.\nFound 1 net violations.\n"
} -returnCodes error -match glob -result "*found 2"

test antenna-garbled {an unparsed count fails} -body {
  flowreport::antenna_violations "\[INFO ANT-0002\] Found -1 net violations.\n"
} -returnCodes error -match glob -result "*unparsed net count*"

# Worst slack
test slack-setup-known {worst of three setup paths} -body {
  flowreport::worst_slack [case sta_slow.log] max
} -result 24412.354

test slack-hold-known {worst of two hold paths} -body {
  flowreport::worst_slack [case sta_fast.log] min
} -result 0.362

test slack-order-a {worst first} -body {
  flowreport::worst_slack "[path max -0.250 VIOLATED][path max 0.120 MET]" max
} -result -0.250

test slack-order-b {worst last} -body {
  flowreport::worst_slack "[path max 0.120 MET][path max -0.250 VIOLATED]" max
} -result -0.250

test slack-hold-order {hold, worst last then first} -body {
  list [flowreport::worst_slack "[path min 5.042 MET][path min 0.362 MET]" min] \
       [flowreport::worst_slack "[path min 0.362 MET][path min 5.042 MET]" min]
} -result {0.362 0.362}

test slack-wrong-type {hold paths where setup is expected fail} -body {
  flowreport::worst_slack [case sta_fast.log] max
} -returnCodes error -match glob -result "*a min path where max paths*"

test slack-none {no paths fails} -body {
  flowreport::worst_slack "corner slow\nNo paths found.\n" max
} -returnCodes error -result "timing report: no slack"

test slack-infinite {an unconstrained slack fails} -body {
  flowreport::worst_slack [path max INF MET] max
} -returnCodes error -match glob -result "*unparsed slack line*"

test slack-sign {a negative slack marked met fails} -body {
  flowreport::worst_slack [path max -0.250 MET] max
} -returnCodes error -match glob -result "*marked MET"

cleanupTests
