* A cap_cmim on x without its length
.subckt gmc_core VDD VSS OUT
X9 x VSS cap_cmim w=55.4u
.ends gmc_core
