* bias: the bias lines VBN, VBNC, VBP, VBPC from IBIAS
.subckt bias VDD VSS IBIAS PD_N VBN VBNC VBP VBPC
* PD_N inverter, PDB high in power-down
XMpi PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
XMni PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* power-down clamps
XMcn1 IBIAS PDB VSS VSS sg13_hv_nmos w=1u l=0.5u   ; IBIAS pin to VSS
XMcn3 VBN PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMcn2 VBNC PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMcp1 VBP PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
XMcp2 VBPC PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u
* reference diode: 4 units, each with its own cascode
XMvbn IBIAS PD_N VBN VSS sg13_hv_nmos w=1u l=0.5u  ; pass gate: VBN taps the pin (no DC current)
* Start-up path: this diode carries IBIAS until VBNC is up and the cascodes conduct. What
* it carries later still flows through the units, so VBN does not move.
XMst IBIAS IBIAS NS VSS sg13_hv_nmos w=1u l=4u
XMc1 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u       ; cascode units
XMc2 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc3 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMc4 IBIAS VBNC NS VSS sg13_hv_nmos w=1u l=4u
XMu1 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u         ; reference units, 25 nA each (gm/Id 13 /V at tt)
XMu2 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu3 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
XMu4 NS VBN VSS VSS sg13_hv_nmos w=1u l=20u
* Every other line follows from VBN with no loop, so there is no second stable state.
* A stack of n units in series is drawn as one gate of n x 20 um: as series instances,
* their floating inner nodes stopped ngspice while the bias started.
* VBPC generator
XMgn VBPC VBN VSS VSS sg13_hv_nmos w=1u l=80u       ; 4 units in series: 6.25 nA, no cascode needed
XMgp VBPC VBPC VDD VDD sg13_hv_pmos w=1u l=180u     ; VDD - VBPC = 0.93 V, a cascode's Vsg + 0.25 V
* VBNC generator, mirrored from the VBPC diode
XMrp VBNC VBPC VDD VDD sg13_hv_pmos w=1u l=180u     ; 6.25 nA
XMdn VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=640u     ; VBNC = 0.89 V: 0.25 V of Vds under each cascode
* VBP branch, uncascoded so that VBP settles on its own at wake-up; both lengths are
* trimmed for the missing cascodes
XMbn VBP VBN VSS VSS sg13_hv_nmos w=1u l=79.5u      ; 4 units in series: 6.25 nA
XMpu VBP VBP VDD VDD sg13_hv_pmos w=1u l=78u        ; 4 units in series, so a unit at VBP carries 25 nA
* decoupling, 1 pF a line: holds the lines against switched loads and tames the start-up
XCbn IBIAS VSS cap_cmim w=25.8u l=25.8u       ; on the pin side of the pass gate
XCbnc VBNC VSS cap_cmim w=25.8u l=25.8u
XCbp VDD VBP cap_cmim w=25.8u l=25.8u
XCbpc VDD VBPC cap_cmim w=36.5u l=36.5u       ; 2 pF: VBPC must not fall ahead of VBP
* wire loads, 5 fF a net (estimate); they also keep inner nodes from floating at start-up
XCw_PDB PDB VSS cparasitic c=5f
XCw_NS NS VSS cparasitic c=5f
.ends bias
