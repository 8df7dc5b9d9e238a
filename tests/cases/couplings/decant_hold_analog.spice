* macro case: x has 3 fF of routing to vss and 0.25 fF from g2, a has 1 fF more
.subckt decant_hold_analog vdd vss vin vcm ibias vout
C0 x vss 5e-15
C1 x g2 0.25e-15
C2 a x 100e-15
C3 a vss 4e-15
C4 vout vss 7e-15
C5 vbp vss 3e-15
C6 vbpd vss 2e-15
C7 vcm vss 9e-15
C8 vout x 0.5e-15
.ends decant_hold_analog
