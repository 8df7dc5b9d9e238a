* flip_hold case
.subckt flip_hold vdd vss a x vout vcm p1r p1e p2
C0 a x 100e-15
C1 x vss 1e-15
C2 vout vss 2e-15
C3 vcm vss 1e-15
C4 vout x 0.5e-15
.ends flip_hold
