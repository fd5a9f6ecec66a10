* Two cells in the form of signoff's cells.spice: an extracted core and a schematic sh
.subckt gmc_core VDD VSS INP1 INN1 OUT
X9 x VSS cap_cmim l=55.4u w=55.4u
X11 x VSS cap_cmim l=55.4u w=55.4u
X15 OUT x sd VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X69 VSS x cap_cmim
+ l=55.4u w=55.4u
X71 x VSS cap_cmim l=55.4u w=55.4u
X72 y VSS cap_cmim l=10u w=10u
Cw7 EN2 x 2.5e-15
Cw8 x VSS 0.5f
Cw9 y VSS 1p
.ends gmc_core
.subckt sh VDD VSS CELL T1 T2
XC1_1 T1 B1 cap_cmim w=21.77u l=21.77u
XC1_2 T1 B1 cap_cmim w=21.77u l=21.77u
XC2_1 T2 B2 cap_cmim w=21.77u l=21.77u
CWT1 T1 VSS 10f   ; estimated wire load
.ends sh
