* cabimon transfer: gain and linearity from the cell's drop to OUT
.param vdd=3.1 vddd=1.2
.param vc=2.4
.include $ROOT/build/xschem/cabimon.spice

* Bench sequencer: same ports as the logic's wrapper cabimon_ctrl, every bit behind 1 kohm
* (a standard cell's output) and through the IP's level shifters. Cycle i starts at
* t0 = 100 ms + 110 ms * i.
.subckt cabimon_ctrl VDDL VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0 SLP
Vslp SLP VSS 0
Vhi hi VSS {vddd}
Vlo lo VSS 0
Rpd hi PD_N 1k
Rtm lo TRIMM 1k
Rhf lo HALF 1k
Rt5 hi TRIM5 1k      ; code 32: the offset moves no slope or residue
Rt4 lo TRIM4 1k
Rt3 lo TRIM3 1k
Rt2 lo TRIM2 1k
Rt1 lo TRIM1 1k
Rt0 lo TRIM0 1k
Ren2 hi EN2 1k
Rstp lo STEP 1k
Rcx lo CX 1k
Rmx lo MUXV 1k
Rck lo CMPCK 1k
Rb2 hi B2C 1k
Vt1r st1r VSS pulse({vddd} 0 100m 20n 20n 105m 110m)         ; T1R opens at t0, resets at t0+105 ms
Rt1r st1r T1R 1k
Vb1c sb1c VSS pulse({vddd} 0 100.1m 20n 20n 5.4m 110m)       ; B1C opens at t0+0.1 ms, closes at t0+5.5 ms
Rb1c sb1c B1C 1k
Vt2r st2r VSS pulse({vddd} 0 105m 20n 20n 100m 110m)         ; T2R opens at t0+5 ms
Rt2r st2r T2R 1k
.ends

* supplies: 1 ohm, 10 us ramp
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
* chip's reference: 100 nA while IREF_EN is high
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* logic inputs, unused, at their idle levels
Vclk CLK 0 0
* chip's power-on reset, released once the supplies are up
Vrst RST_N 0 pwl(0 0 50u 0 50.02u {vddd})
Ven EN 0 {vddd}
* bench cell: 100 ohm, 1 uF; six cycles, the source down by d = 0, 10 ... 50 mV from t0+0.2
* to t0+5.2 ms, so C1 holds V1 and C2 holds V1 - d
Vbat bat 0 pwl(0 {vc}
+ 100.2m {vc} 100.3m {vc-0.00} 105.2m {vc-0.00} 105.3m {vc}
+ 210.2m {vc} 210.3m {vc-0.01} 215.2m {vc-0.01} 215.3m {vc}
+ 320.2m {vc} 320.3m {vc-0.02} 325.2m {vc-0.02} 325.3m {vc}
+ 430.2m {vc} 430.3m {vc-0.03} 435.2m {vc-0.03} 435.3m {vc}
+ 540.2m {vc} 540.3m {vc-0.04} 545.2m {vc-0.04} 545.3m {vc}
+ 650.2m {vc} 650.3m {vc-0.05} 655.2m {vc-0.05} 655.3m {vc})
Rcell bat CELL 100
Ccell CELL 0 1u
* chip's ADC sampling capacitor
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u 760m
.save v(OUT) v(CELL)
* the drop each capacitor saw: V1 when T1R opened, V2 when T2R opened
.meas tran v1_0 find v(CELL) at=100m
.meas tran v2_0 find v(CELL) at=105m
.meas tran v1_1 find v(CELL) at=210m
.meas tran v2_1 find v(CELL) at=215m
.meas tran v1_2 find v(CELL) at=320m
.meas tran v2_2 find v(CELL) at=325m
.meas tran v1_3 find v(CELL) at=430m
.meas tran v2_3 find v(CELL) at=435m
.meas tran v1_4 find v(CELL) at=540m
.meas tran v2_4 find v(CELL) at=545m
.meas tran v1_5 find v(CELL) at=650m
.meas tran v2_5 find v(CELL) at=655m
.meas tran drop_0 param='v1_0-v2_0'
.meas tran drop_1 param='v1_1-v2_1'
.meas tran drop_2 param='v1_2-v2_2'
.meas tran drop_3 param='v1_3-v2_3'
.meas tran drop_4 param='v1_4-v2_4'
.meas tran drop_5 param='v1_5-v2_5'
* OUT 97.9 ms into each hold (t0+103.4 ms), where the logic raises READY
.meas tran out_0 find v(OUT) at=203.4m
.meas tran out_1 find v(OUT) at=313.4m
.meas tran out_2 find v(OUT) at=423.4m
.meas tran out_3 find v(OUT) at=533.4m
.meas tran out_4 find v(OUT) at=643.4m
.meas tran out_5 find v(OUT) at=753.4m
.end
