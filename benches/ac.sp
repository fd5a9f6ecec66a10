* cabimon ac: -3 dB frequency from the held differential input to OUT with the ADC's 2 pF
* The signal chain of the IP (benches/include/chain.spice: bias, vref, gmc_core with its
* follower, divider, mux, trimdac, comparator) in the hold configuration: Gm2 on, the mux on
* T1, trim code 32. The input is presented as sh presents it in hold: each T node is the top
* plate of a 7-unit MIM capacitor (the sh unit, 21.77 um square) whose bottom plate is driven,
* with the T nodes at a 25 mV differential operating point (T2 = 25 mV, T1 = 0 V) set
* through 1e15 H (a bias tee: a short at DC, 6e14 ohm at 0.1 Hz; resistors of 1e12 ohm or
* more left the T nodes to the input pair's gate leakage, which lifted them by volts). The -3 dB point is taken from OUT over the drop (the
* bottom-plate drive), relative to its value at 1 Hz (0.1 % below the DC gain for a 21 Hz
* pole, 0.05 % above the high-pass corner).
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* The chip's reference: 100 nA into IBIAS (the bench holds the IP powered up).
Iref VDD IBIAS 100n
* Static control levels (VDD level, as the level shifters deliver them).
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

* Input: bottom plates driven +-1/2 (differential 1 V ac), common mode at the cell.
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
* Estimated T-node wiring and switch junctions (sh's budget C_T is 50 fF).
CT2 T2 0 30f
CT1 T1 0 30f
Vop2 op2 VR 25m
Vop1 op1 VR 0
Lop2 op2 T2 1e15
Lop1 op1 T1 1e15
Cadc OUT 0 2p

* Operating-point hints (the levels a powered-up transient settles to at tt): without them
* ngspice's operating point stopped with the bias lines unstarted.
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)=0.89 v(xa.vbp)=2.28 v(xa.vbpc)=2.17
.nodeset v(OUT)=0.6 v(xa.xgm.x)=1.4 v(FB)=0.03 v(VZ)=0.1 v(VZT)=0.005 v(T2)=0.29 v(T1)=0.265 v(VR)=0.265

xa VDD 0 VDDD PD_N TRIMM EN2 MUXV HALF TR5 TR4 TR3 TR2 TR1 TR0 CMPCK
+ T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

.control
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
