* cabimon noise: input-referred noise over 1 to 21 Hz, .noise plus kT/C
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice
* KLU breaks .noise: keep the sparse solver
.options klu=0

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
* the run's absolute temperature, for kT/C
Btk TK 0 V='temper+273.15'
Rtk TK 0 1meg

* input as sh holds it: C1 and C2, 7 units each, the drop at the bottom plates
Vb2 B2 0 dc 2.4 ac 1
Vb1 B1 0 dc 2.4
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
* T nodes' DC through 1e15 H, a bias tee as in the ac bench, which adds no noise
Vop2 op2 VR 25m
Lop2 op2 T2 1e15
Lop1 VR T1 1e15
Cadc OUT 0 2p
* operating-point hints, the powered-up levels at tt
.nodeset v(xa.vbn)=0.65 v(xa.vbnc)=0.89 v(xa.vbp)=2.28 v(xa.vbpc)=2.17
.nodeset v(OUT)=0.6 v(xa.xgm.x)=1.4 v(FB)=0.03 v(VZ)=0.1 v(VZT)=0.005 v(T2)=0.29 v(T1)=0.265 v(VR)=0.265
xa VDD 0 VDDD PD_N LO HI LO LO HI LO LO LO LO LO LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS VR chain

* sampling capacitance: seven sh units at this corner, by ac
* Take only the units: a copy of sh stopped the op at ss_0C_2v9 (its non-overlap gates hold latches).
Vcm CM 0 dc 0 ac 1
XCm1 CM 0 cap_cmim w=21.77u l=21.77u
XCm2 CM 0 cap_cmim w=21.77u l=21.77u
XCm3 CM 0 cap_cmim w=21.77u l=21.77u
XCm4 CM 0 cap_cmim w=21.77u l=21.77u
XCm5 CM 0 cap_cmim w=21.77u l=21.77u
XCm6 CM 0 cap_cmim w=21.77u l=21.77u
XCm7 CM 0 cap_cmim w=21.77u l=21.77u

.control
* amplifier's noise from .noise, referred to the drop; kT/C of both samples added
op
let tkv = v(TK)
ac lin 1 1k 1k
let c1 = mag(i(Vcm))/(2*pi*1k)
let c2 = mag(i(Vcm))/(2*pi*1k)
noise v(OUT) Vb2 dec 20 1 21
setplot noise2
let vamp = inoise_total
let kb = 1.380649e-23
let vktc = sqrt(kb*op1.tkv/ac1.c1 + kb*op1.tkv/ac1.c2)
let vn_uv = 1e6*sqrt(vamp^2 + vktc^2)
let vn_amp_uv = 1e6*vamp
let vn_ktc_uv = 1e6*vktc
let c1_pf = 1e12*ac1.c1
let c2_pf = 1e12*ac1.c2
print vn_uv vn_amp_uv vn_ktc_uv c1_pf c2_pf
.endc
.end
