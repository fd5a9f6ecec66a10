* gmc_core: Gm-C amplifier and follower

* gmc_ota: symmetrical OTA, PMOS pair near VSS
* DA is the pair's drain on the INN side, DB on the INP side (the trim ports).
.subckt gmc_ota VDD VSS INP INN OUT EN_B DA DB VBNC VBP VBPC
* tail: two units, no cascode
* The tail's Vsd follows the input level (0.2 V less in Gm1 at VR than in Gm2 near VSS).
* At 2u/40u that moves its current by only 0.01 %; Gm1/Gm2 still reads 0.3-0.4 % high,
* from the pair's own gm at its higher source (core_dc).
XMsw TV EN_B VDD VDD sg13_hv_pmos w=1u l=1u        ; tail switch, on when EN_B = 0
XMt1 S VBP TV VDD sg13_hv_pmos w=2u l=40u          ; 25 nA, the bias unit's W/L at 4x area (Gm1/Gm2)
XMt2 S VBP TV VDD sg13_hv_pmos w=2u l=40u
XMsc S EN_B VSS VSS sg13_hv_nmos w=0.35u l=1u      ; parks the sources while off: no floating node

* input pair, bulk at VDD
XM1 DB INP S VDD sg13_hv_pmos w=1u l=14u           ; small gate on the T nodes (k_sh); W/L for 1.6 % compression
XM2 DA INN S VDD sg13_hv_pmos w=1u l=14u

* cascoded diode loads
XMdac DA VBNC NA1 VSS sg13_hv_nmos w=1u l=4u       ; cascode: unit's Vds matches the mirror units'
XMda NA1 DA VSS VSS sg13_hv_nmos w=2u l=80u        ; inversion level ~20 for matching
XMdbc DB VBNC NB1 VSS sg13_hv_nmos w=1u l=4u
XMdb NB1 DB VSS VSS sg13_hv_nmos w=2u l=80u

* start-up bypasses
* Each carries the pair's current while VBNC is still low (else the drains went to VDD).
XMdas DA DA NA1 VSS sg13_hv_nmos w=1u l=4u
XMdbs DB DB NB1 VSS sg13_hv_nmos w=1u l=4u

* DA side: 1/4 into the PMOS mirror, sourcing into OUT
XMoac PD VBNC A4 VSS sg13_hv_nmos w=1u l=4u
XMoa A4 DA VSS VSS sg13_hv_nmos w=2u l=320u       ; 4 load units in series, one gate: 1/4
XMpdc PD VBPC P4 VDD sg13_hv_pmos w=1u l=4u
XMpd P4 PD VDD VDD sg13_hv_pmos w=2u l=160u        ; mirror diode, 6.25 nA at the density of a VBP unit
XMpoc OUT VBPC Q4 VDD sg13_hv_pmos w=1u l=4u
XMpo Q4 PD VDD VDD sg13_hv_pmos w=2u l=160u

* DB side: 1/4, sinking from OUT
XMobc OUT VBNC B4 VSS sg13_hv_nmos w=1u l=4u
XMob B4 DB VSS VSS sg13_hv_nmos w=2u l=320u       ; 4 load units in series, one gate: 1/4
.ends gmc_ota

* gmc_core: both OTAs, X, follower, switches
* No estimated wire loads: the benches simulate the extracted layout.
.subckt gmc_core VDD VSS INP1 INN1 INP2 INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC
* local inverters
XMpi1 PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u    ; PDB = 1 in power-down
XMni1 PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMpi2 EN2B EN2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMni2 EN2B EN2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* Gm1: INP1 = T2, INN1 = T1 through the mux
* A current pushed into TRIMP raises OUT, as raising INP1 does; one into TRIMN lowers it.
XG1 VDD VSS INP1 INN1 O1 VSS TRIMP TRIMN VBNC VBP VBPC gmc_ota
XMg1n O1 VDD X VSS sg13_hv_nmos w=1u l=0.5u        ; dummy gate, always closed: the OTAs stay alike
XMg1p O1 VSS X VDD sg13_hv_pmos w=1u l=0.5u

* Gm2: INP2 = VZT, INN2 = FB
XG2 VDD VSS INP2 INN2 O2 EN2B DA2 DB2 VBNC VBP VBPC gmc_ota
XMg2n O2 EN2 X VSS sg13_hv_nmos w=1u l=0.5u        ; output gate, open when EN2 = 0
XMg2p O2 EN2B X VDD sg13_hv_pmos w=1u l=0.5u
XMo2c O2 EN2B VSS VSS sg13_hv_nmos w=0.35u l=1u    ; parks Gm2's output while off

* X: 18.4 pF, pole at 21 Hz (tt)
XCx1 X VSS cap_cmim w=55.4u l=55.4u                ; top plate on X, bottom plate's parasitic shorted
XCx2 X VSS cap_cmim w=55.4u l=55.4u
XCx3 X VSS cap_cmim w=55.4u l=55.4u
XCx4 X VSS cap_cmim w=55.4u l=55.4u

* follower and its sink
XMsd SD PDB VDD VDD sg13_hv_pmos w=2u l=0.5u       ; drain switch, open in power-down
XMsf SD X OUT VSS sg13_hv_nmos w=4u l=2u           ; bulk at VSS: A_SF ~0.8
XMkc OUT VBNC K1 VSS sg13_hv_nmos w=1u l=4u        ; sink cascodes
XMkc2 OUT VBNC K1 VSS sg13_hv_nmos w=1u l=4u
XMk1 K1 VBN VSS VSS sg13_hv_nmos w=1u l=20u        ; 2 bias units: 50 nA
XMk2 K1 VBN VSS VSS sg13_hv_nmos w=1u l=20u

* power-down clamps
XMcx X PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMco OUT PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends gmc_core
