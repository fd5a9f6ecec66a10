* cabimon cycle: one measurement cycle of the whole circuit (5 kohm, 2.4 V)
.param vdd=3.1 vddd=1.2
.param rcell=5k vbat=2.4
.include $ROOT/build/xschem/cabimon.spice
.include $ROOT/rtl/cabimon_ctrl_cosim.spice

* Phase lengths in clocks, as the logic counts them; wake starts four edges after the release
.param tck={1/32768} t_rel=1m t_c0={t_rel+4*tck}
.param wake_len=2785 bit_len=1835 settle_len=2654 step_len=3277 hold_len=3277 volt_len=655
.param c_trim={wake_len} c_settle={wake_len+6*bit_len} c_step={c_settle+settle_len}
.param c_hold={c_step+step_len} c_volt={c_hold+hold_len} c_sleep={c_volt+volt_len}
.param k_slp={ceil(t_rel*32768)+c_sleep+3} t_slp={k_slp*tck} t_end={t_slp+5m}
* The clock stops at the sine's first maximum after SLP, at VDDD with zero slope
.param t_cs={(k_slp+0.25)*tck}

* Supplies rise in 10 us as 100 segments: one segment stopped ngspice at ss and ff
Vdd vdds 0 pwl(0.0u {vdd*0.00} 0.1u {vdd*0.01} 0.2u {vdd*0.02} 0.3u {vdd*0.03} 0.4u {vdd*0.04} 0.5u {vdd*0.05} 0.6u {vdd*0.06} 0.7u {vdd*0.07} 0.8u {vdd*0.08} 0.9u {vdd*0.09}
+ 1.0u {vdd*0.10} 1.1u {vdd*0.11} 1.2u {vdd*0.12} 1.3u {vdd*0.13} 1.4u {vdd*0.14} 1.5u {vdd*0.15} 1.6u {vdd*0.16} 1.7u {vdd*0.17} 1.8u {vdd*0.18} 1.9u {vdd*0.19}
+ 2.0u {vdd*0.20} 2.1u {vdd*0.21} 2.2u {vdd*0.22} 2.3u {vdd*0.23} 2.4u {vdd*0.24} 2.5u {vdd*0.25} 2.6u {vdd*0.26} 2.7u {vdd*0.27} 2.8u {vdd*0.28} 2.9u {vdd*0.29}
+ 3.0u {vdd*0.30} 3.1u {vdd*0.31} 3.2u {vdd*0.32} 3.3u {vdd*0.33} 3.4u {vdd*0.34} 3.5u {vdd*0.35} 3.6u {vdd*0.36} 3.7u {vdd*0.37} 3.8u {vdd*0.38} 3.9u {vdd*0.39}
+ 4.0u {vdd*0.40} 4.1u {vdd*0.41} 4.2u {vdd*0.42} 4.3u {vdd*0.43} 4.4u {vdd*0.44} 4.5u {vdd*0.45} 4.6u {vdd*0.46} 4.7u {vdd*0.47} 4.8u {vdd*0.48} 4.9u {vdd*0.49}
+ 5.0u {vdd*0.50} 5.1u {vdd*0.51} 5.2u {vdd*0.52} 5.3u {vdd*0.53} 5.4u {vdd*0.54} 5.5u {vdd*0.55} 5.6u {vdd*0.56} 5.7u {vdd*0.57} 5.8u {vdd*0.58} 5.9u {vdd*0.59}
+ 6.0u {vdd*0.60} 6.1u {vdd*0.61} 6.2u {vdd*0.62} 6.3u {vdd*0.63} 6.4u {vdd*0.64} 6.5u {vdd*0.65} 6.6u {vdd*0.66} 6.7u {vdd*0.67} 6.8u {vdd*0.68} 6.9u {vdd*0.69}
+ 7.0u {vdd*0.70} 7.1u {vdd*0.71} 7.2u {vdd*0.72} 7.3u {vdd*0.73} 7.4u {vdd*0.74} 7.5u {vdd*0.75} 7.6u {vdd*0.76} 7.7u {vdd*0.77} 7.8u {vdd*0.78} 7.9u {vdd*0.79}
+ 8.0u {vdd*0.80} 8.1u {vdd*0.81} 8.2u {vdd*0.82} 8.3u {vdd*0.83} 8.4u {vdd*0.84} 8.5u {vdd*0.85} 8.6u {vdd*0.86} 8.7u {vdd*0.87} 8.8u {vdd*0.88} 8.9u {vdd*0.89}
+ 9.0u {vdd*0.90} 9.1u {vdd*0.91} 9.2u {vdd*0.92} 9.3u {vdd*0.93} 9.4u {vdd*0.94} 9.5u {vdd*0.95} 9.6u {vdd*0.96} 9.7u {vdd*0.97} 9.8u {vdd*0.98} 9.9u {vdd*0.99}
+ 10.0u {vdd*1.00})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0.0u {vddd*0.00} 0.1u {vddd*0.01} 0.2u {vddd*0.02} 0.3u {vddd*0.03} 0.4u {vddd*0.04} 0.5u {vddd*0.05} 0.6u {vddd*0.06} 0.7u {vddd*0.07} 0.8u {vddd*0.08} 0.9u {vddd*0.09}
+ 1.0u {vddd*0.10} 1.1u {vddd*0.11} 1.2u {vddd*0.12} 1.3u {vddd*0.13} 1.4u {vddd*0.14} 1.5u {vddd*0.15} 1.6u {vddd*0.16} 1.7u {vddd*0.17} 1.8u {vddd*0.18} 1.9u {vddd*0.19}
+ 2.0u {vddd*0.20} 2.1u {vddd*0.21} 2.2u {vddd*0.22} 2.3u {vddd*0.23} 2.4u {vddd*0.24} 2.5u {vddd*0.25} 2.6u {vddd*0.26} 2.7u {vddd*0.27} 2.8u {vddd*0.28} 2.9u {vddd*0.29}
+ 3.0u {vddd*0.30} 3.1u {vddd*0.31} 3.2u {vddd*0.32} 3.3u {vddd*0.33} 3.4u {vddd*0.34} 3.5u {vddd*0.35} 3.6u {vddd*0.36} 3.7u {vddd*0.37} 3.8u {vddd*0.38} 3.9u {vddd*0.39}
+ 4.0u {vddd*0.40} 4.1u {vddd*0.41} 4.2u {vddd*0.42} 4.3u {vddd*0.43} 4.4u {vddd*0.44} 4.5u {vddd*0.45} 4.6u {vddd*0.46} 4.7u {vddd*0.47} 4.8u {vddd*0.48} 4.9u {vddd*0.49}
+ 5.0u {vddd*0.50} 5.1u {vddd*0.51} 5.2u {vddd*0.52} 5.3u {vddd*0.53} 5.4u {vddd*0.54} 5.5u {vddd*0.55} 5.6u {vddd*0.56} 5.7u {vddd*0.57} 5.8u {vddd*0.58} 5.9u {vddd*0.59}
+ 6.0u {vddd*0.60} 6.1u {vddd*0.61} 6.2u {vddd*0.62} 6.3u {vddd*0.63} 6.4u {vddd*0.64} 6.5u {vddd*0.65} 6.6u {vddd*0.66} 6.7u {vddd*0.67} 6.8u {vddd*0.68} 6.9u {vddd*0.69}
+ 7.0u {vddd*0.70} 7.1u {vddd*0.71} 7.2u {vddd*0.72} 7.3u {vddd*0.73} 7.4u {vddd*0.74} 7.5u {vddd*0.75} 7.6u {vddd*0.76} 7.7u {vddd*0.77} 7.8u {vddd*0.78} 7.9u {vddd*0.79}
+ 8.0u {vddd*0.80} 8.1u {vddd*0.81} 8.2u {vddd*0.82} 8.3u {vddd*0.83} 8.4u {vddd*0.84} 8.5u {vddd*0.85} 8.6u {vddd*0.86} 8.7u {vddd*0.87} 8.8u {vddd*0.88} 8.9u {vddd*0.89}
+ 9.0u {vddd*0.90} 9.1u {vddd*0.91} 9.2u {vddd*0.92} 9.3u {vddd*0.93} 9.4u {vddd*0.94} 9.5u {vddd*0.95} 9.6u {vddd*0.96} 9.7u {vddd*0.97} 9.8u {vddd*0.98} 9.9u {vddd*0.99}
+ 10.0u {vddd*1.00})
Rddd vddds VDDD 1
* chip's reference, 100 nA while IREF_EN is high
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* 32.768 kHz crystal sine through 1 kohm, its swing from VDDD. It stops at t_cs, before the
* wake-up block's trigger sees an edge: at this deck's tolerances the counter stopped ngspice.
Bclk clks 0 v='v(vddds)/2*(1+sin(2*pi*32768*min(time,{t_cs})))'
Rclk clks CLK 1k
Vrst rsts 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vddd})
Rrst rsts RST_N 1k
Ven ens 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vddd})
Ren ens EN 1k
* the logic's VDDL current (leakage and clock, from the build) as one resistor; d_cosim draws none
.include $ROOT/build/logic/leakage.spice
.param ilog_act={vddd > 1.25 ? ilogic_active_ff : (vddd < 1.15 ? ilogic_active_ss : ilogic_active_tt)}
.param ilog_clk={vddd > 1.25 ? ilogic_clock_ff : (vddd < 1.15 ? ilogic_clock_ss : ilogic_clock_tt)}
Rlogic xdut.VDDL 0 {vddd/(ilog_act+ilog_clk)}
* Bench cell: source, series resistance, 1 uF. The source rises with the supplies, so
* CELL's junctions never drive VDD while VDD is still low.
Vbat bat 0 pwl(0.0u {vbat*0.00} 0.1u {vbat*0.01} 0.2u {vbat*0.02} 0.3u {vbat*0.03} 0.4u {vbat*0.04} 0.5u {vbat*0.05} 0.6u {vbat*0.06} 0.7u {vbat*0.07} 0.8u {vbat*0.08} 0.9u {vbat*0.09}
+ 1.0u {vbat*0.10} 1.1u {vbat*0.11} 1.2u {vbat*0.12} 1.3u {vbat*0.13} 1.4u {vbat*0.14} 1.5u {vbat*0.15} 1.6u {vbat*0.16} 1.7u {vbat*0.17} 1.8u {vbat*0.18} 1.9u {vbat*0.19}
+ 2.0u {vbat*0.20} 2.1u {vbat*0.21} 2.2u {vbat*0.22} 2.3u {vbat*0.23} 2.4u {vbat*0.24} 2.5u {vbat*0.25} 2.6u {vbat*0.26} 2.7u {vbat*0.27} 2.8u {vbat*0.28} 2.9u {vbat*0.29}
+ 3.0u {vbat*0.30} 3.1u {vbat*0.31} 3.2u {vbat*0.32} 3.3u {vbat*0.33} 3.4u {vbat*0.34} 3.5u {vbat*0.35} 3.6u {vbat*0.36} 3.7u {vbat*0.37} 3.8u {vbat*0.38} 3.9u {vbat*0.39}
+ 4.0u {vbat*0.40} 4.1u {vbat*0.41} 4.2u {vbat*0.42} 4.3u {vbat*0.43} 4.4u {vbat*0.44} 4.5u {vbat*0.45} 4.6u {vbat*0.46} 4.7u {vbat*0.47} 4.8u {vbat*0.48} 4.9u {vbat*0.49}
+ 5.0u {vbat*0.50} 5.1u {vbat*0.51} 5.2u {vbat*0.52} 5.3u {vbat*0.53} 5.4u {vbat*0.54} 5.5u {vbat*0.55} 5.6u {vbat*0.56} 5.7u {vbat*0.57} 5.8u {vbat*0.58} 5.9u {vbat*0.59}
+ 6.0u {vbat*0.60} 6.1u {vbat*0.61} 6.2u {vbat*0.62} 6.3u {vbat*0.63} 6.4u {vbat*0.64} 6.5u {vbat*0.65} 6.6u {vbat*0.66} 6.7u {vbat*0.67} 6.8u {vbat*0.68} 6.9u {vbat*0.69}
+ 7.0u {vbat*0.70} 7.1u {vbat*0.71} 7.2u {vbat*0.72} 7.3u {vbat*0.73} 7.4u {vbat*0.74} 7.5u {vbat*0.75} 7.6u {vbat*0.76} 7.7u {vbat*0.77} 7.8u {vbat*0.78} 7.9u {vbat*0.79}
+ 8.0u {vbat*0.80} 8.1u {vbat*0.81} 8.2u {vbat*0.82} 8.3u {vbat*0.83} 8.4u {vbat*0.84} 8.5u {vbat*0.85} 8.6u {vbat*0.86} 8.7u {vbat*0.87} 8.8u {vbat*0.88} 8.9u {vbat*0.89}
+ 9.0u {vbat*0.90} 9.1u {vbat*0.91} 9.2u {vbat*0.92} 9.3u {vbat*0.93} 9.4u {vbat*0.94} 9.5u {vbat*0.95} 9.6u {vbat*0.96} 9.7u {vbat*0.97} 9.8u {vbat*0.98} 9.9u {vbat*0.99}
+ 10.0u {vbat*1.00})
Rcell bat CELL {rcell}
Ccell CELL 0 1u
* ADC: 2 pF of wire and input on OUT, as in every bench, and a 2 pF sampling capacitor
* switched on through 1 kohm while READY is high. It holds its sample between READYs and
* starts at the previous cycle's voltage reading, so the zero's READY pulls OUT from 0.84 V.
* With 0.5 pF in place of the fixed 2 pF, the run stopped at ss_0C_2v9 at vgood's trip,
* 0.86 us after the release ('timestep too small').
Cpin OUT 0 2p
Badc OUT adc I='(v(OUT)-v(adc))*(1f+1m*min(max((v(READY)-0.3*vddd)/(0.4*vddd),0),1))'
Cadc adc 0 2p
.ic v(adc)={0.35*vbat}

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

* Looser than the project's options, to fit the run in its stop: reltol 1e-3 (figures read
* to 0.1 %), and chgtol 3e-14, since any charge on the sine-driven CLK held the step near
* 2.5 us. tmax 15 us (in tran below) keeps a point in every half period of the clock.
.options reltol=1e-3 chgtol=3e-14
.save v(OUT) v(adc) v(CELL) v(READY) v(RES1) v(RES0) v(xdut.VZ) i(Vdd) i(Vddd) i(Vbat)
.save v(xdut.VDDL) v(xdut.RSTL_N) v(xdut.SLP) v(xdut.l_pdn) v(xdut.VGOOD) v(xdut.t1r) v(xdut.t2r)
.save v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)

.csparam rcell={rcell} vddd={vddd} tck={tck} t_rel={t_rel} t_c0={t_c0} t_slp={t_slp} t_end={t_end}
.csparam c_trim={c_trim} c_settle={c_settle} c_step={c_step} c_hold={c_hold} c_volt={c_volt}
.csparam c_sleep={c_sleep}
.control
tran 20u $&t_end 0 15u
let thr = vddd/2
* 1 us before the last point: $& prints the time to seven digits, which can round past it
let t_last = time[length(time)-1] - 1u

* Readings: the ADC's samples at READY's fall; RES and the cell at READY's rise
meas tran out_zero_v find v(adc) when v(READY)=$&thr fall=1
meas tran out_imp_v find v(adc) when v(READY)=$&thr fall=2
meas tran out_volt_v find v(adc) when v(READY)=$&thr fall=3
meas tran res_zero find v(RES0) when v(READY)=$&thr rise=1
meas tran res_imp find v(RES0) when v(READY)=$&thr rise=2
meas tran res_volt find v(RES1) when v(READY)=$&thr rise=3
meas tran vcell_v find v(CELL) when v(READY)=$&thr rise=3
let r_read_ohm = (out_imp_v - out_zero_v)/(20*5u)
let r_error_pct = abs(r_read_ohm/rcell - 1)*100
let vread_v = out_volt_v/0.35
let vread_error_pct = 100*(vread_v/vcell_v - 1)

* The search's code, at the zero's READY
meas tran tb0 find v(TRIM0) when v(READY)=$&thr rise=1
meas tran tb1 find v(TRIM1) when v(READY)=$&thr rise=1
meas tran tb2 find v(TRIM2) when v(READY)=$&thr rise=1
meas tran tb3 find v(TRIM3) when v(READY)=$&thr rise=1
meas tran tb4 find v(TRIM4) when v(READY)=$&thr rise=1
meas tran tb5 find v(TRIM5) when v(READY)=$&thr rise=1
let trim_code = (tb0 gt thr) + 2*(tb1 gt thr) + 4*(tb2 gt thr) + 8*(tb3 gt thr) + 16*(tb4 gt thr) + 32*(tb5 gt thr)

* First cycle and sleep entry, 1 us before the run's last point (5 ms after SLP)
meas tran t_pdn when v(xdut.l_pdn)=$&thr rise=1
let first_cycle_ms = 1e3*(t_pdn - t_rel)
meas tran t_slp_meas when v(xdut.SLP)=$&thr rise=1
let slp_ms = 1e3*t_slp_meas
meas tran sleep_vddl_v find v(xdut.VDDL) at=$&t_last
meas tran sleep_rstl_v find v(xdut.RSTL_N) at=$&t_last
meas tran sleep_vgood_v find v(xdut.VGOOD) at=$&t_last
meas tran sleep_t1r_v find v(xdut.t1r) at=$&t_last
meas tran sleep_t2r_v find v(xdut.t2r) at=$&t_last

* The trim seen from the cycle: offset at mid code before the search, and at the zero's reading
let off_out = 1000*(v(OUT)-v(xdut.VZ))/20
let off_adc = 1000*(v(adc)-v(xdut.VZ))/20
let t_pre = t_c0 + c_trim*tck - 1m
meas tran pretrim_mv find off_out at=$&t_pre
meas tran offset_zero_mv find off_adc when v(READY)=$&thr fall=1

* phase averages of I(VDD) + I(VDDD)
let i_act = -1e6*(i(Vdd)+i(Vddd))
let ta = t_c0 + 1m
let tb = t_c0 + c_trim*tck
meas tran iwake_ua avg i_act from=$&ta to=$&tb
let ta = t_c0 + c_trim*tck + 1m
let tb = t_c0 + c_settle*tck
meas tran itrim_ua avg i_act from=$&ta to=$&tb
let ta = t_c0 + c_settle*tck + 1m
let tb = t_c0 + c_step*tck
meas tran isettle_ua avg i_act from=$&ta to=$&tb
let ta = t_c0 + c_step*tck + 1m
let tb = t_c0 + c_hold*tck
meas tran istep_ua avg i_act from=$&ta to=$&tb
let ta = t_c0 + c_hold*tck + 1m
let tb = t_c0 + c_volt*tck
meas tran ihold_ua avg i_act from=$&ta to=$&tb
let ta = t_c0 + c_volt*tck + 1m
let tb = t_c0 + c_sleep*tck
meas tran ivolt_ua avg i_act from=$&ta to=$&tb

* Sleep with the clock stopped (the counter's clocked current is the supply bench's)
let i_pd = -1e9*(i(Vdd)+i(Vddd)+i(Vbat))
let ta = t_slp + 3m
meas tran ipd_na avg i_pd from=$&ta to=$&t_end

* Average over a whole 1.5 s cycle: the active part as simulated, the sleep at ipd_na; the
* charge that the cell's source delivers during the step apart
let q_dd = -(i(Vdd)+i(Vddd))
let q_bat = -i(Vbat)
meas tran q_active integ q_dd from=$&t_rel to=$&t_slp
let ta = t_c0 + c_step*tck
let tb = t_c0 + c_hold*tck
meas tran q_step integ q_bat from=$&ta to=$&tb
let icycle_ua = 1e6*(q_active + 1e-9*ipd_na*(1.5-(t_slp-t_rel)))/1.5
let istep_avg_ua = 1e6*q_step/1.5

* Clamped outputs from 1 ms after SLP to the end
let ta = t_slp + 1m
meas tran m_ready max v(READY) from=$&ta to=$&t_end
meas tran m_res1 max v(RES1) from=$&ta to=$&t_end
meas tran m_res0 max v(RES0) from=$&ta to=$&t_end
meas tran m_trim5 max v(TRIM5) from=$&ta to=$&t_end
meas tran m_trim4 max v(TRIM4) from=$&ta to=$&t_end
meas tran m_trim3 max v(TRIM3) from=$&ta to=$&t_end
meas tran m_trim2 max v(TRIM2) from=$&ta to=$&t_end
meas tran m_trim1 max v(TRIM1) from=$&ta to=$&t_end
meas tran m_trim0 max v(TRIM0) from=$&ta to=$&t_end
let mv = vector(9)
let mv[0] = m_ready
let mv[1] = m_res1
let mv[2] = m_res0
let mv[3] = m_trim5
let mv[4] = m_trim4
let mv[5] = m_trim3
let mv[6] = m_trim2
let mv[7] = m_trim1
let mv[8] = m_trim0
let sleep_out_max_v = vecmax(mv)

* Acquisition: from READY's rise to OUT's last entry into 0.25 mV of the sample, from
* above for the zero (the capacitor comes from the previous voltage reading), from below
* for the impedance and voltage readings
meas tran tr1 when v(READY)=$&thr rise=1
meas tran tf1 when v(READY)=$&thr fall=1
meas tran tr2 when v(READY)=$&thr rise=2
meas tran tf2 when v(READY)=$&thr fall=2
meas tran tr3 when v(READY)=$&thr rise=3
meas tran tf3 when v(READY)=$&thr fall=3
meas tran s1 find v(adc) at=$&tf1
meas tran s2 find v(adc) at=$&tf2
meas tran s3 find v(adc) at=$&tf3
let band1 = s1 + 0.25m
let band2 = s2 - 0.25m
let band3 = s3 - 0.25m
meas tran ta1 when v(OUT)=$&band1 fall=last from=$&tr1 to=$&tf1
meas tran ta2 when v(OUT)=$&band2 rise=last from=$&tr2 to=$&tf2
meas tran ta3 when v(OUT)=$&band3 rise=last from=$&tr3 to=$&tf3
let tacq_zero_us = 1e6*(ta1 - tr1)
let tacq_imp_us = 1e6*(ta2 - tr2)
let tacq_volt_us = 1e6*(ta3 - tr3)
let tv = vector(3)
let tv[0] = tacq_zero_us
let tv[1] = tacq_imp_us
let tv[2] = tacq_volt_us
let tacq_us = vecmax(tv)

print out_zero_v out_imp_v out_volt_v res_zero res_imp res_volt vcell_v
print r_read_ohm r_error_pct vread_v vread_error_pct trim_code
print t_pdn first_cycle_ms t_slp_meas slp_ms
print sleep_vddl_v sleep_rstl_v sleep_vgood_v sleep_t1r_v sleep_t2r_v
print pretrim_mv offset_zero_mv iwake_ua itrim_ua isettle_ua istep_ua ihold_ua ivolt_ua
print ipd_na q_active q_step icycle_ua istep_avg_ua sleep_out_max_v
print tacq_zero_us tacq_imp_us tacq_volt_us tacq_us
.endc
.end
