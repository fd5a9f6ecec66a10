* cabimon vpath: the voltage path's 0.35 scale, CELL at 2.0 V and 2.8 V
.param vdd=3.1 vddd=1.2
.include $ROOT/build/xschem/cabimon.spice

* bench sequencer: VDDD-level sources behind 1 kohm, through the IP's level shifters
.subckt cabimon_ctrl VDDL VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0 SLP
Vslp SLP VSS 0
Vhi hi VSS {vddd}
Vlo lo VSS 0
Rpd hi PD_N 1k
Rtm lo TRIMM 1k
Rhf lo HALF 1k
Rt5 hi TRIM5 1k
Rt4 lo TRIM4 1k
Rt3 lo TRIM3 1k
Rt2 lo TRIM2 1k
Rt1 lo TRIM1 1k
Rt0 lo TRIM0 1k
Rstp lo STEP 1k
Rt1r hi T1R 1k
Rb1c hi B1C 1k
Rck lo CMPCK 1k
* from 100 ms on: voltage mode, Gm2 off and Gm1 a follower
Ven2 sen2 VSS pwl(0 {vddd} 100m {vddd} 100.00002m 0)
Ren2 sen2 EN2 1k
Vmx smx VSS pwl(0 0 100m 0 100.00002m {vddd})
Rmx smx MUXV 1k
* Each reading k (at 100 ms and 200 ms): CX on at +0.1 ms for 35 ms, B2C to VSS from
* +0.2 to +0.6 ms, T2R off from +0.5 ms for 39.5 ms: T2 = 0.35 VCELL.
Vcx scx VSS pulse(0 {vddd} 100.1m 20n 20n 35m 100m)
Rcx scx CX 1k
Vb2c sb2c VSS pulse({vddd} 0 100.2m 20n 20n 0.4m 100m)
Rb2c sb2c B2C 1k
Vt2r st2r VSS pulse({vddd} 0 100.5m 20n 20n 39.5m 100m)
Rt2r st2r T2R 1k
.ends

* supplies and the chip's reference
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
Vclk CLK 0 0
* chip's power-on reset, released once the supplies are up
Vrst RST_N 0 pwl(0 0 50u 0 50.02u {vddd})
Ven EN 0 {vddd}
* bench cell: 2.0 V, then 2.8 V from 151 ms; 100 ohm and 1 uF
Vbat bat 0 pwl(0 2.0 150m 2.0 151m 2.8)
Rcell bat CELL 100
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u 240m
.save v(OUT) v(CELL)
* scale: OUT's slope between the two cell voltages
.meas tran out_lo find v(OUT) at=130m
.meas tran vc_lo find v(CELL) at=130m
.meas tran out_hi find v(OUT) at=230m
.meas tran vc_hi find v(CELL) at=230m
.meas tran scale_lo param='out_lo/vc_lo'
.meas tran scale_hi param='out_hi/vc_hi'
.meas tran scale param='(out_hi-out_lo)/(vc_hi-vc_lo)'
.meas tran scale_error_pct param='100*(scale/0.35-1)'
.meas tran vpath_offset_mv param='1000*(out_lo-0.35*vc_lo)'
.end
