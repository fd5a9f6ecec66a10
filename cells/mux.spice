* mux: Gm1 INN selector (cells/mux.spice)
* MUXV=0: INN1 <- T1 (impedance path; T1 at VR ~0.27 V, -60..+60 mV around it). MUXV=1:
* INN1 <- OUT (voltage path unity follower; OUT 0.1-1.1 V). VR is sh's reset level.
* T1 branch: one minimum NMOS. Near VR a PMOS would never conduct and would only add its
* n-well junction (reverse-biased by VDD) as leakage and capacitance on T1, so this
* transmission gate keeps its NMOS half only.
* OUT branch: T-switch. A full transmission gate from OUT to the middle node M, M clamped to
* VR while off, and an NMOS from M to INN1. In hold, the off NMOS next to INN1 sees only
* T1 - VR (a few mV) across it, with its gate 0.27 V below both ends; the outer gate leaks
* into M, which the clamp returns to VR.
* Capacitance added on T1 (MUXV=0, INN1 joined to T1): two NMOS diffusions, two gate overlaps
* and wire: 3.5 fF by .ac (tt and ff, first cut with the clamp at VSS); budget 10 fF.
.subckt mux VDD VSS T1 OUT INN1 MUXV VR
* local drivers: MUXVB = NOT MUXV, MUXVI = MUXV
XPD1 MUXVB MUXV VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND1 MUXVB MUXV VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPD2 MUXVI MUXVB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND2 MUXVI MUXVB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* T1 -> INN1 (MUXV=0); drives only the Gm1 gate, so minimum size (R_on ~10 kohm is plenty)
XS1 T1 MUXVB INN1 VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* OUT -> M: transmission gate (NMOS and PMOS) for the full 0.1-1.1 V
XS2N OUT MUXVI M VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS2P OUT MUXVB M VDD sg13_hv_pmos w=0.35u l=0.45u ng=1
* M clamp to VR when off (MUXV=0): the NMOS next to INN1 sees T1 - VR (a few mV) across it,
* with its gate 0.25 V below both ends
XS2C M MUXVB VR VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* M -> INN1: NMOS with gate at VDD passes up to 1.1 V (Vgs - Vt >= 0.8 V at ss)
XS2B M MUXVI INN1 VSS sg13_hv_nmos w=0.35u l=3u ng=1  ; l=3u: 10x less subthreshold leakage onto T1 (ff 70 C)
CWI INN1 VSS 2f  ; estimated wire load to Gm1 INN
.ends mux
