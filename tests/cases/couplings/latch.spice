* latch case
.subckt latch vdd vss inp inn clk q
C0 inn vss 1e-15
C1 inp vss 1e-15
.ends latch
