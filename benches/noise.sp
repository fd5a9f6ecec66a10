* cabimon noise: input-referred noise over 1 to 21 Hz, an estimate from .noise plus kT/C
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of this clocked circuit is an estimate: the amplifier's noise is a .noise of the
* hold configuration (the IP's signal chain, benches/include/chain.spice, driven as sh
* presents it in hold: two 7-unit MIM capacitors onto T1 and T2), referred to the drop at
* the bottom plates; both samples' kT/C is added, from the sampling capacitors C1 and C2 of
* the IP's own sh (measured here by ac from CELL: with the T node switched to VSS and
* floating, the difference is the sampling capacitance) and the run's temperature.
* KLU breaks .noise (known traps): the sparse solver is kept.
.param vdd=3.1 vddd=1.2
.include $ROOT/benches/include/chain.spice
.options klu=0

Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Iref VDD IBIAS 100n
Vpd PD_N 0 {vdd}
Vlo LO 0 0
Vhi HI 0 {vdd}
* Absolute temperature of the run, for kT/C.
Btk TK 0 V='temper+273.15'
Rtk TK 0 1meg

Vb2 B2 0 dc 2.4 ac 1
Vb1 B1 0 dc 2.4
XC2a T2 B2 cap_cmim w=21.8u l=21.8u
XC2b T2 B2 cap_cmim w=21.8u l=21.8u
XC2c T2 B2 cap_cmim w=21.8u l=21.8u
XC2d T2 B2 cap_cmim w=21.8u l=21.8u
XC2e T2 B2 cap_cmim w=21.8u l=21.8u
XC2f T2 B2 cap_cmim w=21.8u l=21.8u
XC2g T2 B2 cap_cmim w=21.8u l=21.8u
XC1a T1 B1 cap_cmim w=21.8u l=21.8u
XC1b T1 B1 cap_cmim w=21.8u l=21.8u
XC1c T1 B1 cap_cmim w=21.8u l=21.8u
XC1d T1 B1 cap_cmim w=21.8u l=21.8u
XC1e T1 B1 cap_cmim w=21.8u l=21.8u
XC1f T1 B1 cap_cmim w=21.8u l=21.8u
XC1g T1 B1 cap_cmim w=21.8u l=21.8u
CT2 T2 0 30f
CT1 T1 0 30f
Vop2 op2 0 25m
Rop2 op2 T2 1e14
Rop1 0 T1 1e14
Cadc OUT 0 2p
xa VDD 0 VDDD PD_N LO HI LO LO HI LO LO LO LO LO LO T2 T1 INN1 INN1 FB FB OUT VZ VZT IBIAS chain

* The sampling capacitance of the IP's sh: C1 seen from CELL with T1 at VSS (s1) and with
* T1 floating (s2); C2 likewise (s3, s4). Ports: VDD VSS CELL T1 T2 T1R T2R B1C B2C CX.
Vc1 CELL1 0 dc 2.4 ac 1
Vc2 CELL2 0 dc 2.4 ac 1
Vc3 CELL3 0 dc 2.4 ac 1
Vc4 CELL4 0 dc 2.4 ac 1
xs1 VDD 0 CELL1 S1T1 S1T2 HI HI HI LO LO sh
xs2 VDD 0 CELL2 S2T1 S2T2 LO HI HI LO LO sh
xs3 VDD 0 CELL3 S3T1 S3T2 HI HI LO HI LO sh
xs4 VDD 0 CELL4 S4T1 S4T2 HI LO LO HI LO sh

.control
op
let tkv = v(TK)
ac lin 1 1k 1k
let c1 = (mag(i(Vc1)) - mag(i(Vc2)))/(2*pi*1k)
let c2 = (mag(i(Vc3)) - mag(i(Vc4)))/(2*pi*1k)
noise v(OUT) Vb2 dec 20 1 21
setplot noise2
let vamp = inoise_total
let kb = 1.380649e-23
let vktc = sqrt(kb*tkv/c1 + kb*tkv/c2)
let vn_uv = 1e6*sqrt(vamp^2 + vktc^2)
let vn_amp_uv = 1e6*vamp
let vn_ktc_uv = 1e6*vktc
let c1_pf = 1e12*c1
let c2_pf = 1e12*c2
print vn_uv vn_amp_uv vn_ktc_uv c1_pf c2_pf
.endc
.end
