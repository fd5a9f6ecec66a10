# Logic leakage: Liberty reading, states and sums
package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file normalize $here/../..]
set cases $root/tests/cases/leakage
source $root/flow/leakage.tcl

set tiny [leakage::read_liberty $cases/tiny.lib]

# Write text to a scratch file
proc scratch {text} {
  set fh [file tempfile path]
  puts -nonewline $fh $text
  close $fh
  return $path
}

# Approximate equality for sums in W
proc near {a b} {
  return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

# Liberty
test liberty-unit {leakage in W from a 1nW unit, and the voltage} -body {
  list [dict get $tiny unit] [dict get $tiny voltage] [near [dict get $tiny cells inv default] 3e-9]
} -result {1e-9 1.2 1}

test liberty-groups {only the cell's own leakage groups count, not internal_power's when} -body {
  llength [dict get $tiny cells inv states]
} -result 4

test liberty-garbled {a garbled value fails} -body {
  leakage::read_liberty $cases/garbled.lib
} -returnCodes error -match glob -result "*unparsed number '3O'"

test liberty-missing {a missing file fails} -body {
  leakage::read_liberty $cases/no_such.lib
} -returnCodes error -match glob -result "missing Liberty:*"

test liberty-unit-missing {a Liberty without its power unit fails} -body {
  leakage::read_liberty [scratch "library (x) {\n  nom_voltage : 1.2;\n}\n"]
} -returnCodes error -match glob -result "*no leakage_power_unit"

# When conditions
test when-met {a condition met} -body {
  near [leakage::cell_leakage $tiny inv {A 1 Y 0}] 2e-9
} -result 1

test when-other {the other condition met} -body {
  near [leakage::cell_leakage $tiny inv {A 0 Y 1}] 4e-9
} -result 1

test when-not-met {no condition met: the cell's default} -body {
  near [leakage::cell_leakage $tiny nand2 {A 0 B 1}] 10e-9
} -result 1

test when-or {either product of a sum of products} -body {
  list [near [leakage::cell_leakage $tiny nand2 {A 0 B 0}] 30e-9] \
       [near [leakage::cell_leakage $tiny nand2 {A 1 B 0}] 30e-9] \
       [near [leakage::cell_leakage $tiny nand2 {A 1 B 1}] 20e-9]
} -result {1 1 1}

test when-unknown {an unknown pin value fails} -body {
  leakage::cell_leakage $tiny inv {A x Y 0}
} -returnCodes error -match glob -result "*pin A is 'x'"

test when-missing-cell {a cell that the Liberty lacks fails} -body {
  leakage::cell_leakage $tiny nor9 {A 0}
} -returnCodes error -result "cell nor9 is not in the Liberty"

test when-unsupported {an operator outside AND, OR and NOT fails} -body {
  leakage::parse_when "A^B"
} -returnCodes error -match glob -result "unsupported when term*"

# Netlist and states
set instances [leakage::read_netlist $cases/tiny.v]
set nets [leakage::state_nets $tiny $instances]

test netlist-read {instances, cells and connections} -body {
  list [llength $instances] [lindex $instances 1 1] [dict get [lindex $instances 1 2] B]
} -result {3 nand2 {Q[1]}}

test netlist-unknown-cell {an instance of a cell that the Liberty lacks fails} -body {
  leakage::state_nets $tiny [list {u9 nor9 {A n1}}]
} -returnCodes error -result "cell nor9 is not in the Liberty"

test netlist-garbled {an unparsed statement fails} -body {
  leakage::read_netlist [scratch "module m(A);\n  input A;\n  inv u1 .A(A);\nendmodule\n"]
} -returnCodes error -match glob -result "*unparsed statement*"

set names [list phase]
foreach net $nets {
  lappend names dut.[lindex $net 2]
}
# A small dump with two $dumpon snapshots, written by the test
set tiny_vcd [scratch "\$timescale 1ps \$end\n\$scope module tb \$end\n\$var integer 32 ! phase \$end\n\$scope module dut \$end\n\$var wire 1 \" A \$end\n\$var wire 1 # n1 \$end\n\$var wire 1 \$ Y \$end\n\$var wire 2 % Q \[1:0\] \$end\n\$upscope \$end\n\$upscope \$end\n\$enddefinitions \$end\n#0\n\$dumpvars\nbx !\nx\"\nx#\nx\$\nbx %\n\$end\n\$dumpoff\nbx !\nx\"\nx#\nx\$\nbx %\n\$end\n#10\n\$dumpon\nb1 !\n1\"\n0#\n1\$\nb10 %\n\$end\n#11\n\$dumpoff\nbx !\nx\"\nx#\nx\$\nbx %\n\$end\n#20\n\$dumpon\nb111 !\n0\"\n1#\n0\$\nb11 %\n\$end\n"]
set snapshots [leakage::read_snapshots $tiny_vcd tb $names]

test vcd-snapshots {only the $dumpon blocks, vectors split and padded} -body {
  set snapshots
} -result {{00000000000000000000000000000001 1 0 0 1} {00000000000000000000000000000111 0 1 1 1}}

test vcd-missing-net {a net that the dump lacks fails} -body {
  leakage::read_snapshots $tiny_vcd tb {dut.n9}
} -returnCodes error -match glob -result "*dut.n9 is not in the dump"

test vcd-garbled {an unparsed value line fails} -body {
  leakage::read_snapshots [scratch "\$scope module tb \$end\n\$var wire 1 ! A \$end\n\$upscope \$end\n\$enddefinitions \$end\n\$dumpon\n?!\n\$end\n"] tb {A}
} -returnCodes error -match glob -result "*unparsed line '?!'"

test vcd-cut {a snapshot cut off fails} -body {
  leakage::read_snapshots [scratch "\$scope module tb \$end\n\$var wire 1 ! A \$end\n\$upscope \$end\n\$enddefinitions \$end\n\$dumpon\n1!\n"] tb {A}
} -returnCodes error -match glob -result "*snapshot cut off"

# Sums: inv 2 + nand2 default 10 + dff 7 nW, then inv 4 + nand2 20 + dff 7 nW
test sum-known {known answers of two states} -body {
  list [near [leakage::sum_state $tiny $instances [lrange [lindex $snapshots 0] 1 end]] 19e-9] \
       [near [leakage::sum_state $tiny $instances [lrange [lindex $snapshots 1] 1 end]] 31e-9]
} -result {1 1}

test sum-unknown {an unknown net value fails} -body {
  leakage::sum_state $tiny $instances {1 x 0 1}
} -returnCodes error -match glob -result "*is 'x'"

test sum-count {too many values fail} -body {
  leakage::sum_state $tiny $instances {1 0 0 1 1}
} -returnCodes error -match glob -result "5 values for 4 pins"

# Transistor-level check
set leakage::references {
  a inv   {A 1 Y 0} ""
  b nand2 {A 1 B 1} ""
}

test check-currents {figures of the check deck, sign taken out} -body {
  leakage::check_currents "a = -2.5e-09\nb = -1.0e-08\n"
} -result {a 2.5e-9 b 1e-8}

test check-missing {a missing figure fails} -body {
  leakage::check_currents "a = -2.5e-09\n"
} -returnCodes error -result "check deck: no single figure b"

test check-garbled {an unparsed figure fails} -body {
  leakage::check_currents "a = nan\nb = -1e-8\n"
} -returnCodes error -match glob -result "*unparsed a 'nan'"

# Library currents: a 2 nW / 1.2 V = 1.667 nA, b 20 nW / 1.2 V = 16.67 nA
test factor-first {largest ratio first} -body {
  format %.3f [leakage::factor $tiny {a 5e-9 b 1e-8}]
} -result 3.000

test factor-last {largest ratio last} -body {
  format %.3f [leakage::factor $tiny {a 1e-9 b 5e-8}]
} -result 3.000

test factor-floor {never below 1} -body {
  format %.3f [leakage::factor $tiny {a 1e-9 b 1e-8}]
} -result 1.000

cleanupTests
