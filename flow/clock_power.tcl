#!/usr/bin/env tclsh
# cabimon_ctrl: clock power while awake
namespace eval clockpower {}

set clockpower::fclk 32768.0
set clockpower::here [file dirname [file normalize [info script]]]

# Typ library and its supply; the corners' VDDD come from flow/leakage.tcl
set clockpower::liberty sg13g2_stdcell_typ_1p20V_25C.lib

# ---- Report ----

# The Total row of OpenSTA's report_power: a dict internal switching leakage total (W)
proc clockpower::parse_report {text} {
  set rows [regexp -all -inline -line {^Total\s+.*$} $text]
  if {[llength $rows] != 1} {
    error "report_power: [llength $rows] Total rows"
  }
  set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
  if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)(?:\\s+\\S+%)?\\s*$" \
        [lindex $rows 0] -> internal switching leakage total]} {
    error "report_power: unreadable Total row '[lindex $rows 0]'"
  }
  foreach value [list $internal $switching $leakage] {
    if {$value < 0} {
      error "report_power: negative power in '[lindex $rows 0]'"
    }
  }
  # Check the row's own sum, to catch a shifted column
  set sum [expr {$internal + $switching + $leakage}]
  if {abs($sum - $total) > 0.02 * abs($total) + 1e-15} {
    error "report_power: Total $total is not the sum $sum of its columns"
  }
  if {$internal + $switching <= 0} {
    error "report_power: no dynamic power (no activity read?)"
  }
  return [dict create internal $internal switching $switching leakage $leakage total $total]
}

# Average current and charge a clock from the dynamic power at the library's voltage
proc clockpower::typ_current {power voltage} {
  set dynamic [expr {[dict get $power internal] + [dict get $power switching]}]
  return [expr {$dynamic / $voltage}]
}

# Scale the typ current to a corner. The charge a clock is C V, so the current C V f
# follows VDDD; the process and the temperature move C by a few percent and are left out.
# Leakage stays out of this figure: ilogic_active_* carries it.
proc clockpower::corner_current {typ_amps typ_volts corner_volts} {
  return [expr {$typ_amps * $corner_volts / $typ_volts}]
}

# ---- Main ----

# An OpenROAD script that reads the netlist and the activity and reports power
proc clockpower::script {netlist vcd scope} {
  set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
  return [join [list \
    "read_lef $cells/lef/sg13g2_tech.lef" \
    "read_lef $cells/lef/sg13g2_stdcell.lef" \
    "read_liberty $cells/lib/$clockpower::liberty" \
    "read_verilog $netlist" \
    "link_design cabimon_ctrl" \
    "read_sdc [file join $clockpower::here constraint.sdc]" \
    "read_vcd -scope $scope $vcd" \
    "report_power -digits 4"] \n]\n
}

proc clockpower::main {netlist vcd output} {
  variable fclk
  variable liberty
  variable here
  foreach path [list $netlist $vcd $output] {
    if {![file isfile $path]} {
      error "missing $path"
    }
  }
  source [file join $here leakage.tcl]

  # Run report_power
  set folder [file dirname $output]
  set tcl [file join $folder clock_power.tcl]
  set fh [open $tcl w]
  puts -nonewline $fh [clockpower::script $netlist $vcd leakage_tb/dut]
  close $fh
  set log [file join $folder clock_power.log]
  if {[catch {exec openroad -no_init -exit $tcl >& $log} message]} {
    error "openroad failed ($log): [string range $message 0 200]"
  }
  set fh [open $log r]
  set text [read $fh]
  close $fh
  set power [clockpower::parse_report $text]
  puts [format "clock_power: %s: internal %.4g W, switching %.4g W, leakage %.4g W" \
    $liberty [dict get $power internal] [dict get $power switching] [dict get $power leakage]]

  # Currents at each corner
  set typ_volts 1.2
  set typ [clockpower::typ_current $power $typ_volts]
  set lines {}
  dict for {corner setting} $leakage::corners {
    set amps [clockpower::corner_current $typ $typ_volts [dict get $setting vddd]]
    lappend lines [format ".param ilogic_clock_%s = %.4e" [dict get $setting name] $amps]
  }
  set charge [expr {$typ / $fclk}]
  puts [format "clock_power: %.4g A while awake at typ, %.4g C a clock period" $typ $charge]

  # Append to the deck's include
  set fh [open $output a]
  puts $fh "* VDDL current of cabimon_ctrl's clocking while awake in A (flow/clock_power.tcl):"
  puts $fh "* internal and switching power of report_power at $liberty, activity from"
  puts $fh "* the gate-level run of the active cycle, over 1.2 V, then times VDDD / 1.2 V"
  puts $fh [format "* at each corner. Charge a clock period at typ: %.4e C" $charge]
  foreach line $lines {
    puts $fh $line
    puts "clock_power: $line"
  }
  close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/clock_power.tcl NETLIST VCD OUTPUT"
    exit 2
  }
  if {[catch {clockpower::main {*}$argv} message]} {
    puts stderr "clock_power: $message"
    exit 1
  }
}
