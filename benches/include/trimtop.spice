* trimtop: the top level's analog blocks for the trim bench
.subckt trimtop VDD VSS VDDD CELL IBIAS PD_N TRIMM EN2 STEP T1R T2R B1C B2C CX MUXV HALF
+ TR5 TR4 TR3 TR2 TR1 TR0 CKL OUT VZ VZT T1 T2 VR Q
* Keep the top level's instance order: ngspice draws mismatch in netlist order, so a seed
* then gives the top level's die up to vgood. The control bits are ports at VDD levels.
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
xls VDD VDDD VSS CKL VGOOD CMPCK lvlshift    ; the comparator's clock only, at VDDD levels (CKL)
.ends trimtop
