* stepgen: the 5 uA load step on CELL, a switched cascode NMOS mirror 50:1 from IBIAS, with
* a clock-independent time-out (cells/stepgen.spice)
* Mirror: 200 units (one device w=200u l=20u, ng=200: 1 um fingers like the unit
* w=1u l=20u, one mismatch draw) at VBN against the 4 units of the IBIAS diode: 50 x 100 nA
* = 5 uA. sigma: 13 /V x 7 mV um / sqrt(80 um^2) = 1.0 % (the diode's units dominate).
* Cascode w=50u l=1u, ng=10 (100 nA/sq, the density of the bias cascodes, at a fifth of the
* gate area of w=200u l=4u), switched at its gate CG: VC when the step is on, VSS when off.
* VC comes from a local diode (25 nA into w=1u l=160u, the density of bias's VBNC
* generator), so VC = VBNC without loading the shared line with the step's gate charge.
* The mirror's units then sit at Vds ~ 0.25 V like the IBIAS diode's. (A first stack at
* ~1.35 V left them at 0.6 V: +0.8 % at tt, +1.0 % at ss from the hv output conductance,
* step bench.) The local branches (25 nA each) run only while the step is on.
* Mismatch: 4.91 to 5.09 uA over 10 samples at tt (step bench), almost all from the
* bias cell's 4 diode units; a larger diode there would widen the margin to +-2 %.
* Time-out (DR-8): while STEP = 1 (and PD_N = 1), 19.5 pA (IBIAS / 5120, by unit counts)
* discharges CT from VDD. The 4 pF cap_cmim sits across VDD - CT (top plate on VDD, bottom
* plate on CT, with its ~60 fF bottom-plate parasitic to VSS), so the same charge law holds
* with VDD as the reference: a PMOS detector trips when VDD - CT reaches VDD - VBP (0.82 V
* at tt): t = (C + C_par) x (VDD - VBP) / I ~ 170 ms. Its output TO ends the step; CT
* keeps falling, so TO holds until STEP goes low, which precharges CT to VDD again and turns
* the local branches off (no current beyond leakage while STEP = 0). (A latch pulling CT
* to VSS made the trip regenerative and stalled ngspice at ss; it is not needed. A weak
* PMOS from TOB onto DET makes the trip snap, so the gates after it see a fast edge.)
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
XMo NO VBN VSS VSS sg13_hv_nmos w=200u l=20u ng=200
XMoc CELL CG NO VSS sg13_hv_nmos w=50u l=1u ng=10
* cascode gate: VC through a transmission gate while EN, VSS otherwise
XMgn VC EN CG VSS sg13_hv_nmos w=1u l=0.5u
XMgp VC ENB CG VDD sg13_hv_pmos w=1u l=0.5u
XMgo CG ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
* VC: 25 nA (unit at VBN, cascoded, switched by EN) -> PMOS diode VPC -> 25 nA into the stack
XMv1 VV1 VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMv2 VV2 VBNC VV1 VSS sg13_hv_nmos w=1u l=4u
XMv3 VPC EN VV2 VSS sg13_hv_nmos w=1u l=0.5u
XMv4 VPC VPC VDD VDD sg13_hv_pmos w=1u l=20u
XMv5 VPC EN VDD VDD sg13_hv_pmos w=1u l=0.5u        ; VPC to VDD while EN = 0
XMv6 VC VPC VDD VDD sg13_hv_pmos w=1u l=20u
XMv7 VC VC VSS VSS sg13_hv_nmos w=1u l=160u     ; 25 nA at W/L 1/160: the VBNC generator's
*                                                 density (6.25 nA at 1/640), so VC = VBNC
* timer: 6.25 nA (4 units in series at VBN, one gate, cascoded, switched by ENT) -> VPL
* diode of 32 PMOS units (195 pA a unit, weak inversion) -> one unit into an NMOS diode VNT
* of 10 units (19.5 pA a unit) -> one NMOS unit discharges CT, precharged to VDD.
* All three ratios are unit counts (exact in weak inversion); a single long device
* (w=1u l=200u for 1/10) came out 2x weaker than its W/L and far off over corners.
XMt1 TT1 VBN VSS VSS sg13_hv_nmos w=1u l=80u
XMt2 TT2 VBNC TT1 VSS sg13_hv_nmos w=1u l=4u
XMt3 VPL ENT TT2 VSS sg13_hv_nmos w=1u l=0.5u
XMt4 VPL VPL VDD VDD sg13_hv_pmos w=32u l=20u ng=32
XMt5 VPL ENT VDD VDD sg13_hv_pmos w=1u l=0.5u       ; VPL to VDD while ENT = 0
XMt6 VNT VPL VDD VDD sg13_hv_pmos w=1u l=20u        ; 195 pA
XMt7 VNT VNT VSS VSS sg13_hv_nmos w=10u l=20u ng=10 ; 10 units
XMt8 VNT ENTB VSS VSS sg13_hv_nmos w=1u l=0.5u      ; VNT to VSS while ENT = 0
XMt9 CT VNT VSS VSS sg13_hv_nmos w=1u l=20u         ; 19.5 pA out of CT
* Top plate on VDD: with it on CT (idle at VDD), ngspice crawled at ss_0C (over 10 min
* for 3 ms of the block). Across VDD - CT a supply step also leaves the detector's Vsg alone.
XCt VDD CT cap_cmim w=51.6u l=51.6u                 ; 4.0 pF
CPct CT VSS 60f                                     ; bottom-plate parasitic (estimate)
XMt10 CT ENT VDD VDD sg13_hv_pmos w=1u l=2u         ; precharge to VDD while ENT = 0 (long:
*                                                     little off-current into CT when hot)
* detector: a PMOS w=1u l=80u (gate CT) against 6.25 nA (NMOS w=1u l=80u at VBN): the
* density of a unit at VBP, so it trips when VDD - CT reaches VDD - VBP (0.82 V at tt):
* t = 4.07 pF x 0.82 V / 19.5 pA = 171 ms (step bench: 175 ms at tt, 212 at ss_0C, 144 at
* ff_70C).
XMd1 DET CT VDD VDD sg13_hv_pmos w=1u l=80u
XMd2 DET ENT DD1 VSS sg13_hv_nmos w=1u l=0.5u
XMd3 DD1 VBN VSS VSS sg13_hv_nmos w=1u l=80u
XMd4 DET ENTB VSS VSS sg13_hv_nmos w=1u l=0.5u      ; DET low while ENT = 0
XMd5 TOB DET VDD VDD sg13_hv_pmos w=1u l=4u         ; TOB = !DET (long: DET crosses
XMd6 TOB DET VSS VSS sg13_hv_nmos w=1u l=8u         ; mid-rail in ~1 ms, little crowbar)
XMd9 DET TOB VDD VDD sg13_hv_pmos w=1u l=4u         ; hysteresis: once TOB falls, DET snaps high
XMd7 TO TOB VDD VDD sg13_hv_pmos w=1u l=0.5u        ; TO = DET, buffered
XMd8 TO TOB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* estimated wire loads: 5 fF a net (a few tens of um of Metal1/Metal2; kit cparasitic).
* They also give every node some capacitance: without them floating inner nodes stalled
* ngspice's time step while the bias starts (9 of 15 tolerance/corner sets failed).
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
