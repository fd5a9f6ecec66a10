* model chain: trim DAC, reference levels and the transistors' gain of the held difference
* The IP's signal chain (benches/include/chain.spice) with Gm2 on, the mux on T1 and the
* ADC's 2 pF on OUT; the held difference is a source T2 - T1 on VR, as in dcgain.
* First, in trim mode with both inputs at VR, ops at codes 0, 31, 32, 63 (HALF = 1), code
* 32 with HALF = 0, and code 32 with 5 mV on T2: the DAC referred to the input through
* the chain's own slope dFB/dVin (FB - VZT is the input-referred sum of offset and DAC).
* Then the logic's search (MSB first, HALF = 0, a trial kept unless OUT > VZ), HALF = 1,
* the reference back to normal mode inside a nested DC sweep (see dcgain) and the held
* difference swept 0, 10 ... 50 mV.

.param tm=1 hf=1 code=32 vin=0
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
Vtm TRIMM 0 {tm*vdd}
Vhf HALF 0 {hf*vdd}
Vc5 TR5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4 TR4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3 TR3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2 TR2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1 TR1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0 TR0 0 {vdd*(code - 2*floor(code/2))}
Vt2 T2 VR {vin}
Vt1 T1 VR 0
Cadc OUT 0 2p

* Ports: VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5..TR0 CMPCK INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS VR
xa VDD 0 VDDD PD_N TRIMM HI LO HALF TR5 TR4 TR3 TR2 TR1 TR0 LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

.param ns_vbnc=0.89
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)={0.1+0.5*tm} v(xa.xgm.x)={0.8+0.5*tm} v(FB)={0.005+0.025*tm}
.nodeset v(VZ)={0.1+0.5*tm} v(VZT)={0.005+0.025*tm} v(VR)=0.26

.control
set failed = 0

* DAC cases: 1..4 codes 0, 31, 32, 63; 5 code 32 HALF 0; 6 code 32 and 5 mV
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam code = 0
  end
  if $case = 2
    alterparam code = 31
  end
  if $case = 3
    alterparam code = 32
  end
  if $case = 4
    alterparam code = 63
  end
  if $case = 5
    alterparam code = 32
    alterparam hf = 0
  end
  if $case = 6
    alterparam hf = 1
    alterparam vin = 5m
  end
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
  let fbz = v(FB) - v(VZT)
  set fbz_$case = "$&fbz"
  let outc = v(OUT)
  set out_$case = "$&outc"
  echo case $case: OUT = $&outc V
end
let level = v(VZ)
set vz_trim_s = "$&level"
let level = 1000 * v(VZT)
set vzt_trim_s = "$&level"
alterparam vin = 0

* The logic's search
alterparam hf = 0
set code_s = 0
foreach weight 32 16 8 4 2 1
  let trial = $code_s + $weight
  set code_s = "$&trial"
  alterparam code = $code_s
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
    let trial = $code_s - $weight
    set code_s = "$&trial"
  end
end
alterparam code = $code_s

* HALF moved, reference back, drop swept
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

* The last six points: TRIMM = 0, drops 0 to 50 mV
let first = length(v(OUT)) - 6
if vecmax(abs(v(TRIMM)[first,first+5])) gt 1m
  set failed = 1
end
let drop = v(T2)[first,first+5] - v(T1)[first,first+5]
let out = v(OUT)[first,first+5]
let vz_v = v(VZ)[first]
let vzt_mv = 1000 * v(VZT)[first]
let trim_code = $code_s

if $failed = 0
  let gain_trim = ($fbz_6 - $fbz_3) / 5m
  let vz_trim_v = $vz_trim_s
  let vzt_trim_mv = $vzt_trim_s
  print gain_trim
  print vz_trim_v
  print vzt_trim_mv
  print vz_v
  print vzt_mv
  print trim_code
  let fbz_1 = $fbz_1
  let fbz_2 = $fbz_2
  let fbz_3 = $fbz_3
  let fbz_4 = $fbz_4
  let fbz_5 = $fbz_5
  let fbz_6 = $fbz_6
  print fbz_1 fbz_2 fbz_3 fbz_4 fbz_5 fbz_6
  foreach k 0 1 2 3 4 5
    let drop_$k = drop[$k]
    let out_$k = out[$k]
    print drop_$k out_$k
  end
else
  echo chain: no powered-up operating point; no figure printed
end
.endc
.end
