* hold: loss of the held drop on the core
.param vdd=3.1 vddd=1.2
.param tck=30.5u

* supplies and the chip's reference
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Iref VDD IBIAS pwl(0 0 10u 0 20u 100n)

* control bits at VDD level: 1 kohm, 20 ns edges
Vpdn spdn 0 pwl(0 0 20u 0 20.02u {vdd})
Rpdn spdn PD_N 1k
Vt1r st1r 0 pulse({vdd} 0 100m 20n 20n 199.5m 300m)           ; T1 samples at t0
Rt1r st1r T1R 1k
Vb1c sb1c 0 pulse({vdd} 0 {100m+tck} 20n 20n {100m-tck} 300m) ; B1 off CELL for the step
Rb1c sb1c B1C 1k
Vt2r st2r 0 pulse({vdd} 0 {200m-tck} 20n 20n {99.5m+tck} 300m) ; T2 samples at t0 + 100 ms
Rt2r st2r T2R 1k
* 5 uA step from t0 + 2 clocks to the hold. Its fall takes 1 us: with 20 ns, coinciding
* with B1C's rise, ngspice stopped at ss_0C_2v9 under the planted T2-reset fault.
Vstp sstp 0 pwl(0 0 {100m+2*tck} 0 {100m+2*tck+20n} {vdd} 200m {vdd} 200.001m 0
+ {400m+2*tck} 0 {400m+2*tck+20n} {vdd} 500m {vdd} 500.001m 0)
Rstp sstp STEP 1k
Vb2c sb2c 0 {vdd}
Rb2c sb2c B2C 1k
Vcx scx 0 0
Rcx scx CX 1k
Vmx smx 0 0
Rmx smx MUXV 1k
Ven2 sen2 0 {vdd}
Ren2 sen2 EN2 1k

* bench cell: 2.0, 2.8, 2.4 V, each move while both T nodes are reset
* The 5 uA step drops it by 50 mV through 10 kohm.
Vbat bat 0 pwl(0 2.0 300m 2.0 301m 2.8 600m 2.8 601m 2.4)
Rcell bat CELL 10k
Ccell CELL 0 1u

* Gm2's reference, as the vref tap drives it in hold
Vzt szt 0 5m
Rzt szt VZT 0.95meg
Czt VZT 0 2p

* the IP's blocks as the top level wires them
xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xstep VDD 0 CELL STEP PD_N VBN VBNC stepgen
xvr VDD 0 VBN VBNC VR vrst
xsh VDD 0 CELL T1 T2 T1R T2R B1C B2C CX VR sh
xmux VDD 0 T1 OUT INN1 MUXV VR mux
xgm VDD 0 T2 INN1 VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core ; trim DAC left off
xdiv OUT FB 0 divider
Cadc OUT 0 2p

* Tighten abstol: the T nodes integrate femtoamperes for 100 ms.
* The T nodes' cap_cmim units leave up to 0.45 % of the held drop as numerical error,
* which no tolerance tried removes; plain capacitors there give the circuit's own figure.
.options abstol=1e-16
.tran 20u 801m
.save v(T1) v(T2) v(CELL) v(INN1) v(VR) v(OUT)

* held difference at hold start (th + 0.5 ms) and at READY (th + 97.9 ms)
.meas tran d0a find par('v(T2)-v(T1)') at=200.5m
.meas tran d1a find par('v(T2)-v(T1)') at=297.9m
.meas tran d0b find par('v(T2)-v(T1)') at=500.5m
.meas tran d1b find par('v(T2)-v(T1)') at=597.9m
.meas tran d0c find par('v(T2)-v(T1)') at=800.5m

* worse cycle's change, either sign
.meas tran loss_lo_pct param='100*(1-d1a/d0a)'
.meas tran loss_hi_pct param='100*(1-d1b/d0b)'
.meas tran hold_loss_pct param='max(abs(loss_lo_pct),abs(loss_hi_pct))'
.meas tran drop_lo_mv param='1000*d0a'
.meas tran drop_hi_mv param='1000*d0b'
.meas tran hold_offset_mv param='1000*d0c'

* the core's output at READY, the 50 mV drop
.meas tran out_hi_v find v(OUT) at=597.9m

* reset level at T1's and at T2's sampling instants (the step on at the second)
.meas tran vr1 find v(VR) at=99.9m
.meas tran vr2 find v(VR) at=199.9m
.meas tran vr_v param='vr1'
.meas tran vr_shift_uv param='1e6*(vr2-vr1)'
.end
