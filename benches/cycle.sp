* cabimon cycle: the whole circuit with its logic, one measurement cycle (5 kohm, 2.4 V)
* The top level cabimon with cabimon_ctrl in d_cosim (Icarus), every analog block as
* transistors: it wakes from power-down, trims, settles and reads the zero (both T nodes
* on VSS), steps, holds and reads the impedance, then reads the voltage. OUT is taken on
* each READY's rising edge, as the chip's ADC would; RESULT says which reading it is.
* r_error_pct = |(OUT_impedance - OUT_zero)/(20 * 5 uA)/R - 1| * 100, both from this run.
.param vdd=3.1 vddd=1.2
.param rcell=5k vbat=2.4
.include $ROOT/build/xschem/cabimon.spice
.include $ROOT/rtl/cabimon_ctrl_cosim.spice

Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
* The chip's reference (bench model): 100 nA from VDD into IBIAS while IREF_EN is high.
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* 32.768 kHz clock: the crystal oscillator's sine at VDDD levels through a 1 kohm source
* resistance; the logic's input squares it at VDDD/2. (A pulse source's four breakpoints a
* period cost ngspice twice the run time, with no figure of this bench depending on the
* clock's edge rate.) Reset released at 1 ms.
Vclk clks 0 sin({vddd/2} {vddd/2} 32.768k)
Rclk clks CLK 1k
Vrst rsts 0 pwl(0 0 1m 0 1.00002m {vddd})
Rrst rsts RST_N 1k
Ven ens 0 {vddd}
Ren ens EN 1k
* Bench cell: source, series resistance, 1 uF.
Vbat bat 0 {vbat}
Rcell bat CELL {rcell}
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u 880m 0 15u
* reltol 1e-3 (ngspice's default) in this long whole-circuit run: the project's 1e-4
* costs 1.5 times the run time; the figures here are read to 0.1 %, not 0.01 %.
* tmax 15 us keeps a timepoint in every half period of the clock, so no edge is missed;
* chgtol 1e-16 C (the project's 1e-18 elsewhere): over the first 40 ms at tt the two took
* the Newton iterations from 37366 to 28728 and the timepoints from 8626 to 6030 (hand runs
* of this deck, design notes).
.options reltol=1e-3 chgtol=1e-16
.save v(OUT) v(CELL) v(READY) v(RES1) v(RES0) v(xdut.VZ) i(Vdd) i(Vddd) i(Vbat)
.save v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
* The trim seen from the cycle (DR-4, DR-5): offset at mid code before the search, and at the zero's reading.
.meas tran pretrim_mv find par('1000*(v(OUT)-v(xdut.VZ))/20') at=150m
.meas tran offset_zero_mv find par('1000*(v(OUT)-v(xdut.VZ))/20') when v(READY)='vddd/2' rise=1
.meas tran out_zero_v find v(OUT) when v(READY)='vddd/2' rise=1
* The code the logic's search chose, read at the zero's READY.
.meas tran tb0 find v(TRIM0) when v(READY)='vddd/2' rise=1
.meas tran tb1 find v(TRIM1) when v(READY)='vddd/2' rise=1
.meas tran tb2 find v(TRIM2) when v(READY)='vddd/2' rise=1
.meas tran tb3 find v(TRIM3) when v(READY)='vddd/2' rise=1
.meas tran tb4 find v(TRIM4) when v(READY)='vddd/2' rise=1
.meas tran tb5 find v(TRIM5) when v(READY)='vddd/2' rise=1
.meas tran trim_code param='(tb0>vddd/2 ? 1 : 0)+2*(tb1>vddd/2 ? 1 : 0)+4*(tb2>vddd/2 ? 1 : 0)+8*(tb3>vddd/2 ? 1 : 0)+16*(tb4>vddd/2 ? 1 : 0)+32*(tb5>vddd/2 ? 1 : 0)'
.meas tran res_zero find v(RES0) when v(READY)='vddd/2' rise=1
.meas tran out_imp_v find v(OUT) when v(READY)='vddd/2' rise=2
.meas tran res_imp find v(RES0) when v(READY)='vddd/2' rise=2
.meas tran out_volt_v find v(OUT) when v(READY)='vddd/2' rise=3
.meas tran res_volt find v(RES1) when v(READY)='vddd/2' rise=3
.meas tran vcell_v find v(CELL) when v(READY)='vddd/2' rise=3
.meas tran r_read_ohm param='(out_imp_v-out_zero_v)/(20*5u)'
.meas tran r_error_pct param='abs(r_read_ohm/rcell-1)*100'
.meas tran vread_v param='out_volt_v/0.35'
.meas tran vread_error_pct param='100*(vread_v/vcell_v-1)'
* Currents from the logic's own states, a cross-check of the supply bench's sequencer:
* phase averages of I(VDD) + I(VDDD) (the cycle starts about 1.1 ms in: wake to 151 ms,
* trim to 511, settle to 631, step to 731, hold to 831, voltage to 851), and the sleep
* after it.
.meas tran iwake_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=2m to=150m
.meas tran itrim_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=152m to=510m
.meas tran isettle_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=512m to=630m
.meas tran istep_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=632m to=730m
.meas tran ihold_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=732m to=830m
.meas tran ivolt_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from=832m to=850m
.meas tran ipd_na avg par('-1e9*(i(Vdd)+i(Vddd)+i(Vbat))') from=860m to=880m
* Average over a whole 1.5 s cycle: the active part as simulated (1 to 851 ms), the sleep
* that fills the cycle at ipd_na; the charge the cell's source delivers during the step is
* shown apart, averaged over the cycle too.
.meas tran q_active integ par('-(i(Vdd)+i(Vddd))') from=1m to=851m
.meas tran q_step integ par('-i(Vbat)') from=632m to=732m
.meas tran icycle_ua param='1e6*(q_active + 1e-9*ipd_na*(1.5-0.85))/1.5'
.meas tran istep_avg_ua param='1e6*q_step/1.5'
.end
