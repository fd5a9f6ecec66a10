* cabimon trim: offset before and after the start-up trim (one mismatch sample)
* The IP's signal chain (benches/include/chain.spice: bias, vref, gmc_core, divider, mux,
* trim DAC, comparator) in the trim state the logic sets: both T nodes shorted through
* 10 kohm (sh's closed reset switches) at the reset level VR, Gm2 on, the mux on T1, TRIMM = 1 (VZ = 0.6 V,
* VZT = 30 mV). The comparator's clock comes through the IP's level shifter and VDDD-good
* detector from a VDDD-level source behind 1 kohm with 20 ns edges; the trim bits, HALF and
* TRIMM are static, at the VDD levels that their shifters deliver.
* The deck's control loop runs the logic's search (rtl/cabimon_ctrl.sv): HALF low (the
* half unit lowers OUT), bits MSB first, each trial set and settled (the operating point
* of the closed loop with that code), then the comparator clocked (CMPCK rises 20 us into
* a transient, Q is read 91 us later, as the logic samples CMP) and the bit cleared when
* Q = 1 (OUT > VZ). Then TRIMM falls and HALF rises, as after the logic's search, and the
* residue is read. (The whole top level has no operating point in ngspice from its
* level shifters' and detector's leakage-level nodes; a transient search of the whole
* circuit is the cycle bench's.)
* pretrim_mv, the amplifier's own offset (R-5): the mean of (OUT - VZ)/20 at code 32 with
* HALF low (+0.5 Iu) and code 31 with HALF high (-0.5 Iu), where the DAC's differential
* current averages to zero; taken in trim mode, so that OUT cannot clip at VSS.
* offset_mv: |OUT - VZ|/20 after the search with TRIMM low, as the zero is read.
.param vdd=3.1 vddd=1.2
.param tb5=1
.param tb4=0
.param tb3=0
.param tb2=0
.param tb1=0
.param tb0=0
.param hf=0
.param tm=1
.include $ROOT/benches/include/chain.spice

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* The chip's reference: 100 nA into IBIAS (the IP is powered up throughout).
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
Vmx MUXV 0 0
Vtm TRIMM 0 {tm*vdd}
Vhf HALF 0 {hf*vdd}
Vt5 TR5 0 {tb5*vdd}
Vt4 TR4 0 {tb4*vdd}
Vt3 TR3 0 {tb3*vdd}
Vt2 TR2 0 {tb2*vdd}
Vt1 TR1 0 {tb1*vdd}
Vt0 TR0 0 {tb0*vdd}
* Inputs shorted to VSS through the reset switches.
Rt2 T2 VR 10k
Rt1 T1 VR 10k
Cadc OUT 0 2p
* Comparator clock: the logic's output (0 at the operating point, high from 20 us) into
* the IP's level shifter.
Vck sck 0 pulse(0 {vddd} 20u 20n 20n 200u 400u)
Rck sck CKL 1k
xvg VDD VDDD 0 VGOOD vgood
xls VDD VDDD 0 CKL VGOOD CMPCK lvlshift

xa VDD 0 VDDD PD_N TRIMM EN2 MUXV HALF TR5 TR4 TR3 TR2 TR1 TR0 CMPCK
+ T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

* Operating-point hints, the levels of the powered-up chain at tt in the mode that tm sets:
* without them the detector's diode stack and the shifter's latch left ngspice with no
* solution, and with trim-mode hints one sample found none with TRIMM low.
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)=0.89 v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(OUT)={0.1+0.5*tm} v(xa.xgm.x)={0.9+0.5*tm} v(FB)={0.005+0.025*tm}
.nodeset v(VZ)={0.1+0.5*tm} v(VZT)={0.005+0.025*tm}
.nodeset v(xvg.a1)={vdd-(vdd-vddd)/3} v(xvg.a2)={vdd-2*(vdd-vddd)/3} v(xvg.d)=0
.nodeset v(xvg.x)={vdd-0.6} v(xvg.b1)={vdd-0.6} v(xvg.y)=0 v(VGOOD)={vdd}
.nodeset v(CMPCK)=0 v(xls.n2)=0 v(xls.n1)={vdd} v(xls.a)={vdd}

.control
set num_threads=1
save v(OUT) v(VZ) v(xa.q) v(VDDD)
* Vectors that live across the runs are kept in the const plot.
setplot const
let code = vector(6)*0
let res = vector(5)*0
let kk = vector(2)*0

* Amplifier's own offset: code 32 with HALF low, code 31 with HALF high.
alterparam tb5=1
alterparam tb4=0
alterparam tb3=0
alterparam tb2=0
alterparam tb1=0
alterparam tb0=0
alterparam hf=0
alterparam tm=1
reset
op
let res[0] = (v(OUT) - v(VZ))/20
alterparam tb5=0
alterparam tb4=1
alterparam tb3=1
alterparam tb2=1
alterparam tb1=1
alterparam tb0=1
alterparam hf=1
alterparam tm=1
reset
op
let res[1] = (v(OUT) - v(VZ))/20
let res[0] = 1000*(res[0] + res[1])/2

* The search, MSB first, as the logic runs it.
let kk[0] = 5
while kk[0] >= 0
  let k = kk[0]
  let code[k] = 1
  let c5 = code[5]
  alterparam tb5=$&c5
  let c4 = code[4]
  alterparam tb4=$&c4
  let c3 = code[3]
  alterparam tb3=$&c3
  let c2 = code[2]
  alterparam tb2=$&c2
  let c1 = code[1]
  alterparam tb1=$&c1
  let c0 = code[0]
  alterparam tb0=$&c0
  alterparam hf=0
  alterparam tm=1
  reset
  tran 1u 111u
  let k = kk[0]
  let cmp_at = v(xa.q)[length(v(xa.q))-1]/v(VDDD)[0]
  let before_mv = 1000*(v(OUT)[0] - v(VZ)[0])
  if cmp_at > 0.5
    let code[k] = 0
  end
  let kept = code[k]
  echo trial of bit $&k: OUT - VZ = $&before_mv mV, CMP at $&cmp_at of VDDD, bit kept $&kept
  destroy
  let kk[0] = kk[0] - 1
  let res[4] = res[4] + 1
end
let res[3] = code[0] + 2*code[1] + 4*code[2] + 8*code[3] + 16*code[4] + 32*code[5]

* Residue as the zero is read: TRIMM low, HALF high.
let c5 = code[5]
alterparam tb5=$&c5
let c4 = code[4]
alterparam tb4=$&c4
let c3 = code[3]
alterparam tb3=$&c3
let c2 = code[2]
alterparam tb2=$&c2
let c1 = code[1]
alterparam tb1=$&c1
let c0 = code[0]
alterparam tb0=$&c0
alterparam hf=1
alterparam tm=0
reset
op
let res[2] = 1000*(v(OUT) - v(VZ))/20
* Stop with an error unless all six trials ran.
if res[4] <> 6
  echo trim: $&res[4] trials ran, not 6
  quit 1
end
let pretrim_mv = res[0]
let trim_code = res[3]
let offset_signed_mv = res[2]
let offset_mv = abs(res[2])
print pretrim_mv trim_code offset_signed_mv offset_mv
.endc
.end
