* vgood: VDDL-good detector on the VDD side
.subckt vgood VDD VDDL VSS VGOOD
* stage 1: D low when VDDL is up
* No bias line: the three PMOS share VDD - VDDL, about 0.6 V each with VDDL up, so the
* good state draws subthreshold current only. The trip is near VDD/4 plus a Vt difference.
XP1 VDD A1 A1 VDD sg13_hv_pmos w=0.35u l=4u ng=1   ; diode 1 of the stack; l=4u sets the stack weak
XP2 A1  A2 A2 VDD sg13_hv_pmos w=0.35u l=4u ng=1   ; diode 2
XP3 A2 VDDL D VDD sg13_hv_pmos w=0.35u l=4u ng=1   ; driven by VDDL: off as VDDL rises
XN1 D  VDDL VSS VSS sg13_hv_nmos w=0.35u l=40u ng=1 ; long and narrow: raises the trip to ~0.6 V
* stage 2: X high when VDDL is up; its PMOS source one diode below VDD so that the partial
* high of D (VDD - 2 diodes) turns it off
XP5 VDD B1 B1 VDD sg13_hv_pmos w=0.35u l=4u ng=1
XP6 B1  D  X  VDD sg13_hv_pmos w=0.35u l=4u ng=1
XN6 X   D  VSS VSS sg13_hv_nmos w=0.35u l=4u ng=1
* stage 3 and 4: restore full levels and drive the shifters' NAND inputs (a few tens of fF)
XP7 Y X VDD VDD sg13_hv_pmos w=0.35u l=1u ng=1     ; X high is VDD - one diode at leakage
XN7 Y X VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XP8 VGOOD Y VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 ; output driver, ~1 ns into 100 fF
XN8 VGOOD Y VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
CWD D VSS 2f   ; estimated wire load
CWV VGOOD VSS 10f ; estimated wire load to the shifters
.ends vgood
