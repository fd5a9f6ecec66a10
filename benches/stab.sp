* cabimon stab: loop gain, its sign and phase margin, in both modes
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref_a VDD IBa 100n
Iref_b VDD IBb 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
* held inputs: impedance path at a 25 mV drop; voltage path at 0.35 * 2.4 V
Vt2a T2a VRa 25m
Vt1a T1a VRa 0
Vt2b T2b 0 0.84
Vt1b T1b VRb 0
Cadc_a OUTa 0 2p
Cadc_b OUTb 0 2p

* operating-point hints, the powered-up levels, the PMOS lines from VDD
* The op depends on the VBNC hint in no orderly way, so the control below tries a few.
.param ns_vbnc=0.89
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)={ns_vbnc} v(xa.vbp)={vdd-0.82} v(xa.vbpc)={vdd-0.93}
.nodeset v(xb.vbn)=0.65 v(xb.vbnc)={ns_vbnc} v(xb.vbp)={vdd-0.82} v(xb.vbpc)={vdd-0.93}
.nodeset v(OUTa)=0.6 v(xa.xgm.x)=1.3 v(FBa)=0.03 v(INN2a)=0.03 v(VZa)=0.1 v(VZTa)=0.005
.nodeset v(OUTb)=0.84 v(xb.xgm.x)=1.6 v(INN1b)=0.84 v(MUXOb)=0.84 v(VZb)=0.1 v(VZTb)=0.005
* reset level: without this hint the op at ss_0C_2v9 fell to VBNC = 0 for every VBNC hint
.nodeset v(VRa)=0.26 v(VRb)=0.26

* Each loop is opened by a 0 V source (ac 1) into a MOS gate from a node of finite
* impedance, so T = -v(return)/v(forward) has no loading error.
* a: impedance path, opened from FB to Gm2's INN2
* Ports: VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5..TR0 CMPCK INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS
xa VDD 0 VDDD PD_N LO HI LO LO HI LO LO LO LO LO LO T2a T1a INN1a INN1a FBa INN2a OUTa VZa VZTa IBa VRa chain
Vinja INN2a FBa dc 0 ac 1
* b: voltage path, Gm1 a follower, opened from the mux to INN1
xb VDD 0 VDDD PD_N LO LO HI LO HI LO LO LO LO LO LO T2b T1b MUXOb INN1b FBb FBb OUTb VZb VZTb IBb VRb chain
Vinjb INN1b MUXOb dc 0 ac 1

.control
* Find the powered-up op: OUT near 0.6 V (a) and 0.84 V (b)
set found = 0
foreach level 0.89 0.93 0.97 0.85 1.0 0.82 1.05
  if $found = 0
    alterparam ns_vbnc = $level
    reset
    op
    let up = (v(OUTa) gt 0.4) * (v(OUTa) lt 0.8) * (v(OUTb) gt 0.8) * (v(OUTb) lt 0.88)
    if up
      set found = 1
      echo op found with the VBNC hint at $level V
    end
  end
end

ac dec 40 0.01 100k
let ta = -v(FBa)/v(INN2a)
let tb = -v(MUXOb)/v(INN1b)
let ta_db = db(ta)
let tb_db = db(tb)
let ta_ph = cph(ta)*180/pi
let tb_ph = cph(tb)*180/pi
let ta_r = real(ta)
let tb_r = real(tb)
meas ac ta_re find ta_r at=0.01
meas ac tb_re find tb_r at=0.01
meas ac loop_gain_imp_db find ta_db at=0.01
meas ac loop_gain_volt_db find tb_db at=0.01
meas ac fc_imp_hz when ta_db=0 fall=1
meas ac fc_volt_hz when tb_db=0 fall=1
meas ac pha find ta_ph at=$&fc_imp_hz
meas ac phb find tb_ph at=$&fc_volt_hz
* T > 0 at low frequency with negative feedback; the margin is -180 where the sign is wrong
let loop_sign_imp = ta_re/abs(ta_re)
let loop_sign_volt = tb_re/abs(tb_re)
if loop_sign_imp > 0
  let pm_imp_deg = 180 + pha
else
  let pm_imp_deg = -180
end
if loop_sign_volt > 0
  let pm_volt_deg = 180 + phb
else
  let pm_volt_deg = -180
end
print loop_sign_imp loop_sign_volt pm_imp_deg pm_volt_deg
.endc
.end
