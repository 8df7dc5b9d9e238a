* ota_core case
.subckt ota_core vdd vss inp inn out vbp vbpd code5 code4 code3 code2 code1 code0 half
C0 inn vss 1e-15
C1 out vss 2e-15
C2 vbp vss 1e-15
C3 vbpd vss 1e-15
C4 inp vss 2e-15
.ends ota_core
