* sh: sample-and-hold capacitors and switches
.subckt sh VDD VSS CELL T1 T2 T1R T2R B1C B2C CX VR
* ---- capacitors: C1 (T1/B1), C2 (T2/B2), Cx (TX/VSS), repeated units for matching
* unit 0.714 pF, top plate on the T side; C2:Cx = 7:13, so T2 = 0.35 VCELL in the voltage path
XC1_1 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_2 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_3 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_4 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_5 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_6 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_7 T1 B1 cap_cmim w=21.77u l=21.77u
XC2_1 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_2 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_3 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_4 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_5 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_6 T2 B2 cap_cmim w=21.77u l=21.77u
XC2_7 T2 B2 cap_cmim w=21.77u l=21.77u
XCX_1 TX VSS cap_cmim w=21.77u l=21.77u
XCX_2 TX VSS cap_cmim w=21.77u l=21.77u
XCX_3 TX VSS cap_cmim w=21.77u l=21.77u
XCX_4 TX VSS cap_cmim w=21.77u l=21.77u
XCX_5 TX VSS cap_cmim w=21.77u l=21.77u
XCX_6 TX VSS cap_cmim w=21.77u l=21.77u
XCX_7 TX VSS cap_cmim w=21.77u l=21.77u
XCX_8 TX VSS cap_cmim w=21.77u l=21.77u
XCX_9 TX VSS cap_cmim w=21.77u l=21.77u
XCX_10 TX VSS cap_cmim w=21.77u l=21.77u
XCX_11 TX VSS cap_cmim w=21.77u l=21.77u
XCX_12 TX VSS cap_cmim w=21.77u l=21.77u
XCX_13 TX VSS cap_cmim w=21.77u l=21.77u
CPB1 B1 VSS 0.5p  ; MIM bottom-plate parasitic to substrate, ~10 % of C1 (estimate)
CPB2 B2 VSS 0.5p  ; MIM bottom-plate parasitic to substrate, ~10 % of C2 (estimate)
CWT1 T1 VSS 13.5f ; estimated wire load of T1, plus 3.5 fF to match INP1's extra wire in the extracted core
CWT2 T2 VSS 12f   ; estimated wire load of T2, in C_T, plus 2 fF for mux's INN1 wire on T1
* T2's copy of the mux's on switch on T1, so both T nodes carry alike C_T (k_sh) and
* junctions: the cell's recovery in hold then moves T1 and T2 alike
XDT2 T2 VDD T2 VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
CWTX TX VSS 5f    ; estimated wire load of TX
CWR2 R2 VSS 5f    ; estimated wire load of R2
* ---- T1, T2 reset: minimum NMOS, two-inverter driver each
* Reset to VR, not VSS: every off switch on a held node has its gate 0.27 V below both ends.
XP11 T1RB T1R VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XN11 T1RB T1R VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XP12 G1R T1RB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XN12 G1R T1RB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS1R T1 G1R R1 VSS sg13_hv_nmos w=0.35u l=0.45u ng=1    ; minimum: injection ~0.1 mV on 5 pF
* T1's reset level R1, a copy of R2's switches held at VR, and a copy of T2D's load on
* G1R: both resets then open with alike gate edges and source sides, and their pedestals
* cancel in T2 - T1 (the reading's floor fell from -63 to -13 uV, floor sequence, tt)
XPT1c T1D G1R VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1     ; as XPT1
XNT1c T1D G1R VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; as XNT1
XR1V R1 VDD VR VSS sg13_hv_nmos w=0.35u l=0.45u ng=1     ; as XR2V, always on
XR1G R1 VSS VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1    ; as XR2G, always off
CWR1 R1 VSS 5f    ; as CWR2
XP21 T2RB T2R VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XN21 T2RB T2R VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XP22 G2R T2RB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XN22 G2R T2RB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS2R T2 G2R R2 VSS sg13_hv_nmos w=0.35u l=0.45u ng=1    ; as XS1R, so the injections cancel
* T2's reset level R2: VSS only while CX = 1 and the reset is on (the voltage path reads
* from VSS), VR otherwise, so the off reset's gate stays 0.27 V below R2
* T2D = NOT G2R, skewed to trip low: it rises only once XS2R is off, so R2 leaves VSS after.
XPT1 T2D G2R VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
XNT1 T2D G2R VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* GR2G = NOR(CXB2, T2D) = CX and reset on; GR2V = NOT GR2G
XPR3 GR2G CXB2 SR3 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XPR4 SR3 T2D VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XNR3 GR2G CXB2 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XNR4 GR2G T2D VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPR5 GR2V GR2G VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNR5 GR2V GR2G VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XR2V R2 GR2V VR VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XR2G R2 GR2G VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* ---- B1 to CELL: PMOS, gate low when B1C=1
XPB1 G1P B1C VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNB1 G1P B1C VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS1C B1 G1P CELL VDD sg13_hv_pmos w=1u l=0.45u ng=1    ; Vsg = CELL >= 2 V when on: ~10 kohm, 55 ns on 5.5 pF
* ---- B2: PMOS to CELL (gate GP2 low when B2C=1), NMOS to VSS (GN2 high when B2C=0)
* B2C is first squared by two inverters (B2I), so a slowly ramping bit reaches the NAND/NOR
* as a fast edge and neither gate sits half on.
* GP2 = NAND(B2I, GN2 off, delayed); GN2 = NOR(B2I, GP2 low, delayed): the switches are
* never on together
XPI1 B2B B2C VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNI1 B2B B2C VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPI2 B2I B2B VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNI2 B2I B2B VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPN1 GP2 B2I  VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XPN2 GP2 GN2D VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNN1 GP2 B2I  SN2 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
XNN2 SN2 GN2D VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
XPR1 GN2 B2I  SR2 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XPR2 SR2 GP2D VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XNR1 GN2 B2I  VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XNR2 GN2 GP2D VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* GP2 -> GP2D = NOT GP2 through three inverters; the first trips high (strong PMOS) so the
* NMOS to VSS waits until GP2 is near VDD and the PMOS switch is off even at CELL = 2.8 V
XPD1 GP2A GP2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XND1 GP2A GP2 VSS VSS sg13_hv_nmos w=0.35u l=2u ng=1
XPD2 GP2B GP2A VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND2 GP2B GP2A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPD3 GP2D GP2B VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND3 GP2D GP2B VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* GN2 -> GN2D = NOT GN2 through three inverters; the first trips low (strong NMOS) so the
* PMOS to CELL waits until GN2 is below the NMOS threshold
XPE1 GN2A GN2 VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
XNE1 GN2A GN2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPE2 GN2B GN2A VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNE2 GN2B GN2A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPE3 GN2D GN2B VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNE3 GN2D GN2B VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS2C B2 GP2 CELL VDD sg13_hv_pmos w=1u l=0.45u ng=1    ; B2 to CELL
XS2G B2 GN2 VSS VSS sg13_hv_nmos w=0.35u l=20u ng=1   ; B2 to VSS, slow (tau ~2 us): T2 dips < 0.1 V below VSS
* ---- TX: NMOS to T2 (GA high when CX=1), NMOS to VR (GB high when CX=0)
* GA = NOR(CXB2, GB delayed); GB = NOR(CXI, GA delayed); each delay chain starts with an
* inverter that trips low (strong NMOS), so a gate is seen off only below the NMOS threshold
* CX squared by three inverters: CXI = CX, CXB2 = NOT CX, with fast edges
XPX0 CXB CX VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNX0 CXB CX VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPX1 CXI CXB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNX1 CXI CXB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPX2 CXB2 CXI VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNX2 CXB2 CXI VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPA1 GA  CXB2 SA1 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XPA2 SA1 GBD VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XNA1 GA  CXB2 VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XNA2 GA  GBD VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPB1x GB CXI SB1 VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XPB2x SB1 GAD VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1
XNB1x GB CXI VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XNB2x GB GAD VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* GA -> GAD = GA delayed (non-inverted, two inverters, the first tripping low)
XPF1 GAA GA VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
XNF1 GAA GA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPF2 GAD GAA VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNF2 GAD GAA VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* GB -> GBD
XPG1 GBA GB VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
XNG1 GBA GB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPG2 GBD GBA VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XNG2 GBD GBA VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XSXT TX GA T2  VSS sg13_hv_nmos w=0.35u l=0.45u ng=1   ; Cx onto T2: minimum, on T2 (C_T)
XSXG TX GB VR VSS sg13_hv_nmos w=0.35u l=0.45u ng=1    ; Cx held at VR outside its phase
.ends sh
