* mux: Gm1 INN selector
.subckt mux VDD VSS T1 OUT INN1 MUXV VR
* local drivers: MUXVB = NOT MUXV, MUXVI = MUXV
XPD1 MUXVB MUXV VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND1 MUXVB MUXV VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XPD2 MUXVI MUXVB VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1
XND2 MUXVI MUXVB VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* T1 -> INN1 (MUXV=0), NMOS only: near VR a PMOS never conducts and would only add its
* well junction's leakage and capacitance to T1
XS1 T1 MUXVB INN1 VSS sg13_hv_nmos w=0.35u l=0.45u ng=1   ; minimum: only Gm1's gate to drive
* OUT -> INN1 (MUXV=1): a T-switch, transmission gate OUT -> M for the full 0.1-1.1 V
XS2N OUT MUXVI M VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
XS2P OUT MUXVB M VDD sg13_hv_pmos w=0.35u l=0.45u ng=1
* M clamp to VR when off (MUXV=0): the NMOS next to INN1 sees T1 - VR (a few mV) across it,
* with its gate 0.25 V below both ends
XS2C M MUXVB VR VSS sg13_hv_nmos w=0.35u l=0.45u ng=1
* M -> INN1: NMOS with gate at VDD passes up to 1.1 V (Vgs - Vt >= 0.8 V at ss)
XS2B M MUXVI INN1 VSS sg13_hv_nmos w=0.35u l=3u ng=1  ; l=3u: 10x less subthreshold leakage onto T1 (ff 70 C)
CWI INN1 VSS 2f  ; estimated wire load to Gm1 INN
.ends mux
