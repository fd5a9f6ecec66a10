* core_dc: Gm1/Gm2 and offset at VR
.param vdd=3.1 vddd=1.2

* supplies and bias
Vdd VDD 0 {vdd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias

* Gm1's inputs at VR, as the T nodes rest in hold
Vd1 INP1 VR 0

* trim level of VZT: at 5 mV an offset below -5 mV clips OUT at VSS
Vz VZT 0 30m

* core in its loop, trim DAC off its drains
xgm VDD 0 INP1 VR VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB 0 divider
Cadc OUT 0 2p

* reset level
* Place vrst last, so that a sample's draws for bias, core and divider do not depend on it.
xvr VDD 0 VBN VBNC VR vrst

* operating-point hints (a powered-up transient at tt, PMOS lines from VDD)
.nodeset v(VBN)=0.65 v(VBNC)=0.89 v(VBP)={vdd-0.82} v(VBPC)={vdd-0.93}
.nodeset v(VR)=0.26 v(OUT)=0.6 v(FB)=0.03 v(xgm.X)=1.3

.control
* sweep Vd1 (-5, 0, +5 mV) inside VZT (25, 30, 35 mV): point i1 + 3 i2
dc Vd1 -5m 5m 5m Vz 25m 35m 5m
let fb = v(FB)

* slopes from +-5 mV steps: the even-order bend cancels
let slope1 = (fb[5] - fb[3]) / 10m
let slope2 = (fb[7] - fb[1]) / 10m
let gm_ratio_pct = 100 * (slope1 / slope2 - 1)

* input that nulls the amplifier, positive when OUT sits high
let pretrim_mv = 1000 * (fb[4] - 30m) / slope1
let out_v = v(OUT)[4]
let vr_v = v(VR)[4]
print slope1 slope2 out_v vr_v
print gm_ratio_pct pretrim_mv
.endc
.end
