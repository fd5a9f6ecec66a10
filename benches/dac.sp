* cabimon dac: the trim DAC's LSB and range at the input
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice

* trim mode, inputs at VR; the code (bit k on TRk), HALF and the input step by alterparam
.param code=32 hf=1 vin=0
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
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

* Ports: VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5..TR0 CMPCK INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS
xa VDD 0 VDDD PD_N HI HI LO HALF TR5 TR4 TR3 TR2 TR1 TR0 LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

* operating-point hints; the VBNC hint is retried below
.param ns_vbnc=0.89
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)=0.6 v(xa.xgm.x)=1.3 v(FB)=0.03 v(VZ)=0.6 v(VZT)=0.03 v(VR)=0.26

.control
set failed = 0
* One op a case: 1..4 codes 0, 31, 32, 63; 5 code 32 with HALF = 0; 6 code 32 and 5 mV.
* Case 6 gives the gain from the input to OUT, which refers every OUT change to the input.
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
  let v_out = v(OUT)
  set out_$case = "$&v_out"
  echo case $case: OUT = $&v_out V
end

if $failed = 0
  let gain_in = ($out_6 - $out_3) / 5m
  * trim_lsb_mv: the code 31 to 32 step (the largest carry); trim_range_mv: the smaller
  * end from the middle of codes 31 and 32 (31.5 LSB each); half_lsb: HALF's step in LSB
  let trim_lsb_mv = 1000 * ($out_3 - $out_2) / gain_in
  let middle = ($out_2 + $out_3) / 2
  let end_up_mv = 1000 * ($out_4 - middle) / gain_in
  let end_down_mv = 1000 * (middle - $out_1) / gain_in
  let trim_range_mv = min(end_up_mv, end_down_mv)
  let half_lsb = ($out_3 - $out_5) / ($out_3 - $out_2)
  print gain_in end_up_mv end_down_mv half_lsb
  print trim_lsb_mv trim_range_mv
else
  echo dac: no powered-up operating point; no figure printed
end
.endc
.end
