* supply: whole circuit sampling at 2 MS/s
* ======================================================================
* supply.sp  Average supply current while sampling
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
* Input and phases
* ----------------------------------------------------------------------

VIN    vins   0      sin(0.8 0.4 171.875k)
RIN    vins   vin    1k
.include benches/phases.inc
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
* Average over ten periods after 2 us
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save i(vdd)
tran 5n 7u
meas tran iavg avg i(vdd) from=2u to=7u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc

.end
