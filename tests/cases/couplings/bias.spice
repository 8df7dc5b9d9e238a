* bias case
.subckt bias vdd vss vcm ibias vbp vbpc vbpd
C0 vbp vss 1e-15
C1 vbpd vss 0.5e-15
C2 vcm vss 3e-15
.ends bias
