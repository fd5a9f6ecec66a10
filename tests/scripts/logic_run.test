# Tests of tests/logic/run.tcl
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source tests/logic/run.tcl
set out [makeDirectory logic_run]

# Run the runner in its own tclsh; returns {exit-status output}
proc run_logic {args} {
    set status [catch {exec tclsh tests/logic/run.tcl --out $::out {*}$args 2>@1} text options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $text
        }
        set status [lindex $code 2]
    }
    return [list $status $text]
}

# Figure lines of an output, as a dict
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# ---- parse_checks ----

test checks-known {two PASS, one FAIL and their END} -body {
    set counts [logic::parse_checks "INFO start\nPASS a.one\nFAIL a.two: 3 bad\nPASS a.three\nEND 2 passed, 1 failed\n"]
    list [dict get $counts pass] [dict get $counts fail] [dict get $counts failed]
} -result {2 1 a.two}

test checks-fail-without-detail {a FAIL line may have no detail} -body {
    dict get [logic::parse_checks "FAIL b\nEND 0 passed, 1 failed"] failed
} -result b

test checks-sv-error {an SV error line counts as a failed check} -body {
    dict get [logic::parse_checks "PASS a\nERROR: tb.sv:12: bad\nEND 1 passed, 0 failed"] fail
} -result 1

test checks-no-end {a bench that stops before END fails} -body {
    logic::parse_checks "PASS a\nPASS b\n"
} -returnCodes error -match glob -result {no END line*}

test checks-end-more-than-lines {END counts more checks than the log holds} -body {
    logic::parse_checks "PASS a\nEND 2 passed, 0 failed"
} -returnCodes error -match glob -result {END reports 2 passed*}

test checks-lines-more-than-end {the log holds more FAIL lines than END counts} -body {
    logic::parse_checks "PASS a\nFAIL b: x\nFAIL c: y\nEND 1 passed, 1 failed"
} -returnCodes error -match glob -result {END reports 1 passed, 1 failed*}

test checks-garbled-pass {a PASS line without a name fails} -body {
    logic::parse_checks "PASS\nEND 1 passed, 0 failed"
} -returnCodes error -match glob -result {unreadable check line*}

test checks-garbled-end {an END line with words missing fails} -body {
    logic::parse_checks "PASS a\nEND 1"
} -returnCodes error -match glob -result {unreadable END line*}

test checks-end-twice {two END lines fail} -body {
    logic::parse_checks "PASS a\nEND 1 passed, 0 failed\nEND 1 passed, 0 failed"
} -returnCodes error -result {END printed twice}

test checks-none {a bench with no check fails} -body {
    logic::parse_checks "INFO nothing\nEND 0 passed, 0 failed"
} -returnCodes error -result {no check ran}

# ---- parse_reset ----

test reset-known {the count among other lines} -body {
    logic::parse_reset "INFO READY unknown\nreset_unknowns = 12\n"
} -result 12

test reset-missing {no count fails} -body {
    logic::parse_reset "INFO nothing\n"
} -returnCodes error -result {no reset_unknowns line}

test reset-twice {two counts fail} -body {
    logic::parse_reset "reset_unknowns = 0\nreset_unknowns = 1\n"
} -returnCodes error -match glob -result {*printed 2 times}

test reset-garbled {a count that is not a whole number fails} -body {
    logic::parse_reset "reset_unknowns = x\n"
} -returnCodes error -match glob -result {unreadable line*}

test reset-negative {a negative count fails} -body {
    logic::parse_reset "reset_unknowns = -1\n"
} -returnCodes error -match glob -result {unreadable line*}

# ---- The runner on test inputs (needs iverilog and vvp) ----

test run-reset-counts-unreset {an unreset and an undriven output give 2} -body {
    lassign [run_logic --only reset --rtl tests/cases/logic/ctrl_unreset.sv] status text
    list $status [dict get [figures $text] reset_unknowns]
} -result {0 2}

test run-reset-broken-rtl {a design that does not compile gives no count and exit 1} -body {
    lassign [run_logic --only reset --rtl tests/cases/logic/benches/tb_syntax.sv] status text
    list $status [dict exists [figures $text] reset_unknowns]
} -result {1 0}

test run-one-fail {a failed check is a figure, not a crash} -body {
    lassign [run_logic --only benches --benches tests/cases/logic/benches/tb_one_fail.sv] status text
    list $status [dict get [figures $text] failures]
} -result {0 1}

test run-stops-early {a bench without its END line counts and exits 1} -body {
    lassign [run_logic --only benches --benches tests/cases/logic/benches/tb_stops_early.sv] status text
    list $status [dict get [figures $text] failures]
} -result {1 1}

test run-no-compile {a bench that does not compile counts and exits 1} -body {
    lassign [run_logic --only benches --benches tests/cases/logic/benches/tb_syntax.sv] status text
    list $status [dict get [figures $text] failures]
} -result {1 1}

test run-all-cases {failures add up over benches} -body {
    lassign [run_logic --only benches --benches {tests/cases/logic/benches/tb_*.sv}] status text
    list $status [dict get [figures $text] failures]
} -result {1 3}

test run-no-bench {an empty bench list exits 1} -body {
    lassign [run_logic --only benches --benches tests/cases/logic/benches/none_*.sv] status text
    set status
} -result 1

test run-bad-option {an unknown option exits 2} -body {
    lindex [run_logic --fast 1] 0
} -result 2

cleanupTests
