* cabimon core_dc: Gm1/Gm2 and the amplifier's own offset, DC
* gmc_core with the real bias cell from IBIAS = 100 nA, the divider closing Gm2's loop
* (FB into INN2) and the ADC's 2 pF on OUT. VZT is a source at 30 mV, its level in trim
* mode (OUT = 0.6 V): at 5 mV an offset below -5 mV clipped OUT at VSS.
* The trim DAC is left off TRIMP and TRIMN: no code of it gives exactly zero differential
* current, so the offset printed is the amplifier's own (R-5).
* With the loop closed, FB = VZT + (Gm1/Gm2) (Vd1 + Vos1) - Vos2, so
*   gm_ratio_pct = 100 (dFB/dVd1 / dFB/dVZT - 1), each slope from +-5 mV steps about the
*     operating point (the linear term exactly, the even-order bend cancels);
*   pretrim_mv = (FB - VZT) / (dFB/dVd1) at Vd1 = 0: the input that nulls the amplifier,
*     positive when OUT sits high as a positive drop would put it.
.param vdd=3.1 vddd=1.2

Vdd VDD 0 {vdd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Ven2 EN2 0 {vdd}
* Gm1's input: INN1 at VSS, INP1 = Vd1 (inputs shorted at Vd1 = 0)
Vd1 INP1 0 0
Vz VZT 0 30m
Cadc OUT 0 2p

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xgm VDD 0 INP1 0 VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB 0 divider

* Operating-point hints (levels of a powered-up transient at tt, the PMOS lines from VDD)
.nodeset v(VBN)=0.65 v(VBNC)=0.89 v(VBP)={vdd-0.82} v(VBPC)={vdd-0.93}
.nodeset v(OUT)=0.6 v(FB)=0.03 v(xgm.X)=1.3

.control
* Sweep Vd1 (-5, 0, +5 mV) inside VZT (25, 30, 35 mV): point i1 + 3 i2
dc Vd1 -5m 5m 5m Vz 25m 35m 5m
let fb = v(FB)
let slope1 = (fb[5] - fb[3]) / 10m
let slope2 = (fb[7] - fb[1]) / 10m
let gm_ratio_pct = 100 * (slope1 / slope2 - 1)
let pretrim_mv = 1000 * (fb[4] - 30m) / slope1
let out_v = v(OUT)[4]
print slope1 slope2 out_v
print gm_ratio_pct pretrim_mv
.endc
.end
