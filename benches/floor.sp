* cabimon floor: the impedance reading at zero drop
.param vdd=3.1 vddd=1.2
.param tb5=1 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.param hf=0 ns_vbnc=0.89
.include $ROOT/benches/include/trimtop.spice

* Logic's times, from the settle phase's start ts (TRIMM low, HALF high)
.param tck={1/32768} ts=1m
.param t_zero={ts+2584*tck} t_t1r={ts+2651*tck} t_b1c={ts+2652*tck} t_ston={ts+2653*tck}
.param t_t2r={ts+(2654+3275)*tck} t_stoff={ts+(2654+3276)*tck} t_read={ts+(2654+3277+3207)*tck}
.param t_end={t_read+1m} edge=20n
.csparam tck={tck} t_zero={t_zero} t_t1r={t_t1r} t_t2r={t_t2r} t_read={t_read} t_end={t_end}

* supplies and the chip's reference
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n

* static bits
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
Vb2c B2C 0 {vdd}
Vcx CX 0 0
Vmx MUXV 0 0
Vt5 TR5 0 {tb5*vdd}
Vt4 TR4 0 {tb4*vdd}
Vt3 TR3 0 {tb3*vdd}
Vt2 TR2 0 {tb2*vdd}
Vt1 TR1 0 {tb1*vdd}
Vt0 TR0 0 {tb0*vdd}

* Sequence bits: at their trim level until ts, so the search's short runs never reach an edge
Vtm stm 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
Rtm stm TRIMM 1k
Vhf shf 0 pwl(0 {hf*vdd} {ts} {hf*vdd} {ts+edge} {vdd})
Rhf shf HALF 1k
Vt1r st1r 0 pwl(0 {vdd} {t_t1r} {vdd} {t_t1r+edge} 0)
Rt1r st1r T1R 1k
Vb1c sb1c 0 pwl(0 {vdd} {t_b1c} {vdd} {t_b1c+edge} 0 {t_stoff} 0 {t_stoff+edge} {vdd})
Rb1c sb1c B1C 1k
Vstp sstp 0 pwl(0 0 {t_ston} 0 {t_ston+edge} {vdd} {t_stoff} {vdd} {t_stoff+edge} 0)
Rstp sstp STEP 1k
Vt2r st2r 0 pwl(0 {vdd} {t_t2r} {vdd} {t_t2r+edge} 0)
Rt2r st2r T2R 1k

* Comparator clock: one pulse, for the search's trials
Vck sck 0 pwl(0 0 20u 0 20.02u {vddd} 220u {vddd} 220.02u 0)
Rck sck CKL 1k

* Cell without resistance: the step drops nothing
Vbat CELL 0 2.4
Cadc OUT 0 2p

xa VDD 0 VDDD CELL IBIAS PD_N TRIMM EN2 STEP T1R T2R B1C B2C CX MUXV HALF
+ TR5 TR4 TR3 TR2 TR1 TR0 CKL OUT VZ VZT T1 T2 VR Q trimtop

* Operating-point hints, as in the trim bench (trim mode). Skip the plain Newton start: at
* ss_0C_2v9 it failed at every VBNC hint, and gmin stepping from the hints finds the chain up.
.options noopiter
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)=0.6 v(xa.xgm.x)=1.25 v(xa.fb)=0.03
.nodeset v(VZ)=0.6 v(VZT)=0.03 v(VR)=0.26 v(T1)=0.26 v(T2)=0.26
.nodeset v(xa.xvg.a1)={vdd-(vdd-vddd)/3} v(xa.xvg.a2)={vdd-2*(vdd-vddd)/3} v(xa.xvg.d)=0
.nodeset v(xa.xvg.x)={vdd-0.6} v(xa.xvg.b1)={vdd-0.6} v(xa.xvg.y)=0 v(xa.vgood)={vdd}
.nodeset v(xa.cmpck)=0 v(xa.xls.n2)=0 v(xa.xls.n1)={vdd} v(xa.xls.a)={vdd}

.control
set num_threads=1
save v(OUT) v(VZ) v(Q) v(VDDD) v(xa.vbn) v(T1) v(T2) v(VR)
setplot const
let code = vector(6)*0
let st = vector(3)*0

* Trim search, bit 5 first, as the logic runs it (see the trim bench)
while st[0] <= 5
  let k = 5 - st[0]
  let code[k] = 1
  let c5 = code[5]
  let c4 = code[4]
  let c3 = code[3]
  let c2 = code[2]
  let c1 = code[1]
  let c0 = code[0]
  alterparam tb5=$&c5
  alterparam tb4=$&c4
  alterparam tb3=$&c3
  alterparam tb2=$&c2
  alterparam tb1=$&c1
  alterparam tb0=$&c0

  * Retry the VBNC hint until the chain is powered up
  let st[1] = 0
  foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
    if st[1] = 0
      alterparam ns_vbnc = $level
      reset
      tran 1u 111u
      let up = (v(xa.vbn)[0] gt 0.4) * (v(OUT)[0] gt 0.02) * (v(OUT)[0] lt 1.4)
      if up
        let st[1] = 1
      else
        destroy
      end
    end
  end
  if st[1] = 0
    echo floor: no powered-up operating point in the trial of bit $&k
    quit 1
  end
  if v(Q)[length(v(Q))-1]/v(VDDD)[0] > 0.5
    let code[k] = 0
  end
  let kept = code[k]
  echo trial of bit $&k: bit kept $&kept
  destroy
  let st[0] = st[0] + 1
end
let trim_code = code[0] + 2*code[1] + 4*code[2] + 8*code[3] + 16*code[4] + 32*code[5]
print trim_code

* The sequence: settle, zero read, T1 then B1 open, step, T2 open, hold, impedance read
let st[1] = 0
foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
  if st[1] = 0
    alterparam ns_vbnc = $level
    reset
    tran 20u $&t_end
    let up = (v(xa.vbn)[0] gt 0.4) * (v(OUT)[0] gt 0.02) * (v(OUT)[0] lt 1.4)
    if up
      let st[1] = 1
    else
      destroy
    end
  end
end
if st[1] = 0
  echo floor: no powered-up operating point for the sequence
  quit 1
end
let tlast = time[length(time)-1]
if tlast < $&t_read
  echo floor: the transient stopped at $&tlast s, before the impedance read
  quit 1
end

* Readings, as the ADC takes them at READY
meas tran out_zero_v find v(OUT) at=$&t_zero
meas tran out_imp_v find v(OUT) at=$&t_read
let floor_uv = 1e6*(out_imp_v - out_zero_v)/20
let floor_abs_uv = abs(floor_uv)
let floor_ohm = (out_imp_v - out_zero_v)/(20*5u)

* Where it comes from: each T node's step as its reset opens, T1 while it floats, the held difference
let ta = t_t1r - 5*tck
let tb = t_t1r + 5*tck
let tc = t_t2r - 5*tck
let td = t_t2r + 5*tck
meas tran t1a find v(T1) at=$&ta
meas tran t1b find v(T1) at=$&tb
meas tran t1c find v(T1) at=$&tc
meas tran t2c find v(T2) at=$&tc
meas tran t2d find v(T2) at=$&td
meas tran t1e find v(T1) at=$&t_read
meas tran t2e find v(T2) at=$&t_read
meas tran vra find v(VR) at=$&ta
meas tran vrb find v(VR) at=$&tb
meas tran vrc find v(VR) at=$&tc
meas tran vrd find v(VR) at=$&td
let ped1_uv = 1e6*((t1b - vrb) - (t1a - vra))
let ped2_uv = 1e6*((t2d - vrd) - (t2c - vrc))
let t1_float_uv = 1e6*(t1c - t1b)
let held_uv = 1e6*(t2e - t1e)
print out_zero_v out_imp_v floor_uv floor_abs_uv floor_ohm
print ped1_uv ped2_uv t1_float_uv held_uv
.endc
.end
