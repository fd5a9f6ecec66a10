* The subcircuit is cut off
.subckt gmc_core VDD VSS OUT
X9 x VSS cap_cmim w=55.4u l=55.4u
