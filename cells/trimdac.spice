* trimdac: 6-bit and half-LSB offset trim DAC
.subckt trimdac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC
* reference: 3.125 nA into the VDAC diode, so Iu = IBIAS / (4 x 8 x 46) = 68 pA
XMrc VDAC VBNC R8 VSS sg13_hv_nmos w=1u l=4u       ; cascode
XMr R8 VBN VSS VSS sg13_hv_nmos w=1u l=158u        ; 8 units in series, one gate: from VBN in one mirror stage
XMd VDAC VDAC VDD VDD sg13_hv_pmos w=92u l=20u ng=46  ; 46 units w=2u l=20u, 3.125 nA: LSB window
XMpd VDAC PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u      ; VDAC to VDD in power-down
* Each bit's source is one instance of 2^k units (one mismatch draw a bit), steered by NMOS
* switches into the pair drains (~0.65 V): into TRIMP when the bit is 1, TRIMN when 0.
* Unit sigma 1.9 % (2u/20u, 0.71 mV): the code 31 to 32 step has sigma ~0.15 LSB.
* bit 5: 32 units, 2128 pA
XMi5p TRIM5B TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi5n TRIM5B TRIM5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs5 S5 VDAC VDD VDD sg13_hv_pmos w=64u l=20u ng=32
XMp5 S5 TRIM5 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn5 S5 TRIM5B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* bit 4: 16 units, 1064 pA
XMi4p TRIM4B TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi4n TRIM4B TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs4 S4 VDAC VDD VDD sg13_hv_pmos w=32u l=20u ng=16
XMp4 S4 TRIM4 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn4 S4 TRIM4B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* bit 3: 8 units, 532 pA
XMi3p TRIM3B TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi3n TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs3 S3 VDAC VDD VDD sg13_hv_pmos w=16u l=20u ng=8
XMp3 S3 TRIM3 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn3 S3 TRIM3B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* bit 2: 4 units, 266 pA
XMi2p TRIM2B TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi2n TRIM2B TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs2 S2 VDAC VDD VDD sg13_hv_pmos w=8u l=20u ng=4
XMp2 S2 TRIM2 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn2 S2 TRIM2B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* bit 1: 2 units, 133 pA
XMi1p TRIM1B TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi1n TRIM1B TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs1 S1 VDAC VDD VDD sg13_hv_pmos w=4u l=20u ng=2
XMp1 S1 TRIM1 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn1 S1 TRIM1B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* bit 0: 1 unit, 66 pA
XMi0p TRIM0B TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u
XMi0n TRIM0B TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMs0 S0 VDAC VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMp0 S0 TRIM0 TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMn0 S0 TRIM0B TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* HALF: half a unit, 33 pA
XMihp HALFB HALF VDD VDD sg13_hv_pmos w=1u l=0.5u
XMihn HALFB HALF VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMsh SH VDAC VDD VDD sg13_hv_pmos w=2u l=40u       ; two units in series
XMph SH HALF TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMnh SH HALFB TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* wire loads, 5 fF a net (estimate); they also keep inner nodes from floating at start-up
XCw_VDAC VDAC VSS cparasitic c=5f
XCw_R8 R8 VSS cparasitic c=5f
XCw_TRIM5B TRIM5B VSS cparasitic c=5f
XCw_S5 S5 VSS cparasitic c=5f
XCw_TRIM4B TRIM4B VSS cparasitic c=5f
XCw_S4 S4 VSS cparasitic c=5f
XCw_TRIM3B TRIM3B VSS cparasitic c=5f
XCw_S3 S3 VSS cparasitic c=5f
XCw_TRIM2B TRIM2B VSS cparasitic c=5f
XCw_S2 S2 VSS cparasitic c=5f
XCw_TRIM1B TRIM1B VSS cparasitic c=5f
XCw_S1 S1 VSS cparasitic c=5f
XCw_TRIM0B TRIM0B VSS cparasitic c=5f
XCw_S0 S0 VSS cparasitic c=5f
XCw_HALFB HALFB VSS cparasitic c=5f
XCw_SH SH VSS cparasitic c=5f
.ends trimdac
