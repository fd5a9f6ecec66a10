lvlshift_safe: level shifters held safe by vgood through power-up, operation and VDDD collapse
* VDD ramps with VDDD at 0 (every OUT must stay at 0), VDDD ramps up and IN toggles (OUT
* follows), VDDD collapses with IN high (OUT returns to 0). Four shifters: IN tied to VDDD,
* IN at 0, and two toggling in opposition. Each OUT drives 200 fF of switch gates.
.param vdd=3.1 vddd=1.2
.include $ROOT/cells/vgood.spice
.include $ROOT/cells/lvlshift.spice

* supplies: 10 us ramps, 1 ohm source resistance
vdd  vdds  0 pwl(0 0 10u 0 20u {vdd})
rdd  vdds  VDD 1
vddd vddds 0 pwl(0 0 200u 0 210u {vddd} 800u {vddd} 810u 0)
rddd vddds VDDD 1

* logic patterns (0/1) with 10 ns edges; each IN is the pattern times VDDD, as a VDDD gate drives it
vp3 p3 0 pwl(0 0 300u 0 300.01u 1 400u 1 400.01u 0 500u 0 500.01u 1 600u 1 600.01u 0 700u 0 700.01u 1)
vp4 p4 0 pwl(0 1 300u 1 300.01u 0 400u 0 400.01u 1 500u 1 500.01u 0 600u 0 600.01u 1 700u 1 700.01u 0)
bin1 in1 0 v=v(VDDD)
bin2 in2 0 v=0
bin3 in3 0 v=v(VDDD)*v(p3)
bin4 in4 0 v=v(VDDD)*v(p4)

xg  VDD VDDD 0 VGOOD vgood
xs1 VDD VDDD 0 in1 VGOOD out1 lvlshift
xs2 VDD VDDD 0 in2 VGOOD out2 lvlshift
xs3 VDD VDDD 0 in3 VGOOD out3 lvlshift
xs4 VDD VDDD 0 in4 VGOOD out4 lvlshift
cl1 out1 0 200f
cl2 out2 0 200f
cl3 out3 0 200f
cl4 out4 0 200f

.options method=gear reltol=1e-4
.tran 50n 1000u
.save v(VDD) v(VDDD) v(VGOOD) v(out1) v(out2) v(out3) v(out4) i(vdd) i(vddd)

* safe: the highest OUT while VDDD is 0 (power-up)
.meas tran s1 max v(out1) from=0 to=199u
.meas tran s2 max v(out2) from=0 to=199u
.meas tran s3 max v(out3) from=0 to=199u
.meas tran s4 max v(out4) from=0 to=199u
.meas tran safe_max_v param='max(max(s1,s2),max(s3,s4))'
* follow: OUT sampled 50 us after each IN edge, VDDD up
.meas tran a1 find v(out1) at=350u
.meas tran a2 find v(out2) at=350u
.meas tran a3 find v(out3) at=350u
.meas tran a4 find v(out4) at=350u
.meas tran b3 find v(out3) at=450u
.meas tran b4 find v(out4) at=450u
.meas tran c3 find v(out3) at=550u
.meas tran c4 find v(out4) at=550u
.meas tran d3 find v(out3) at=750u
.meas tran d4 find v(out4) at=750u
.meas tran follow_ok param='(a1>0.9*vdd)*(a2<0.1*vdd)*(a3>0.9*vdd)*(a4<0.1*vdd)*(b3<0.1*vdd)*(b4>0.9*vdd)*(c3>0.9*vdd)*(c4<0.1*vdd)*(d3>0.9*vdd)*(d4<0.1*vdd)'
* collapse: VDDD reaches 0 at 810 us with in1 and in3 high; OUT must be back at 0 by 860 us
.meas tran k1 max v(out1) from=860u to=1000u
.meas tran k3 max v(out3) from=860u to=1000u
.meas tran collapse_max_v param='max(k1,k3)'
.meas tran collapse_delay_s trig v(VDDD) val={0.5*vddd} fall=1 targ v(out1) val={0.5*vdd} fall=1
* quiescent supply currents, VDDD up with IN static (all four shifters and vgood)
.meas tran idd_on_a avg i(vdd) from=760u to=790u
.meas tran iddd_on_a avg i(vddd) from=760u to=790u
.meas tran idd_off_a avg i(vdd) from=150u to=190u
.end
