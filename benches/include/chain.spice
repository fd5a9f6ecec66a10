* chain: the amplifier's signal chain for the small-signal benches (ac, stab, noise).
* The IP's own blocks as the top level wires them (bias, vref, the reset level vrst,
* gmc_core, divider, mux, trimdac, comparator on OUT and VZ), with the control bits as ports, so that a bench can
* hold them at static VDD levels and open the loop where it measures it: MUXO is the
* mux's output and INN1 Gm1's input; FB is the divider's tap and INN2 Gm2's input. A
* bench that wants the loop closed passes the same net for both.
.subckt chain VDD VSS VDDD PD_N TRIMM EN2 MUXV HALF TR5 TR4 TR3 TR2 TR1 TR0 CMPCK
+ INP1 T1 MUXO INN1 FB INN2 OUT VZ VZT IBIAS VR
xbias VDD VSS IBIAS PD_N VBN VBNC VBP VBPC bias
xvref VDD VSS PD_N TRIMM VZ VZT VBN VBNC VBP VBPC vref
xvr VDD VSS VBN VBNC VR vrst
xmux VDD VSS T1 OUT MUXO MUXV VR mux
xgm VDD VSS INP1 INN1 VZT INN2 OUT TRIMP TRIMN EN2 PD_N VBN VBNC VBP VBPC gmc_core
xdiv OUT FB VSS divider
xdac VDD VSS TR5 TR4 TR3 TR2 TR1 TR0 HALF TRIMP TRIMN PD_N VBN VBNC VBP VBPC trimdac
xcmp VDD VDDD VSS OUT VZ CMPCK Q comparator
.ends
