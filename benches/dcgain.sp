* cabimon dcgain: gain and linearity of the trimmed chain, over mismatch
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice

* controls: trim mode, HALF and the code, by alterparam
.param tm=1 hf=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
Vtm TRIMM 0 {tm*vdd}
Vhf HALF 0 {hf*vdd}
Vc5 TR5 0 {c5*vdd}
Vc4 TR4 0 {c4*vdd}
Vc3 TR3 0 {c3*vdd}
Vc2 TR2 0 {c2*vdd}
Vc1 TR1 0 {c1*vdd}
Vc0 TR0 0 {c0*vdd}
* held inputs: T2 swept, T1 at VR; a level, so sh's k_sh is not in this gain
Vt2 T2 VR 0
Vt1 T1 VR 0
Cadc OUT 0 2p

* Ports: VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5..TR0 CMPCK INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS
xa VDD 0 VDDD PD_N TRIMM HI LO HALF TR5 TR4 TR3 TR2 TR1 TR0 LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

* operating-point hints: the PMOS lines from VDD, the loop's levels from the mode; the VBNC
* hint is retried below
.param ns_vbnc=0.89
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)={0.1+0.5*tm} v(xa.xgm.x)={0.8+0.5*tm} v(FB)={0.005+0.025*tm}
.nodeset v(VZ)={0.1+0.5*tm} v(VZT)={0.005+0.025*tm} v(VR)=0.26

.control
set failed = 0

* Trim search as the logic's, MSB first: a trial is kept unless OUT > VZ at its op
foreach bit 5 4 3 2 1 0
  alterparam c$bit = 1
  set found = 0
  foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
    if $found = 0
      alterparam ns_vbnc = $level
      reset
      op
      let up = (v(xa.vbnc) gt 0.5) * ((v(VDD) - v(xa.vbpc)) gt 0.5)
      if up
        set found = 1
      end
    end
  end
  if $found = 0
    set failed = 1
  end
  if v(OUT) gt v(VZ)
    alterparam c$bit = 0
  end
end

* Half-LSB moved, reference back, drop swept. Bring TRIMM down inside the drop's DC sweep,
* so the op continues from trim mode: fresh ops at TRIMM = 0 failed in 2 of 30 samples.
alterparam hf = 1
set found = 0
foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
  if $found = 0
    alterparam ns_vbnc = $level
    reset
    op
    let vtop = v(VDD)
    let vstep = -vtop/10
    dc Vt2 0 50m 10m Vtm $&vtop 0 $&vstep
    let up = vecmin((v(xa.vbnc) gt 0.5) * ((v(VDD) - v(xa.vbpc)) gt 0.5))
    if up
      set found = 1
    end
  end
end
if $found = 0
  set failed = 1
end

* The last six points: TRIMM = 0, drops 0 to 50 mV, for scripts/transfer_fit.tcl
let first = length(v(OUT)) - 6
if vecmax(abs(v(TRIMM)[first,first+5])) gt 1m
  set failed = 1
end
let drop = v(T2)[first,first+5] - v(T1)[first,first+5]
let out = v(OUT)[first,first+5]
let vz = v(VZ)[first,first+5]

let trim_code = 32*(v(TR5)[0] gt 1) + 16*(v(TR4)[0] gt 1) + 8*(v(TR3)[0] gt 1) + 4*(v(TR2)[0] gt 1) + 2*(v(TR1)[0] gt 1) + (v(TR0)[0] gt 1)
let residue_mv = 1000 * (out[0] - vz[0]) / 20
print trim_code residue_mv
if $failed = 0
  foreach k 0 1 2 3 4 5
    let drop_$k = drop[$k]
    let out_$k = out[$k]
    print drop_$k out_$k
  end
else
  echo dcgain: no powered-up operating point; no drop printed
end
.endc
.end
