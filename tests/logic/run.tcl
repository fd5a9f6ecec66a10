#!/usr/bin/env tclsh
# Logic benches and reset test

namespace eval logic {
    variable bench_glob tests/logic/tb_*.sv
    variable reset_bench tests/logic/reset_unknowns.sv
    variable rtl rtl/cabimon_ctrl.sv

    # The wake-up timer's model around the logic, in every bench
    variable wakeup {model/logic_top.sv model/wakeup_model.sv}

    # Extra sources and plusargs per bench
    variable sources {tb_channel {model/cabimon_model.sv}}
    variable plusargs {tb_channel {+model_params=model/params_tt.txt}}
}

# ---- Log parsers ----

# Count the checks of one bench log. Returns a dict with pass, fail and failed (names).
# Errors when a check line is garbled, when the closing END line is missing, repeated or
# disagrees with the lines, or when no check ran.
proc logic::parse_checks {text} {
    set pass 0
    set fail 0
    set sv_errors 0
    set failed {}
    set end {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^PASS (\S+)$} $line -> name]} {
            incr pass
        } elseif {[regexp {^FAIL (\S+?)(?::.*)?$} $line -> name]} {
            incr fail
            lappend failed $name
        } elseif {[regexp {^(?:ERROR|FATAL):} $line]} {
            # An SV $error or $fatal counts as a failed check
            incr fail
            incr sv_errors
            lappend failed [string range $line 0 79]
        } elseif {[regexp {^(?:PASS|FAIL)\M} $line]} {
            error "unreadable check line: $line"
        } elseif {[regexp {^END\M} $line]} {
            if {$end ne ""} {
                error "END printed twice"
            }
            if {![regexp {^END (\d+) passed, (\d+) failed$} $line -> end_pass end_fail]} {
                error "unreadable END line: $line"
            }
            set end [list [scan $end_pass %d] [scan $end_fail %d]]
        }
    }
    if {$end eq ""} {
        error "no END line: the bench stopped before its end"
    }
    # The bench's own totals do not count $error lines
    if {[lindex $end 0] != $pass || [lindex $end 1] + $sv_errors != $fail} {
        error "END reports [lindex $end 0] passed, [lindex $end 1] failed;\
               the log holds $pass PASS and $fail FAIL lines"
    }
    if {$pass + $fail == 0} {
        error "no check ran"
    }
    return [dict create pass $pass fail $fail failed $failed]
}

# The reset test's figure: exactly one line "reset_unknowns = N".
proc logic::parse_reset {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {![regexp {^\s*reset_unknowns\M} $line]} {
            continue
        }
        if {![regexp {^reset_unknowns = (\d+)$} $line -> count]} {
            error "unreadable line: $line"
        }
        lappend found [scan $count %d]
    }
    if {[llength $found] == 0} {
        error "no reset_unknowns line"
    }
    if {[llength $found] > 1} {
        error "reset_unknowns printed [llength $found] times"
    }
    return [lindex $found 0]
}

# ---- Tools ----

# Run a command with its output into a file; returns the exit status (-1: did not start).
proc logic::run_tool {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        set stream [open $log a]
        puts $stream "run.tcl: [lindex $args 0] did not run: $message"
        close $stream
        return -1
    }
    return 0
}

proc logic::read_file {path} {
    set stream [open $path r]
    fconfigure $stream -encoding iso8859-1
    set text [read $stream]
    close $stream
    return $text
}

# Compile and run one bench; returns its vvp log, or an error naming the step that broke.
proc logic::build_and_run {top files out extra_args} {
    set vvp [file join $out $top.vvp]
    set compile_log [file join $out $top.compile.log]
    set log [file join $out $top.log]
    file delete -force $vvp $log

    # Compile
    set status [run_tool $compile_log iverilog -g2012 -Wall -I tests/logic -s $top -o $vvp {*}$files]
    if {$status != 0} {
        puts [read_file $compile_log]
        error "$top did not compile (iverilog exit $status)"
    }

    # Simulate
    set status [run_tool $log vvp -n $vvp {*}$extra_args]
    set text [read_file $log]
    if {$status != 0} {
        puts $text
        error "$top stopped with vvp exit $status"
    }
    return $text
}

# Echo a bench's check and info lines
proc logic::echo_checks {text} {
    foreach line [split $text \n] {
        if {[regexp {^(?:PASS|FAIL|INFO|ERROR|FATAL)\M} $line]} {
            puts $line
        }
    }
}

# ---- Main ----

proc logic::main {argv} {
    variable bench_glob
    variable reset_bench
    variable rtl
    variable sources
    variable plusargs
    variable wakeup

    # Options
    set only {}
    set out {}
    foreach {option value} $argv {
        switch -- $option {
            --rtl     {set rtl $value}
            --benches {set bench_glob $value}
            --only    {set only $value}
            --out     {set out $value}
            default {
                puts stderr "run.tcl: unknown option $option"
                return 2
            }
        }
    }
    if {[llength $argv] % 2 != 0 || $only ni {"" benches reset}} {
        puts stderr "usage: tclsh tests/logic/run.tcl \[--rtl FILE\] \[--benches GLOB\]\
                     \[--only benches|reset\] \[--out DIR\]"
        return 2
    }
    if {$out eq ""} {
        set out [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) logic] : "build/logic"}]
    }
    file mkdir $out
    set broken 0

    # Self-checking benches
    if {$only in {"" benches}} {
        set benches [lsort [glob -nocomplain $bench_glob]]
        if {[llength $benches] == 0} {
            puts "FAIL run.tcl: no bench matches $bench_glob"
            set broken 1
        }
        set total_pass 0
        set total_fail 0
        foreach bench $benches {
            set top [file rootname [file tail $bench]]
            puts "== $top"
            flush stdout
            set files [list $bench $rtl {*}$wakeup]
            if {[dict exists $sources $top]} {
                lappend files {*}[dict get $sources $top]
            }
            set extra {}
            if {[dict exists $plusargs $top]} {
                set extra [dict get $plusargs $top]
            }
            if {[catch {
                set text [build_and_run $top $files $out $extra]
                echo_checks $text
                set counts [parse_checks $text]
            } message]} {
                puts "FAIL $top.run: $message"
                incr total_fail
                set broken 1
                continue
            }
            incr total_pass [dict get $counts pass]
            incr total_fail [dict get $counts fail]
            set checks [expr {[dict get $counts pass] + [dict get $counts fail]}]
            puts "$top: [dict get $counts pass] of $checks checks passed"
            flush stdout
        }
        puts "$total_pass passed, $total_fail failed"
        puts "failures = $total_fail"
    }

    # Reset test
    if {$only in {"" reset}} {
        set top [file rootname [file tail $reset_bench]]
        puts "== $top"
        flush stdout
        if {[catch {
            set text [build_and_run $top [list $reset_bench $rtl {*}$wakeup] $out {}]
            echo_checks $text
            set unknowns [parse_reset $text]
        } message]} {
            puts "FAIL $top.run: $message"
            set broken 1
        } else {
            puts "reset_unknowns = $unknowns"
        }
    }
    flush stdout
    return $broken
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [logic::main $::argv]
}
