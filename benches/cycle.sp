* cabimon cycle: the whole circuit with its logic, one measurement cycle (5 kohm, 2.4 V)
* The top level cabimon with cabimon_ctrl in d_cosim (Verilator), every analog block as
* transistors: it wakes from power-down, trims, settles and reads the zero (both T nodes
* on VSS), steps, holds and reads the impedance, then reads the voltage. OUT is taken on
* each READY's rising edge, as the chip's ADC would; RESULT says which reading it is.
* r_error_pct = |(OUT_impedance - OUT_zero)/(20 * 5 uA)/R - 1| * 100, both from this run.
* d_cosim notes 'XSPICE time is behind vtime' a few times a cycle, where the logic changed
* an output inside an analog step and the step that ngspice retried up to that output
* was cut shorter again: the logic had already taken the clock edge. The model keeps no
* time of its own, so nothing is replayed twice; the same deck with the Icarus model gave
* every figure to all printed digits (hand runs at tt, design notes).
.param vdd=3.1 vddd=1.2
.param rcell=5k vbat=2.4
.include $ROOT/build/xschem/cabimon.spice
.include $ROOT/rtl/cabimon_ctrl_cosim.spice

* Supplies rise in 100 us. (With the clock below, a 10 us rise stopped the run with
* 'timestep too small' at 3.8 us, with VDDD at 0.46 V; design notes.)
Vdd vdds 0 pwl(0 0 100u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 100u {vddd})
Rddd vddds VDDD 1
* The chip's reference (bench model): 100 nA from VDD into IBIAS while IREF_EN is high.
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* 32.768 kHz clock: a digital oscillator (XSPICE d_osc, its frequency set by the control
* voltage fclk) on the logic's digital CLK node, 50 % duty. Its first rising edge comes
* 85 ns in (init_phase 179 degrees), while the supplies are still near 0 V, so that the
* logic's reset state is set before they rise. Its edges cost no analog timepoints (the
* cycle ran in 417 s instead of 1854 s with the crystal's sine into a threshold; design
* notes). Reset released at 1 ms.
Vfclk fclk 0 1
aclk %v(fclk) CLK xtal
.model xtal d_osc cntl_array=[0 2] freq_array=[32.768k 32.768k] duty_cycle=0.5
+ init_phase=179 rise_delay=1e-10 fall_delay=1e-10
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
* tmax 15 us: the sampled readings need it (at tt, OUT at the impedance's READY moved by
* +1.0 mV with tmax 100 us and +7.2 mV with 30 us; hand runs, design notes).
* chgtol 1e-16 C (the project's 1e-18 elsewhere): over the first 40 ms at tt it took the
* Newton iterations from 37366 to 32872 and the timepoints from 8626 to 6707 (hand runs of
* the deck with the sine clock, design notes).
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
