* sfdr: whole circuit in reset, 0.8 Vpp sine at 11/128 of 2 MS/s
* ======================================================================
* sfdr.sp  Held spectrum over 128 coherent samples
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
* Input, 171.875 kHz through 1 kohm
* ----------------------------------------------------------------------

VIN    vins   0      sin(0.8 0.4 171.875k)
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Clock and phases, reset held so the hold runs untrimmed
* ----------------------------------------------------------------------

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
* Run, then the last 128 of 132 held values
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save v(vout)
tran 5n 66u
write sfdr.raw v(vout)
echo 2.44e-6 5e-7 > sfdr.times
.endc

.end
