# gmc_core layout (Magic, IHP SG13G2)

# Device sizes {w l} in um, as in cells/gmc_core.spice. The pair, the load diodes and the
# 1/4 mirror units are drawn as two parallel halves of w/2 for the common-centroid
# arrays; netgen merges parallel devices (w added), so they match the single schematic device.
set size(tail)   {2 40}
set size(pair)   {1 14}
set size(load)   {2 80}
set size(unit4)  {2 320}
set size(pmir)   {2 160}
set size(casc)   {1 4}
set size(tsw)    {1 1}
set size(park)   {0.35 1}
set size(inv_p)  {1 0.5}
set size(inv_n)  {0.5 0.5}
set size(tg_n)   {1 0.5}
set size(tg_p)   {1 0.5}
set size(sdsw)   {2 0.5}
set size(sf)     {4 2}
set size(sinkc)  {1 4}
set size(sink)   {1 20}
set size(clamp)  {1 0.5}
set size(cap)    {55.4 55.4}

# Output
set root [file dirname [file dirname [file normalize [info script]]]]
set gds_out [file join $root build layout gmc_core.gds]

# Routing pitch: M3 columns and M4 tracks
set pitch 0.8
set wire 0.3

# Track rows of the band, top to bottom. A row holds one net a half where the name differs.
set rows {
    VDD VBP VBPC TV S INP INN DA DB PD P4 Q4 O NA1 NB1 A4 B4 EN_B VBNC VBN X PDB EN2 PD_N
    OUT SD K1 VSS
}
set yband 0.0

# Per-OTA nets: generic name -> net of Gm1, net of Gm2
array set otanet {
    TV {g1_TV g2_TV}   S {g1_S g2_S}       INP {INP1 INP2}   INN {INN1 INN2}
    DA {TRIMP g2_DA}   DB {TRIMN g2_DB}    PD {g1_PD g2_PD}  P4 {g1_P4 g2_P4}
    Q4 {g1_Q4 g2_Q4}   O {O1 O2}           NA1 {g1_NA1 g2_NA1} NB1 {g1_NB1 g2_NB1}
    A4 {g1_A4 g2_A4}   B4 {g1_B4 g2_B4}    EN_B {VSS EN2B}
}

# ---------------------------------------------------------------- helpers

proc sn {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}

proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Map a device-local rectangle to layout coordinates
proc l2g {xc yc sx x1 y1 x2 y2} {
    set a [expr {$xc + $sx * $x1}]
    set b [expr {$xc + $sx * $x2}]
    list [expr {min($a, $b)}] [expr {$yc + $y1}] [expr {max($a, $b)}] [expr {$yc + $y2}]
}

proc lrect {layer xc yc sx x1 y1 x2 y2} {
    rect $layer {*}[l2g $xc $yc $sx $x1 $y1 $x2 $y2]
}

proc ytrack {net} {
    global rows yband pitch otanet
    set i [lsearch -exact $rows $net]
    if {$i < 0} {
        foreach {generic pair} [array get otanet] {
            if {$net in $pair} { set i [lsearch -exact $rows $generic] }
        }
    }
    if {$i < 0} { error "no track row for net $net" }
    expr {$yband - $i * $pitch}
}

# Generate each device kind once, in a scratch cell
set gencount 0
proc gen {kind w l} {
    global gencache gencount
    set key "$kind/$w/$l"
    if {[info exists gencache($key)]} { return $gencache($key) }
    load gmc_scratch
    box 0 0 0 0
    set inst gen[incr gencount]
    if {$kind eq "cap"} {
        magic::gencell sg13g2::cap_cmim $inst w $w l $l wmax 60 lmax 60
    } else {
        magic::gencell sg13g2::sg13_hv_${kind}mos $inst w $w l $l nf 1 guard 1
    }
    select cell $inst
    set cell [lindex [lindex [what -list] 2] 0 1]
    select clear
    load gmc_core
    set gencache($key) $cell
    return $cell
}

proc put {cell name x y sx} {
    if {$sx < 0} {
        getcell $cell h child 0 0 parent [sn $x]um [sn $y]um
    } else {
        getcell $cell child 0 0 parent [sn $x]um [sn $y]um
    }
    identify $name
    select clear
}

# ---------------------------------------------------------------- devices
#
# A device is an hv MOS with its own guard ring (PMOS: ntap ring in its nwell; NMOS: ptap
# ring). Rows of a stack abut so that neighbouring rings coincide. A terminal on the bulk
# net is tied to the ring in Metal1; the others become pins, which pass 2 later wires
# (Metal2 stub, Metal3 column, Metal4 track).

set m2 {}
set m3 {}
set pins {}

proc device {name kind w l uc yc D G S {ringpin 1} {gx 0}} {
    global XM SX m2 pins
    set xc [expr {$XM + $SX * $uc}]
    set bulk [expr {$kind eq "p" ? "VDD" : "VSS"}]
    put [gen $kind $w $l] $name $xc $yc $SX
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]

    # Record the device's own Metal2
    foreach side {-1 1} {
        lappend m2 [list {*}[l2g $xc $yc $SX [expr {$side * ($hl + 0.09)}] [expr {-$hw + 0.03}] \
            [expr {$side * ($hl + 0.29)}] [expr {$hw - 0.03}]] $name]
        lappend m2 [list {*}[l2g $xc $yc $SX [expr {-$hl + 0.11}] [expr {$side * ($hw + 0.075)}] \
            [expr {$hl - 0.11}] [expr {$side * ($hw + 0.365)}]] $name]
    }

    # Gate bars of a short gate: lengthen them outward for the Metal2 area
    if {$l < 2.0} {
        foreach side {-1 1} {
            lrect metal2 $xc $yc $SX [expr {-$hl + 0.11}] [expr {$side * ($hw + 0.075)}] \
                [expr {$hl - 0.11}] [expr {$side * ($hw + 0.6)}]
        }
    }

    # Source and drain; a narrow contact gets more Metal1, a tied one more Metal2
    foreach {net side} [list $D -1 $S 1] {
        if {$w < 0.5 && $net ne $bulk} {
            lrect metal1 $xc $yc $SX [expr {$side * ($hl + 0.04)}] -0.125 [expr {$side * ($hl + 0.44)}] 0.125
        }
        if {$net eq $bulk} {
            lrect metal1 $xc $yc $SX [expr {$side * ($hl + 0.20)}] -0.1 [expr {$side * ($hl + 0.70)}] 0.1
            set h [expr {max($hw - 0.03, 0.15)}]
            lrect metal2 $xc $yc $SX [expr {$side * ($hl + 0.09)}] -$h [expr {$side * ($hl + 0.6)}] $h
            lappend m2 [list {*}[l2g $xc $yc $SX [expr {$side * ($hl + 0.09)}] -$h \
                [expr {$side * ($hl + 0.6)}] $h] $name]
        } else {
            set xcon [expr {$xc + $SX * $side * ($hl + 0.19)}]
            set x0 [expr {$xc + $SX * $side * ($hl + 1.5)}]
            lappend pins [list sd $name $net $xcon $yc $x0 [expr {$SX * $side}]]
        }
    }

    # Gate
    if {$G eq $bulk} {
        lrect metal1 $xc $yc $SX -0.1 [expr {$hw + 0.2}] 0.1 [expr {$hw + 0.65}]
    } elseif {$G ne ""} {
        lappend pins [list gate $name $G $xc $yc $hw $hl [expr {$SX * $gx}]]
    }

    # Ring tap at the lower corner on the drain side
    if {$ringpin} {
        set xr [expr {$xc - $SX * ($hl + 0.70)}]
        set yr [expr {$yc - $hw - 0.59}]
        sq metal1 $xr $yr 0.3
        sq via1 $xr $yr 0.2
        sq metal2 $xr $yr 0.3
        lappend pins [list sd $name $bulk $xr $yr [expr {$xr - $SX * 0.8}] [expr {-$SX}]]
    }
}

# A stack of rows upward from the lower ring's centre line yb; each row is {name D G S}
proc stack {kind w l uc yb devs {gx 0}} {
    set p [expr {$w + 1.18}]
    set y [expr {$yb + $w / 2.0 + 0.59}]
    set first 1
    foreach d $devs {
        lassign $d name D G S
        device $name $kind $w $l $uc $y $D $G $S $first $gx
        set first 0
        set y [expr {$y + $p}]
    }
}

# ---------------------------------------------------------------- wiring

proc m2free {x1 y1 x2 y2 owner} {
    global m2
    set g 0.25
    foreach r $m2 {
        lassign $r a b c d o
        if {$o eq $owner} continue
        if {$x1 < $c + $g && $x2 > $a - $g && $y1 < $d + $g && $y2 > $b - $g} { return 0 }
    }
    return 1
}

proc m3free {net x ya yb} {
    global m3
    foreach s $m3 {
        lassign $s x0 y0 y1 n
        set d [expr {abs($x - $x0)}]
        if {$n eq $net && ($d < 0.005 || $d >= 0.6)} continue
        if {$d < 0.6 && $ya < $y1 + 0.5 && $yb > $y0 - 0.5} { return 0 }
    }
    return 1
}

# Draw the Metal3 column from a pin to its net's track
proc column {net x y} {
    global m3 span wire
    set yt [ytrack $net]
    set ya [expr {min($y, $yt) - 0.25}]
    set yb [expr {max($y, $yt) + 0.25}]
    rect metal3 [expr {$x - $wire / 2}] $ya [expr {$x + $wire / 2}] $yb
    sq via2 $x $y 0.2
    sq via3 $x $yt 0.2
    lappend m3 [list $x $ya $yb $net]
    extend $net $x
}

# Stretch a net's track to reach x
proc extend {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc wire_sd {name net xcon y x0 dir} {
    global m2 wire
    set yt [ytrack $net]
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {$x0 + $dir * $k * 0.8}]
        set a [expr {min($xcon, $x - 0.15)}]
        set b [expr {max($xcon, $x + 0.15)}]
        if {![m2free $a [expr {$y - 0.15}] $b [expr {$y + 0.15}] $name]} continue
        if {![m3free $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]} continue
        rect metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        lappend m2 [list $a [expr {$y - 0.15}] $b [expr {$y + 0.15}] $name]
        column $net $x $y
        return
    }
    error "no free column for $name ($net)"
}

proc wire_gate {name net xc yc hw hl start} {
    set yt [ytrack $net]
    set yg [expr {$yt > $yc ? $yc + $hw + 0.22 : $yc - $hw - 0.22}]
    set reach [expr {$hl - 0.215}]
    for {set k 0} {$k < 400} {incr k} {
        set dx [expr {$start + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
        if {abs($dx) > $reach} continue
        set x [expr {$xc + $dx}]
        if {![m3free $net $x [expr {min($yg, $yt)}] [expr {max($yg, $yt)}]]} continue
        column $net $x $yg
        return
    }
    error "no free gate column for $name ($net)"
}

# ---------------------------------------------------------------- placement

load gmc_core

# One OTA half; u runs outward from the axis x = 0 (Gm1 left, mirrored; Gm2 right).
# Above the band: pair, tail, switch and cascodes, then the PMOS mirror. Below it: the
# loads and the NMOS cascodes, then the 1/4 units, whose 320 um gates set the width.
proc ota {i} {
    global size XM SX otanet
    set XM 0.0
    set SX [expr {$i == 1 ? -1 : 1}]
    foreach generic [array names otanet] {
        set $generic [lindex $otanet($generic) [expr {$i - 1}]]
    }
    set g g$i

    # PMOS 1:1 mirror, 1/4 units: D pd pd po po D in common centroid (pd po po pd)
    lassign $size(pmir) w l
    set w [expr {$w / 2.0}]
    stack p $w $l [expr {150 + $l / 2.0}] 2.0 [list \
        [list ${g}_pmir_dum0 VDD VDD VDD] \
        [list ${g}_pd_a $P4 $PD VDD] [list ${g}_po_a $Q4 $PD VDD] \
        [list ${g}_po_b $Q4 $PD VDD] [list ${g}_pd_b $P4 $PD VDD] \
        [list ${g}_pmir_dum1 VDD VDD VDD]] -60

    # Input pair: halves in common centroid (M1 M2 M2 M1) between dummies
    lassign $size(pair) w l
    set w [expr {$w / 2.0}]
    stack p $w $l 22 2.0 [list \
        [list ${g}_pair_dum0 VDD VDD VDD] \
        [list ${g}_m1_a $DB $INP $S] [list ${g}_m2_a $DA $INN $S] \
        [list ${g}_m2_b $DA $INN $S] [list ${g}_m1_b $DB $INP $S] \
        [list ${g}_pair_dum1 VDD VDD VDD]]

    # Tail units between dummies
    lassign $size(tail) w l
    stack p $w $l 63 2.0 [list \
        [list ${g}_tail_dum0 VDD VDD VDD] \
        [list ${g}_t1 $S VBP $TV] [list ${g}_t2 $S VBP $TV] \
        [list ${g}_tail_dum1 VDD VDD VDD]]

    # Tail switch and PMOS cascodes
    lassign $size(tsw) w l
    device ${g}_sw p $w $l 100 5.0 $TV $EN_B VDD
    lassign $size(casc) w l
    device ${g}_pdc p $w $l 115 5.0 $PD VBPC $P4
    device ${g}_poc p $w $l 130 5.0 $O VBPC $Q4

    # NMOS load diodes: halves in common centroid (da db db da) between dummies; at u = 63
    # their gate columns stay clear of g1p's (x = -60), whose short gate cannot slide
    lassign $size(load) w l
    set w [expr {$w / 2.0}]
    stack n $w $l 63 -38.08 [list \
        [list ${g}_load_dum0 VSS VSS VSS] \
        [list ${g}_da_a $NA1 $DA VSS] [list ${g}_db_a $NB1 $DB VSS] \
        [list ${g}_db_b $NB1 $DB VSS] [list ${g}_da_b $NA1 $DA VSS] \
        [list ${g}_load_dum1 VSS VSS VSS]]

    # NMOS cascodes, start-up bypasses, source park
    set u [expr {63 + $l / 2.0 + 10}]
    lassign $size(casc) w l
    foreach {n d gt s} [list dac $DA VBNC $NA1  dbc $DB VBNC $NB1  das $DA $DA $NA1 \
                             dbs $DB $DB $NB1  oac $PD VBNC $A4  obc $O VBNC $B4] {
        device ${g}_$n n $w $l $u -28.0 $d $gt $s
        set u [expr {$u + 12}]
    }
    lassign $size(park) w l
    device ${g}_sc n $w $l $u -28.0 $S $EN_B VSS

    # NMOS 1/4 units: halves in common centroid (oa ob ob oa) between dummies
    lassign $size(unit4) w l
    set w [expr {$w / 2.0}]
    stack n $w $l [expr {6 + $l / 2.0}] -54.16 [list \
        [list ${g}_unit_dum0 VSS VSS VSS] \
        [list ${g}_oa_a $A4 $DA VSS] [list ${g}_ob_a $B4 $DB VSS] \
        [list ${g}_ob_b $B4 $DB VSS] [list ${g}_oa_b $A4 $DA VSS] \
        [list ${g}_unit_dum1 VSS VSS VSS]] -60
}

ota 1
ota 2

# Shared devices in a row below the arrays (x from the axis)
set XM 0.0
set SX 1
set yc -60.0
foreach {name kind sz x D G S} {
    g1p   p tg_p  -60 O1   VSS  X
    g1n   n tg_n  -48 O1   VDD  X
    pi1   p inv_p -36 PDB  PD_N VDD
    ni1   n inv_n -24 PDB  PD_N VSS
    sd    p sdsw  -12 SD   PDB  VDD
    sf    n sf     0  SD   X    OUT
    cx    n clamp  12 X    PDB  VSS
    co    n clamp  24 OUT  PDB  VSS
    kc    n sinkc  36 OUT  VBNC K1
    kc2   n sinkc  48 OUT  VBNC K1
    k1    n sink   66 K1   VBN  VSS
    k2    n sink   94 K1   VBN  VSS
    pi2   p inv_p 118 EN2B EN2  VDD
    ni2   n inv_n 130 EN2B EN2  VSS
    g2p   p tg_p  142 O2   EN2B X
    g2n   n tg_n  154 O2   EN2  X
    o2c   n park  166 O2   EN2B VSS
} {
    lassign $size($sz) w l
    device $name $kind $w $l $x $yc $D $G $S
}

# ---------------------------------------------------------------- X: 4 MIM squares
# One row of plates beside Gm2, centred on the OTAs' height. Top plates (TopMetal1) joined
# and brought to an island of Metal5 on the X track; the bottom plates (Metal5) are joined
# by a narrow bridge and tapped on a Metal5 bar.
select top cell
lassign [box values] bx1 by1 bx2 by2
select clear
lassign $size(cap) cw cl
set cpitch [expr {$cw + 4.6}]
set m5h [expr {$cw / 2.0 + 0.6}]
set cx0 [expr {$bx2 + 12.0 + $m5h}]
set cyc [expr {($by1 + $by2) / 2.0}]
set cell [gen cap $cw $cl]
set k 0
foreach dx {0 1 2 3} {
    put $cell xc[incr k] [expr {$cx0 + $dx * $cpitch}] $cyc 1
}
set xr [expr {$cx0 + 3 * $cpitch}]
# join the top and bottom plates
rect metal6 $cx0 [expr {$cyc - 3}] $xr [expr {$cyc + 3}]
rect metal5 $cx0 [expr {$cyc - 2}] $xr [expr {$cyc + 2}]
# VSS bar on the left of the bottom plates
set xbar [expr {$cx0 - $m5h - 1.5}]
rect metal5 [expr {$xbar - 1.5}] [expr {$cyc - $m5h}] [expr {$cx0 - $m5h + 0.5}] [expr {$cyc + $m5h}]
set yv [ytrack VSS]
if {abs($yv - $cyc) > $m5h - 1.0} { error "VSS track misses the Metal5 bar" }
sq via4 $xbar $yv 0.2
sq metal4 $xbar $yv 0.4
extend VSS $xbar
# X island: TopMetal1 tab from the first top plate, TopVia1 down to Metal5, Via4 to the track
set yx [ytrack X]
set xi [expr {$xbar - 6.0}]
if {abs($yx - $cyc) > $cw / 2.0 - 4.0} { error "X track beside the plates" }
rect metal6 [expr {$xi - 2.0}] [expr {$yx - 2.5}] $cx0 [expr {$yx + 2.5}]
sq metal5 $xi $yx 2.0
sq via5 $xi $yx 1.0
sq via4 $xi $yx 0.2
sq metal4 $xi $yx 0.4
extend X $xi

# ---------------------------------------------------------------- wires

# Route gates first: their columns can slide along the gate
foreach p $pins {
    if {[lindex $p 0] eq "gate"} { wire_gate {*}[lrange $p 1 end] }
}
foreach p $pins {
    if {[lindex $p 0] eq "sd"} { wire_sd {*}[lrange $p 1 end] }
}

# Tracks; two nets that share a row must not meet
foreach net [lsort [array names span]] {
    lassign $span($net) lo hi
    set y [ytrack $net]
    lappend byrow($y) [list $lo $hi $net]
    rect metal4 [expr {$lo - 0.3}] [expr {$y - 0.15}] [expr {$hi + 0.3}] [expr {$y + 0.15}]
}
foreach y [array names byrow] {
    set segs [lsort -real -index 0 $byrow($y)]
    for {set i 1} {$i < [llength $segs]} {incr i} {
        if {[lindex $segs $i 0] - [lindex $segs [expr {$i - 1}] 1] < 1.5} {
            error "tracks [lindex $segs [expr {$i - 1}] 2] and [lindex $segs $i 2] meet"
        }
    }
}

# Ports, on the tracks, in the subcircuit's order
set order 0
foreach net {VDD VSS INP1 INN1 INP2 INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC} {
    lassign $span($net) lo hi
    set y [ytrack $net]
    box [sn [expr {$lo - 0.3}]]um [sn [expr {$y - 0.15}]]um [sn [expr {$lo + 0.3}]]um [sn [expr {$y + 0.15}]]um
    label $net c metal4
    port make [incr order]
}

# ---------------------------------------------------------------- write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "gmc_core: %.1f x %.1f um, area %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
select clear
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "gmc_core: wrote $gds_out"
quit -noprompt
