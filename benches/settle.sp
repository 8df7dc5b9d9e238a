* settle: whole circuit in reset, 0.8 V steps into 2 pF
* ======================================================================
* settle.sp  Hold settling 200 ns after the hold edge
* ======================================================================

.include cells/decant_hold.sp
.model trim_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/gl/trim_sar.vvp"] delay=0.2n

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
IBIAS  vdrv   ibias  10u
VCMS   vcms   0      0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* ----------------------------------------------------------------------
* Input steps, 0.4 V to 1.2 V for the hold at 2 us, back for the one at 4 us
* ----------------------------------------------------------------------

VIN    vins   0      pwl(0 0.4 1.9u 0.4 1.91u 1.2 3.9u 1.2 3.91u 0.4)
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Clock and phases; the holds at 2 us and 4 us last 1.75 us
* ----------------------------------------------------------------------

.param te = 0.2n
VCK    sck    0      pulse({vdd} 0 1n {te} {te} {250n-te} 500n)
VP1R   sp1r   0      pwl(0 {vdd} 1n {vdd} 1.2n 0 150.8n 0 151n {vdd}
+      501n {vdd} 501.2n 0 650.8n 0 651n {vdd} 1001n {vdd} 1001.2n 0 1150.8n 0 1151n {vdd}
+      1501n {vdd} 1501.2n 0 1650.8n 0 1651n {vdd} 2001n {vdd} 2001.2n 0 2150.8n 0 2151n {vdd}
+      4001n {vdd} 4001.2n 0 4150.8n 0 4151n {vdd})
VP1E   sp1e   0      pwl(0 {vdd} 1n {vdd} 1.2n 0 210.8n 0 211n {vdd}
+      501n {vdd} 501.2n 0 710.8n 0 711n {vdd} 1001n {vdd} 1001.2n 0 1210.8n 0 1211n {vdd}
+      1501n {vdd} 1501.2n 0 1710.8n 0 1711n {vdd} 2001n {vdd} 2001.2n 0 2210.8n 0 2211n {vdd}
+      4001n {vdd} 4001.2n 0 4210.8n 0 4211n {vdd})
VP1    sp1    0      pwl(0 {vdd} 1n {vdd} 1.2n 0 220.8n 0 221n {vdd}
+      501n {vdd} 501.2n 0 720.8n 0 721n {vdd} 1001n {vdd} 1001.2n 0 1220.8n 0 1221n {vdd}
+      1501n {vdd} 1501.2n 0 1720.8n 0 1721n {vdd} 2001n {vdd} 2001.2n 0 2220.8n 0 2221n {vdd}
+      4001n {vdd} 4001.2n 0 4220.8n 0 4221n {vdd})
VP2    sp2    0      pwl(0 {vdd} 241n {vdd} 241.2n 0 489.8n 0 490n {vdd}
+      741n {vdd} 741.2n 0 989.8n 0 990n {vdd} 1241n {vdd} 1241.2n 0 1489.8n 0 1490n {vdd}
+      1741n {vdd} 1741.2n 0 1989.8n 0 1990n {vdd} 2241n {vdd} 2241.2n 0 3989.8n 0 3990n {vdd}
+      4241n {vdd} 4241.2n 0 5989.8n 0 5990n {vdd})
XDCK   sck  0 0 vdrv vdrv clk   sky130_fd_sc_hd__inv_2
XDP1R  sp1r 0 0 vdrv vdrv p1r   sky130_fd_sc_hd__inv_2
XDP1E  sp1e 0 0 vdrv vdrv p1e   sky130_fd_sc_hd__inv_2
XDP1   sp1  0 0 vdrv vdrv p1    sky130_fd_sc_hd__inv_2
XDP2   sp2  0 0 vdrv vdrv p2    sky130_fd_sc_hd__inv_2
VRST   srst   0      {vdd}
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2
VPD    spd    0      {vdd}
XDPD   spd 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Error 200 ns after each hold edge, against the end of the long hold
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save v(vout)
tran 0.5n 6u
write settle.raw v(vout)
meas tran rise_at  find v(vout) at=2.4412u
meas tran rise_end find v(vout) at=3.95u
meas tran fall_at  find v(vout) at=4.4412u
meas tran fall_end find v(vout) at=5.95u
let rise = (rise_at - rise_end)*1000
let fall = (fall_at - fall_end)*1000
echo "$&rise $&fall" > settle.errors
.endc

.end
