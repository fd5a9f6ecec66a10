* bias: the bias lines VBN, VBNC, VBP, VBPC of cabimon, from IBIAS (cells/bias.spice)
* IBIAS = 100 nA, pushed into the pin from VDD by the chip's reference, goes into a
* cascoded NMOS diode of 4 unit devices (sg13_hv_nmos w=1u l=20u, 25 nA a unit, inversion
* level about 10 at tt: gm/Id = 13 /V against 28.6 /V in weak inversion). Each unit has its
* own cascode w=1u l=4u at VBNC; the diode's gate is its top node, so VBN is the IBIAS pin
* (tapped through a silicided poly link). Every other line follows from VBN with no loop,
* so there is no second stable state and no start-up circuit:
*   VBN -> VBPC generator (6.25 nA) -> VBNC generator (6.25 nA, mirrored from the VBPC
*   stack) -> VBP branch (6.25 nA, cascoded on both sides).
* Series-parallel association: N units in series with one gate act as one device of
* W/(N*L), so 4 units in series at VBN carry 25/4 = 6.25 nA, and a PMOS diode of 4 units in
* series at 6.25 nA sets the VBP at which one unit w=1u l=20u carries 25 nA.
* Cascode gates: an hv unit at 25 nA is saturated (99.7 %) from |Vds| = 0.2 V, so
*   VBNC = Vgs(w1/l4 at 25 nA, source at 0.25 V) + 0.25 V = 0.89 V (window about
*     0.8..1.15 V: the reference's cascode must stay saturated under VBN = 0.65 V), and
*   VDD - VBPC = Vsg(w1/l4 at 25 nA) + 0.25 V = 0.93 V,
* each the Vgs of a long diode at 6.25 nA: NMOS W/L = 1/640 (4 x w=1u l=160u in series),
* PMOS W/L = 1/180 (2 x w=1u l=90u); both track the hv thresholds over the corners
* (measured VBNC - VBN = 0.23..0.25 V and VBPC 0.93 V below VDD at tt, ss and ff).
* (Stacks of 32 and 9 w=1u l=20u units did the same but broke ngspice's operating point.)
* Current besides IBIAS: 3 x 6.25 nA = 19 nA at tt.
* PD_N = 0 (power-down): the IBIAS pin, VBN and VBNC clamped to VSS, VBP and VBPC to VDD;
* every branch then has Vgs = 0 and only leaks.
.subckt bias VDD VSS IBIAS PD_N VBN VBNC VBP VBPC
* PD_N inverter (static CMOS, VDD domain): PDB = 1 in power-down
XMpi PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
XMni PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* power-down clamps
XMcn1 IBIAS PDB VSS VSS sg13_hv_nmos w=1u l=0.5u   ; IBIAS pin to VSS
XMcn3 VBN PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMcn2 VBNC PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMcp1 VBP PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
XMcp2 VBPC PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
* reference diode: 4 units + 4 cascodes; their gate line VBN taps the pin through an NMOS
* pass gate that opens in power-down (it carries no DC current, so VBN = V(IBIAS))
XMvbn IBIAS PD_N VBN VSS sg13_hv_nmos w=1u l=0.5u  ; pass gate: VBN taps the pin (no DC current)
* start-up clamp: until VBNC is up the reference's cascodes are off and the pin would rise
* to the reference's compliance; three NMOS diodes (w=1u l=10u) hold it near 2 V, and leak
* under 0.1 pA at 0.65 V.
XMst1 IBIAS IBIAS ST1 VSS sg13_hv_nmos w=1u l=10u
XMst2 ST1 ST1 ST2 VSS sg13_hv_nmos w=1u l=10u
XMst3 ST2 ST2 VSS VSS sg13_hv_nmos w=1u l=10u
XMc1 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u       ; cascode units
XMc2 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc3 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc4 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMu1 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u         ; reference units, 25 nA each
XMu2 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu3 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu4 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
* VBPC generator: 4 NMOS units in series at VBN sink 6.25 nA (no cascode: an hv unit's
* current rises 2 % over 2 V of Vds, which moves VBPC by about a millivolt) from the PMOS
* diode W/L = 1/180.
XMgn1 VBPC VBN NP1 VSS sg13_hv_nmos w=1u l=20u
XMgn2 NP1 VBN NP2 VSS sg13_hv_nmos w=1u l=20u
XMgn3 NP2 VBN NP3 VSS sg13_hv_nmos w=1u l=20u
XMgn4 NP3 VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMgp1 NQ1 VBPC VDD VDD sg13_hv_pmos w=1u l=90u
XMgp2 VBPC VBPC NQ1 VDD sg13_hv_pmos w=1u l=90u
* VBNC generator: a replica of the VBPC diode sources 6.25 nA into the NMOS diode
* W/L = 1/640.
XMrp1 NR1 VBPC VDD VDD sg13_hv_pmos w=1u l=90u
XMrp2 VBNC VBPC NR1 VDD sg13_hv_pmos w=1u l=90u
XMdn1 VBNC VBNC NS1 VSS sg13_hv_nmos w=1u l=160u
XMdn2 NS1 VBNC NS2 VSS sg13_hv_nmos w=1u l=160u
XMdn3 NS2 VBNC NS3 VSS sg13_hv_nmos w=1u l=160u
XMdn4 NS3 VBNC VSS VSS sg13_hv_nmos w=1u l=160u
* VBP branch: 4 NMOS units in series at VBN, cascoded at VBNC, sink 6.25 nA from a
* cascoded PMOS diode of 4 units in series (gate VBP tied to the cascode's drain): every
* PMOS unit w=1u l=20u at VBP, cascoded at VBPC, carries 25 nA.
XMbc VBP VBNC NB4 VSS sg13_hv_nmos w=1u l=4u
XMbn4 NB4 VBN NB3 VSS sg13_hv_nmos w=1u l=20u
XMbn3 NB3 VBN NB2 VSS sg13_hv_nmos w=1u l=20u
XMbn2 NB2 VBN NB1 VSS sg13_hv_nmos w=1u l=20u
XMbn1 NB1 VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMpc VBP VBPC NT4 VDD sg13_hv_pmos w=1u l=4u
XMpu4 NT4 VBP NT3 VDD sg13_hv_pmos w=1u l=20u
XMpu3 NT3 VBP NT2 VDD sg13_hv_pmos w=1u l=20u
XMpu2 NT2 VBP NT1 VDD sg13_hv_pmos w=1u l=20u
XMpu1 NT1 VBP VDD VDD sg13_hv_pmos w=1u l=20u
.ends bias
