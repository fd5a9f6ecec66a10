* cabimon settle: settling of each active phase of the cycle
.param vdd=3.1 vddd=1.2
.param tck={1/32768} t0=1m
* phase lengths in clocks, longer than the logic's so that each final value settles
.param nw=6554 nb=1966 nb4=3932 ns=6554 nst=3277 nh=3277 nv=1311
* Phase starts in clocks after t0
.param cb5={nw} cb4={cb5+nb} cb3={cb4+nb4} cb2={cb3+nb} cb1={cb2+nb} cb0={cb1+nb}
.param cse={cb0+nb} cst={cse+ns} cho={cst+nst} cvo={cho+nh} csl={cvo+nv}
* Pass them to the control section
.csparam tck={tck} t0={t0} cb5={cb5} cb4={cb4} cb3={cb3} cse={cse} cst={cst} cho={cho}
.csparam cvo={cvo} csl={csl}
.include $ROOT/build/xschem/cabimon.spice

* Bench sequencer: same ports as the logic's wrapper cabimon_ctrl, every bit a VDDD-level
* source behind 1 kohm. An event at count k of a phase that starts at S is at S + k + 1.
* SLP stays low: the bench ends before the sleep, so VDDL stays up throughout.
.subckt cabimon_ctrl VDDD VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0 SLP
Rslp SLP VSS 1k
Vpd spd VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+csl*tck} {vddd} {t0+csl*tck+20n} 0)
Rpd spd PD_N 1k
Vtm stm VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+cse*tck} {vddd} {t0+cse*tck+20n} 0)
Rtm stm TRIMM 1k
Vhf shf VSS pwl(0 0 {t0+cse*tck} 0 {t0+cse*tck+20n} {vddd} {t0+csl*tck} {vddd}
+ {t0+csl*tck+20n} 0)
Rhf shf HALF 1k

* Trim code, the nominal die's search: bit 5 cleared at its sample, 63 clocks before bit
* 4's trial (so OUT first heads for code 0); bits 4 to 0 set at their trial and kept
Vt5 st5 VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(cb4-63)*tck} {vddd}
+ {t0+(cb4-63)*tck+20n} 0)
Rt5 st5 TRIM5 1k
Vt4 st4 VSS pwl(0 0 {t0+cb4*tck} 0 {t0+cb4*tck+20n} {vddd})
Rt4 st4 TRIM4 1k
Vt3 st3 VSS pwl(0 0 {t0+cb3*tck} 0 {t0+cb3*tck+20n} {vddd})
Rt3 st3 TRIM3 1k
Vt2 st2 VSS pwl(0 0 {t0+cb2*tck} 0 {t0+cb2*tck+20n} {vddd})
Rt2 st2 TRIM2 1k
Vt1 st1 VSS pwl(0 0 {t0+cb1*tck} 0 {t0+cb1*tck+20n} {vddd})
Rt1 st1 TRIM1 1k
Vt0 st0 VSS pwl(0 0 {t0+cb0*tck} 0 {t0+cb0*tck+20n} {vddd})
Rt0 st0 TRIM0 1k

* Comparator clock: 4 clocks from 66 clocks before each bit's end
Vck sck VSS pwl(0 0
+ {t0+(cb4-66)*tck} 0 {t0+(cb4-66)*tck+20n} {vddd} {t0+(cb4-62)*tck} {vddd} {t0+(cb4-62)*tck+20n} 0
+ {t0+(cb3-66)*tck} 0 {t0+(cb3-66)*tck+20n} {vddd} {t0+(cb3-62)*tck} {vddd} {t0+(cb3-62)*tck+20n} 0
+ {t0+(cb2-66)*tck} 0 {t0+(cb2-66)*tck+20n} {vddd} {t0+(cb2-62)*tck} {vddd} {t0+(cb2-62)*tck+20n} 0
+ {t0+(cb1-66)*tck} 0 {t0+(cb1-66)*tck+20n} {vddd} {t0+(cb1-62)*tck} {vddd} {t0+(cb1-62)*tck+20n} 0
+ {t0+(cb0-66)*tck} 0 {t0+(cb0-66)*tck+20n} {vddd} {t0+(cb0-62)*tck} {vddd} {t0+(cb0-62)*tck+20n} 0
+ {t0+(cse-66)*tck} 0 {t0+(cse-66)*tck+20n} {vddd} {t0+(cse-62)*tck} {vddd} {t0+(cse-62)*tck+20n} 0)
Rck sck CMPCK 1k

* Sampling and hold switches
Ven2 sen2 VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+cvo*tck} {vddd} {t0+cvo*tck+20n} 0)
Ren2 sen2 EN2 1k
Vstp sstp VSS pwl(0 0 {t0+cst*tck} 0 {t0+cst*tck+20n} {vddd} {t0+cho*tck} {vddd}
+ {t0+cho*tck+20n} 0)
Rstp sstp STEP 1k
Vt1r st1r VSS pwl(0 {vddd} {t0+(cst-2)*tck} {vddd} {t0+(cst-2)*tck+20n} 0
+ {t0+(csl-1)*tck} 0 {t0+(csl-1)*tck+20n} {vddd})
Rt1r st1r T1R 1k
Vb1c sb1c VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(cst-1)*tck} {vddd} {t0+(cst-1)*tck+20n} 0
+ {t0+cho*tck} 0 {t0+cho*tck+20n} {vddd} {t0+csl*tck} {vddd} {t0+csl*tck+20n} 0)
Rb1c sb1c B1C 1k
Vt2r st2r VSS pwl(0 {vddd} {t0+(cho-1)*tck} {vddd} {t0+(cho-1)*tck+20n} 0
+ {t0+(cvo+1)*tck} 0 {t0+(cvo+1)*tck+20n} {vddd} {t0+(cvo+4)*tck} {vddd}
+ {t0+(cvo+4)*tck+20n} 0 {t0+(csl-1)*tck} 0 {t0+(csl-1)*tck+20n} {vddd})
Rt2r st2r T2R 1k
Vb2c sb2c VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(cvo+3)*tck} {vddd}
+ {t0+(cvo+3)*tck+20n} 0 {t0+(cvo+5)*tck} 0 {t0+(cvo+5)*tck+20n} {vddd} {t0+csl*tck} {vddd}
+ {t0+csl*tck+20n} 0)
Rb2c sb2c B2C 1k
Vcx scx VSS pwl(0 0 {t0+(cvo+2)*tck} 0 {t0+(cvo+2)*tck+20n} {vddd} {t0+(csl-2)*tck} {vddd}
+ {t0+(csl-2)*tck+20n} 0)
Rcx scx CX 1k
Vmx smx VSS pwl(0 0 {t0+cvo*tck} 0 {t0+cvo*tck+20n} {vddd} {t0+csl*tck} {vddd}
+ {t0+csl*tck+20n} 0)
Rmx smx MUXV 1k
.ends

* supplies: 1 ohm and 10 nF of on-chip decoupling each, as in the supply bench
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Cdd VDD 0 10n
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
Cddd VDDD 0 10n
* chip's reference: 100 nA while IREF_EN is high
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
Vclk CLK 0 0
Vrst RST_N 0 {vddd}
Ven EN 0 {vddd}
* bench cell: 2.4 V, 5 kohm, 1 uF
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u {t0+(csl+10)*tck} 0 200u
.save v(OUT) v(xdut.VZ)

.control
set num_threads=1
run

* Each time runs from the phase's first edge to OUT's last exit from a band around its
* final value, taken where the logic reads it.
* Wake: from PD_N's rise, band 1 mV (0.05 mV at the input), final at the wake's end
let tw0 = t0
let tw1 = t0 + cb5*tck
let tw2 = t0 + (cb4-67)*tck
meas tran vw find v(OUT) at=$&tw1
meas tran vw5 find v(OUT) at=$&tw2
let ew = abs(v(OUT) - vw)
meas tran tw when ew=1m cross=last from=$&tw0 to=$&tw1
let wake_ms = 1000*(tw - tw0)
let wake_drift_uv = 1e6*(vw5 - vw)/20

* Trial of bit 4 (code 32 to 16): from its set, band 1 mV, final just before CMPCK rises;
* its error 20, 30 and 40 ms in and at the logic's sample (1903 clocks in)
let tt0 = t0 + cb4*tck
let tt1 = t0 + (cb3-67)*tck
let t20 = tt0 + 20m
let t30 = tt0 + 30m
let t40 = tt0 + 40m
let tdec = tt0 + 1903*tck
meas tran vt find v(OUT) at=$&tt1
meas tran vt20 find v(OUT) at=$&t20
meas tran vt30 find v(OUT) at=$&t30
meas tran vt40 find v(OUT) at=$&t40
meas tran vtdec find v(OUT) at=$&tdec
let et = abs(v(OUT) - vt)
meas tran tt when et=1m cross=last from=$&tt0 to=$&tt1
let trial_ms = 1000*(tt - tt0)
let trial_step_mv = 1000*(vt - vw5)/20
let trial_err_20ms_uv = 1e6*(vt20 - vt)/20
let trial_err_30ms_uv = 1e6*(vt30 - vt)/20
let trial_err_40ms_uv = 1e6*(vt40 - vt)/20
let trial_err_dec_uv = 1e6*(vtdec - vt)/20

* Settle: from TRIMM's fall, band 1 mV, final at READY; the zero's offset at code 31
let ts0 = t0 + cse*tck
let ts1 = t0 + (cst-69)*tck
meas tran vs find v(OUT) at=$&ts1
meas tran vzs find v(xdut.VZ) at=$&ts1
let es = abs(v(OUT) - vs)
meas tran ts when es=1m cross=last from=$&ts0 to=$&ts1
let settle_ms = 1000*(ts - ts0)
let zero_offset_mv = 1000*(vs - vzs)/20

* Hold: from B1C's close, band 0.1 % of OUT, final at READY (97.9 ms); OUT's error 50 and
* 90 ms into the hold, the held drop's own droop included
let th0 = t0 + cho*tck
let th1 = t0 + (cvo-69)*tck
meas tran vh find v(OUT) at=$&th1
let eh = abs(v(OUT) - vh)/vh
meas tran th when eh=1m cross=last from=$&th0 to=$&th1
let hold_ms = 1000*(th - th0)
let th50 = th0 + 50m
let th90 = th0 + 90m
meas tran vh50 find v(OUT) at=$&th50
meas tran vh90 find v(OUT) at=$&th90
let hold_err_50ms_pct = 100*(vh50 - vh)/vh
let hold_err_90ms_pct = 100*(vh90 - vh)/vh

* Voltage: from EN2's fall and MUXV's rise, band 0.1 % of OUT, final at READY
let tv0 = t0 + cvo*tck
let tv1 = t0 + (csl-69)*tck
meas tran vv find v(OUT) at=$&tv1
let ev = abs(v(OUT) - vv)/vv
meas tran tv when ev=1m cross=last from=$&tv0 to=$&tv1
let volt_ms = 1000*(tv - tv0)

echo "wake_ms = $&wake_ms"
echo "wake_drift_uv = $&wake_drift_uv"
echo "trial_ms = $&trial_ms"
echo "trial_step_mv = $&trial_step_mv"
echo "trial_err_20ms_uv = $&trial_err_20ms_uv"
echo "trial_err_30ms_uv = $&trial_err_30ms_uv"
echo "trial_err_40ms_uv = $&trial_err_40ms_uv"
echo "trial_err_dec_uv = $&trial_err_dec_uv"
echo "settle_ms = $&settle_ms"
echo "zero_offset_mv = $&zero_offset_mv"
echo "hold_ms = $&hold_ms"
echo "hold_err_50ms_pct = $&hold_err_50ms_pct"
echo "hold_err_90ms_pct = $&hold_err_90ms_pct"
echo "hold_out_v = $&vh"
echo "volt_ms = $&volt_ms"
echo "volt_out_v = $&vv"
.endc
.end
