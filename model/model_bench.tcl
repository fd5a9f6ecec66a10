#!/usr/bin/env tclsh
# model bench: the channel model against the transistors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bench_lib.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc say {message} {
    puts "# $message"
    flush stdout
}

# ---- Corner and files from signoff ----
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set (run it through signoff)"
    }
}
set work $env(SIGNOFF_DIR)
set netlist_file $env(SIGNOFF_NETLIST)
set header_file $env(SIGNOFF_HEADER)
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}
set handle [open $netlist_file]
set netlist [read $handle]
close $handle

# ---- Deck runs ----
# Write a deck from model/decks/NAME.sp (or another file): the corner's header, the cells,
# the body without its title, and .param overrides before .end; run it and return its values.
proc run_deck {name source {overrides {}} {extra {}}} {
    global work header_file netlist_file env
    set handle [open $source]
    set body [split [read $handle] "\n"]
    close $handle
    set lines [list "* model bench $name at $env(SIGNOFF_CORNER)" \
        ".include \"$header_file\"" ".include \"$netlist_file\""]
    foreach line $extra {
        lappend lines $line
    }
    foreach line [lrange $body 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} break
        # The deck's own supply default would override the corner's
        if {[regexp -nocase {^\.param\s+vdd=} $line]} continue
        lappend lines $line
    }
    dict for {param value} $overrides {
        lappend lines ".param $param=$value"
    }
    lappend lines ".end"
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set handle [open $deck w]
    puts $handle [join $lines "\n"]
    close $handle

    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors [bench::spice_errors $text]
    if {[llength $errors]} {
        fail "$name: [lindex $errors 0] (see $log)"
    }
    if {$status} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    if {[catch {bench::spice_values $text} values]} {
        fail "$name: $values (see $log)"
    }
    say "$name: [expr {([clock milliseconds] - $start) / 1000.0}] s"
    return $values
}

proc need {values names what} {
    if {[catch {bench::require $values $names $what} result]} {
        fail $result
    }
    return $result
}

set chain_include ".include \"[file join $root benches include chain.spice]\""

# ---- Capacitors: X and the sampling caps, from the netlist; a unit's value by ac ----
if {[catch {
    lassign [bench::node_caps $netlist gmc_core x] x_units x_plain
    lassign [bench::node_caps $netlist sh T1] c1_units c1_plain
} message]} {
    fail "netlist: $message"
}
if {[llength $x_units] == 0 || [llength $c1_units] == 0} {
    fail "netlist: no cap_cmim on gmc_core's X or on sh's T1"
}
set sizes [lsort -unique [concat $x_units $c1_units]]
set deck [list "* model caps: the kit's cap_cmim units at the corner, by ac at 1 kHz"]
set k 0
foreach size $sizes {
    lassign $size w l
    lappend deck "Vc$k n$k 0 dc 0 ac 1" "XC$k n$k 0 cap_cmim w=$w l=$l"
    incr k
}
lappend deck ".control" "ac lin 1 1k 1k"
for {set k 0} {$k < [llength $sizes]} {incr k} {
    lappend deck "let cap_$k = abs(imag(i(Vc$k))) / (2 * pi * 1k)" "print cap_$k"
}
lappend deck ".endc" ".end"
set handle [open [file join $work caps_source.sp] w]
puts $handle [join $deck "\n"]
close $handle
set caps [run_deck caps [file join $work caps_source.sp]]
set unit [dict create]
set k 0
foreach size $sizes {
    dict set unit $size [lindex [need $caps cap_$k caps] 0]
    incr k
}
set cx $x_plain
foreach size $x_units {
    set cx [expr {$cx + [dict get $unit $size]}]
}
set c_sh 0.0
foreach size $c1_units {
    set c_sh [expr {$c_sh + [dict get $unit $size]}]
}

# ---- sh: k_sh, the voltage path's ratio, the reset level ----
lassign [need [run_deck sh [file join $here decks sh.sp] {} [list $chain_include]] \
    {k_volt vr_v held_uv drop_v} sh] k_volt vr_v held_uv drop_v

# The same sequence at zero drop: the held difference's own offset, the reading's floor
lassign [need [run_deck sh_zero [file join $here decks sh.sp] [dict create drop 0] \
    [list $chain_include]] {held_uv} sh_zero] floor_uv
set k_sh [expr {1e-6 * ($held_uv - $floor_uv) / $drop_v}]

# ---- Core: Gm1/Gm2, offset, follower, divider, pole, slew ----
set core [run_deck core [file join $here decks core.sp] [dict create vcm $vr_v]]
lassign [need $core {pretrim_mv gm_ratio a_sf sf_v0_v div_ratio f3db_hz \
    slew_vps_1 dfb_v_1 slew_vps_2 dfb_v_2 slew_vps_3} core] \
    pretrim_mv gm_ratio a_sf sf_v0_v div_ratio f3db_hz slew_1 dfb_1 slew_2 dfb_2 slew_3

# Pole: A_SF div Gm2 / C_X; slew: A_SF (I1 - I2) / C_X with I2 = Gm2 dFB
set pi [expr {acos(-1.0)}]
set gm2 [expr {2.0 * $pi * $f3db_hz * $cx / ($a_sf * $div_ratio)}]
set gm1 [expr {$gm_ratio * $gm2}]
set isat1_up [expr {$cx / $a_sf * $slew_1 + $gm2 * $dfb_1}]
set isat1_down [expr {-($cx / $a_sf * $slew_2 + $gm2 * $dfb_2)}]
set isat1 [expr {($isat1_up + $isat1_down) / 2.0}]
set isat2 [expr {$cx / $a_sf * $slew_3}]
if {$gm2 <= 0 || $isat1 <= 0 || $isat2 <= 0} {
    fail "core: Gm2 [expr {$gm2 * 1e9}] nS, Isat [expr {$isat1 * 1e9}] and [expr {$isat2 * 1e9}] nA are not all positive"
}

# ---- Chain: DAC, reference levels, the transistors' gain ----
set chain [run_deck chain [file join $here decks chain.sp] {} [list $chain_include]]
lassign [need $chain {gain_trim vz_trim_v vzt_trim_mv vz_v vzt_mv trim_code \
    fbz_1 fbz_2 fbz_3 fbz_4 fbz_5 fbz_6} chain] \
    gain_trim vz_trim_v vzt_trim_mv vz_v vzt_mv trim_code fbz_0 fbz_31 fbz_32 fbz_63 fbz_32h0 fbz_in

# FB - VZT over dFB/dVin is the input-referred sum of the amplifier's offset and the DAC
set dac_lsb_mv [expr {1e3 * ($fbz_63 - $fbz_0) / $gain_trim / 63.0}]
set dac_step_mv [expr {1e3 * ($fbz_32 - $fbz_31) / $gain_trim}]
set dac_half_lsb [expr {1e3 * ($fbz_32 - $fbz_32h0) / $gain_trim / $dac_lsb_mv}]
set dac_mid_mv [expr {1e3 * $fbz_32h0 / $gain_trim - $pretrim_mv}]

set drops {}
set outs {}
for {set k 0} {$k < 6} {incr k} {
    lassign [need $chain [list drop_$k out_$k] chain] drop out
    lappend drops $drop
    lappend outs $out
}
set chain_gain [bench::slope $drops $outs]
set transistor_gain [expr {$chain_gain * $k_sh}]

# ---- Step and comparator ----
lassign [need [run_deck step [file join $here decks step.sp]] istep_ua step] istep_ua
lassign [need [run_deck cmp [file join $root benches cmp.sp]] cmp_offset_mv cmp] cmp_offset_mv

# ---- Parameters of the model ----
set params [list \
    gm1_ns        [expr {$gm1 * 1e9}]       "pole and Gm1/Gm2 (core)" \
    gm2_ns        [expr {$gm2 * 1e9}]       "2 pi f3db C_X / (A_SF div) (core, caps)" \
    isat1_na      [expr {$isat1 * 1e9}]     "slew with INP1 or INN1 up 0.5 V, mean of both (core)" \
    isat2_na      [expr {$isat2 * 1e9}]     "slew with VZT up 0.5 V (core)" \
    gm1_offset_mv $pretrim_mv               "the amplifier's own offset, DAC off (core)" \
    gm2_offset_mv 0                         "in Gm1's" \
    cx_pf         [expr {$cx * 1e12}]       "cap_cmim units and wires on X (netlist, caps)" \
    a_sf          $a_sf                     "dOUT/dX in the hold (core)" \
    sf_v0_v       $sf_v0_v                  "X - OUT/A_SF in the hold (core)" \
    x_max_v       [expr {$env(SIGNOFF_VDD) - 0.3}] "VDD less 0.3 V, not simulated" \
    div_ratio     $div_ratio                "FB/OUT (core)" \
    k_sh          $k_sh                     "(T2 - T1)/(V1 - V2), less the floor (sh, sh_zero)" \
    floor_uv      $floor_uv                 "T2 - T1 at zero drop (sh_zero)" \
    c_sh_pf       [expr {$c_sh * 1e12}]     "cap_cmim units on T1 (netlist, caps)" \
    c_volt_pf     [expr {($c_sh / $k_volt - $c_sh / $k_sh) * 1e12}] "from T2/CELL in the voltage path (sh)" \
    vr_v          $vr_v                     "VR (sh)" \
    vz_v          $vz_v                     "chain, normal mode" \
    vzt_mv        $vzt_mv                   "chain, normal mode" \
    vz_trim_v     $vz_trim_v                "chain, trim mode" \
    vzt_trim_mv   $vzt_trim_mv              "chain, trim mode" \
    dac_lsb_mv    $dac_lsb_mv               "codes 0 to 63 over 63 (chain)" \
    dac_half_lsb  $dac_half_lsb             "HALF's step at code 32 (chain)" \
    dac_mid_mv    $dac_mid_mv               "code 32, HALF 0, less the amplifier's offset (chain)" \
    cmp_offset_mv $cmp_offset_mv            "bisection (benches/cmp.sp)" \
    istep_ua      $istep_ua                 "step" \
    temp_c        $env(SIGNOFF_TEMP)        "corner"]
set params_file [file join $work params.txt]
set handle [open $params_file w]
puts $handle "# Generated by model/model_bench.tcl at $env(SIGNOFF_CORNER) from the block simulations in this folder"
foreach {name value source} $params {
    puts $handle [format "%-14s %.8g  # %s" $name $value $source]
}
close $handle

# ---- The model's gain: cycles of cabimon_ctrl on a cell of 0 to 10 kohm, no noise ----
set vvp_file [file join $work tb_model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp_file [file join $here tb_model.sv] \
        [file join $here cabimon_model.sv] [file join $root rtl cabimon_ctrl.sv] \
        [file join $here logic_top.sv] [file join $here wakeup_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set cycles_file [file join $work cycles.txt]
set handle [open $cycles_file w]
puts $handle "# cell_v cell_r cell_c offset_mv: 2.4 V, 0 to 10 kohm, 1 uF"
foreach r {0 2000 4000 6000 8000 10000} {
    puts $handle "2.4 $r 1e-6 0"
}
close $handle
set start [clock milliseconds]
if {[catch {exec vvp -n $vvp_file +model_params=$params_file +cycles_file=$cycles_file +noise=0 2>@1} output]} {
    fail "model run: $output"
}
set handle [open [file join $work model.log] w]
puts $handle $output
close $handle
if {[catch {bench::model_cycles $output} cycles] || [llength $cycles] != 6} {
    fail "model run: six cycles expected: $cycles"
}
set gain [bench::model_gain $cycles]
say "model: [expr {([clock milliseconds] - $start) / 1000.0}] s"

# ---- Figures ----
set gain_error_pct [expr {abs($gain / $transistor_gain - 1.0) * 100.0}]
foreach {name value} [list \
        gain_error_pct $gain_error_pct gain $gain transistor_gain $transistor_gain \
        chain_gain $chain_gain k_sh $k_sh gm1_ns [expr {$gm1 * 1e9}] gm2_ns [expr {$gm2 * 1e9}] \
        gm_ratio $gm_ratio isat1_na [expr {$isat1 * 1e9}] isat2_na [expr {$isat2 * 1e9}] \
        cx_pf [expr {$cx * 1e12}] a_sf $a_sf div_ratio $div_ratio f3db_hz $f3db_hz \
        vz_v $vz_v vzt_mv $vzt_mv vz_trim_v $vz_trim_v vzt_trim_mv $vzt_trim_mv \
        dac_lsb_mv $dac_lsb_mv dac_step_mv $dac_step_mv dac_half_lsb $dac_half_lsb \
        pretrim_mv $pretrim_mv cmp_offset_mv $cmp_offset_mv istep_ua $istep_ua \
        c_sh_pf [expr {$c_sh * 1e12}] k_volt $k_volt vr_v $vr_v floor_uv $floor_uv \
        trim_code_chain $trim_code] {
    puts [format "%s = %.6g" $name $value]
}
