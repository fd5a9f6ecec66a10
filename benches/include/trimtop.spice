* trimtop: the top level's analog blocks in the top level's own instance order, for the trim
* bench. ngspice draws each device's mismatch from the sample's seed in netlist order, so
* a deck whose devices come in the same order as in the top level (build/xschem/cabimon.spice:
* bias, vref, stepgen, vrst, sh, mux, gmc_core, divider, trimdac, comparator, vgood, then the
* level shifters) draws the same die for every block up to vgood. The logic and 18 of the
* 19 level shifters are left out: the control bits arrive as ports at VDD levels, and only
* the comparator's clock comes through a shifter (CKL at VDDD levels, its die is not the
* top level's CMPCK shifter's, which only times the clock's edge).
.subckt trimtop VDD VSS VDDD CELL IBIAS PD_N TRIMM EN2 STEP T1R T2R B1C B2C CX MUXV HALF
+ TR5 TR4 TR3 TR2 TR1 TR0 CKL OUT VZ VZT T1 T2 VR Q
xbias VDD VSS IBIAS PD_N VBN VBNC VBP VBPC bias
xvref VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC vref
xstep VDD VSS CELL STEP PD_N VBN VBNC stepgen
xvr VDD VSS VBN VBNC VR vrst
xsh VDD VSS CELL T1 T2 T1R T2R B1C B2C CX VR sh
xmux VDD VSS T1 OUT INN1 MUXV VR mux
xgm VDD VSS T2 INN1 VZT FB OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB VSS divider
xdac VDD VSS TR5 TR4 TR3 TR2 TR1 TR0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC trimdac
xcmp VDD VDDD VSS OUT VZ CMPCK Q comparator
xvg VDD VDDD VSS VGOOD vgood
xls VDD VDDD VSS CKL VGOOD CMPCK lvlshift
.ends trimtop
