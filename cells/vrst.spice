* vrst: reset level VR of the sampling nodes
.subckt vrst VDD VSS VBN VBNC VR
* VR (~0.27 V) instead of VSS: every off NMOS switch on a held node then has Vgs <= -0.25 V
XMr1 VR VBNC VDD VSS sg13_hv_nmos w=1u l=16u    ; follower: 100 nA/sq like the 1u/4u cascodes, VR = VBNC - Vgs
XMr2 VR VBN VSS VSS sg13_hv_nmos w=1u l=80u     ; 4 units in series at VBN: 6.25 nA
XCr VR VSS cap_cmim w=25.8u l=25.8u             ; 1 pF: holds VR against the reset kicks
.ends vrst
