* cabimon supply: active, sleep and EN-low current of the whole circuit
* vdd and vddd come from the corner
.param tck={1/32768} t0=1m
.include $ROOT/build/xschem/cabimon.spice

* phase lengths in clocks, as the logic counts them
.param wake_len=2785 bit_len=1835 settle_len=2654 step_len=3277 hold_len=3277 volt_len=655
.param ck_set={bit_len-67}
.param c_trim={wake_len} c_settle={wake_len+6*bit_len} c_step={c_settle+settle_len}
.param c_hold={c_step+step_len} c_volt={c_hold+hold_len} c_sleep={c_volt+volt_len}
* SLP one clock after the sleep state; the sleep figure from 10 ms later, over navg clocks;
* EN low after it, its figure from 1 ms later over 200 clocks.
* navg = 32: a counted clock costs about 20 s of ngspice in this deck.
.param navg=32
.param t_slp={t0+(c_sleep+1)*tck} t_pd={t_slp+10m} t_clk={t_pd-4*tck} t_en={t_pd+navg*tck}
.param t_enlow={t_en+1m} t_end={t_enlow+200*tck}

* Bench sequencer: same ports as the logic's wrapper cabimon_ctrl, set at its clock counts
* Its outputs are ideal VDDD-level sources that hold the logic's reset levels in sleep.
* Scaled by VDDL, they stopped ngspice as VDDL fell through the shifters' thresholds.
.subckt cabimon_ctrl VDDL VSS CLK RST_N EN CMP PD_N TRIMM HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 EN2 STEP T1R T2R B1C B2C CX MUXV CMPCK READY RES1 RES0 SLP
Vpd spd VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+c_sleep*tck} {vddd} {t0+c_sleep*tck+20n} 0)
Rpd spd PD_N 1k
Vtm stm VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+c_settle*tck} {vddd} {t0+c_settle*tck+20n} 0)
Rtm stm TRIMM 1k
Vhf shf VSS pwl(0 0 {t0+c_settle*tck} 0 {t0+c_settle*tck+20n} {vddd} {t0+c_sleep*tck} {vddd}
+ {t0+c_sleep*tck+20n} 0)
Rhf shf HALF 1k
* The trim code walks to 31: bit 5 tried from the wake and cleared at its sample, bits 4 to 0
* set at their trials and dropped at SLP (held into sleep, each fought its pin's clamp).
Vt5 st5 VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(c_trim+ck_set+4)*tck} {vddd}
+ {t0+(c_trim+ck_set+4)*tck+20n} 0)
Rt5 st5 TRIM5 1k
Vt4 st4 VSS pwl(0 0 {t0+(c_trim+1*bit_len)*tck} 0 {t0+(c_trim+1*bit_len)*tck+20n} {vddd}
+ {t_slp+100n} {vddd} {t_slp+120n} 0)
Rt4 st4 TRIM4 1k
Vt3 st3 VSS pwl(0 0 {t0+(c_trim+2*bit_len)*tck} 0 {t0+(c_trim+2*bit_len)*tck+20n} {vddd}
+ {t_slp+100n} {vddd} {t_slp+120n} 0)
Rt3 st3 TRIM3 1k
Vt2 st2 VSS pwl(0 0 {t0+(c_trim+3*bit_len)*tck} 0 {t0+(c_trim+3*bit_len)*tck+20n} {vddd}
+ {t_slp+100n} {vddd} {t_slp+120n} 0)
Rt2 st2 TRIM2 1k
Vt1 st1 VSS pwl(0 0 {t0+(c_trim+4*bit_len)*tck} 0 {t0+(c_trim+4*bit_len)*tck+20n} {vddd}
+ {t_slp+100n} {vddd} {t_slp+120n} 0)
Rt1 st1 TRIM1 1k
Vt0 st0 VSS pwl(0 0 {t0+(c_trim+5*bit_len)*tck} 0 {t0+(c_trim+5*bit_len)*tck+20n} {vddd}
+ {t_slp+100n} {vddd} {t_slp+120n} 0)
Rt0 st0 TRIM0 1k
Ven2 sen2 VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+c_volt*tck} {vddd} {t0+c_volt*tck+20n} 0)
Ren2 sen2 EN2 1k
Vstp sstp VSS pwl(0 0 {t0+c_step*tck} 0 {t0+c_step*tck+20n} {vddd} {t0+c_hold*tck} {vddd}
+ {t0+c_hold*tck+20n} 0)
Rstp sstp STEP 1k
Vt1r st1r VSS pwl(0 {vddd} {t0+(c_step-3)*tck} {vddd} {t0+(c_step-3)*tck+20n} 0
+ {t0+(c_sleep-2)*tck} 0 {t0+(c_sleep-2)*tck+20n} {vddd})
Rt1r st1r T1R 1k
Vb1c sb1c VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(c_step-2)*tck} {vddd}
+ {t0+(c_step-2)*tck+20n} 0 {t0+c_hold*tck} 0 {t0+c_hold*tck+20n} {vddd} {t0+c_sleep*tck} {vddd}
+ {t0+c_sleep*tck+20n} 0)
Rb1c sb1c B1C 1k
Vt2r st2r VSS pwl(0 {vddd} {t0+(c_hold-2)*tck} {vddd} {t0+(c_hold-2)*tck+20n} 0
+ {t0+(c_volt+1)*tck} 0 {t0+(c_volt+1)*tck+20n} {vddd} {t0+(c_volt+4)*tck} {vddd}
+ {t0+(c_volt+4)*tck+20n} 0 {t0+(c_sleep-2)*tck} 0 {t0+(c_sleep-2)*tck+20n} {vddd})
Rt2r st2r T2R 1k
Vb2c sb2c VSS pwl(0 0 {t0} 0 {t0+20n} {vddd} {t0+(c_volt+3)*tck} {vddd}
+ {t0+(c_volt+3)*tck+20n} 0 {t0+(c_volt+5)*tck} 0 {t0+(c_volt+5)*tck+20n} {vddd}
+ {t0+c_sleep*tck} {vddd} {t0+c_sleep*tck+20n} 0)
Rb2c sb2c B2C 1k
Vcx scx VSS pwl(0 0 {t0+(c_volt+2)*tck} 0 {t0+(c_volt+2)*tck+20n} {vddd} {t0+(c_sleep-2)*tck} {vddd}
+ {t0+(c_sleep-2)*tck+20n} 0)
Rcx scx CX 1k
Vmx smx VSS pwl(0 0 {t0+c_volt*tck} 0 {t0+c_volt*tck+20n} {vddd} {t0+c_sleep*tck} {vddd}
+ {t0+c_sleep*tck+20n} 0)
Rmx smx MUXV 1k
Vck sck VSS pwl(0 0
+ {t0+(c_trim+0*bit_len+ck_set)*tck} 0 {t0+(c_trim+0*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+0*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+0*bit_len+ck_set+4)*tck+20n} 0
+ {t0+(c_trim+1*bit_len+ck_set)*tck} 0 {t0+(c_trim+1*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+1*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+1*bit_len+ck_set+4)*tck+20n} 0
+ {t0+(c_trim+2*bit_len+ck_set)*tck} 0 {t0+(c_trim+2*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+2*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+2*bit_len+ck_set+4)*tck+20n} 0
+ {t0+(c_trim+3*bit_len+ck_set)*tck} 0 {t0+(c_trim+3*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+3*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+3*bit_len+ck_set+4)*tck+20n} 0
+ {t0+(c_trim+4*bit_len+ck_set)*tck} 0 {t0+(c_trim+4*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+4*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+4*bit_len+ck_set+4)*tck+20n} 0
+ {t0+(c_trim+5*bit_len+ck_set)*tck} 0 {t0+(c_trim+5*bit_len+ck_set)*tck+20n} {vddd}
+ {t0+(c_trim+5*bit_len+ck_set+4)*tck} {vddd} {t0+(c_trim+5*bit_len+ck_set+4)*tck+20n} 0)
Rck sck CMPCK 1k
Vslp sslp VSS pwl(0 0 {t_slp} 0 {t_slp+20n} {vddd} {t_slp+1u} {vddd} {t_slp+1.02u} 0)
Rslp sslp SLP 1k
.ends

* supplies: 1 ohm and 10 nF of on-chip decoupling each
* Without the decoupling ngspice stopped with 'timestep too small' at node VDD.
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Cdd VDD 0 10n
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
Cddd VDDD 0 10n

* the logic on VDDL: its leakage and clock current for the corner's VDDD
* One resistor, so that the load falls with the rail when the header opens.
.include $ROOT/build/logic/leakage.spice
.param ilog_act={vddd > 1.25 ? ilogic_active_ff : (vddd < 1.15 ? ilogic_active_ss : ilogic_active_tt)}
.param ilog_clk={vddd > 1.25 ? ilogic_clock_ff : (vddd < 1.15 ? ilogic_clock_ss : ilogic_clock_tt)}
Rlogic xdut.VDDL 0 {vddd/(ilog_act+ilog_clk)}

* chip's reference: 100 nA while IREF_EN is high
Bref VDD IBIAS I='100n*min(max((v(IREF_EN)-0.3*{vdd})/(0.4*{vdd}),0),1)'
* crystal's 32.768 kHz sine from t_clk only: the sequencer needs no clock
* Start the sine on a breakpoint: without one ngspice stepped over t_clk and the counter
* was no longer at 0 before the first edge.
Vckg ckg 0 pwl(0 0 {t_clk} 0 {t_clk+1n} 1)
Bclk clks 0 v='v(ckg)*{vddd}/2*(1-cos(2*pi*32768*(time-{t_clk})))'
Rclk clks CLK 1k
Vrst RST_N 0 pwl(0 0 50u 0 50.02u {vddd})
Ven ens 0 pwl(0 {vddd} {t_en} {vddd} {t_en+20n} 0)
Ren ens EN 1k
* bench cell: 2.4 V, 5 kohm, 1 uF
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u {t_end} 0 200u
* Keep the project's tight options in this long run too: looser, a step on the sine's flat
* part flipped a latch of the sleep counter.
.save v(OUT) v(xdut.VDDL) i(Vdd) i(Vddd) i(Vbat)
* iactive_ua: the highest phase average of I(VDD) + I(VDDD), IBIAS's 100 nA included, the
* step's 5 uA from CELL not; ipd_na and ien_low_na include I(CELL)
.meas tran i_wake avg par('-(i(Vdd)+i(Vddd))') from={t0} to={t0+c_trim*tck}
.meas tran i_trim avg par('-(i(Vdd)+i(Vddd))') from={t0+c_trim*tck} to={t0+c_settle*tck}
.meas tran i_settle avg par('-(i(Vdd)+i(Vddd))') from={t0+c_settle*tck} to={t0+c_step*tck}
.meas tran i_step avg par('-(i(Vdd)+i(Vddd))') from={t0+c_step*tck} to={t0+c_hold*tck}
.meas tran i_hold avg par('-(i(Vdd)+i(Vddd))') from={t0+c_hold*tck} to={t0+c_volt*tck}
.meas tran i_volt avg par('-(i(Vdd)+i(Vddd))') from={t0+c_volt*tck} to={t0+c_sleep*tck}
.meas tran i_pd avg par('-(i(Vdd)+i(Vddd)+i(Vbat))') from={t_pd} to={t_en}
.meas tran i_enlow avg par('-(i(Vdd)+i(Vddd)+i(Vbat))') from={t_enlow} to={t_end}
.meas tran vddl_sleep_v avg v(xdut.VDDL) from={t_pd} to={t_en}
.meas tran iwake_ua param='1e6*i_wake'
.meas tran itrim_ua param='1e6*i_trim'
.meas tran isettle_ua param='1e6*i_settle'
.meas tran istep_ua param='1e6*i_step'
.meas tran ihold_ua param='1e6*i_hold'
.meas tran ivolt_ua param='1e6*i_volt'
.meas tran iactive_ua param='max(max(max(iwake_ua,itrim_ua),max(isettle_ua,istep_ua)),max(ihold_ua,ivolt_ua))'
.meas tran ipd_na param='1e9*i_pd'
.meas tran ien_low_na param='1e9*i_enlow'
.meas tran ilogic_active_na param='1e9*ilog_act'
.meas tran ilogic_clock_na param='1e9*ilog_clk'
.end
