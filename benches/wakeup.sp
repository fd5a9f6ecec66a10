wakeup: the always-on domain's wake, droop, sleep and count
.include $ROOT/cells/wakeup.spice

* timing, in clocks of the 32.768 kHz sine
* EN is low for navg + 4 clocks, the logic is awake for 20 clocks, SLP rises 5 ns after a
* rising edge, and the count ends navg + 16 clocks after SLP.
* Preset the counter to K - navg - 16 after SLEEP's set: a counted clock costs about 5 s.
* preset = 0 runs the whole count (about 30 hours a corner).
.param f1=32768 t1={1/f1} navg=32 preset=1
* K of the cell's decode: the preset and the run's length follow it
.param kcount=25600
.param nen={navg+4.25} nslp={navg+24} ntail={preset ? navg+16 : kcount}
.param pcount={kcount-ntail}
.param ten={nen*t1} tslp={nslp*t1+5n} tend={(nslp+ntail)*t1} tstop={tend+4*t1}

* the logic's load on VDDL: leakage (build/logic/leakage.spice, active) and 3 pC a clock
.param ilogic={vddd < 1.1 ? 258n : (vddd < 1.25 ? 80n : 1.87u)}
.param qclk={3p*vddd/1.2} tedge=3n

* supplies
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1

* chip clock, as in the cycle bench
Vclk clks 0 sin({vddd/2} {vddd/2} {f1})
Rclk clks CLK 1k

* chip inputs behind 1 kohm: RST_N released at 50 us, EN at ten
Vrst rsts 0 pwl(0 0 50u 0 50.02u {vddd})
Rrst rsts RST_N 1k
Ven ens 0 pwl(0 0 {ten} 0 {ten+20n} {vddd})
Ren ens EN 1k

* the logic: SLP from a flop on VDDL, cleared by its reset within a microsecond; READY high
* while awake and out of reset (10 kohm output), clamped by SLEEP when the rail falls
Vslp slpp 0 pwl(0 0 {tslp} 0 {tslp+2n} 1 {tslp+1u} 1 {tslp+1.002u} 0)
Bslp slps 0 v=v(slpp)*max(v(VDDL),0)
Rslp slps SLP 1k
Brdy rdys 0 v=max(v(VDDL),0)*max(v(RSTL_N),0)/{vddd}
Rrdy rdys READY 10k
Rlog VDDL 0 {vddd/ilogic}
Vedge edge 0 pulse(0 1 0 {tedge/3} {tedge/3} {tedge/3} {t1})
Bedge VDDL 0 i={qclk/(2*tedge/3)}*v(edge)*max(v(VDDL),0)/{vddd}
Crst RSTL_N 0 20f
Cres1 RES1 0 10f
Cres0 RES0 0 10f
Ctr5 TRIM5 0 10f
Ctr4 TRIM4 0 10f
Ctr3 TRIM3 0 10f
Ctr2 TRIM2 0 10f
Ctr1 TRIM1 0 10f
Ctr0 TRIM0 0 10f

xdut VDDD 0 CLK EN RST_N SLP VDDL RSTL_N READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ wakeup

* counter preset to pcount: while the clock is high after SLP, pull the opaque master of
* each stage whose bit is 1 to VDDD, highest bit first, so no stage sees a falling input
.model swpre sw vt=0.5 vh=0.1 ron=1k roff=1e15
.param tpre={tslp+0.1*t1}
.func pbit(i) {floor(pcount/pow(2,i))-2*floor(pcount/pow(2,i+1))}
Vp14 p14 0 pwl(0 0 {tpre+0*200n} 0 {tpre+0*200n+1n} {pbit(14)} {tpre+0*200n+100n} {pbit(14)} {tpre+0*200n+101n} 0)
Vp13 p13 0 pwl(0 0 {tpre+1*200n} 0 {tpre+1*200n+1n} {pbit(13)} {tpre+1*200n+100n} {pbit(13)} {tpre+1*200n+101n} 0)
Vp12 p12 0 pwl(0 0 {tpre+2*200n} 0 {tpre+2*200n+1n} {pbit(12)} {tpre+2*200n+100n} {pbit(12)} {tpre+2*200n+101n} 0)
Vp11 p11 0 pwl(0 0 {tpre+3*200n} 0 {tpre+3*200n+1n} {pbit(11)} {tpre+3*200n+100n} {pbit(11)} {tpre+3*200n+101n} 0)
Vp10 p10 0 pwl(0 0 {tpre+4*200n} 0 {tpre+4*200n+1n} {pbit(10)} {tpre+4*200n+100n} {pbit(10)} {tpre+4*200n+101n} 0)
Vp9  p9  0 pwl(0 0 {tpre+5*200n} 0 {tpre+5*200n+1n} {pbit(9)} {tpre+5*200n+100n} {pbit(9)} {tpre+5*200n+101n} 0)
Vp8  p8  0 pwl(0 0 {tpre+6*200n} 0 {tpre+6*200n+1n} {pbit(8)} {tpre+6*200n+100n} {pbit(8)} {tpre+6*200n+101n} 0)
Vp7  p7  0 pwl(0 0 {tpre+7*200n} 0 {tpre+7*200n+1n} {pbit(7)} {tpre+7*200n+100n} {pbit(7)} {tpre+7*200n+101n} 0)
Vp6  p6  0 pwl(0 0 {tpre+8*200n} 0 {tpre+8*200n+1n} {pbit(6)} {tpre+8*200n+100n} {pbit(6)} {tpre+8*200n+101n} 0)
Vp5  p5  0 pwl(0 0 {tpre+9*200n} 0 {tpre+9*200n+1n} {pbit(5)} {tpre+9*200n+100n} {pbit(5)} {tpre+9*200n+101n} 0)
Vp4  p4  0 pwl(0 0 {tpre+10*200n} 0 {tpre+10*200n+1n} {pbit(4)} {tpre+10*200n+100n} {pbit(4)} {tpre+10*200n+101n} 0)
Vp3  p3  0 pwl(0 0 {tpre+11*200n} 0 {tpre+11*200n+1n} {pbit(3)} {tpre+11*200n+100n} {pbit(3)} {tpre+11*200n+101n} 0)
Vp2  p2  0 pwl(0 0 {tpre+12*200n} 0 {tpre+12*200n+1n} {pbit(2)} {tpre+12*200n+100n} {pbit(2)} {tpre+12*200n+101n} 0)
Vp1  p1  0 pwl(0 0 {tpre+13*200n} 0 {tpre+13*200n+1n} {pbit(1)} {tpre+13*200n+100n} {pbit(1)} {tpre+13*200n+101n} 0)
Vp0  p0  0 pwl(0 0 {tpre+14*200n} 0 {tpre+14*200n+1n} {pbit(0)} {tpre+14*200n+100n} {pbit(0)} {tpre+14*200n+101n} 0)
Sp14 VDDD xdut.xq14.ma p14 0 swpre
Sp13 VDDD xdut.xq13.ma p13 0 swpre
Sp12 VDDD xdut.xq12.ma p12 0 swpre
Sp11 VDDD xdut.xq11.ma p11 0 swpre
Sp10 VDDD xdut.xq10.ma p10 0 swpre
Sp9  VDDD xdut.xq9.ma  p9  0 swpre
Sp8  VDDD xdut.xq8.ma  p8  0 swpre
Sp7  VDDD xdut.xq7.ma  p7  0 swpre
Sp6  VDDD xdut.xq6.ma  p6  0 swpre
Sp5  VDDD xdut.xq5.ma  p5  0 swpre
Sp4  VDDD xdut.xq4.ma  p4  0 swpre
Sp3  VDDD xdut.xq3.ma  p3  0 swpre
Sp2  VDDD xdut.xq2.ma  p2  0 swpre
Sp1  VDDD xdut.xq1.ma  p1  0 swpre
Sp0  VDDD xdut.xq0.ma  p0  0 swpre

.tran 1u {tstop}
.save v(VDDD) v(VDDL) v(CLK) v(EN) v(RSTL_N) v(READY) v(xdut.SLEEP) v(xdut.DN) i(Vddd)

* currents on the 32.768 kHz sine: EN low, and sleep with the counter counting
.meas tran ien_low_a avg i(Vddd) from={2*t1} to={(2+navg)*t1}
.meas tran ien_low_na param='abs(ien_low_a)*1e9'
.meas tran isleep_a avg i(Vddd) from={(nslp+4)*t1} to={(nslp+4+navg)*t1}
.meas tran isleep_na param='abs(isleep_a)*1e9'

* wake at EN: VDDL good (0.9 VDDD), then RSTL_N
.meas tran tgood1 when v(VDDL)={0.9*vddd} rise=1 td={ten}
.meas tran trst1 when v(RSTL_N)={0.5*vddd} rise=1 td={ten}
* VDDL under the clock-edge load, awake
.meas tran vddl_min_v min par('v(VDDL)-v(VDDD)') from={ten+5*t1} to={nslp*t1}
.meas tran vddl_droop_mv param='-vddl_min_v*1000'

* sleep: SLEEP's set at SLP, its clear at the count's end, the clock's rising edges between
* (rising mid-crossings at whole multiples of t1), plus the preset count
.meas tran tset when v(xdut.SLEEP)={0.5*vddd} rise=1 td={ten}
.meas tran tclear when v(xdut.SLEEP)={0.5*vddd} fall=1 td={tslp}
.meas tran counted_clocks param='floor(tclear*f1)-floor(tset*f1)'
.meas tran preset_count param='pcount'
.meas tran sleep_clocks param='counted_clocks+pcount'
.meas tran ready_sleep_v max v(READY) from={(nslp+4)*t1} to={tend-t1}
.meas tran ready_sleep_mv param='ready_sleep_v*1000'
.meas tran vddl_end_v find v(VDDL) at={tend-t1}
.meas tran vddl_end_mv param='vddl_end_v*1000'

* wake at the count's end
.meas tran tgood2 when v(VDDL)={0.9*vddd} rise=1 td={tend-t1}
.meas tran trst2 when v(RSTL_N)={0.5*vddd} rise=1 td={tend-t1}
.meas tran rstl_after_good_us param='min(trst1-tgood1,trst2-tgood2)*1e6'
.end
