* lvlshift: VDDL to VDD level shifter, 0 while VDDL is low
.subckt lvlshift VDD VDDL VSS IN VGOOD OUT
* input inverter on VDDL (hv devices, Vt ~0.7 V at ss: still > 0.35 V overdrive)
XPI INB IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XNI INB IN VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
* latch: N2 is the VDD-level copy of IN
XN1 N1 IN  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1   ; pull-down, wide to beat XP1 at ss (over 10x at VDDL 1.08 V)
XN2 N2 INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XP1 N1 N2 VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1    ; weak cross-coupled pull-ups
XP2 N2 N1 VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
* safe gate: A = NAND(N2, VGOOD), so OUT is 0 while VGOOD is low
XPA A N2    VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XPB A VGOOD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XNA A  N2    S1  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNB S1 VGOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* output driver: ~2 ns edges into a few hundred fF of switch gates
XPO OUT A VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XNO OUT A VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
CWN1 N1 VSS 2f  ; estimated wire loads
CWN2 N2 VSS 2f
.ends lvlshift
