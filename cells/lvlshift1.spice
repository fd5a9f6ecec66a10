* lvlshift1: VDDL to VDD level shifter, 1 while VDDL is low
.subckt lvlshift1 VDD VDDL VSS IN VGOOD OUT
* input inverter on VDDL
XPI INB IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XNI INB IN VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
* latch, as in lvlshift: N1 is the VDD-level complement of IN
XN1 N1 IN  VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1   ; pull-down, wide to beat XP1 at ss
XN2 N2 INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XP1 N1 N2 VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1    ; weak cross-coupled pull-ups
XP2 N2 N1 VDD VDD sg13_hv_pmos w=0.35u l=2u ng=1
* safe gate: A = NAND(N1, VGOOD) = IN or not VGOOD
* Force 1, the logic's reset level of T1R and T2R, so that losing VDDL closes the T resets
* instead of opening them under a B switch that is still moving.
XPA A N1    VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XPB A VGOOD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XNA A  N1    S1  VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNB S1 VGOOD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* two inverters: OUT = A, driven as lvlshift drives its OUT
XPM AB A VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XNM AB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPO OUT AB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1   ; ~2 ns edges into the T reset gates
XNO OUT AB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
CWN1 N1 VSS 2f  ; estimated wire loads
CWN2 N2 VSS 2f
.ends lvlshift1
