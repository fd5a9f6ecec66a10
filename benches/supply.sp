* cabimon supply: active and powered-down current of the whole circuit
* The whole IP (top level cabimon) through one cycle, with a bench sequencer in place of
* the logic: every control bit is a VDDD-level source with 20 ns edges behind 1 kohm and
* passes through the IP's level shifters. The sequencer sets the logic's states
* (rtl/cabimon_ctrl.sv) bit by bit at its clock counts (tck = 1/32768 s): wake with the
* trim reference on, six trim bits of 60 ms with the comparator clocked 4 clocks in each
* (the code walks to 31), settle, step, hold, the voltage phase's switch order, then the
* sleep state (PD_N, TRIMM, HALF, EN2, STEP, B1C, B2C, CX, MUXV, CMPCK low; T1R, T2R
* high; the trim code kept).
* iactive_ua: the highest of the six phase averages of I(VDD) + I(VDDD), the chip
* reference's 100 nA into IBIAS included (drawn from VDD here). The step's 5 uA comes from
* CELL and is not in it. The phase averages are printed too.
* ipd_na: the average of I(VDD) + I(VDDD) + I(CELL) from 20 to 50 ms into sleep; the
* chip's reference is switched by the IP's IREF_EN pin only, so whatever the IP leaves on
* is counted. The logic's own VDDD current is in both figures as its cells' leakage.
.param vdd=3.1 vddd=1.2
.param tck={1/32768} t0=1m
.include $ROOT/build/xschem/cabimon.spice

* Bench sequencer: same ports as the logic's wrapper cabimon_ctrl.
.subckt cabimon_ctrl VDDD VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0
Vpd spd VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+27852*tck} {vddd}
+ {t0+27852*tck+20n} 0)
Rpd spd PD_N 1k
Vtm stm VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+16711*tck} {vddd}
+ {t0+16711*tck+20n} 0)
Rtm stm TRIMM 1k
Vhf shf VSS pwl(0 0 {t0+16711*tck} 0 {t0+16711*tck+20n} {vddd} {t0+27852*tck} {vddd}
+ {t0+27852*tck+20n} 0)
Rhf shf HALF 1k
Vt5 st5 VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+6818*tck} {vddd}
+ {t0+6818*tck+20n} 0)
Rt5 st5 TRIM5 1k
Vt4 st4 VSS pwl(0 0 {t0+6881*tck} 0 {t0+6881*tck+20n} {vddd})
Rt4 st4 TRIM4 1k
Vt3 st3 VSS pwl(0 0 {t0+8847*tck} 0 {t0+8847*tck+20n} {vddd})
Rt3 st3 TRIM3 1k
Vt2 st2 VSS pwl(0 0 {t0+10813*tck} 0 {t0+10813*tck+20n} {vddd})
Rt2 st2 TRIM2 1k
Vt1 st1 VSS pwl(0 0 {t0+12779*tck} 0 {t0+12779*tck+20n} {vddd})
Rt1 st1 TRIM1 1k
Vt0 st0 VSS pwl(0 0 {t0+14745*tck} 0 {t0+14745*tck+20n} {vddd})
Rt0 st0 TRIM0 1k
Ven2 sen2 VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+27197*tck} {vddd}
+ {t0+27197*tck+20n} 0)
Ren2 sen2 EN2 1k
Vstp sstp VSS pwl(0 0 {t0+20643*tck} 0 {t0+20643*tck+20n} {vddd} {t0+23920*tck} {vddd}
+ {t0+23920*tck+20n} 0)
Rstp sstp STEP 1k
Vt1r st1r VSS pwl(0 {vddd} {t0+20640*tck} {vddd} {t0+20640*tck+20n} 0 {t0+27850*tck} 0
+ {t0+27850*tck+20n} {vddd})
Rt1r st1r T1R 1k
Vb1c sb1c VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+20641*tck} {vddd}
+ {t0+20641*tck+20n} 0 {t0+23920*tck} 0 {t0+23920*tck+20n} {vddd} {t0+27852*tck} {vddd}
+ {t0+27852*tck+20n} 0)
Rb1c sb1c B1C 1k
Vt2r st2r VSS pwl(0 {vddd} {t0+23918*tck} {vddd} {t0+23918*tck+20n} 0 {t0+27198*tck} 0
+ {t0+27198*tck+20n} {vddd} {t0+27201*tck} {vddd} {t0+27201*tck+20n} 0 {t0+27850*tck} 0
+ {t0+27850*tck+20n} {vddd})
Rt2r st2r T2R 1k
Vb2c sb2c VSS pwl(0 0 {t0+0*tck} 0 {t0+0*tck+20n} {vddd} {t0+27200*tck} {vddd}
+ {t0+27200*tck+20n} 0 {t0+27202*tck} 0 {t0+27202*tck+20n} {vddd} {t0+27852*tck} {vddd}
+ {t0+27852*tck+20n} 0)
Rb2c sb2c B2C 1k
Vcx scx VSS pwl(0 0 {t0+27199*tck} 0 {t0+27199*tck+20n} {vddd} {t0+27850*tck} {vddd}
+ {t0+27850*tck+20n} 0)
Rcx scx CX 1k
Vmx smx VSS pwl(0 0 {t0+27197*tck} 0 {t0+27197*tck+20n} {vddd} {t0+27852*tck} {vddd}
+ {t0+27852*tck+20n} 0)
Rmx smx MUXV 1k
Vck sck VSS pwl(0 0 {t0+6815*tck} 0 {t0+6815*tck+20n} {vddd} {t0+6819*tck} {vddd}
+ {t0+6819*tck+20n} 0 {t0+8781*tck} 0 {t0+8781*tck+20n} {vddd} {t0+8785*tck} {vddd}
+ {t0+8785*tck+20n} 0 {t0+10747*tck} 0 {t0+10747*tck+20n} {vddd} {t0+10751*tck} {vddd}
+ {t0+10751*tck+20n} 0 {t0+12713*tck} 0 {t0+12713*tck+20n} {vddd} {t0+12717*tck} {vddd}
+ {t0+12717*tck+20n} 0 {t0+14679*tck} 0 {t0+14679*tck+20n} {vddd} {t0+14683*tck} {vddd}
+ {t0+14683*tck+20n} 0 {t0+16645*tck} 0 {t0+16645*tck+20n} {vddd} {t0+16649*tck} {vddd}
+ {t0+16649*tck+20n} 0)
Rck sck CMPCK 1k
.ends

* Supplies: 1 ohm and 10 nF of on-chip decoupling each. Without the decoupling, ngspice
* stopped with 'timestep too small' at node VDD on a comparator clock edge or on B2's
* return to CELL (hand runs of this deck at tt); the averages do not depend on it.
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Cdd VDD 0 10n
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
Cddd VDDD 0 10n
* The logic's VDDD current: the Liberty leakage of its synthesised cells in the logic's
* active and sleep states, which make builds (build/logic/leakage.spice, one value a corner).
* Take the corner's value by its VDDD, which differs at each corner. The clock's switching
* current is not in it.
.include $ROOT/build/logic/leakage.spice
.param ilog_act={vddd > 1.25 ? ilogic_active_ff : (vddd < 1.15 ? ilogic_active_ss : ilogic_active_tt)}
.param ilog_pd={vddd > 1.25 ? ilogic_pd_ff : (vddd < 1.15 ? ilogic_pd_ss : ilogic_pd_tt)}
Ilogic VDDD 0 pwl(0 0 10u {ilog_pd} {t0} {ilog_pd} {t0+1u} {ilog_act} {t0+27852*tck} {ilog_act}
+ {t0+27852*tck+1u} {ilog_pd})
* The chip's reference (bench model): 100 nA from VDD into IBIAS while IREF_EN is high.
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
Vclk CLK 0 0
Vrst RST_N 0 {vddd}
Ven EN 0 {vddd}
* Bench cell: 2.4 V, 5 kohm, 1 uF.
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u 930m 0 200u
* reltol 1e-3 (ngspice's default) in this long whole-circuit run: the figures are
* averages read to 1 %.
.options reltol=1e-3
.save v(OUT) i(Vdd) i(Vddd) i(Vbat)
* Phase boundaries in clocks after t0: wake 0, trim 4915, settle 16711, step 20643,
* hold 23920, voltage 27197, sleep 27852.
.meas tran i_wake avg par('-(i(Vdd)+i(Vddd))') from={t0} to={t0+4915*tck}
.meas tran i_trim avg par('-(i(Vdd)+i(Vddd))') from={t0+4915*tck} to={t0+16711*tck}
.meas tran i_settle avg par('-(i(Vdd)+i(Vddd))') from={t0+16711*tck} to={t0+20643*tck}
.meas tran i_step avg par('-(i(Vdd)+i(Vddd))') from={t0+20643*tck} to={t0+23920*tck}
.meas tran i_hold avg par('-(i(Vdd)+i(Vddd))') from={t0+23920*tck} to={t0+27197*tck}
.meas tran i_volt avg par('-(i(Vdd)+i(Vddd))') from={t0+27197*tck} to={t0+27852*tck}
.meas tran i_pd avg par('-(i(Vdd)+i(Vddd)+i(Vbat))') from={t0+27852*tck+20m} to={t0+27852*tck+50m}
.meas tran iwake_ua param='1e6*i_wake'
.meas tran itrim_ua param='1e6*i_trim'
.meas tran isettle_ua param='1e6*i_settle'
.meas tran istep_ua param='1e6*i_step'
.meas tran ihold_ua param='1e6*i_hold'
.meas tran ivolt_ua param='1e6*i_volt'
.meas tran iactive_ua param='max(max(max(iwake_ua,itrim_ua),max(isettle_ua,istep_ua)),max(ihold_ua,ivolt_ua))'
.meas tran ipd_na param='1e9*i_pd'
.meas tran ilogic_active_na param='1e9*ilog_act'
.meas tran ilogic_pd_na param='1e9*ilog_pd'
.end
