* cal_hold: whole circuit holding 0.8 V with a code carried from a search
* ======================================================================
* cal_hold.sp  Held error with a fixed trim code
* ======================================================================

* Run by benches/cal_sweep.tcl, which supplies the model trim_sar_cosim
* (code_hold with the carried code) and the planted offset.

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

VIN    vins   0      0.8
RIN    vins   vin    1k
.include benches/phases.inc
VRST   srst   0      0
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Tenth hold, at the SAR's sampling instant
* ----------------------------------------------------------------------

.control
set num_threads=1
save v(vout)
tran 1n 5u
meas tran vm find v(vout) at=4.94u
let err_mid = (vm - 0.8)*1000
echo "held_error_mv = $&err_mid"
.endc

.end
