* stepgen: the 5 uA load step on CELL, with a time-out
.subckt stepgen VDD VSS CELL STEP PD_N VBN VBNC
* logic: ENT = STEP & PD_N (timer runs); EN = ENT & !TO (step on)
XMa1 ENTB STEP VDD VDD sg13_hv_pmos w=1u l=0.5u     ; NAND(STEP, PD_N) -> ENTB
XMa2 ENTB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
XMa3 ENTB STEP NA1 VSS sg13_hv_nmos w=1u l=0.5u
XMa4 NA1 PD_N VSS VSS sg13_hv_nmos w=1u l=0.5u
XMa5 ENT ENTB VDD VDD sg13_hv_pmos w=1u l=0.5u      ; ENT
XMa6 ENT ENTB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMb1 ENB ENT VDD VDD sg13_hv_pmos w=1u l=0.5u       ; NAND(ENT, TOB) -> ENB
XMb2 ENB TOB VDD VDD sg13_hv_pmos w=1u l=0.5u
XMb3 ENB ENT NB1 VSS sg13_hv_nmos w=1u l=0.5u
XMb4 NB1 TOB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMb5 EN ENB VDD VDD sg13_hv_pmos w=1u l=0.5u        ; EN
XMb6 EN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* output: 200 units at VBN, switched cascode to CELL
XMo NO VBN VSS VSS sg13_hv_nmos w=200u l=20u ng=200  ; 50 x IBIAS against bias's 4 diode units; one mismatch draw
XMoc CELL CG NO VSS sg13_hv_nmos w=50u l=1u ng=10    ; 100 nA/sq as the bias cascodes: the units at Vds ~0.25 V
* cascode gate: VC through a transmission gate while EN, VSS otherwise
XMgn VC EN CG VSS sg13_hv_nmos w=1u l=0.5u
XMgp VC ENB CG VDD sg13_hv_pmos w=1u l=0.5u
XMgo CG ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
* VC: 25 nA (unit at VBN, cascoded, switched by EN) -> PMOS diode VPC -> 25 nA into the stack
* A local copy of VBNC keeps the step's gate charge off the shared line.
XMv1 VV1 VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMv2 VV2 VBNC VV1 VSS sg13_hv_nmos w=1u l=4u
XMv3 VPC EN VV2 VSS sg13_hv_nmos w=1u l=0.5u
XMv4 VPC VPC VDD VDD sg13_hv_pmos w=1u l=20u
XMv5 VPC EN VDD VDD sg13_hv_pmos w=1u l=0.5u        ; VPC to VDD while EN = 0
XMv6 VC VPC VDD VDD sg13_hv_pmos w=1u l=20u
XMv7 VC VC VSS VSS sg13_hv_nmos w=1u l=160u     ; 25 nA at 1/160, the VBNC generator's density: VC = VBNC
* timer: 6.25 nA (4 units in series at VBN, one gate, cascoded, switched by ENT) -> VPL
* diode of 32 PMOS units (195 pA a unit, weak inversion) -> one unit into an NMOS diode VNT
* of 10 units (19.5 pA a unit) -> one NMOS unit discharges CT, precharged to VDD.
* Divide by unit counts, exact in weak inversion: one long device came out 2x weak.
XMt1 TT1 VBN VSS VSS sg13_hv_nmos w=1u l=80u
XMt2 TT2 VBNC TT1 VSS sg13_hv_nmos w=1u l=4u
XMt3 VPL ENT TT2 VSS sg13_hv_nmos w=1u l=0.5u
XMt4 VPL VPL VDD VDD sg13_hv_pmos w=32u l=20u ng=32
XMt5 VPL ENT VDD VDD sg13_hv_pmos w=1u l=0.5u       ; VPL to VDD while ENT = 0
XMt6 VNT VPL VDD VDD sg13_hv_pmos w=1u l=20u        ; 195 pA
XMt7 VNT VNT VSS VSS sg13_hv_nmos w=10u l=20u ng=10 ; 10 units
XMt8 VNT ENTB VSS VSS sg13_hv_nmos w=1u l=0.5u      ; VNT to VSS while ENT = 0
XMt9 CT VNT VSS VSS sg13_hv_nmos w=1u l=20u         ; 19.5 pA out of CT (IBIAS / 5120)
* Top plate on VDD: with it on CT (idle at VDD), ngspice crawled at ss_0C. Across VDD - CT
* a supply step also leaves the detector's Vsg alone.
XCt VDD CT cap_cmim w=51.6u l=51.6u                 ; 4.0 pF
CPct CT VSS 60f                                     ; bottom-plate parasitic (estimate)
XMt10 CT ENT VDD VDD sg13_hv_pmos w=1u l=2u         ; precharge while ENT = 0; long: little off-current hot
* detector: trips when VDD - CT reaches VDD - VBP (0.82 V at tt), after
* 4.07 pF x 0.82 V / 19.5 pA = 171 ms
XMd1 DET CT VDD VDD sg13_hv_pmos w=1u l=80u         ; the density of a unit at VBP
XMd2 DET ENT DD1 VSS sg13_hv_nmos w=1u l=0.5u
XMd3 DD1 VBN VSS VSS sg13_hv_nmos w=1u l=80u        ; 6.25 nA
XMd4 DET ENTB VSS VSS sg13_hv_nmos w=1u l=0.5u      ; DET low while ENT = 0
XMd5 TOB DET VDD VDD sg13_hv_pmos w=1u l=4u         ; TOB = !DET (long: DET crosses
XMd6 TOB DET VSS VSS sg13_hv_nmos w=1u l=8u         ; mid-rail in ~1 ms, little crowbar)
XMd9 DET TOB VDD VDD sg13_hv_pmos w=1u l=4u         ; hysteresis: once TOB falls, DET snaps high
XMd7 TO TOB VDD VDD sg13_hv_pmos w=1u l=0.5u        ; TO = DET, buffered
XMd8 TO TOB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* wire loads, 5 fF a net (estimate); they also keep inner nodes from floating at start-up
XCw_ENTB ENTB VSS cparasitic c=5f
XCw_NA1 NA1 VSS cparasitic c=5f
XCw_ENT ENT VSS cparasitic c=5f
XCw_ENB ENB VSS cparasitic c=5f
XCw_TOB TOB VSS cparasitic c=5f
XCw_NB1 NB1 VSS cparasitic c=5f
XCw_EN EN VSS cparasitic c=5f
XCw_NO NO VSS cparasitic c=5f
XCw_CG CG VSS cparasitic c=5f
XCw_VC VC VSS cparasitic c=5f
XCw_VV1 VV1 VSS cparasitic c=5f
XCw_VV2 VV2 VSS cparasitic c=5f
XCw_VPC VPC VSS cparasitic c=5f
XCw_TT1 TT1 VSS cparasitic c=5f
XCw_TT2 TT2 VSS cparasitic c=5f
XCw_VPL VPL VSS cparasitic c=5f
XCw_VNT VNT VSS cparasitic c=5f
XCw_CT CT VSS cparasitic c=5f
XCw_DET DET VSS cparasitic c=5f
XCw_DD1 DD1 VSS cparasitic c=5f
XCw_TO TO VSS cparasitic c=5f
.ends stepgen
