* gmc_core: the Gm-C amplifier of cabimon: Gm1, Gm2, X (20 pF), NMOS follower to OUT
* (cells/gmc_core.spice)
* Loop: C_X dX/dt = Gm1 (INP1 - INN1) - Gm2 (INN2 - INP2); OUT = X - Vgs(follower).
* With INN2 = FB = OUT/20 and INP2 = VZT: OUT = 20 VZT + 20 (INP1 - INN1), pole
* f = A_SF Gm2 / (2 pi 20 C_X) = 0.8 x 65 nS / (2 pi 20 x 20 pF) = 21 Hz (DR-3).
* Signs (DR-1): raising INP1 or INP2 raises X; raising INN1 or INN2 lowers X.
* Trim ports (checked by simulation, see gmc_ota): TRIMP is the pair drain on the INN1
* side, TRIMN the drain on the INP1 side. A current pushed into TRIMP raises OUT, as raising
* INP1 does; one into TRIMN lowers it. (With a PMOS pair, a current into the INP1-side drain
* acts like a fall of INP1, so that drain is TRIMN.)
*
* gmc_ota: symmetrical OTA with a PMOS input pair whose gates sit near VSS.
* - Tail: 2 PMOS units (w=1u l=20u at VBP, 25 nA each) cascoded at VBPC: 50 nA, units in
*   strong inversion (if ~ 20) for matching (DR-7). EN_B = 0 closes the series switch.
* - Pair: w=2u l=28u, bulks at VDD (body effect raises |Vt|: source at 1.4 V with gates at
*   0 V, leaving ~0.75 V across the pair above the 0.65 V loads). 25 nA each at inversion
*   level ~ 14: gm = 260 nS a device; compression 1.5 % at +-60 mV differential (DR-2;
*   W/L = 1/10 gave 2.2 %, 1/20 gave 1.2 % with Gm = 57 nS). sigma(Vt) = 4.5 mV um /
*   sqrt(56 um^2) = 0.6 mV a device.
* - Loads: cascoded NMOS diodes (unit w=1u l=20u + cascode w=1u l=4u at VBNC, gate at the
*   top), so the unit's Vds (~0.25 V) matches the mirror units' Vds.
* - Series-parallel division: each diode (one unit) drives 4 units in series (W/(4L)):
*   1/4 of the pair current, with every unit near the same inversion level (strong
*   inversion, long L: DR-7). Gm = gm_pair / 4 = 65 nS. The DA side goes through a 1:1 PMOS
*   mirror of 4 series units per side (6.25 nA, if ~ 20), cascoded at VBPC.
* - Output: NMOS (DB side) and PMOS (DA side) cascoded sides, 6.25 nA each; rout ~ 1 TOhm.
.subckt gmc_ota VDD VSS INP INN OUT EN_B DA DB VBNC VBP VBPC
XMsw TV EN_B VDD VDD sg13_hv_pmos w=1u l=1u        ; tail switch (on when EN_B = 0)
XMt1 T1 VBP TV VDD sg13_hv_pmos w=1u l=20u         ; tail units, 25 nA each
XMt2 T1 VBP TV VDD sg13_hv_pmos w=1u l=20u
XMtc1 S VBPC T1 VDD sg13_hv_pmos w=1u l=4u         ; tail cascodes
XMtc2 S VBPC T1 VDD sg13_hv_pmos w=1u l=4u
XM1 DB INP S VDD sg13_hv_pmos w=2u l=28u           ; input pair, bulk at VDD
XM2 DA INN S VDD sg13_hv_pmos w=2u l=28u
XMdac DA VBNC NA1 VSS sg13_hv_nmos w=1u l=4u       ; cascoded diode loads
XMda NA1 DA VSS VSS sg13_hv_nmos w=1u l=20u
XMdbc DB VBNC NB1 VSS sg13_hv_nmos w=1u l=4u
XMdb NB1 DB VSS VSS sg13_hv_nmos w=1u l=20u
* DA side: 4 units in series (1/4) into the PMOS mirror, which sources into OUT
XMoac PD VBNC A4 VSS sg13_hv_nmos w=1u l=4u
XMoa4 A4 DA A3 VSS sg13_hv_nmos w=1u l=20u
XMoa3 A3 DA A2 VSS sg13_hv_nmos w=1u l=20u
XMoa2 A2 DA A1 VSS sg13_hv_nmos w=1u l=20u
XMoa1 A1 DA VSS VSS sg13_hv_nmos w=1u l=20u
XMpdc PD VBPC P4 VDD sg13_hv_pmos w=1u l=4u        ; PMOS mirror diode (gate PD)
XMpd4 P4 PD P3 VDD sg13_hv_pmos w=1u l=20u
XMpd3 P3 PD P2 VDD sg13_hv_pmos w=1u l=20u
XMpd2 P2 PD P1 VDD sg13_hv_pmos w=1u l=20u
XMpd1 P1 PD VDD VDD sg13_hv_pmos w=1u l=20u
XMpoc OUT VBPC Q4 VDD sg13_hv_pmos w=1u l=4u       ; PMOS output side
XMpo4 Q4 PD Q3 VDD sg13_hv_pmos w=1u l=20u
XMpo3 Q3 PD Q2 VDD sg13_hv_pmos w=1u l=20u
XMpo2 Q2 PD Q1 VDD sg13_hv_pmos w=1u l=20u
XMpo1 Q1 PD VDD VDD sg13_hv_pmos w=1u l=20u
* DB side: 4 units in series (1/4), sinking from OUT
XMobc OUT VBNC B4 VSS sg13_hv_nmos w=1u l=4u
XMob4 B4 DB B3 VSS sg13_hv_nmos w=1u l=20u
XMob3 B3 DB B2 VSS sg13_hv_nmos w=1u l=20u
XMob2 B2 DB B1 VSS sg13_hv_nmos w=1u l=20u
XMob1 B1 DB VSS VSS sg13_hv_nmos w=1u l=20u
.ends gmc_ota

* gmc_core: both OTAs, X, the follower, the switches.
* - Gm2 (EN2 = 0): tail switch open and its output transmission gate open (DR-12). Gm1
*   carries the same switch and gate, always closed, so that the two OTAs stay identical.
* - X: 4 x cap_cmim 56.2 x 56.2 um (4 x 4.74 pF = 19 pF: with A_SF = 0.77 measured, 19 pF
*   puts the pole at 21 Hz at tt), top plate (PLUS) on X, bottom plate on
*   VSS, so the bottom plate's own parasitic (~0.3 pF to substrate) is shorted; an estimated
*   50 fF of wiring on X stands for the top-plate routing.
* - Follower: NMOS w=4u l=2u, bulk at VSS (A_SF = 1/n ~ 0.8), 50 nA from 2 units at VBN
*   cascoded at VBNC, drain switched from VDD (open in power-down).
* - Power-down (PD_N = 0): X and OUT clamped to VSS; the bias lines are clamped by bias,
*   so no branch conducts.
.subckt gmc_core VDD VSS INP1 INN1 INP2 INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC
XMpi1 PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u    ; PD_N inverter: PDB = 1 in power-down
XMni1 PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMpi2 EN2B EN2 VDD VDD sg13_hv_pmos w=1u l=0.5u    ; EN2 inverter
XMni2 EN2B EN2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* Gm1: INP1, INN1 -> O1 -> X; pair drains are TRIMP (DA, INN1 side) and TRIMN (DB)
XG1 VDD VSS INP1 INN1 O1 VSS TRIMP TRIMN VBNC VBP VBPC gmc_ota
XMg1n O1 VDD X VSS sg13_hv_nmos w=1u l=0.5u        ; dummy gate, always closed
XMg1p O1 VSS X VDD sg13_hv_pmos w=1u l=0.5u
* Gm2: INP2 = VZT, INN2 = FB -> O2 -> (EN2) -> X
XG2 VDD VSS INP2 INN2 O2 EN2B DA2 DB2 VBNC VBP VBPC gmc_ota
XMg2n O2 EN2 X VSS sg13_hv_nmos w=1u l=0.5u        ; output gate, open when EN2 = 0
XMg2p O2 EN2B X VDD sg13_hv_pmos w=1u l=0.5u
* X: 20 pF MIM + wiring estimate
XCx1 X VSS cap_cmim w=56.2u l=56.2u
XCx2 X VSS cap_cmim w=56.2u l=56.2u
XCx3 X VSS cap_cmim w=56.2u l=56.2u
XCx4 X VSS cap_cmim w=56.2u l=56.2u
XCwx X VSS cparasitic c=50f
* follower and its sink
XMsd SD PDB VDD VDD sg13_hv_pmos w=2u l=0.5u       ; drain switch, open in power-down
XMsf SD X OUT VSS sg13_hv_nmos w=4u l=2u           ; follower, bulk at VSS
XMkc OUT VBNC K1 VSS sg13_hv_nmos w=1u l=4u        ; sink: 2 units (50 nA), cascoded
XMkc2 OUT VBNC K1 VSS sg13_hv_nmos w=1u l=4u
XMk1 K1 VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMk2 K1 VBN VSS VSS sg13_hv_nmos w=1u l=20u
* power-down clamps
XMcx X PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMco OUT PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends gmc_core
