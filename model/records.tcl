#!/usr/bin/env tclsh
# records: long runs of cabimon_ctrl on the channel model
# Usage: tclsh model/records.tcl RECORD [PARAMS_FILE]
#   RECORD: linearity noise cap33 sweep trim

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bench_lib.tcl]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

lassign $argv record params
if {$params eq ""} {
    set params [file join $here params_tt.txt]
}
if {$record ni {linearity noise cap33 sweep trim}} {
    fail "unknown record '$record' (linearity noise cap33 sweep trim)"
}
if {![file readable $params]} {
    fail "no parameter file $params"
}
set out [file join $root build model]
file mkdir $out

# Ideal step current and gain for the readings, as the cycle bench's r_error_pct
set istep 5e-6
set nominal_gain 20.0

# ---- Cycles: cell_v cell_r cell_c offset_mv ----
set noise 0
set lines {}
switch $record {
    linearity {
        # 1000 drops from 0 to 50 mV: R from 0 to 10 kohm
        for {set k 0} {$k < 1000} {incr k} {
            lappend lines [list 2.4 [expr {10000.0 * $k / 999}] 1e-6 0]
        }
    }
    noise {
        # 1000 readings of one cell with kT/C on
        set noise 1
        for {set k 0} {$k < 1000} {incr k} {
            lappend lines [list 2.4 5000 1e-6 0]
        }
    }
    cap33 {
        # 100 ohm to 10 kohm with 1 uF, then with the dissertation's 33 uF
        foreach c {1e-6 33e-6} {
            foreach r {100 200 500 1000 2000 5000 10000} {
                lappend lines [list 2.4 $r $c 0]
            }
        }
    }
    sweep {
        foreach v {2.0 2.2 2.4 2.6 2.8} {
            foreach r {100 500 1000 2000 5000 10000} {
                lappend lines [list $v $r 1e-6 0]
            }
        }
    }
    trim {
        # 1000 offsets of Gm1, normal with the trim bench's pre-trim sigma at tt (3.69 mV)
        expr {srand(1)}
        for {set k 0} {$k < 1000} {incr k} {
            set u1 [expr {1.0 - rand()}]
            set u2 [expr {rand()}]
            set offset [expr {3.69 * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
            lappend lines [list 2.4 5000 1e-6 [format %.5f $offset]]
        }
    }
}
set cycles_file [file join $out $record.cycles]
set handle [open $cycles_file w]
puts $handle "# cell_v cell_r cell_c offset_mv, written by model/records.tcl $record"
foreach line $lines {
    puts $handle $line
}
close $handle

# ---- Run ----
set vvp_file [file join $out tb_model_$record.vvp]
puts "records: $record, [llength $lines] cycles, parameters $params"
flush stdout
if {[catch {exec iverilog -g2012 -o $vvp_file [file join $here tb_model.sv] \
        [file join $here cabimon_model.sv] [file join $root rtl cabimon_ctrl.sv] \
        [file join $here logic_top.sv] [file join $here wakeup_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set start [clock milliseconds]
if {[catch {exec vvp -n $vvp_file +model_params=$params +cycles_file=$cycles_file \
        +noise=$noise +seed=1 2>@1} output]} {
    fail "vvp: $output"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set handle [open [file join $out $record.log] w]
puts $handle $output
close $handle
if {[catch {bench::model_cycles $output} cycles]} {
    fail $cycles
}
if {[llength $cycles] != [llength $lines]} {
    fail "[llength $cycles] readings of [llength $lines] cycles"
}

proc field {cycles key} {
    lmap cycle $cycles {dict get $cycle $key}
}
proc reading {cycle} {
    expr {[dict get $cycle out_imp] - [dict get $cycle out_zero]}
}
proc show {name value {format %.6g}} {
    puts [format "%s = $format" $name $value]
}

# ---- Summaries ----
switch $record {
    linearity {
        set drops [lmap cycle $cycles {expr {1e-3 * [dict get $cycle drop_mv]}}]
        set readings [lmap cycle $cycles {reading $cycle}]
        lassign [bench::line_fit $drops $readings 0.05] gain intercept inl_pct
        show gain $gain
        show intercept_mv [expr {1e3 * $intercept}]
        show inl_pct $inl_pct
        show out_fs_v [dict get [lindex $cycles end] out_imp]
    }
    noise {
        set readings [lmap cycle $cycles {reading $cycle}]
        lassign [bench::mean_sigma $readings] mean sigma
        lassign [bench::mean_sigma [field $cycles drop_mv]] drop_mean drop_sigma
        set gain [expr {$mean / (1e-3 * $drop_mean)}]
        show reading_mean_mv [expr {1e3 * $mean}]
        show reading_sigma_mv [expr {1e3 * $sigma}]
        show input_sigma_uv [expr {1e6 * $sigma / $gain}]
        show r_sigma_ohm [expr {$sigma / ($nominal_gain * $istep)}]
        lassign [bench::mean_sigma [field $cycles out_volt]] volt_mean volt_sigma
        show volt_sigma_mv [expr {1e3 * $volt_sigma}]
    }
    cap33 {
        puts "cell_c_uf r_ohm drop_mv r_apparent_ohm apparent_over_r expected_over_r"
        foreach cycle $cycles {
            set r [dict get $cycle cell_r]
            set c [dict get $cycle cell_c]
            set apparent [expr {[reading $cycle] / ($nominal_gain * $istep)}]
            # Drop after 100 ms of a 5 uA step on R || C
            set expected [expr {1.0 - exp(-0.1 / ($r * $c))}]
            puts [format "%.0f %.0f %.4f %.1f %.4f %.4f" [expr {$c * 1e6}] $r \
                [dict get $cycle drop_mv] $apparent [expr {$apparent / $r}] $expected]
        }
    }
    sweep {
        set worst_r 0.0
        set worst_v 0.0
        puts "cell_v r_ohm r_error_pct volt_error_pct"
        foreach cycle $cycles {
            set r [dict get $cycle cell_r]
            set v [dict get $cycle cell_v]
            set r_error [expr {100.0 * ([reading $cycle] / ($nominal_gain * $istep) / $r - 1.0)}]
            set v_error [expr {100.0 * ([dict get $cycle out_volt] / (0.35 * $v) - 1.0)}]
            puts [format "%.1f %.0f %.3f %.3f" $v $r $r_error $v_error]
            set worst_r [expr {max($worst_r, abs($r_error))}]
            set worst_v [expr {max($worst_v, abs($v_error))}]
        }
        show r_error_worst_pct $worst_r
        show volt_error_worst_pct $worst_v
    }
    trim {
        set residues [field $cycles residue_mv]
        lassign [bench::mean_sigma $residues] mean sigma
        show residue_mean_mv $mean
        show residue_sigma_mv $sigma
        show residue_min_mv [tcl::mathfunc::min {*}$residues]
        show residue_max_mv [tcl::mathfunc::max {*}$residues]
        show residue_over_1mv [llength [lsearch -all -inline -not [lmap value $residues {expr {abs($value) > 1.0}}] 0]] %d
        show codes_at_end [llength [lsearch -all -inline -regexp [field $cycles trim] {^(0|63)(\.0)?$}]] %d
        lassign [bench::mean_sigma [field $cycles offset_mv]] offset_mean offset_sigma
        show pretrim_sigma_mv $offset_sigma
        puts "histogram of the residue, 0.1 mV bins from -0.5 mV (ends hold the rest):"
        puts [bench::histogram $residues -0.5 0.1 10]
    }
}
puts [format "records: %s took %.1f s" $record $seconds]
