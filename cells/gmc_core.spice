* gmc_core: the Gm-C amplifier of cabimon: Gm1, Gm2, X (20 pF), NMOS follower to OUT
* (cells/gmc_core.spice)
* Loop: C_X dX/dt = Gm1 (INP1 - INN1) - Gm2 (INN2 - INP2); OUT = X - Vgs(follower).
* With INN2 = FB = OUT/20 and INP2 = VZT: OUT = 20 VZT + 20 (INP1 - INN1), pole
* f = A_SF Gm2 / (2 pi 20 C_X) = 0.77 x 62.8 nS / (2 pi 20 x 18.4 pF) = 21 Hz (DR-3).
* Signs (DR-1): raising INP1 or INP2 raises X; raising INN1 or INN2 lowers X.
* Trim ports (checked by simulation, see gmc_ota): TRIMP is the pair drain on the INN1
* side, TRIMN the drain on the INP1 side. A current pushed into TRIMP raises OUT, as raising
* INP1 does; one into TRIMN lowers it. (With a PMOS pair, a current into the INP1-side drain
* acts like a fall of INP1, so that drain is TRIMN.)
*
* gmc_ota: symmetrical OTA with a PMOS input pair whose gates sit near VSS.
* - Tail: 2 PMOS units (w=2u l=40u at VBP, 25 nA each: the W/L of the bias unit w=1u l=20u
*   at four times its area, since the tail sets Gm1/Gm2) cascoded at VBPC: 50 nA, units in
*   strong inversion (if ~ 20) for matching (DR-7). EN_B = 0 closes the series switch;
*   EN_B = 1 opens it and parks the pair's sources at VSS (no floating node: ngspice found
*   no operating point of the voltage path with Gm2's inner nodes left floating).
* - Pair: w=1u l=14u (first cut had 2u/28u: its 56 um^2 of gate put ~0.15 pF on each T
*   node, k_sh = 0.97 and the gain 19.2 at tt, 18.9 at ff), bulks at VDD (body effect raises |Vt|: source at 1.4 V with gates at
*   0 V, leaving ~0.75 V across the pair above the 0.65 V loads). 25 nA each at inversion
*   level ~ 14: gm = 250 nS a device; compression 1.6 % at +-60 mV differential, 1.7 % at
*   ss_0C (DR-2; W/L = 1/10 gave 2.2 %, 1/13 gave 1.85 % at ss_0C, 1/20 gave 1.2 %). sigma(Vt) = 4.5 mV um /
*   sqrt(14 um^2) = 1.2 mV a device (pre-trim sigma 2.8 mV with the loads: core_dc, 30
*   samples, tt).
* - Loads: cascoded NMOS diodes (unit w=2u l=80u + cascode w=1u l=4u at VBNC, gate at the
*   top), so the unit's Vds (~0.25 V) matches the mirror units' Vds. A diode-connected
*   w=1u l=4u beside each cascode carries the pair's current while VBNC is still low at
*   wake-up (else the drains went to VDD); what it carries still flows through the unit.
* - Series-parallel division: each diode (one unit w=2u l=80u) drives the series
*   association of 4 units, W/(4L), here one gate w=2u l=320u: 1/4 of the pair current, with
*   both at the same inversion level (~20, long L: DR-7). Gm = gm_pair / 4 = 63 nS (tt).
*   Matching (R-2): at w=1u l=20u and w=1u l=80u each 4:1 mirror had ~1.75 mV of threshold
*   mismatch (7 mV um), sigma(Gm1/Gm2) ~1.4 %. Four times the area at the same W/L
*   (w=2u l=40u, l=160u) gave 0.92 % (core_dc, 30 samples, tt), over the 0.9 % budget; twice
*   that length (W/L halved, if ~20) gives 0.66 %: twice the area and a lower gm/Id. The
*   drains rise 60 mV (0.69 V at tt, 0.77 V at ss_0C_2v9: 0.67 V left across the pair).
*   The DA side goes through a 1:1 PMOS mirror w=2u l=160u a side (6.25 nA, if ~ 20, the
*   density of a unit at VBP), cascoded at VBPC.
*   (Written as 4 series instances w=1u l=20u, the stacks' floating inner nodes made
*   ngspice stop with 'timestep too small' while the bias starts, at most tolerance
*   settings; the single gate of the same W/L runs at all of them. Layout: one gate of
*   320 um, or 4 abutted units of 80 um with no contact between them, extracted as one
*   device.)
* - Output: NMOS (DB side) and PMOS (DA side) cascoded sides, 6.25 nA each; rout ~ 1 TOhm.
.subckt gmc_ota VDD VSS INP INN OUT EN_B DA DB VBNC VBP VBPC
XMsw TV EN_B VDD VDD sg13_hv_pmos w=1u l=1u        ; tail switch (on when EN_B = 0)
XMt1 S VBP TV VDD sg13_hv_pmos w=2u l=40u          ; tail units, 25 nA each (4x unit area)
XMt2 S VBP TV VDD sg13_hv_pmos w=2u l=40u
XMsc S EN_B VSS VSS sg13_hv_nmos w=0.35u l=1u      ; parks the pair's sources at VSS while off
XM1 DB INP S VDD sg13_hv_pmos w=1u l=14u           ; input pair, bulk at VDD
XM2 DA INN S VDD sg13_hv_pmos w=1u l=14u
XMdac DA VBNC NA1 VSS sg13_hv_nmos w=1u l=4u       ; cascoded diode loads
XMda NA1 DA VSS VSS sg13_hv_nmos w=2u l=80u        ; load unit, if ~20 for matching (R-2)
XMdbc DB VBNC NB1 VSS sg13_hv_nmos w=1u l=4u
XMdb NB1 DB VSS VSS sg13_hv_nmos w=2u l=80u
XMdas DA DA NA1 VSS sg13_hv_nmos w=1u l=4u         ; start-up bypasses of the cascodes: they
XMdbs DB DB NB1 VSS sg13_hv_nmos w=1u l=4u         ; hold the drains while VBNC is still low
* DA side: 4 units in series (1/4) into the PMOS mirror, which sources into OUT
XMoac PD VBNC A4 VSS sg13_hv_nmos w=1u l=4u
XMoa A4 DA VSS VSS sg13_hv_nmos w=2u l=320u       ; 4 load units in series: 1/4
XMpdc PD VBPC P4 VDD sg13_hv_pmos w=1u l=4u        ; PMOS mirror diode (gate PD)
XMpd P4 PD VDD VDD sg13_hv_pmos w=2u l=160u
XMpoc OUT VBPC Q4 VDD sg13_hv_pmos w=1u l=4u       ; PMOS output side
XMpo Q4 PD VDD VDD sg13_hv_pmos w=2u l=160u
* DB side: 4 units in series (1/4), sinking from OUT
XMobc OUT VBNC B4 VSS sg13_hv_nmos w=1u l=4u
XMob B4 DB VSS VSS sg13_hv_nmos w=2u l=320u       ; 4 load units in series: 1/4
* No estimated wire loads: the benches simulate the extracted layout (layout/gmc_core.tcl),
* whose wiring capacitance is on every node.
.ends gmc_ota

* gmc_core: both OTAs, X, the follower, the switches.
* - Gm2 (EN2 = 0): tail switch open and its output transmission gate open (DR-12). Gm1
*   carries the same switch and gate, always closed, so that the two OTAs stay identical.
* - X: 4 x cap_cmim 55.4 x 55.4 um (4 x 4.60 pF = 18.4 pF): with Gm = 62.8 nS and
*   A_SF = 0.77 (measured) this puts the pole at 21 Hz at tt. Top plate (PLUS) on X, bottom
*   plate on VSS, so the bottom plate's own parasitic (~0.3 pF to substrate) is shorted.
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
XMo2c O2 EN2B VSS VSS sg13_hv_nmos w=0.35u l=1u    ; parks Gm2's output at VSS while off
* X: 20 pF MIM
XCx1 X VSS cap_cmim w=55.4u l=55.4u
XCx2 X VSS cap_cmim w=55.4u l=55.4u
XCx3 X VSS cap_cmim w=55.4u l=55.4u
XCx4 X VSS cap_cmim w=55.4u l=55.4u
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
* No estimated wire loads: the benches simulate the extracted layout.
.ends gmc_core
