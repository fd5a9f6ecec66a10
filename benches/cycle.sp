* cabimon cycle: the whole circuit with its logic, one measurement cycle (5 kohm, 2.4 V)
* The top level cabimon with cabimon_ctrl in d_cosim (Icarus), every analog block as
* transistors: it wakes from power-down, trims, settles and reads the zero (both T nodes
* on VSS), steps, holds and reads the impedance, then reads the voltage. OUT is taken on
* each READY's rising edge, as the chip's ADC would; RESULT says which reading it is.
* The run starts with EN and RST_N low (sleep, VDDL down) and releases both at 1 ms: the
* wake-up block closes the header at once and the first cycle starts. It ends 5 ms after
* the logic's SLP, with the header open and VDDL collapsed; the clock stops 8 clocks after
* SLP, once the counter has started (the count itself is the wakeup bench's).
* r_error_pct = |(OUT_impedance - OUT_zero)/(20 * 5 uA)/R - 1| * 100, both from this run.
.param vdd=3.1 vddd=1.2
.param rcell=5k vbat=2.4
.include $ROOT/build/xschem/cabimon.spice
.include $ROOT/rtl/cabimon_ctrl_cosim.spice

* Phase lengths in clocks, as the logic counts them. The logic starts its wake phase four
* clock edges after the release (its reset and EN synchronisers), about t_c0.
.param tck={1/32768} t_rel=1m t_c0={t_rel+4*tck}
.param wake_len=2785 bit_len=1835 settle_len=2654 step_len=3277 hold_len=3277 volt_len=655
.param c_trim={wake_len} c_settle={wake_len+6*bit_len} c_step={c_settle+settle_len}
.param c_hold={c_step+step_len} c_volt={c_hold+hold_len} c_sleep={c_volt+volt_len}
.param t_slp={t_c0+(c_sleep+1)*tck} t_end={t_slp+5m}
* The clock's stop: the sine's 9th minimum after SLP, where it rests at 0 V with zero slope
.param t_cs={(floor(t_slp*32768)+8.75)/32768}

Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
* The chip's reference (bench model): 100 nA from VDD into IBIAS while IREF_EN is high.
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* 32.768 kHz clock: the crystal oscillator's sine at VDDD levels through a 1 kohm source
* resistance; the logic's input squares it at VDDD/2. (A pulse source's four breakpoints a
* period cost ngspice twice the run time, with no figure of this bench depending on the
* clock's edge rate.) Reset and EN released at t_rel. The clock stops at t_cs: in sleep the
* counter's transistors cost about 12 s of ngspice a clock in the whole IP (418 timepoints
* a clock at tt, supply bench), so the 328 clocks of a 10 ms tail took most of the run's
* 60 minutes; the sleep entry needs no clock.
Bclk clks 0 v={time < t_cs ? vddd/2*(1+sin(2*pi*32.768k*time)) : 0}
Rclk clks CLK 1k
Vrst rsts 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vddd})
Rrst rsts RST_N 1k
Ven ens 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vddd})
Ren ens EN 1k
* The logic's own current on VDDL: its leakage while awake and its clock's current, from the
* build (build/logic/leakage.spice, taken by the corner's VDDD), as one resistor, so that it
* falls with the rail in sleep. d_cosim itself draws nothing.
.include $ROOT/build/logic/leakage.spice
.param ilog_act={vddd > 1.25 ? ilogic_active_ff : (vddd < 1.15 ? ilogic_active_ss : ilogic_active_tt)}
.param ilog_clk={vddd > 1.25 ? ilogic_clock_ff : (vddd < 1.15 ? ilogic_clock_ss : ilogic_clock_tt)}
Rlogic xdut.VDDL 0 {vddd/(ilog_act+ilog_clk)}
* Bench cell: source, series resistance, 1 uF. The source rises with the supplies: held at
* 2.4 V from t = 0 it drove 234 uA through CELL's junctions into VDD while VDD was still
* near 0 V, and the power-up stopped with 'timestep too small' (hand runs, design notes).
* CELL follows in 5 ms (5 kohm, 1 uF), long before the step.
Vbat bat 0 pwl(0 0 10u {vbat})
Rcell bat CELL {rcell}
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u {t_end} 0 15u
* reltol 1e-3 (ngspice's default) in this long whole-circuit run: the project's 1e-4
* costs 1.5 times the run time; the figures here are read to 0.1 %, not 0.01 %.
* tmax 15 us keeps a timepoint in every half period of the clock, so no edge is missed.
* chgtol 3e-14 C (the project's 1e-18 elsewhere): any charge on CLK, which the sine swings,
* enters ngspice's truncation-error control, and the wake-up block's CLK pass gate (two
* 0.35u diffusions) cut the timestep to about 2.5 us: 12 ms at tt took 23578 Newton
* iterations at 3e-15 against 10321 with wakeup's CLK on VSS, and a linear 1 fF, 0.1 fF or
* 0.01 fF on CLK cost 4056, 2615 and 1621 timepoints in the first 5 ms against 1618 for
* none. At 3e-14 the same 12 ms took 9518 (hand runs, design notes). It loosens the error
* control only on charges under 30 fC; the held nodes (5 pF) and the rails keep reltol.
.save v(OUT) v(CELL) v(READY) v(RES1) v(RES0) v(xdut.VZ) i(Vdd) i(Vddd) i(Vbat)
.save v(xdut.VDDL) v(xdut.RSTL_N) v(xdut.SLP) v(xdut.l_pdn) v(xdut.VGOOD) v(xdut.t1r) v(xdut.t2r)
.save v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
* The trim seen from the cycle (DR-4, DR-5): offset at mid code before the search, and at the zero's reading.
.meas tran pretrim_mv find par('1000*(v(OUT)-v(xdut.VZ))/20') at={t_c0+c_trim*tck-1m}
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
* phase averages of I(VDD) + I(VDDD), and the sleep after SLP with the counter clocked.
.meas tran iwake_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+1m} to={t_c0+c_trim*tck}
.meas tran itrim_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+c_trim*tck+1m} to={t_c0+c_settle*tck}
.meas tran isettle_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+c_settle*tck+1m} to={t_c0+c_step*tck}
.meas tran istep_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+c_step*tck+1m} to={t_c0+c_hold*tck}
.meas tran ihold_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+c_hold*tck+1m} to={t_c0+c_volt*tck}
.meas tran ivolt_ua avg par('-1e6*(i(Vdd)+i(Vddd))') from={t_c0+c_volt*tck+1m} to={t_c0+c_sleep*tck}
* ipd_na here is the sleep with the clock stopped (the counter's clocked current apart: the
* supply bench's ipd_na has it), for the cycle's average below.
.meas tran ipd_na avg par('-1e9*(i(Vdd)+i(Vddd)+i(Vbat))') from={t_slp+3m} to={t_end}
* Average over a whole 1.5 s cycle: the active part as simulated (release to SLP), the sleep
* that fills the cycle at ipd_na; the charge the cell's source delivers during the step is
* shown apart, averaged over the cycle too.
.meas tran q_active integ par('-(i(Vdd)+i(Vddd))') from={t_rel} to={t_slp}
.meas tran q_step integ par('-i(Vbat)') from={t_c0+c_step*tck} to={t_c0+c_hold*tck}
.meas tran icycle_ua param='1e6*(q_active + 1e-9*ipd_na*(1.5-(t_slp-t_rel)))/1.5'
.meas tran istep_avg_ua param='1e6*q_step/1.5'
* The first cycle from the release (the logic's PD_N), and the sleep entry: SLP, VDDL below
* the shifters' good level, the logic held in reset, every clamped output at VSS.
.meas tran t_pdn when v(xdut.l_pdn)='vddd/2' rise=1
.meas tran first_cycle_ms param='1e3*(t_pdn-t_rel)'
.meas tran t_slp_meas when v(xdut.SLP)='vddd/2' rise=1
.meas tran slp_ms param='1e3*t_slp_meas'
.meas tran sleep_vddl_v find v(xdut.VDDL) at={t_end}
.meas tran sleep_rstl_v find v(xdut.RSTL_N) at={t_end}
.meas tran sleep_vgood_v find v(xdut.VGOOD) at={t_end}
.meas tran sleep_t1r_v find v(xdut.t1r) at={t_end}
.meas tran sleep_t2r_v find v(xdut.t2r) at={t_end}
.meas tran m_ready max v(READY) from={t_slp+1m} to={t_end}
.meas tran m_res max par('max(v(RES1),v(RES0))') from={t_slp+1m} to={t_end}
.meas tran m_trim max par('max(max(max(v(TRIM5),v(TRIM4)),max(v(TRIM3),v(TRIM2))),max(v(TRIM1),v(TRIM0)))') from={t_slp+1m} to={t_end}
.meas tran sleep_out_max_v param='max(max(m_ready,m_res),m_trim)'
.end
