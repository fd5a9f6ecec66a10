* cabimon ac: -3 dB frequency from the held input to OUT
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* chip's reference
Iref VDD IBIAS 100n
* control bits at VDD levels: hold configuration, code 32
Vpd PD_N 0 {vdd}
Vtm TRIMM 0 0
Ven2 EN2 0 {vdd}
Vmx MUXV 0 0
Vhf HALF 0 0
Vt5 TR5 0 {vdd}
Vt4 TR4 0 0
Vt3 TR3 0 0
Vt2 TR2 0 0
Vt1 TR1 0 0
Vt0 TR0 0 0
Vck CMPCK 0 0

* input as sh holds it: C1 and C2, 7 units each, bottom plates driven +-1/2
Vb2 B2 0 dc 2.4 ac 0.5
Vb1 B1 0 dc 2.4 ac 0.5 180
XC2a T2 B2 cap_cmim w=21.77u l=21.77u
XC2b T2 B2 cap_cmim w=21.77u l=21.77u
XC2c T2 B2 cap_cmim w=21.77u l=21.77u
XC2d T2 B2 cap_cmim w=21.77u l=21.77u
XC2e T2 B2 cap_cmim w=21.77u l=21.77u
XC2f T2 B2 cap_cmim w=21.77u l=21.77u
XC2g T2 B2 cap_cmim w=21.77u l=21.77u
XC1a T1 B1 cap_cmim w=21.77u l=21.77u
XC1b T1 B1 cap_cmim w=21.77u l=21.77u
XC1c T1 B1 cap_cmim w=21.77u l=21.77u
XC1d T1 B1 cap_cmim w=21.77u l=21.77u
XC1e T1 B1 cap_cmim w=21.77u l=21.77u
XC1f T1 B1 cap_cmim w=21.77u l=21.77u
XC1g T1 B1 cap_cmim w=21.77u l=21.77u
* T-node wiring and switch junctions (estimate)
CT2 T2 0 30f
CT1 T1 0 30f
* T nodes' DC (T2 - T1 = 25 mV) through inductors: resistors of 1e12 ohm or more left
* them to the input pair's gate leakage, which lifted them by volts.
Vop2 op2 VR 25m
Vop1 op1 VR 0
Lop2 op2 T2 1e15    ; bias tee: a short at DC, 6e14 ohm at 0.1 Hz
Lop1 op1 T1 1e15
Cadc OUT 0 2p       ; the ADC's sampling capacitor

* operating-point hints, the powered-up levels at tt: without them the bias stayed unstarted
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)=0.89 v(xa.vbp)=2.28 v(xa.vbpc)=2.17
.nodeset v(OUT)=0.6 v(xa.xgm.x)=1.4 v(FB)=0.03 v(VZ)=0.1 v(VZT)=0.005 v(T2)=0.29 v(T1)=0.265 v(VR)=0.265

xa VDD 0 VDDD PD_N TRIMM EN2 MUXV HALF TR5 TR4 TR3 TR2 TR1 TR0 CMPCK
+ T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

.control
* -3 dB point from the gain at 1 Hz
ac dec 40 0.1 10k
let gdb = db(v(OUT))
let gmag = mag(v(OUT))
meas ac g0_db find gdb at=1
meas ac gain_1hz find gmag at=1
let target = g0_db - 3
meas ac f3db_hz when gdb=$&target fall=1
print f3db_hz gain_1hz
.endc
.end
