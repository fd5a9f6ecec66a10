* bias: the bias lines VBN, VBNC, VBP, VBPC of cabimon, from IBIAS (cells/bias.spice)
* IBIAS = 100 nA, pushed into the pin from VDD by the chip's reference, goes into a
* cascoded NMOS diode of 4 unit devices (sg13_hv_nmos w=1u l=20u, 25 nA a unit, inversion
* level about 10 at tt: gm/Id = 13 /V against 28.6 /V in weak inversion). Each unit has its
* own cascode w=1u l=4u at VBNC; the diode's gate is its top node: VBN = V(IBIAS), tapped
* through a pass gate. Every other line follows from VBN with no loop, so there is no
* second stable state (a diode-connected bypass carries IBIAS until VBNC is up):
*   VBN -> VBPC generator (6.25 nA) -> VBNC generator (6.25 nA, mirrored from the VBPC
*   diode); VBN -> VBP branch (6.25 nA).
* Series-parallel association: N units in series with one gate act as one device of
* W/(N*L), so 4 units in series at VBN carry 25/4 = 6.25 nA, and a PMOS diode of 4 units in
* series at 6.25 nA sets the VBP at which one unit w=1u l=20u carries 25 nA.
* (The branch and line currents listed below are measured at tt_37C_3v1 unless marked.)
* Cascode gates: an hv unit at 25 nA is saturated (99.7 %) from |Vds| = 0.2 V, so
*   VBNC = Vgs(w1/l4 at 25 nA, source at 0.25 V) + 0.25 V = 0.89 V (window about
*     0.8..1.15 V: the reference's cascode must stay saturated under VBN = 0.65 V), and
*   VDD - VBPC = Vsg(w1/l4 at 25 nA) + 0.25 V = 0.93 V (2 pF on VBPC, 1 pF on the others),
* each the Vgs of a long diode at 6.25 nA: NMOS W/L = 1/640 (w=1u l=640u), PMOS W/L =
* 1/180 (w=1u l=180u); both track the hv thresholds over the corners (measured VBNC - VBN
* = 0.24..0.26 V, VDD - VBPC = 0.85..1.0 V at tt, ss, ff).
* Series stacks: every "n units in series" here is drawn as one gate of n x 20 um (the same
* W/L; the lengths below are trimmed to carry what the series units did). Written as
* series instances, their inner nodes float while the bias starts, and ngspice stopped
* with 'timestep too small' or lost the operating point.
* Current besides IBIAS: 3 x 6.25 nA = 19 nA at tt (measured 19.4 nA).
* The lines are decoupled with 1 pF each (cap_cmim).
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
* start-up path: until VBNC is up the cascodes are off and the pin would rise to the
* reference's compliance (the generators then overshoot, and ngspice stalled). A diode-
* connected NMOS from the pin to NS, in parallel with the cascodes, carries IBIAS then.
* Whatever it carries later still flows through the units, so VBN does not move.
XMst IBIAS IBIAS NS VSS sg13_hv_nmos w=1u l=4u
XMc1 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u       ; cascode units
XMc2 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc3 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc4 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMu1 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u         ; reference units, 25 nA each
XMu2 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu3 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu4 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
* VBPC generator: 4 NMOS units in series (w=1u l=80u) at VBN sink 6.25 nA (no cascode: an
* hv unit's current rises 2 % over 2 V of Vds, which moves VBPC by a millivolt) from the
* PMOS diode W/L = 1/180.
XMgn VBPC VBN VSS VSS sg13_hv_nmos w=1u l=80u
XMgp VBPC VBPC VDD VDD sg13_hv_pmos w=1u l=180u
* VBNC generator: a replica of the VBPC diode sources 6.25 nA into the NMOS diode
* W/L = 1/640.
XMrp VBNC VBPC VDD VDD sg13_hv_pmos w=1u l=180u
XMdn VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=640u
* VBP branch: 4 NMOS units in series at VBN (one gate w=1u l=79.5u) sink 6.25 nA from a
* PMOS diode w=1u l=78u (4 units in series): every PMOS unit w=1u l=20u at VBP, cascoded at
* VBPC, carries 25 nA (measured 24.99, 24.85, 25.10 nA at tt, ss, ff). Neither side is
* cascoded (each costs well under 1 %, taken out by the lengths): VBP must settle on its
* own at wake-up. Cascoded, VBP waited for VBNC, or ran free while VBPC was still high, and
* the inner nodes of the PMOS cascodes it feeds went astray (ngspice stalled).
XMbn VBP VBN VSS VSS sg13_hv_nmos w=1u l=79.5u
XMpu VBP VBP VDD VDD sg13_hv_pmos w=1u l=78u
* decoupling of the lines (cap_cmim 1 pF each, 25.8 x 25.8 um): holds them against what
* switched loads couple in, and tames the start-up (the fast VBPC generator overshot VBNC,
* and the pin node, with only femtofarads, stalled ngspice's time step)
XCbn IBIAS VSS cap_cmim w=25.8u l=25.8u       ; on the pin side of the pass gate
XCbnc VBNC VSS cap_cmim w=25.8u l=25.8u
XCbp VDD VBP cap_cmim w=25.8u l=25.8u
XCbpc VDD VBPC cap_cmim w=36.5u l=36.5u       ; 2 pF: VBPC must not fall ahead of VBP
* estimated wire loads: 5 fF a net (a few tens of um of Metal1/Metal2; kit cparasitic).
* They also give every node some capacitance: without them floating inner nodes stalled
* ngspice's time step while the bias starts (9 of 15 tolerance/corner sets failed).
XCw_PDB PDB VSS cparasitic c=5f
XCw_NS NS VSS cparasitic c=5f
.ends bias
