# Tcl tests of the project's scripts
# Runs every tests/scripts/*.test, each in its own tclsh; exits 1 when a test fails or a
# file errors, and when there is no test file.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts stderr "all.tcl: no *.test file in $here"
    exit 1
}
set tmp [file join [file dirname [file dirname $here]] build tcltest]
file mkdir $tmp
tcltest::configure -testdir $here -tmpdir $tmp -file *.test {*}$argv

# Keep the totals, which cleanupTests clears after printing them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}

set status [tcltest::runAllTests]
puts "[lindex $::totals 0] passed, [lindex $::totals 1] failed"
exit $status
