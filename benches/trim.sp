* cabimon trim: input-referred offset before and after the start-up trim (one mismatch sample)
* The top level cabimon with cabimon_ctrl in d_cosim, the real comparator and trim DAC: it
* wakes from power-down (150 ms, trim mode: VZ = 0.6 V, VZT = 30 mV, DR-4), runs the 6-bit
* search (6 x 60 ms), settles with the reference back at VZ = 0.1 V and reads the zero.
* With the inputs shorted, OUT = VZ + 20 * (offset), since VZ = 20 * VZT by unit count:
* pretrim_mv = (OUT - VZ)/20 at the end of the wake, at mid code (32, half-LSB on);
* offset_mv = |OUT - VZ|/20 when the logic reads the zero (READY, RESULT = zero).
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

.tran 20u 640m 0 12u
* reltol 1e-3 (ngspice's default) in this long whole-circuit run: the project's 1e-4
* costs 1.5 times the run time; the figures here are read to 0.1 %, not 0.01 %.
.options reltol=1e-3
.save v(OUT) v(xdut.VZ) v(READY) v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
* End of the wake: 1 ms reset + 150 ms; the first trial starts then.
.meas tran out_pre find v(OUT) at=150m
.meas tran vz_pre find v(xdut.VZ) at=150m
.meas tran pretrim_mv param='1000*(out_pre-vz_pre)/20'
.meas tran out_z find v(OUT) when v(READY)='vddd/2' rise=1
.meas tran vz_z find v(xdut.VZ) when v(READY)='vddd/2' rise=1
.meas tran offset_signed_mv param='1000*(out_z-vz_z)/20'
.meas tran offset_mv param='abs(offset_signed_mv)'
.meas tran tb0 find v(TRIM0) when v(READY)='vddd/2' rise=1
.meas tran tb1 find v(TRIM1) when v(READY)='vddd/2' rise=1
.meas tran tb2 find v(TRIM2) when v(READY)='vddd/2' rise=1
.meas tran tb3 find v(TRIM3) when v(READY)='vddd/2' rise=1
.meas tran tb4 find v(TRIM4) when v(READY)='vddd/2' rise=1
.meas tran tb5 find v(TRIM5) when v(READY)='vddd/2' rise=1
.meas tran trim_code param='1*(tb0>vddd/2 ? 1 : 0)+2*(tb1>vddd/2 ? 1 : 0)+4*(tb2>vddd/2 ? 1 : 0)+8*(tb3>vddd/2 ? 1 : 0)+16*(tb4>vddd/2 ? 1 : 0)+32*(tb5>vddd/2 ? 1 : 0)'
.end
