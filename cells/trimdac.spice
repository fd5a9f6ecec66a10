* trimdac: 6-bit + half-LSB current-steering offset trim DAC on Gm1's pair drains
* (cells/trimdac.spice)
* Each bit's PMOS current source (32, 16, 8, 4, 2, 1 units; HALF: half a unit) is steered
* into TRIMP when its bit is 1 and into TRIMN when 0, so TRIMP + TRIMN is constant
* (63.5 units) and I(TRIMP) - I(TRIMN) = (2 code - 63 + (HALF ? 0.5 : -0.5)) Iu.
* A current into TRIMP raises OUT (see gmc_core), so a higher code raises OUT.
* Unit current, by series-parallel division of the bias:
*   8 NMOS units (w=1u l=20u) in series at VBN, cascoded at VBNC: 25 nA / 8 = 3.125 nA
*   (drawn as one gate w=1u l=158u, which carries what 8 series units do, trimmed so; see
*   gmc_core on series stacks in ngspice),
*   into a PMOS diode VDAC of 47 parallel units:                   3.125 nA / 47 = 66 pA,
*   so Iu = IBIAS / (4 x 8 x 47) = 100 nA / 1504 = 66 pA.
* Derived from VBN in one mirror stage rather than from VBP (VBP is itself VBN mirrored
* once): one mirror less and 7.6 nA in all instead of ~30 nA. Both lines are clamped in
* power-down, and VDAC is clamped to VDD as well, so the DAC is off with PD_N = 0.
* LSB at Gm1's input: one code moves the difference by 2 Iu, and a current into one pair
* drain is referred to the input by one pair device's gm (4 Gm = 250 nS at tt):
*   LSB = 2 x 66 pA / 250 nS = 0.53 mV by hand. The dac bench (no mismatch) gives 0.551,
*   0.521 and 0.591 mV at tt_37C_3v1, ss_0C_2v9 and ff_70C_3v3, range +-17.4, +-16.4 and
*   +-18.7 mV. The window is narrow (LSB <= 0.6 mV with 31.5 LSB >= 16 mV: 0.508..0.6 mV)
*   and the pair's gm/Id moves 13 % from ss_0C to ff_70C, so 47 units it is: 46 gave
*   0.604 mV at ff_70C_3v3 (dac bench), 48 put ss at 15.8 mV.
* Unit PMOS w=2u l=20u (weak inversion, if ~ 0.03): sigma(Vt) = 4.5 mV um / sqrt(40 um^2)
* = 0.71 mV, 1.9 % a unit, so the code-31/32 step has sigma ~ 0.15 LSB (DR-5).
* Each bit is one instance of 2^k fingers (one mismatch draw a bit, by its area); HALF is
* one unit of double length (w=2u l=40u: two units in series).
* Steering: NMOS switches (gates at 0 / VDD) into the pair drains, which sit at ~0.65 V.
.subckt trimdac VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC
* reference: 3.125 nA into the VDAC diode
XMrc VDAC VBNC R8 VSS sg13_hv_nmos w=1u l=4u       ; cascode
XMr R8 VBN VSS VSS sg13_hv_nmos w=1u l=158u        ; 8 units in series (see above)
XMd VDAC VDAC VDD VDD sg13_hv_pmos w=94u l=20u ng=47  ; 47 units w=2u l=20u, 3.125 nA: LSB window
XMpd VDAC PD_N VDD VDD sg13_hv_pmos w=1u l=0.5u      ; VDAC to VDD in power-down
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
XMsh SH VDAC VDD VDD sg13_hv_pmos w=2u l=40u
XMph SH HALF TRIMP VSS sg13_hv_nmos w=1u l=0.5u
XMnh SH HALFB TRIMN VSS sg13_hv_nmos w=1u l=0.5u
* estimated wire loads: 5 fF a net (a few tens of um of Metal1/Metal2; kit cparasitic).
* They also give every node some capacitance: without them floating inner nodes stalled
* ngspice's time step while the bias starts (9 of 15 tolerance/corner sets failed).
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
