# Tcl tests of the project's scripts
package require tcltest

set here [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
  puts stderr "tcltest: no *.test files in $here"
  exit 1
}
tcltest::configure -testdir $here -file *.test -notfile {} -singleproc 0 {*}$argv
exit [tcltest::runAllTests]
