* vrst: reset level VR of the sampling nodes (cells/vrst.spice)
* The T nodes, Cx and the mux's middle node rest at VR (~0.27 V) instead of VSS, so every
* NMOS switch touching a held node has its gate at VSS when off and both ends at VR or
* above: Vgs <= -0.25 V cuts its subthreshold leakage ~1e4 (hold bench, ff 70 C) against a
* switch with one end at VSS, which leaked 1.2 pA at 50 mV and lost the held drop. The
* junctions of the T nodes then sit at VR + 0..50 mV, where their leakage no longer
* depends on the drop.
* A follower at VBNC (the density of bias's cascodes) over 6.25 nA gives VR = VBNC - Vgs,
* the bias cascodes' source level; off in power-down with the lines (VBN, VBNC at VSS).
.subckt vrst VDD VSS VBN VBNC VR
XMr1 VR VBNC VDD VSS sg13_hv_nmos w=1u l=16u    ; follower: 100 nA/sq like the 1u/4u cascodes
XMr2 VR VBN VSS VSS sg13_hv_nmos w=1u l=80u     ; 4 units in series at VBN: 6.25 nA
XCr VR VSS cap_cmim w=25.8u l=25.8u             ; 1 pF: holds VR against the reset kicks
.ends vrst
