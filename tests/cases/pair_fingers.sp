* pair_fingers.sp  Core with its input pair split in fingers, as extracted

.subckt ota_core vdd vss inp inn out vbp
X0 inj_a inn xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X1 inj_b inp xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X2 inj_b inp xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X3 inj_a inn xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X4 inj_a inn inj_a vdd sky130_fd_pr__pfet_01v8 w=1 l=20
X5 xota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1
+ ad=11.6 as=11.6
X6 out inj_b vss vss sky130_fd_pr__nfet_01v8 w=60 l=2
.ends ota_core
