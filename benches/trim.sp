* cabimon trim: offset before and after the start-up trim (one mismatch sample)
.param vdd=3.1 vddd=1.2
.param tb5=1
.param tb4=0
.param tb3=0
.param tb2=0
.param tb1=0
.param tb0=0
.param hf=0
.param tm=1
.param ns_vbnc=0.89
* trimtop: the same die as the cycle bench's sample of the same seed
.include $ROOT/benches/include/trimtop.spice

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* chip's reference
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
* the logic's trim state: T nodes reset to VR, both capacitors on the cell, Gm2 on, mux on
* T1, TRIMM high, the step off; every bit static at VDD levels
Vstep STEP 0 0
Vt1r T1R 0 {vdd}
Vt2r T2R 0 {vdd}
Vb1c B1C 0 {vdd}
Vb2c B2C 0 {vdd}
Vcx CX 0 0
Vmx MUXV 0 0
Vtm TRIMM 0 {tm*vdd}
Vhf HALF 0 {hf*vdd}
Vt5 TR5 0 {tb5*vdd}
Vt4 TR4 0 {tb4*vdd}
Vt3 TR3 0 {tb3*vdd}
Vt2 TR2 0 {tb2*vdd}
Vt1 TR1 0 {tb1*vdd}
Vt0 TR0 0 {tb0*vdd}
* bench cell, as in the cycle bench
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Cadc OUT 0 2p
* comparator clock, the logic's output into the IP's level shifter (0 at the op, high from 20 us)
Vck sck 0 pulse(0 {vddd} 20u 20n 20n 200u 400u)
Rck sck CKL 1k

xa VDD 0 VDDD CELL IBIAS PD_N TRIMM EN2 STEP T1R T2R B1C B2C CX MUXV HALF
+ TR5 TR4 TR3 TR2 TR1 TR0 CKL OUT VZ VZT T1 T2 VR Q trimtop

* operating-point hints, the powered-up chain in the mode that tm sets
* Without them vgood's diode stack and the shifter's latch had no solution. At ss_0C_2v9
* the op also depends on the VBNC hint, so each step retries a few (ns_vbnc).
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)={0.1+0.5*tm} v(xa.xgm.x)={0.8+0.45*tm} v(xa.fb)={0.005+0.025*tm}
.nodeset v(VZ)={0.1+0.5*tm} v(VZT)={0.005+0.025*tm} v(VR)=0.26 v(T1)=0.26 v(T2)=0.26
.nodeset v(xa.xvg.a1)={vdd-(vdd-vddd)/3} v(xa.xvg.a2)={vdd-2*(vdd-vddd)/3} v(xa.xvg.d)=0
.nodeset v(xa.xvg.x)={vdd-0.6} v(xa.xvg.b1)={vdd-0.6} v(xa.xvg.y)=0 v(xa.vgood)={vdd}
.nodeset v(xa.cmpck)=0 v(xa.xls.n2)=0 v(xa.xls.n1)={vdd} v(xa.xls.a)={vdd}

.control
set num_threads=1
save v(OUT) v(VZ) v(Q) v(VDDD) v(xa.vbn)
* Vectors that live across the runs are kept in the const plot: code (the search's bits),
* res (0, 1: the two pretrim errors; 2: residue; 3: code; 4: trials run), st (0: step,
* 1: powered-up runs found).
setplot const
let code = vector(6)*0
let res = vector(5)*0
let st = vector(2)*0

* Steps: 0 and 1 the amplifier's own offset (code 32 with HALF low, code 31 with HALF
* high), 2 to 7 the logic's search (bit 5 first, HALF low), 8 the residue with TRIMM low
* and HALF high. A trial is a transient from its op: CMPCK rises at 20 us, CMP is read at
* 111 us as the logic samples it, and Q = 1 (OUT > VZ) clears the bit.
* Sweep TRIMM down for the residue: a fresh op with TRIMM low failed in one sample of 30.
while st[0] <= 8
  let n = st[0]
  if n = 0
    let tbits = vector(6)*0
    let tbits[5] = 1
    let hfv = 0
    let tmv = 1
  end
  if n = 1
    let tbits = vector(6)*0 + 1
    let tbits[5] = 0
    let hfv = 1
    let tmv = 1
  end
  if n >= 2
    let k = 7 - n
    if n <= 7
      let code[k] = 1
    end
    let tbits = code
    let hfv = 0
    let tmv = 1
  end
  if n = 8
    let hfv = 1
    let tmv = 1
  end
  let c5 = tbits[5]
  let c4 = tbits[4]
  let c3 = tbits[3]
  let c2 = tbits[2]
  let c1 = tbits[1]
  let c0 = tbits[0]
  alterparam tb5=$&c5
  alterparam tb4=$&c4
  alterparam tb3=$&c3
  alterparam tb2=$&c2
  alterparam tb1=$&c1
  alterparam tb0=$&c0
  alterparam hf=$&hfv
  alterparam tm=$&tmv

  * Retry the VBNC hint until the chain is powered up (VBN up, OUT off the rails).
  let st[1] = 0
  foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
    if st[1] = 0
      alterparam ns_vbnc = $level
      reset
      if n >= 2
        if n <= 7
          tran 1u 111u
        else
          let vddv = @vdd[dc]
          let dstep = -vddv/20
          * Skip the plain Newton start: a DC sweep takes no nodeset, and from the
          * junctions' start one die found no first point without gmin stepping
          option noopiter
          dc vtm $&vddv 0 $&dstep
        end
      else
        tran 1u 2u
      end
      let last = length(v(OUT)) - 1
      let at = 0
      if n = 8
        let at = last
      end
      let up = (v(xa.vbn)[at] gt 0.4) * (v(OUT)[at] gt 0.02) * (v(OUT)[at] lt 1.4)
      if up
        let st[1] = 1
      else
        destroy
      end
    end
  end
  if st[1] = 0
    echo trim: no powered-up operating point at step $&n
    quit 1
  end

  let err_mv = 1000*(v(OUT)[at] - v(VZ)[at])/20
  let cmp_at = v(Q)[length(v(Q))-1]/v(VDDD)[0]
  if n = 0
    let res[0] = err_mv
  end
  if n = 1
    let res[1] = err_mv
  end
  if n >= 2
    if n <= 7
      if cmp_at > 0.5
        let code[k] = 0
      end
      let kept = code[k]
      let ovz = 20*err_mv
      echo trial of bit $&k: OUT - VZ = $&ovz mV, CMP at $&cmp_at of VDDD, bit kept $&kept
      let res[4] = res[4] + 1
    end
  end
  if n = 8
    let res[2] = err_mv
  end
  destroy
  let st[0] = st[0] + 1
end

* Stop with an error unless all six trials ran.
if res[4] <> 6
  echo trim: $&res[4] trials ran, not 6
  quit 1
end
* pretrim_mv: the DAC's difference averages to zero over steps 0 and 1, in trim mode so
* that OUT cannot clip at VSS; out32_mv: code 32 alone, the cycle bench's pretrim_mv;
* offset_mv: after the search, with TRIMM low
let pretrim_mv = (res[0] + res[1])/2
let out32_mv = res[0]
let trim_code = code[0] + 2*code[1] + 4*code[2] + 8*code[3] + 16*code[4] + 32*code[5]
let offset_signed_mv = res[2]
let offset_mv = abs(res[2])
print pretrim_mv out32_mv trim_code offset_signed_mv offset_mv
.endc
.end
