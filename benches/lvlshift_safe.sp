lvlshift_safe: level shifters held at the logic's reset level while VDDL is low
.param vdd=3.1 vddd=1.2
.include $ROOT/cells/vgood.spice
.include $ROOT/cells/lvlshift.spice
.include $ROOT/cells/lvlshift1.spice

* supplies: 10 us ramps, 1 ohm; VDD up with VDDL at 0, VDDL up at 200 us, down at 800 us
vdd  vdds  0 pwl(0 0 10u 0 20u {vdd})
rdd  vdds  VDD 1
vddl vddls 0 pwl(0 0 200u 0 210u {vddd} 800u {vddd} 810u 0)
rddl vddls VDDL 1

* logic patterns (0/1) with 10 ns edges; each IN is the pattern times VDDL, as a VDDL gate drives it
vp3 p3 0 pwl(0 0 300u 0 300.01u 1 400u 1 400.01u 0 500u 0 500.01u 1 600u 1 600.01u 0 700u 0 700.01u 1)
vp4 p4 0 pwl(0 1 300u 1 300.01u 0 400u 0 400.01u 1 500u 1 500.01u 0 600u 0 600.01u 1 700u 1 700.01u 0)
bin1 in1 0 v=v(VDDL)
bin2 in2 0 v=0
bin3 in3 0 v=v(VDDL)*v(p3)
bin4 in4 0 v=v(VDDL)*v(p4)

xg  VDD VDDL 0 VGOOD vgood
xs1 VDD VDDL 0 in1 VGOOD out1 lvlshift    ; IN at VDDL
xs2 VDD VDDL 0 in2 VGOOD out2 lvlshift    ; IN low
xs3 VDD VDDL 0 in3 VGOOD out3 lvlshift    ; toggling
xs4 VDD VDDL 0 in4 VGOOD out4 lvlshift    ; toggling, opposite
xs5 VDD VDDL 0 in2 VGOOD out5 lvlshift1   ; IN low
xs6 VDD VDDL 0 in3 VGOOD out6 lvlshift1   ; toggling
* loads: switch gates
cl1 out1 0 200f
cl2 out2 0 200f
cl3 out3 0 200f
cl4 out4 0 200f
cl5 out5 0 200f
cl6 out6 0 200f

.options method=gear reltol=1e-4
.tran 50n 1000u
.save v(VDD) v(VDDL) v(VGOOD) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) i(vdd) i(vddl)

* safe 0: the highest lvlshift OUT while VDDL is 0 (power-up)
.meas tran s1 max v(out1) from=0 to=199u
.meas tran s2 max v(out2) from=0 to=199u
.meas tran s3 max v(out3) from=0 to=199u
.meas tran s4 max v(out4) from=0 to=199u
.meas tran safe_max_v param='max(max(s1,s2),max(s3,s4))'
* safe 1: the lowest lvlshift1 OUT while VDDL is 0 and VDD is up, in % of VDD
.meas tran s5 min v(out5) from=30u to=199u
.meas tran s6 min v(out6) from=30u to=199u
.meas tran safe1_min_pct param='100*min(s5,s6)/vdd'
* follow: OUT sampled 50 us after each IN edge, VDDL up
.meas tran a1 find v(out1) at=350u
.meas tran a2 find v(out2) at=350u
.meas tran a3 find v(out3) at=350u
.meas tran a4 find v(out4) at=350u
.meas tran a5 find v(out5) at=350u
.meas tran a6 find v(out6) at=350u
.meas tran b3 find v(out3) at=450u
.meas tran b4 find v(out4) at=450u
.meas tran b6 find v(out6) at=450u
.meas tran c3 find v(out3) at=550u
.meas tran c4 find v(out4) at=550u
.meas tran c6 find v(out6) at=550u
.meas tran d3 find v(out3) at=750u
.meas tran d4 find v(out4) at=750u
.meas tran d6 find v(out6) at=750u
.meas tran follow_ok param='(a1>0.9*vdd)*(a2<0.1*vdd)*(a3>0.9*vdd)*(a4<0.1*vdd)*(b3<0.1*vdd)*(b4>0.9*vdd)*(c3>0.9*vdd)*(c4<0.1*vdd)*(d3>0.9*vdd)*(d4<0.1*vdd)'
.meas tran follow1_ok param='(a5<0.1*vdd)*(a6>0.9*vdd)*(b6<0.1*vdd)*(c6>0.9*vdd)*(d6>0.9*vdd)'
* collapse: VDDL reaches 0 at 810 us with in1 and in3 high; lvlshift OUT must be back at 0
* and lvlshift1 OUT (in2 low) back at 1 by 860 us
.meas tran k1 max v(out1) from=860u to=1000u
.meas tran k3 max v(out3) from=860u to=1000u
.meas tran collapse_max_v param='max(k1,k3)'
.meas tran k5 min v(out5) from=860u to=1000u
.meas tran collapse1_min_pct param='100*k5/vdd'
.meas tran collapse_delay_s trig v(VDDL) val={0.5*vddd} fall=1 targ v(out1) val={0.5*vdd} fall=1
* quiescent supply currents, VDDL up with IN static (six shifters and vgood)
.meas tran idd_on_a avg i(vdd) from=760u to=790u
.meas tran iddl_on_a avg i(vddl) from=760u to=790u
.meas tran idd_off_a avg i(vdd) from=150u to=190u
.end
