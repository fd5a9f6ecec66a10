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
* string: 61 units, VZ at the top, VZT three units above VSS
* VZ = (61/3) VZT by unit count, as the divider's 58 + 3. rppd keeps VZ within +-15 %.
XR1 VZ N1 VSS rppd w=0.5u l=649u       ; 333 kohm, 1282 squares at 260 ohm/sq; 20.3 Mohm in all
XR2 N1 N2 VSS rppd w=0.5u l=649u
XR3 N2 N3 VSS rppd w=0.5u l=649u
XR4 N3 N4 VSS rppd w=0.5u l=649u
XR5 N4 N5 VSS rppd w=0.5u l=649u
XR6 N5 N6 VSS rppd w=0.5u l=649u
XR7 N6 N7 VSS rppd w=0.5u l=649u
XR8 N7 N8 VSS rppd w=0.5u l=649u
XR9 N8 N9 VSS rppd w=0.5u l=649u
XR10 N9 N10 VSS rppd w=0.5u l=649u
XR11 N10 N11 VSS rppd w=0.5u l=649u
XR12 N11 N12 VSS rppd w=0.5u l=649u
XR13 N12 N13 VSS rppd w=0.5u l=649u
XR14 N13 N14 VSS rppd w=0.5u l=649u
XR15 N14 N15 VSS rppd w=0.5u l=649u
XR16 N15 N16 VSS rppd w=0.5u l=649u
XR17 N16 N17 VSS rppd w=0.5u l=649u
XR18 N17 N18 VSS rppd w=0.5u l=649u
XR19 N18 N19 VSS rppd w=0.5u l=649u
XR20 N19 N20 VSS rppd w=0.5u l=649u
XR21 N20 N21 VSS rppd w=0.5u l=649u
XR22 N21 N22 VSS rppd w=0.5u l=649u
XR23 N22 N23 VSS rppd w=0.5u l=649u
XR24 N23 N24 VSS rppd w=0.5u l=649u
XR25 N24 N25 VSS rppd w=0.5u l=649u
XR26 N25 N26 VSS rppd w=0.5u l=649u
XR27 N26 N27 VSS rppd w=0.5u l=649u
XR28 N27 N28 VSS rppd w=0.5u l=649u
XR29 N28 N29 VSS rppd w=0.5u l=649u
XR30 N29 N30 VSS rppd w=0.5u l=649u
XR31 N30 N31 VSS rppd w=0.5u l=649u
XR32 N31 N32 VSS rppd w=0.5u l=649u
XR33 N32 N33 VSS rppd w=0.5u l=649u
XR34 N33 N34 VSS rppd w=0.5u l=649u
XR35 N34 N35 VSS rppd w=0.5u l=649u
XR36 N35 N36 VSS rppd w=0.5u l=649u
XR37 N36 N37 VSS rppd w=0.5u l=649u
XR38 N37 N38 VSS rppd w=0.5u l=649u
XR39 N38 N39 VSS rppd w=0.5u l=649u
XR40 N39 N40 VSS rppd w=0.5u l=649u
XR41 N40 N41 VSS rppd w=0.5u l=649u
XR42 N41 N42 VSS rppd w=0.5u l=649u
XR43 N42 N43 VSS rppd w=0.5u l=649u
XR44 N43 N44 VSS rppd w=0.5u l=649u
XR45 N44 N45 VSS rppd w=0.5u l=649u
XR46 N45 N46 VSS rppd w=0.5u l=649u
XR47 N46 N47 VSS rppd w=0.5u l=649u
XR48 N47 N48 VSS rppd w=0.5u l=649u
XR49 N48 N49 VSS rppd w=0.5u l=649u
XR50 N49 N50 VSS rppd w=0.5u l=649u
XR51 N50 N51 VSS rppd w=0.5u l=649u
XR52 N51 N52 VSS rppd w=0.5u l=649u
XR53 N52 N53 VSS rppd w=0.5u l=649u
XR54 N53 N54 VSS rppd w=0.5u l=649u
XR55 N54 N55 VSS rppd w=0.5u l=649u
XR56 N55 N56 VSS rppd w=0.5u l=649u
XR57 N56 N57 VSS rppd w=0.5u l=649u
XR58 N57 VZT VSS rppd w=0.5u l=649u
XR59 VZT M1 VSS rppd w=0.5u l=649u
XR60 M1 M2 VSS rppd w=0.5u l=649u
XR61 M2 VSS VSS rppd w=0.5u l=649u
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
XCw_N19 N19 VSS cparasitic c=5f
XCw_N20 N20 VSS cparasitic c=5f
XCw_N21 N21 VSS cparasitic c=5f
XCw_N22 N22 VSS cparasitic c=5f
XCw_N23 N23 VSS cparasitic c=5f
XCw_N24 N24 VSS cparasitic c=5f
XCw_N25 N25 VSS cparasitic c=5f
XCw_N26 N26 VSS cparasitic c=5f
XCw_N27 N27 VSS cparasitic c=5f
XCw_N28 N28 VSS cparasitic c=5f
XCw_N29 N29 VSS cparasitic c=5f
XCw_N30 N30 VSS cparasitic c=5f
XCw_N31 N31 VSS cparasitic c=5f
XCw_N32 N32 VSS cparasitic c=5f
XCw_N33 N33 VSS cparasitic c=5f
XCw_N34 N34 VSS cparasitic c=5f
XCw_N35 N35 VSS cparasitic c=5f
XCw_N36 N36 VSS cparasitic c=5f
XCw_N37 N37 VSS cparasitic c=5f
XCw_N38 N38 VSS cparasitic c=5f
XCw_N39 N39 VSS cparasitic c=5f
XCw_N40 N40 VSS cparasitic c=5f
XCw_N41 N41 VSS cparasitic c=5f
XCw_N42 N42 VSS cparasitic c=5f
XCw_N43 N43 VSS cparasitic c=5f
XCw_N44 N44 VSS cparasitic c=5f
XCw_N45 N45 VSS cparasitic c=5f
XCw_N46 N46 VSS cparasitic c=5f
XCw_N47 N47 VSS cparasitic c=5f
XCw_N48 N48 VSS cparasitic c=5f
XCw_N49 N49 VSS cparasitic c=5f
XCw_N50 N50 VSS cparasitic c=5f
XCw_N51 N51 VSS cparasitic c=5f
XCw_N52 N52 VSS cparasitic c=5f
XCw_N53 N53 VSS cparasitic c=5f
XCw_N54 N54 VSS cparasitic c=5f
XCw_N55 N55 VSS cparasitic c=5f
XCw_N56 N56 VSS cparasitic c=5f
XCw_N57 N57 VSS cparasitic c=5f
XCw_M1 M1 VSS cparasitic c=5f
XCw_M2 M2 VSS cparasitic c=5f
.ends vref
