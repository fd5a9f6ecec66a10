* vref: zero reference VZ and Gm2's reference VZT
.subckt vref VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC
XMpi PDB PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u     ; PD_N inverter
XMni PDB PD_N VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMti TMB TRIMM VDD VDD sg13_hv_pmos w=1u l=0.5u    ; TRIMM inverter
XMtn TMB TRIMM VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* Iz, normal part: 5 nA; no cascodes (an inner node floated at start-up and stopped ngspice)
XMz1 VZ VBP VDD VDD sg13_hv_pmos w=1u l=100u          ; 5 units in series at VBP, one gate
* Iz, trim part: 25 nA while TRIMM = 1, so Iz = 30 nA, VZ = 0.6 V and VZT = 30 mV
XMsw Z2S TMB VDD VDD sg13_hv_pmos w=1u l=1u
XMz2 VZ VBP Z2S VDD sg13_hv_pmos w=1u l=20u           ; one unit
* power-down clamp
XMcl VZ PDB VSS VSS sg13_hv_nmos w=1u l=0.5u
* string: 20 units, VZ at the top, VZT one unit above VSS
* VZ = 20 VZT by unit count, as the divider's 19 + 1. rppd keeps VZ within +-15 %.
XR1 VZ N1 VSS rppd w=0.5u l=1946u       ; 1 Mohm, 3846 squares at 260 ohm/sq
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
XCz VZ VSS cap_cmim w=51.6u l=51.6u           ; 4.0 pF: the comparator's 10 fC kick is 2.5 mV, gone in 80 us
XCzt VZT VSS cap_cmim w=36.5u l=36.5u         ; 2.0 pF
* wire loads, 5 fF a net (estimate); they also keep inner nodes from floating at start-up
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
