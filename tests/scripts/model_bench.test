# Tests of model/bench_lib.tcl and of the model's parameter file
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root model bench_lib.tcl]
set cases [file join $root tests cases model]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}]
}

# ---- ngspice values ----
test values-known "values of a core log" -body {
    set values [bench::spice_values [case core_ok.log]]
    list [near [dict get $values gm_ratio] 1.0039884173] [near [dict get $values f3db_hz] 21.19854] \
        [near [dict get $values dfb_v_1] 4.443685e-3]
} -result {1 1 1}

test values-garbled "a value that is not a number fails" -body {
    bench::spice_values [case core_garbled.log]
} -returnCodes error -result {garbled value of gm_ratio: 'nan'}

test values-missing "a value that is missing fails" -body {
    bench::require [bench::spice_values [case core_missing.log]] {gm_ratio f3db_hz} core
} -returnCodes error -result {core: no value of f3db_hz}

test values-order "required values come in the order asked" -body {
    set values [bench::spice_values [case core_ok.log]]
    lmap value [bench::require $values {a_sf slope1 slope2} core] {format %.4f $value}
} -result {0.7818 1.0036 0.9996}

test errors-vector "a missing vector voids a log" -body {
    llength [bench::spice_errors [case spice_error.log]]
} -result 1

test errors-timestep "a time step too small voids a log" -body {
    llength [bench::spice_errors [case spice_timestep.log]]
} -result 1

test errors-clean "a clean log has no error" -body {
    bench::spice_errors [case core_ok.log]
} -result {}

# ---- Numbers and capacitors of a netlist ----
test number-suffixes "engineering suffixes" -body {
    lmap text {55.4u 2.59758e-15 1.5p 10meg 4.7k 3} {format %.6g [bench::spice_number $text]}
} -result {5.54e-05 2.59758e-15 1.5e-12 1e+07 4700 3}

test number-garbled "a garbled number fails" -body {
    bench::spice_number 5x5u
} -returnCodes error -result {not a number: '5x5u'}

test caps-x "units and wires on X, a continued line included, another node left out" -body {
    lassign [bench::node_caps [case caps_netlist.spice] gmc_core x] units plain
    list [llength $units] [lsort -unique [lmap unit $units {format "%.4g %.4g" {*}$unit}]] [format %.3g $plain]
} -result {4 {{5.54e-05 5.54e-05}} 3e-15}

test caps-t1 "units on sh's T1, not T2's" -body {
    lassign [bench::node_caps [case caps_netlist.spice] sh T1] units plain
    list [llength $units] [format %.3g $plain]
} -result {2 1e-14}

test caps-no-subckt "a cell that is not in the netlist fails" -body {
    bench::node_caps [case caps_netlist.spice] trimdac x
} -returnCodes error -result {no subcircuit trimdac in the netlist}

test caps-no-size "a unit without its size fails" -body {
    bench::node_caps [case caps_no_size.spice] gmc_core x
} -returnCodes error -match glob -result {cap_cmim without w or l:*}

test caps-no-ends "a cut-off subcircuit fails" -body {
    bench::node_caps [case caps_no_ends.spice] gmc_core x
} -returnCodes error -result {subcircuit gmc_core has no .ends}

# ---- Slope ----
test slope-known "a line of gain 20" -body {
    format %.9f [bench::slope {0 0.01 0.02 0.03} {0.1 0.3 0.5 0.7}]
} -result 20.000000000

test slope-sign "a falling line keeps its sign" -body {
    format %.9f [bench::slope {0.03 0.02 0.01 0} {0.1 0.3 0.5 0.7}]
} -result -20.000000000

test slope-short "one point fails" -body {
    bench::slope {0} {0.1}
} -returnCodes error -match glob -result {slope: need two or more*}

test slope-unequal "unequal lists fail" -body {
    bench::slope {0 1 2} {0 1}
} -returnCodes error -match glob -result {slope: need two or more*}

test slope-flat "equal x fails" -body {
    bench::slope {1 1 1} {0 1 2}
} -returnCodes error -result {slope: every x is the same}

# ---- Line fit, spread, histogram ----
test fit-known "a line with one point 1 mV off" -body {
    lassign [bench::line_fit {0 0.01 0.02 0.03 0.04 0.05} {0.1 0.3 0.501 0.7 0.9 1.1} 0.05] gain intercept inl
    list [format %.4f $gain] [format %.4f $inl]
} -result {19.9971 0.0819}

test fit-sign "a falling line gives the same linearity" -body {
    lassign [bench::line_fit {0 0.01 0.02 0.03 0.04 0.05} {1.1 0.9 0.699 0.5 0.3 0.1} 0.05] gain intercept inl
    list [format %.4f $gain] [format %.4f $inl]
} -result {-19.9971 0.0819}

test spread-known "mean and sample sigma" -body {
    lmap value [bench::mean_sigma {1 2 3 4}] {format %.6f $value}
} -result {2.500000 1.290994}

test spread-short "one value fails" -body {
    bench::mean_sigma {1}
} -returnCodes error -result {mean_sigma: need two or more values (got 1)}

test histogram-known "bins, with the outliers in the end bins" -body {
    bench::histogram {-0.5 -0.12 -0.05 0.0 0.04 0.11 0.9} -0.1 0.1 3
} -result {3 2 2}

# ---- The model's cycle lines ----
test model-known "gain of three cycles against their drops" -body {
    set cycles [bench::model_cycles [case model_ok.log]]
    list [llength $cycles] [format %.9f [bench::model_gain $cycles]]
} -result {3 20.000000000}

test model-garbled "a garbled cycle line fails" -body {
    bench::model_cycles [case model_garbled.log]
} -returnCodes error -match glob -result {garbled model line: cycle 1 *}

test model-short "a cycle line missing a field fails" -body {
    bench::model_cycles [case model_short.log]
} -returnCodes error -match glob -result {garbled model line: cycle 0 *}

# ---- The model's parameter file (Icarus) ----
set vvp [file join [temporaryDirectory] model_params.vvp]
set top [makeFile {
`timescale 1ns/1ps
module params_top;
    logic CMP;
    cabimon_model channel (.PD_N(1'b0), .TRIMM(1'b0), .HALF(1'b0), .TRIM(6'd32), .EN2(1'b0),
        .STEP(1'b0), .T1R(1'b1), .T2R(1'b1), .B1C(1'b0), .B2C(1'b0), .CX(1'b0), .MUXV(1'b0),
        .CMPCK(1'b0), .CMP);
    initial #1 begin
        $display("a_sf %.4f k_sh %.4f", channel.a_sf, channel.k_sh);
        $finish;
    end
endmodule
} model_params_top.sv]
exec iverilog -g2012 -o $vvp $top [file join $root model cabimon_model.sv]

proc run_params {file} {
    set status [catch {exec vvp -n $::vvp +model_params=$file 2>@1} text options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $text
        }
        set status [lindex $code 2]
    }
    return [list $status $text]
}

test params-nominal "the nominal file reads" -body {
    lassign [run_params [file join $root model params_tt.txt]] status text
    list $status [regexp {a_sf 0\.\d+ k_sh 0\.9\d+} $text]
} -result {0 1}

foreach {name expected} {
    params_missing.txt   {parameter k_sh missing}
    params_twice.txt     {k_sh given twice}
    params_unknown.txt   {unknown parameter gm3_ns}
    params_garbled.txt   {garbled line}
    params_three.txt     {garbled line}
    params_no_value.txt  {garbled line}
    no_such_file.txt     {cannot open}
} {
    test params-$name "$name is fatal" -body {
        lassign [run_params [file join $cases $name]] status text
        list [expr {$status != 0}] [string match "*$expected*" $text]
    } -result {1 1}
}

test params-no-plusarg "no +model_params is fatal" -body {
    set status [catch {exec vvp -n $vvp 2>@1} text]
    list $status [string match "*no +model_params*" $text]
} -result {1 1}

file delete $vvp
cleanupTests
