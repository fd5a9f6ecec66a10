#!/usr/bin/env tclsh
# cabimon_ctrl: VDDD leakage of the synthesised logic
namespace eval leakage {}

# ---- Liberty ----

# Read the leakage of every cell of a Liberty file
# Returns a dict: unit (W), voltage (V), cells {name {default W states {products W ...}}}.
# Only leakage_power groups directly inside a cell count; internal_power has when too.
proc leakage::read_liberty {path} {
  if {![file isfile $path]} {
    error "missing Liberty: $path"
  }
  set fh [open $path r]
  set text [read $fh]
  close $fh

  if {![regexp {leakage_power_unit\s*:\s*"?1([pnu])W"?\s*;} $text -> prefix]} {
    error "$path: no leakage_power_unit"
  }
  set unit [dict get {p 1e-12 n 1e-9 u 1e-6} $prefix]
  if {![regexp {nom_voltage\s*:\s*([0-9.]+)\s*;} $text -> voltage]} {
    error "$path: no nom_voltage"
  }

  set cells {}
  set stack {}
  set lineno 0
  foreach line [split $text \n] {
    incr lineno
    set line [string trim $line]

    # Open a group
    if {[string index $line end] eq "\{"} {
      if {![regexp {^(\w+)\s*\((.*)\)\s*\{$} $line -> group name]} {
        error "$path:$lineno: unparsed group '$line'"
      }
      set name [string trim $name " \""]
      lappend stack $group
      if {$group eq "cell" && [llength $stack] == 2} {
        set cell $name
        dict set cells $cell [dict create default "" states {}]
      } elseif {$group eq "leakage_power" && [llength $stack] == 3
                && [lindex $stack 1] eq "cell"} {
        set value ""
        set when ""
      }
      continue
    }

    # Close a group
    if {[string match "\}*" $line]} {
      if {[llength $stack] == 0} {
        error "$path:$lineno: unbalanced brace"
      }
      if {[lindex $stack end] eq "leakage_power" && [llength $stack] == 3
          && [lindex $stack 1] eq "cell"} {
        if {$value eq ""} {
          error "$path:$lineno: $cell: leakage_power without value"
        }
        set products [leakage::parse_when $when]
        dict set cells $cell states [concat [dict get $cells $cell states] \
          [list $products [expr {$value * $unit}]]]
      }
      set stack [lrange $stack 0 end-1]
      continue
    }

    # Attributes of a cell and of its leakage groups
    set depth [llength $stack]
    if {$depth == 2 && [lindex $stack 1] eq "cell"
        && [regexp {^cell_leakage_power\s*:\s*(\S+?)\s*;} $line -> number]} {
      dict set cells $cell default [leakage::number $number "$path:$lineno"]
    } elseif {$depth == 3 && [lindex $stack end] eq "leakage_power"} {
      if {[regexp {^value\s*:\s*(\S+?)\s*;} $line -> number]} {
        set value [leakage::number $number "$path:$lineno"]
      }
      regexp {^when\s*:\s*"([^"]*)"\s*;} $line -> when
    }
  }
  if {[llength $stack] != 0} {
    error "$path: unbalanced braces at the end"
  }

  # Scale the default too
  dict for {name cell} $cells {
    if {[dict get $cell default] ne ""} {
      dict set cells $name default [expr {[dict get $cell default] * $unit}]
    }
  }
  return [dict create id $path unit $unit voltage $voltage cells $cells]
}

# A number, or an error naming where it stood
proc leakage::number {text where} {
  if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
    error "$where: unparsed number '$text'"
  }
  return $text
}

# A when condition as a list of products, each a list of {pin 0|1}
# Liberty's & and * are AND, + is OR, ! is NOT; nothing else is read.
proc leakage::parse_when {when} {
  if {[string trim $when] eq ""} {
    return {}
  }
  set products {}
  foreach product [split $when +] {
    set literals {}
    foreach term [split $product &*] {
      set term [string trim $term]
      if {[regexp {^!\s*([A-Za-z_]\w*)$} $term -> pin]} {
        lappend literals $pin 0
      } elseif {[regexp {^([A-Za-z_]\w*)$} $term -> pin]} {
        lappend literals $pin 1
      } else {
        error "unsupported when term '$term' in \"$when\""
      }
    }
    lappend products $literals
  }
  return $products
}

# Leakage of one cell with its pins at the given values (dict pin -> 0|1)
# An unconditional group or the cell's default serves where no when condition is met.
proc leakage::cell_leakage {library cell pins} {
  if {![dict exists $library cells $cell]} {
    error "cell $cell is not in the Liberty"
  }
  set matches {}
  set plain ""
  foreach {products watts} [dict get $library cells $cell states] {
    if {[llength $products] == 0} {
      set plain $watts
      continue
    }
    foreach literals $products {
      set met 1
      foreach {pin level} $literals {
        if {![dict exists $pins $pin]} {
          error "$cell: no value for pin $pin"
        }
        set value [dict get $pins $pin]
        if {$value ni {0 1}} {
          error "$cell: pin $pin is '$value'"
        }
        if {$value != $level} {
          set met 0
          break
        }
      }
      if {$met} {
        lappend matches $watts
        break
      }
    }
  }
  if {[llength $matches] > 1} {
    error "$cell: [llength $matches] when conditions met at once"
  }
  if {[llength $matches] == 1} {
    return [lindex $matches 0]
  }
  if {$plain ne ""} {
    return $plain
  }
  set default [dict get $library cells $cell default]
  if {$default eq ""} {
    error "$cell: no when condition met and no cell_leakage_power"
  }
  return $default
}

# Pins that a cell's when conditions name
proc leakage::state_pins {library cell} {
  variable pins_of
  set key [list [dict get $library id] $cell]
  if {[info exists pins_of($key)]} {
    return $pins_of($key)
  }
  if {![dict exists $library cells $cell]} {
    error "cell $cell is not in the Liberty"
  }
  set pins {}
  foreach {products watts} [dict get $library cells $cell states] {
    foreach {pin level} [concat {*}$products] {
      if {$pin ni $pins} {
        lappend pins $pin
      }
    }
  }
  set pins_of($key) [lsort $pins]
  return $pins_of($key)
}

# ---- Netlist ----

# Cell instances of a flat structural Verilog netlist: a list of {instance cell {pin net ...}}
proc leakage::read_netlist {path} {
  if {![file isfile $path]} {
    error "missing netlist: $path"
  }
  set fh [open $path r]
  set text [read $fh]
  close $fh

  # Drop comments
  regsub -all {/\*.*?\*/} $text "" text
  regsub -all -line {//.*$} $text "" text

  set instances {}
  foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq ""
        || [regexp {^(module|input|output|inout|wire|reg|assign|endmodule)\y} $statement]} {
      # endmodule has no semicolon: keep what follows it
      if {![regexp {^endmodule\s*(.*)$} $statement -> rest]} continue
      set statement [string trim $rest]
      if {$statement eq ""} continue
    }
    if {![regexp {^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell name body]} {
      error "$path: unparsed statement '[string range $statement 0 80]'"
    }
    set connections {}
    foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
      dict set connections $pin [string trim $net]
    }
    lappend instances [list $name $cell $connections]
  }
  if {[llength $instances] == 0} {
    error "$path: no cell instances"
  }
  return $instances
}

# ---- Gate-level states ----

# Snapshots of a VCD written with $dumpon/$dumpoff, each a list of the values of names
# (paths below scope; a vector bit is NAME[i], a whole vector its binary string).
proc leakage::read_snapshots {path scope names} {
  if {![file isfile $path]} {
    error "missing VCD: $path"
  }
  set fh [open $path r]

  # Header: code and bit of every name below scope
  set scopes {}
  set where {}
  while {[gets $fh line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
      {$scope}   { lappend scopes [lindex $words 2] }
      {$upscope} { set scopes [lrange $scopes 0 end-1] }
      {$var} {
        lassign $words - type width code name range
        set full [join [concat $scopes [list $name]] .]
        if {![string match "$scope.*" $full]} continue
        set local [string range $full [string length $scope.] end]
        dict set where $local [list $code $width -1]
        if {$width > 1} {
          # Number an integer without a range from width-1 down to 0
          if {$range eq {$end}} {
            set msb [expr {$width - 1}]
            set lsb 0
          } elseif {![regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb]} {
            close $fh
            error "$path: unparsed range '$range' of $full"
          }
          for {set i 0} {$i < $width} {incr i} {
            set index [expr {$msb > $lsb ? $msb - $i : $msb + $i}]
            dict set where "$local\[$index\]" [list $code $width $i]
          }
        }
      }
      {$enddefinitions} { break }
    }
  }
  set lookups {}
  foreach name $names {
    if {![dict exists $where $name]} {
      close $fh
      error "$path: $name is not in the dump"
    }
    lappend lookups [dict get $where $name]
  }

  # Body: only the $dumpon blocks, each a full snapshot
  set snapshots {}
  set inside 0
  while {[gets $fh line] >= 0} {
    set line [string trim $line]
    if {$line eq {$dumpon}} {
      set inside 1
      set values {}
      continue
    }
    if {!$inside} continue
    if {$line eq {$end}} {
      set inside 0
      set snapshot {}
      foreach lookup $lookups name $names {
        lassign $lookup code width bit
        if {![dict exists $values $code]} {
          close $fh
          error "$path: snapshot without $name"
        }
        set value [dict get $values $code]
        if {$width > 1} {
          # Extend a short vector with its leftmost bit, or 0 after a 1
          set pad [string index $value 0]
          if {$pad eq "1"} { set pad 0 }
          set value [string repeat $pad [expr {$width - [string length $value]}]]$value
          if {$bit >= 0} {
            set value [string index $value $bit]
          }
        }
        lappend snapshot $value
      }
      lappend snapshots $snapshot
      continue
    }
    if {[regexp {^b([01xzXZ]+)\s+(\S+)$} $line -> value code]
        || [regexp {^([01xzXZ])(\S+)$} $line -> value code]} {
      dict set values $code [string tolower $value]
    } else {
      close $fh
      error "$path: unparsed line '$line'"
    }
  }
  close $fh
  if {$inside} {
    error "$path: snapshot cut off"
  }
  if {[llength $snapshots] == 0} {
    error "$path: no snapshots"
  }
  return $snapshots
}

# ---- Sums ----

# Nets that the when conditions of the instances need, as a list of {instance pin net}
proc leakage::state_nets {library instances} {
  set nets {}
  foreach instance $instances {
    lassign $instance name cell connections
    foreach pin [leakage::state_pins $library $cell] {
      if {![dict exists $connections $pin]} {
        error "$name ($cell): pin $pin is not connected"
      }
      lappend nets [list $name $pin [dict get $connections $pin]]
    }
  }
  return $nets
}

# Leakage of one snapshot in W; values holds the value of every net of state_nets, in order
proc leakage::sum_state {library instances values} {
  set total 0.0
  set i 0
  foreach instance $instances {
    lassign $instance name cell connections
    set state {}
    foreach pin [leakage::state_pins $library $cell] {
      set value [lindex $values $i]
      incr i
      if {$value ni {0 1}} {
        error "$name ($cell): pin $pin is '$value'"
      }
      dict set state $pin $value
    }
    set total [expr {$total + [leakage::cached $library $cell $state]}]
  }
  if {$i != [llength $values]} {
    error "[llength $values] values for $i pins"
  }
  return $total
}

# cell_leakage, remembered by library, cell and state
proc leakage::cached {library cell state} {
  variable cache
  set key [list [dict get $library id] $cell $state]
  if {![info exists cache($key)]} {
    set cache($key) [leakage::cell_leakage $library $cell $state]
  }
  return $cache($key)
}

proc leakage::mean {values} {
  if {[llength $values] == 0} {
    error "mean of nothing"
  }
  return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# ---- Transistor-level check ----

# Reference states: cell, the state's pins, and its instance in the check deck
set leakage::references {
  inv_a0    sg13g2_inv_1    {A 0 Y 1}                 "x%s q%s 0 vd%s 0 sg13g2_inv_1"
  inv_a1    sg13g2_inv_1    {A 1 Y 0}                 "x%s q%s hi vd%s 0 sg13g2_inv_1"
  nand2_a1  sg13g2_nand2_1  {A 1 B 1}                 "x%s q%s hi hi vd%s 0 sg13g2_nand2_1"
  nor2_a0   sg13g2_nor2_1   {A 0 B 0}                 "x%s q%s 0 0 vd%s 0 sg13g2_nor2_1"
  dff_q0    sg13g2_dfrbpq_1 {CLK 0 D 0 RESET_B 1 Q 0} "x%s q%s ck 0 rb vd%s 0 sg13g2_dfrbpq_1"
  dff_q1    sg13g2_dfrbpq_1 {CLK 0 D 1 RESET_B 1 Q 1} "x%s q%s ck hi rb vd%s 0 sg13g2_dfrbpq_1"
  dff_reset sg13g2_dfrbpq_1 {CLK 0 D 1 RESET_B 0 Q 0} "x%s q%s ck hi 0 vd%s 0 sg13g2_dfrbpq_1"
}

# A deck that prints the VDD current of each reference state, in A
# The flops are reset, then clock D in once; the currents are read after that.
proc leakage::check_deck {process temp vddd} {
  variable references
  set kit $::env(PDK_ROOT)/ihp-sg13g2
  set lines [list "* cabimon_ctrl: leakage of reference cells" \
    ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process" \
    ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
    ".temp $temp" ".param vddd=$vddd" \
    "Vhi hi 0 {vddd}" \
    "Vrb rb 0 pwl(0 0 10n 0 11n {vddd})" \
    "Vck ck 0 pwl(0 0 20n 0 21n {vddd} 30n {vddd} 31n 0)"]
  set measures {}
  foreach {name cell pins instance} $references {
    lappend lines "Vd$name vd$name 0 {vddd}"
    lappend lines [format $instance $name $name $name]
    lappend measures "meas tran $name avg i(Vd$name) from=150n to=200n"
  }
  lappend lines ".control" "pre_osdi $kit/libs.tech/ngspice/osdi/psp103.osdi" \
    "set num_threads=1" "tran 0.1n 200n" {*}$measures ".endc" ".end"
  return [join $lines \n]\n
}

# Currents of the reference states from the deck's output: a dict name -> A
proc leakage::check_currents {output} {
  variable references
  set currents {}
  foreach {name cell pins instance} $references {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $output]
    if {[llength $found] != 2} {
      error "check deck: no single figure $name"
    }
    set value [lindex $found 1]
    if {[catch {leakage::number $value check} message]} {
      error "check deck: unparsed $name '$value'"
    }
    # Take the supply's current out of the cell
    dict set currents $name [expr {-$value}]
  }
  return $currents
}

# Factor that brings a library to a corner: the largest ratio of the transistors' current
# to the library's over the reference states, and never below 1
proc leakage::factor {library currents} {
  variable references
  set factor 1.0
  foreach {name cell pins instance} $references {
    set amps [expr {[leakage::cell_leakage $library $cell $pins] / [dict get $library voltage]}]
    set ratio [expr {[dict get $currents $name] / $amps}]
    if {$ratio <= 0} {
      error "$name: transistor-level current $ratio of the library's"
    }
    set factor [expr {max($factor, $ratio)}]
  }
  return $factor
}

# ---- Main ----

# Library of each IP corner (VDDD as in signoff/cabimon.limits.toml), scaled up by the
# transistor-level check where it reads low. No library on the machine is as leaky as
# ff at 70 C: slow_1p35V_125C is the nearest from below (about 5 times lower on the
# reference cells); the -40 C fast libraries read lower still. typ_1p20V_25C is 12 K
# cool for tt. slow_1p08V_125C overstates ss at 0 C and stands as its bound.
set leakage::corners {
  tt_37C_3v1 {process tt temp 37 vddd 1.2  liberty sg13g2_stdcell_typ_1p20V_25C.lib  name tt}
  ss_0C_2v9  {process ss temp 0  vddd 1.08 liberty sg13g2_stdcell_slow_1p08V_125C.lib name ss}
  ff_70C_3v3 {process ff temp 70 vddd 1.32 liberty sg13g2_stdcell_slow_1p35V_125C.lib name ff}
}
set leakage::phases {1 wake 2 trim 3 settle 4 step 5 hold 6 voltage}

proc leakage::main {netlist vcd output} {
  variable corners
  variable phases
  set libdir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

  set instances [leakage::read_netlist $netlist]
  puts "leakage: [llength $instances] cells in $netlist"

  # States: every pin that a when condition names, in every snapshot
  set libraries {}
  dict for {corner setting} $corners {
    dict set libraries $corner [leakage::read_liberty $libdir/[dict get $setting liberty]]
  }
  set first [dict get $libraries [lindex [dict keys $corners] 0]]
  set nets [leakage::state_nets $first $instances]

  # Check that every library names the same state pins
  foreach instance $instances {
    set cell [lindex $instance 1]
    dict for {corner library} $libraries {
      if {[leakage::state_pins $library $cell] ne [leakage::state_pins $first $cell]} {
        error "$cell: the libraries' when conditions name different pins"
      }
    }
  }
  set names [list phase]
  foreach net $nets {
    lappend names dut.[lindex $net 2]
  }
  set snapshots [leakage::read_snapshots $vcd leakage_tb $names]
  puts "leakage: [llength $snapshots] snapshots of [llength $nets] pins in $vcd"

  # Phase averages at each corner
  set lines {}
  dict for {corner setting} $corners {
    set library [dict get $libraries $corner]

    # Run the transistor-level check
    set deck [file join [file dirname $output] check_$corner.sp]
    set fh [open $deck w]
    puts -nonewline $fh [leakage::check_deck [dict get $setting process] \
      [dict get $setting temp] [dict get $setting vddd]]
    close $fh
    if {[catch {exec ngspice -b $deck 2>@1} result]} {
      error "check deck $deck failed: [string range $result end-300 end]"
    }
    set factor [leakage::factor $library [leakage::check_currents $result]]
    set sums {}
    foreach snapshot $snapshots {
      set code [lindex $snapshot 0]
      if {![regexp {^[01]+$} $code]} {
        error "phase '$code' in a snapshot"
      }
      scan $code %b phase
      if {![dict exists $phases $phase]} {
        error "phase $phase in a snapshot"
      }
      dict lappend sums $phase [leakage::sum_state $library $instances [lrange $snapshot 1 end]]
    }

    # Convert to current at the library's voltage
    set active 0.0
    set report {}
    foreach {phase label} $phases {
      if {![dict exists $sums $phase]} {
        error "no snapshot of the $label phase"
      }
      set amps [expr {$factor * [leakage::mean [dict get $sums $phase]] / [dict get $library voltage]}]
      lappend report [format "%s %.2f nA" $label [expr {$amps * 1e9}]]
      if {$amps > $active} {
        set active $amps
      }
    }
    puts [format "leakage: %s (%s x %.2f): %s" $corner [dict get $setting liberty] $factor [join $report {, }]]
    set name [dict get $setting name]
    lappend lines [format ".param ilogic_active_%s = %.4e" $name $active]
  }

  # Write the deck's include
  set fh [open $output w]
  puts $fh "* Generated by flow/leakage.tcl from $netlist and $vcd"
  puts $fh "* VDDL leakage of cabimon_ctrl in A while awake (highest phase from wake to voltage),"
  puts $fh "* at tt_37C_3v1, ss_0C_2v9 and ff_70C_3v3. VDDL is off in sleep, so no sleep value."
  foreach line $lines {
    puts $fh $line
  }
  close $fh
  puts "leakage: wrote $output"
  foreach line $lines {
    puts "leakage: $line"
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 3} {
    puts stderr "usage: tclsh flow/leakage.tcl NETLIST VCD OUTPUT"
    exit 2
  }
  if {[catch {leakage::main {*}$argv} message]} {
    puts stderr "leakage: $message"
    exit 1
  }
}
