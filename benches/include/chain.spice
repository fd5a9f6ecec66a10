* chain: the amplifier's signal chain for the small-signal benches
.subckt chain VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5 TR4 TR3 TR2 TR1 TR0 CMPCK
+ INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS VR
* the top level's wiring, the control bits as ports
* MUXO-INN1 and FB-INN2 are the two loops' open ends: pass one net for both to close a loop.
xbias VDD VSS IBIAS PD_N VBN VBNC VBP VBPC bias
xvref VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC vref
xvr VDD VSS VBN VBNC VR vrst
xmux VDD VSS T1 OUT MUXO MUXV VR mux       ; MUXO: the mux's output
xgm VDD VSS INP1 INN1 VZT INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB VSS divider                   ; FB: the divider's tap
xdac VDD VSS TR5 TR4 TR3 TR2 TR1 TR0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC trimdac
xcmp VDD VDDD VSS OUT VZ CMPCK Q comparator
.ends
