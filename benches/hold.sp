cabimon hold: loss of the held drop and injection offset, sh and mux with Gm1's first stage
* sh, mux, stepgen and bias, with Gm1's input stage (tail, PMOS pair 1u/14u with bulk at
* VDD, cascoded diode loads, as in gmc_core) loading T2 and INN1. Control bits come at VDD
* level with 20 ns edges and 1 kohm, as the level shifters drive them, in the logic's order
* (one 32.768 kHz clock, 30.5 us, between dependent edges). OUT is the follower's output
* at its full-scale 1.1 V through 0.7 Mohm. Bench cell: source, 10 kohm, 1 uF, so the
* 5 uA step drops it by 50 mV.
* Three cycles of 300 ms from 100 ms (the cell settles after the supplies ramp): CELL 2.0 V and 2.8 V with the step, then 2.4 V without it.
* Each cycle from t0: T1R off, B1C off, STEP on; T2R off at t0 + 100 ms, then STEP off and
* B1C on (hold starts at th = t0 + 100 ms); READY at th + 97.9 ms; T nodes reset at
* t0 + 199.5 ms; the cell moves at t0 + 200 ms, 12 tau before the next cycle. The loss is
* taken from th + 0.5 ms to READY.
* Note that the kit's cap_cmim has 55 mohm in series with each unit: with 7 units on a T
* node, ngspice's rounding leaves some 30 fA of error current on the node (a hand run with
* plain capacitors held T1 and T2 within 0.03 mV where these drooped 0.13 mV in 28 ms at
* ss_0C). hold_offset_mv (0.6-0.8 mV) is mostly T1's droop of that kind while it floats
* alone for the 100 ms step; the loss figures carry some of it too.
.param vdd=3.1 vddd=1.2
.param tck=30.5u

* supplies and the chip's reference
Vdd vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Iref VDD IBIAS pwl(0 0 10u 0 20u 100n)

* control bits at VDD level: 1 kohm, 20 ns edges
Vpdn spdn 0 pwl(0 0 20u 0 20.02u {vdd})
Rpdn spdn PD_N 1k
Vt1r st1r 0 pulse({vdd} 0 100m 20n 20n 199.5m 300m)
Rt1r st1r T1R 1k
Vb1c sb1c 0 pulse({vdd} 0 {100m+tck} 20n 20n {100m-tck} 300m)
Rb1c sb1c B1C 1k
Vt2r st2r 0 pulse({vdd} 0 {200m-tck} 20n 20n {99.5m+tck} 300m)
Rt2r st2r T2R 1k
Vstp sstp 0 pwl(0 0 {100m+2*tck} 0 {100m+2*tck+20n} {vdd} 200m {vdd} 200.00002m 0
+ {400m+2*tck} 0 {400m+2*tck+20n} {vdd} 500m {vdd} 500.00002m 0)
Rstp sstp STEP 1k
Vb2c sb2c 0 {vdd}
Rb2c sb2c B2C 1k
Vcx scx 0 0
Rcx scx CX 1k
Vmx smx 0 0
Rmx smx MUXV 1k

* bench cell: 2.0 V, 2.8 V, 2.4 V, each changed while both T nodes are reset
Vbat bat 0 pwl(0 2.0 300m 2.0 301m 2.8 600m 2.8 601m 2.4)
Rcell bat CELL 10k
Ccell CELL 0 1u

* follower output into the mux's OUT branch
Vout souts 0 1.1
Rout souts OUT 700k

xbias VDD 0 IBIAS PD_N VBN VBNC VBP VBPC bias
xstep VDD 0 CELL STEP PD_N VBN VBNC stepgen
xvr VDD 0 VBN VBNC VR vrst
xsh VDD 0 CELL T1 T2 T1R T2R B1C B2C CX VR sh
xmux VDD 0 T1 OUT INN1 MUXV VR mux

* Gm1's input stage, as in gmc_ota (tail switch on)
XMsw TV 0 VDD VDD sg13_hv_pmos w=1u l=1u
XMt1 S VBP TV VDD sg13_hv_pmos w=2u l=40u
XMt2 S VBP TV VDD sg13_hv_pmos w=2u l=40u
XM1 DB T2 S VDD sg13_hv_pmos w=1u l=14u
XM2 DA INN1 S VDD sg13_hv_pmos w=1u l=14u
XMdac DA VBNC NA1 0 sg13_hv_nmos w=1u l=4u
XMda NA1 DA 0 0 sg13_hv_nmos w=2u l=40u
XMdbc DB VBNC NB1 0 sg13_hv_nmos w=1u l=4u
XMdb NB1 DB 0 0 sg13_hv_nmos w=2u l=40u
XMdas DA DA NA1 0 sg13_hv_nmos w=1u l=4u
XMdbs DB DB NB1 0 sg13_hv_nmos w=1u l=4u
Cws S 0 5f
Cwa NA1 0 5f
Cwb NB1 0 5f

* Tighten abstol: the T nodes integrate femtoamperes for 100 ms
.options abstol=1e-16
.tran 20u 801m
.save v(T1) v(T2) v(CELL) v(INN1) v(VR)
* held difference at the start of hold (th + 0.5 ms) and at READY (th + 97.9 ms)
.meas tran d0a find par('v(T2)-v(T1)') at=200.5m
.meas tran d1a find par('v(T2)-v(T1)') at=297.9m
.meas tran d0b find par('v(T2)-v(T1)') at=500.5m
.meas tran d1b find par('v(T2)-v(T1)') at=597.9m
.meas tran d0c find par('v(T2)-v(T1)') at=800.5m
.meas tran loss_lo_pct param='100*(1-d1a/d0a)'
.meas tran loss_hi_pct param='100*(1-d1b/d0b)'
.meas tran hold_loss_pct param='max(loss_lo_pct,loss_hi_pct)'
.meas tran drop_lo_mv param='1000*d0a'
.meas tran drop_hi_mv param='1000*d0b'
.meas tran hold_offset_mv param='1000*d0c'
* reset level at T1's and at T2's sampling instants (the step is on at the second)
.meas tran vr1 find v(VR) at=99.9m
.meas tran vr2 find v(VR) at=199.9m
.meas tran vr_v param='vr1'
.meas tran vr_shift_uv param='1e6*(vr2-vr1)'
.end
