* cabimon supply: active and powered-down current of the whole circuit with its logic
* The top level cabimon with cabimon_ctrl in d_cosim runs one cycle on the bench cell.
* iactive_ua: the average of I(VDD) + I(VDDD) over 50 ms of the hold phase (the step is
* off), the reference's 100 nA into IBIAS included (it is drawn from VDD here).
* ipd_na: the average of I(VDD) + I(VDDD) + I(CELL) in the sleep phase that follows, after
* the logic has set every state; the chip's reference is switched by the IP's IREF_EN pin
* only, so whatever the IP leaves on is counted. The logic's own VDDD current is not in
* either figure: it runs in d_cosim, which draws none (its leakage waits for the flow).
.param vdd=3.1 vddd=1.2
.include $ROOT/build/xschem/cabimon.spice
.include $ROOT/rtl/cabimon_ctrl_cosim.spice

Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Vddd vddds 0 pwl(0 0 10u {vddd})
Rddd vddds VDDD 1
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
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Cadc OUT 0 2p

xdut VDD 0 VDDD CELL IBIAS CLK RST_N EN OUT IREF_EN READY RES1 RES0 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 cabimon

.tran 20u 910m 0 12u
* reltol 1e-3 (ngspice's default) in this long whole-circuit run: the project's 1e-4
* costs 1.5 times the run time; the figures here are read to 0.1 %, not 0.01 %.
.options reltol=1e-3
.save v(OUT) v(READY) i(Vdd) i(Vddd) i(Vbat)
* Hold: 731 ms to 831 ms after the reset's release at 1 ms (wake 150, trim 360, settle 120, step 100).
.meas tran idd_hold avg i(Vdd) from=770m to=820m
.meas tran iddd_hold avg i(Vddd) from=770m to=820m
* Sleep from 851 ms (hold 100 ms and voltage 20 ms later).
.meas tran idd_pd avg i(Vdd) from=880m to=910m
.meas tran iddd_pd avg i(Vddd) from=880m to=910m
.meas tran icell_pd avg i(Vbat) from=880m to=910m
.meas tran iactive_ua param='-1e6*(idd_hold+iddd_hold)'
.meas tran ipd_na param='-1e9*(idd_pd+iddd_pd+icell_pd)'
.end
