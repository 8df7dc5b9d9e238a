* macro: analog macro alone, fixed code, held error at 0.8, 0.4 and 1.2 V
* ======================================================================
* macro.sp  Held error of the analog macro at a fixed code
* ======================================================================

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
* Input, phases and code
* ----------------------------------------------------------------------

VIN    vins   0      pwl(0 0.8 3u 0.8 3.01u 0.4 4u 0.4 4.01u 1.2)
RIN    vins   vin    1k
.include benches/phases.inc

* mid-scale with the half cell on, strobe, done and lpd low, each through a
* kit inverter as trim_sar's cells would drive them
VHIGH  shigh  0      0
VLOW   slow   0      {vdd}
XD5    shigh 0 0 vdrv vdrv l5      sky130_fd_sc_hd__inv_2
XD4    slow  0 0 vdrv vdrv l4      sky130_fd_sc_hd__inv_2
XD3    slow  0 0 vdrv vdrv l3      sky130_fd_sc_hd__inv_2
XD2    slow  0 0 vdrv vdrv l2      sky130_fd_sc_hd__inv_2
XD1    slow  0 0 vdrv vdrv l1      sky130_fd_sc_hd__inv_2
XD0    slow  0 0 vdrv vdrv l0      sky130_fd_sc_hd__inv_2
XDH    shigh 0 0 vdrv vdrv lhalf   sky130_fd_sc_hd__inv_2
XDS    slow  0 0 vdrv vdrv lstrobe sky130_fd_sc_hd__inv_2
XDD    slow  0 0 vdrv vdrv ldone   sky130_fd_sc_hd__inv_2
XDP    slow  0 0 vdrv vdrv lpd     sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout l5 l4 l3 l2 l1 l0 lhalf p1 p1e p1r p2
+      lstrobe ldone lpd lpd cmp done decant_hold_analog
CSAR   vout   0      2p
CCMP   cmp    0      5f
CDONE  done   0      5f

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------

* The first hold is read after 3 us, once the bias has started from zero
* and the held value no longer moves by more than a few microvolts.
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
