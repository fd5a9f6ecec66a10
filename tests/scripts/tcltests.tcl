# Tcl tests of the project's scripts
package require tcltest

set here [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
  puts stderr "tcltest: no *.test files in $here"
  exit 1
}

# Run every test file, with the log kept for the totals
set fh [file tempfile log]
close $fh
tcltest::configure -testdir $here -file *.test -notfile {} -singleproc 0 -outfile $log {*}$argv
set failed [tcltest::runAllTests]
set fh [open $log r]
set text [read $fh]
close $fh
file delete $log
puts -nonewline $text

# Print the totals as the other test runners do
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
  puts stderr "tcltest: no totals"
  exit 1
}
# Count a file that stopped with an error as a failure
incr failures [regexp -all {Test file error:} $text]
puts "$passed passed, $failures failed"
exit [expr {$failed || $failures > 0 || $passed == 0}]
