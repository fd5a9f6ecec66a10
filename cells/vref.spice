* vref: the zero reference VZ and Gm2's reference VZT (cells/vref.spice)
* Iz from the bias lines into one string of 20 equal rppd units: VZ at the top, VZT one
* unit above VSS, so VZ = 20 VZT by unit count, the same ratio as the divider (19 + 1).
* Iz = 5 nA normally: one PMOS w=1u l=100u at VBP (5 units w=1u l=20u in series, as one
* gate: 25/5 nA); TRIMM = 1 adds one unit w=1u l=20u (25 nA) through a switch: Iz = 30 nA
* = 6 x 5 nA (trim at mid-range, DR-4): VZ = 0.6 V, VZT = 30 mV. No cascodes: VZ stays
* below 0.6 V, 2.3 V under VDD, where an hv unit's current moves 1 %/V; a cascode's inner
* node floated while the bias started and stalled ngspice.
* String: rppd (DR-9: +-10 % and +170 ppm/K, so VZ = 0.1 V +-15 % at every corner, against
* +-35 % for rhigh). Ru = 1 Mohm: 260 ohm/sq, w = 0.5 um (weff 0.506 um), l = 1946 um
* (1 Mohm = 3846 squares); 20 Mohm in all. The body terminal of each unit on VSS.
* Decoupling (cap_cmim, top plate on the node, bottom on VSS): C_VZ = 4 pF holds the
* comparator's kickback (10 fC -> 2.5 mV, gone in tau = 20 Mohm x 4 pF = 80 us); C_VZT =
* 2 pF (tau = 0.95 Mohm x 2 pF = 1.9 us). Settling after a change of TRIMM or power-up is
* set by the bias's start-up and these taus: well within 60 ms (measured below 1 ms).
* Power-down: VBP = VDD turns Iz off; VZ is also clamped to VSS.
.subckt vref VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC
XMpi PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u     ; PD_N inverter
XMni PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMti TMB TRIMM VDD VDD sg13_hv_pmos w=1u l=0.5u    ; TRIMM inverter
XMtn TMB TRIMM VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* Iz, normal part: 5 nA
XMz1 VZ VBP VDD VDD sg13_hv_pmos w=1u l=100u
* Iz, trim part: 25 nA while TRIMM = 1
XMsw Z2S TMB VDD VDD sg13_hv_pmos w=1u l=1u
XMz2 VZ VBP Z2S VDD sg13_hv_pmos w=1u l=20u
* power-down clamp
XMcl VZ PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
* string: 20 units, VZ at the top, VZT one unit above VSS
XR1 VZ N1 VSS rppd w=0.5u l=1946u
XR2 N1 N2 VSS rppd w=0.5u l=1946u
XR3 N2 N3 VSS rppd w=0.5u l=1946u
XR4 N3 N4 VSS rppd w=0.5u l=1946u
XR5 N4 N5 VSS rppd w=0.5u l=1946u
XR6 N5 N6 VSS rppd w=0.5u l=1946u
XR7 N6 N7 VSS rppd w=0.5u l=1946u
XR8 N7 N8 VSS rppd w=0.5u l=1946u
XR9 N8 N9 VSS rppd w=0.5u l=1946u
XR10 N9 N10 VSS rppd w=0.5u l=1946u
XR11 N10 N11 VSS rppd w=0.5u l=1946u
XR12 N11 N12 VSS rppd w=0.5u l=1946u
XR13 N12 N13 VSS rppd w=0.5u l=1946u
XR14 N13 N14 VSS rppd w=0.5u l=1946u
XR15 N14 N15 VSS rppd w=0.5u l=1946u
XR16 N15 N16 VSS rppd w=0.5u l=1946u
XR17 N16 N17 VSS rppd w=0.5u l=1946u
XR18 N17 N18 VSS rppd w=0.5u l=1946u
XR19 N18 VZT VSS rppd w=0.5u l=1946u
XR20 VZT VSS VSS rppd w=0.5u l=1946u
* decoupling
XCz VZ VSS cap_cmim w=51.6u l=51.6u           ; 4.0 pF
XCzt VZT VSS cap_cmim w=36.5u l=36.5u         ; 2.0 pF
* estimated wire loads: 5 fF a net (a few tens of um of Metal1/Metal2; kit cparasitic).
* They also give every node some capacitance: without them floating inner nodes stalled
* ngspice's time step while the bias starts (9 of 15 tolerance/corner sets failed).
XCw_PDB PDB VSS cparasitic c=5f
XCw_TMB TMB VSS cparasitic c=5f
XCw_Z2S Z2S VSS cparasitic c=5f
XCw_N1 N1 VSS cparasitic c=5f
XCw_N2 N2 VSS cparasitic c=5f
XCw_N3 N3 VSS cparasitic c=5f
XCw_N4 N4 VSS cparasitic c=5f
XCw_N5 N5 VSS cparasitic c=5f
XCw_N6 N6 VSS cparasitic c=5f
XCw_N7 N7 VSS cparasitic c=5f
XCw_N8 N8 VSS cparasitic c=5f
XCw_N9 N9 VSS cparasitic c=5f
XCw_N10 N10 VSS cparasitic c=5f
XCw_N11 N11 VSS cparasitic c=5f
XCw_N12 N12 VSS cparasitic c=5f
XCw_N13 N13 VSS cparasitic c=5f
XCw_N14 N14 VSS cparasitic c=5f
XCw_N15 N15 VSS cparasitic c=5f
XCw_N16 N16 VSS cparasitic c=5f
XCw_N17 N17 VSS cparasitic c=5f
XCw_N18 N18 VSS cparasitic c=5f
.ends vref
