* model step: the load step's current
* stepgen with the bias cell from IBIAS = 100 nA; STEP and PD_N at VDD level through
* 1 kohm with 20 ns edges. Bench cell: 2.4 V through 100 ohm with 1 uF (tau 0.1 ms). The
* step starts at 1 ms; its current is read 10 ms in, against 60 ms in the step bench.

Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Iref VDD IBIAS pwl(0 0 10u 0 20u 100n)
Vpdn spdn 0 pwl(0 0 20u 0 20.02u {vdd})
Rpdn spdn PD_N 1k
Vstp sstp 0 pwl(0 0 1m 0 1.00002m {vdd})
Rstp sstp STEP 1k

Vbat bat 0 2.4
Rcell bat CELL 100
Ccell CELL 0 1u
Vis CELL CELLS 0

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xstep VDD 0 CELLS STEP PD_N VBN VBNC stepgen

.control
tran 20u 11m
meas tran step_a find i(Vis) at=6m
meas tran step_b find i(Vis) at=11m
let istep_ua = step_b * 1e6
let istep_drift_na = (step_b - step_a) * 1e9
print istep_ua istep_drift_na
.endc
.end
