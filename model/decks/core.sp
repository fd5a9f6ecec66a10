* model core: Gm1/Gm2, offset, follower, pole and slew of the Gm-C core
* gmc_core with the real bias from IBIAS = 100 nA, the divider closing Gm2's loop and the
* ADC's 2 pF on OUT, as in core_dc, with Gm1's inputs at the reset level VR (vcm, from the
* sh deck) as the T nodes hold them. The trim DAC is off the pair's drains, so the offset
* printed is the amplifier's own. INP1 = VR + Vd1, INN1 = VR + Vn1.
* Two operating points: trim mode (Vd1 = 0, VZT = 30 mV, OUT = 0.6 V) for the offset and
* the slew; the hold at mid-scale (Vd1 = 25 mV, VZT = 5 mV, OUT = 0.6 V) for the slopes,
* the follower and the pole.

.param vcm=0.265 vd1_dc=0 vz_dc=30m sp1=0 sn1=0 sz=0
Vdd VDD 0 {vdd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
Vcm CM 0 {vcm}
Vd1 INP1 CM dc {vd1_dc} pwl(0 0 10u 0 10.1u {sp1} 1 {sp1})
Vn1 INN1 CM dc 0 pwl(0 0 10u 0 10.1u {sn1} 1 {sn1})
Vz VZT 0 dc {vz_dc} ac 1 pwl(0 30m 10u 30m 10.1u {30m+sz} 1 {30m+sz})
Cadc OUT 0 2p

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xgm VDD 0 INP1 INN1 VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB 0 divider

.nodeset v(VBN)=0.65 v(VBNC)=0.89 v(VBP)={vdd-0.82} v(VBPC)={vdd-0.93}
.nodeset v(OUT)=0.6 v(FB)=0.03 v(xgm.x)=1.3

.control
* Offset in trim mode: Vd1 (-5, 0, +5 mV) at VZT = 30 mV
dc Vd1 -5m 5m 5m
let fb = v(FB)
let slope_trim = (fb[2] - fb[0]) / 10m
let pretrim_mv = 1000 * (fb[1] - 30m) / slope_trim
print slope_trim pretrim_mv

* Slopes in the hold: Vd1 (20, 25, 30 mV) inside VZT (0, 5, 10 mV), point i1 + 3 i2
dc Vd1 20m 30m 5m Vz 0 10m 5m
let fb = v(FB)
let out = v(OUT)
let xv = v(xgm.x)
let slope1 = (fb[5] - fb[3]) / 10m
let slope2 = (fb[7] - fb[1]) / 10m
let gm_ratio = slope1 / slope2
let a_sf = (out[7] - out[1]) / (xv[7] - xv[1])
let sf_v0_v = xv[4] - out[4] / a_sf
let div_ratio = fb[4] / out[4]
let out_hold_v = out[4]
let x_hold_v = xv[4]
print slope1 slope2 gm_ratio a_sf sf_v0_v div_ratio out_hold_v x_hold_v

* Pole of the closed loop in the hold, from VZT to OUT
alterparam vd1_dc = 25m
alterparam vz_dc = 5m
reset
ac dec 20 1 1k
let mag = abs(v(OUT))
let mag0 = mag[0]
meas ac f3db_hz when mag = 'mag0/sqrt(2)' fall=1
print mag0 f3db_hz
alterparam vd1_dc = 0
alterparam vz_dc = 30m

* Slew: one large input step at a time, from the operating point. The OTAs' mirrors take
* about 150 us to carry the step, so the slope of OUT is taken from 200 to 300 us:
* A_SF (I1 - I2) / C_X, with I2 = Gm2 dFB from FB's small move (the script solves it).
foreach step 1 2 3
  alterparam sp1 = 0
  alterparam sn1 = 0
  alterparam sz = 0
  if $step = 1
    alterparam sp1 = 0.5
  end
  if $step = 2
    alterparam sn1 = 0.5
  end
  if $step = 3
    alterparam sz = 0.5
  end
  reset
  tran 1u 300u
  meas tran out_a find v(OUT) at=200u
  meas tran out_b find v(OUT) at=300u
  meas tran fb_a find v(FB) at=200u
  meas tran fb_b find v(FB) at=300u
  meas tran fb_0 find v(FB) at=5u
  let slew_vps_$step = (out_b - out_a) / 100u
  let dfb_v_$step = (fb_a + fb_b) / 2 - fb_0
  print slew_vps_$step dfb_v_$step
end
.endc
.end
