cabimon step: the 5 uA load step and its time-out
.param vdd=3.1 vddd=1.2

* supplies and the chip's reference
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Iref VDD IBIAS pwl(0 0 10u 0 20u 100n)

* control at VDD level, 20 ns edges, 1 kohm
* STEP on for 100 ms from 10 ms, off 10 ms to re-arm the timer, then on from 120 ms
Vpdn spdn 0 pwl(0 0 20u 0 20.02u {vdd})
Rpdn spdn PD_N 1k
Vstp sstp 0 pwl(0 0 10m 0 10.00002m {vdd} 110m {vdd} 110.00002m 0 120m 0 120.00002m {vdd})
Rstp sstp STEP 1k

* bench cell; Vis reads the step's current out of CELL
Vbat bat 0 2.4
Rcell bat CELL 5k
Ccell CELL 0 1u
Vis CELL CELLS 0

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xstep VDD 0 CELLS STEP PD_N VBN VBNC stepgen

.tran 20u 420m
.save v(CELL) v(STEP) i(Vis) v(xstep.CT)
* step_ua at 60 ms; timeout_ms: the step's own end after 120 ms
.meas tran step_a find i(Vis) at=60m
.meas tran step_ua param='step_a*1e6'
.meas tran t_end when i(Vis)=2.5u fall=2
.meas tran timeout_ms param='(t_end-120.00001m)*1e3'
.meas tran off_a find i(Vis) at=115m
.meas tran off_na param='off_a*1e9'
.end
