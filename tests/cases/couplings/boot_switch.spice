* boot_switch case
.subckt boot_switch vdd vss vin a p1
C0 a vss 3e-15
.ends boot_switch
