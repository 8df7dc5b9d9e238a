* cal_hold: whole circuit holding 0.8, 0.4 and 1.2 V with a fixed code
* ======================================================================
* cal_hold.sp  Held error with a fixed trim code
* ======================================================================

* Run by benches/cal_sweep.tcl and benches/model_check.tcl, which supply
* the model trim_sar_cosim (code_hold with the code) and any planted offset.

.include cells/decant_hold.sp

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
* Input, clock and phases
* ----------------------------------------------------------------------

VIN    vins   0      pwl(0 0.8 3u 0.8 3.01u 0.4 4u 0.4 4.01u 1.2)
RIN    vins   vin    1k
.include benches/phases.inc
VRST   srst   0      0
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2
VPD    spd    0      {vdd}
XDPD   spd 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Held values at the ends of the code range still move by 0.2 mV one
* period after the start (code 63 at tt), so the first hold is read after
* 3 us and the others on their second period.
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save v(vout)
tran 5n 5u
meas tran vm find v(vout) at=2.94u
meas tran vl find v(vout) at=3.94u
meas tran vh find v(vout) at=4.94u
let err_mid  = (vm - 0.8)*1000
let err_low  = (vl - 0.4)*1000
let err_high = (vh - 1.2)*1000
echo "held_error_mv = $&err_mid"
echo "low_error_mv = $&err_low"
echo "high_error_mv = $&err_high"
.endc

.end
