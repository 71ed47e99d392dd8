* charter_lna top level: the drawn core and its bias reference

.subckt charter_lna VDD VSS RFIN OUT EN MODE DM4 DM3 DM2 DM1 DM0 DP4 DP3 DP2 DP1 DP0
xcore VDD VSS RFIN OUT EN MODE DM4 DM3 DM2 DM1 DM0 DP4 DP3 DP2 DP1 DP0 IREF lna_core
xbias VDD VSS IREF EN bias_cgm
.ends charter_lna
