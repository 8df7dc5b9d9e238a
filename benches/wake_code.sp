* wake_code: analog macro in reset, residual offset at every code
* ======================================================================
* wake_code.sp  Residual offset against code for the wake bench
* ======================================================================

* Run by benches/wake.tcl, which plants the offset on the input pair and
* repeats trim_sar's search on the residuals printed here.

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
* Reset phases held, code from one swept source, half cell off
* ----------------------------------------------------------------------

VIN    vins   0      0.8
RIN    vins   vin    1k
XDON   0    0 0 vdrv vdrv on  sky130_fd_sc_hd__inv_2
XDOFF  vdrv 0 0 vdrv vdrv off sky130_fd_sc_hd__inv_2
.include benches/code_bits.inc

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout c5 c4 c3 c2 c1 c0 hf off on on off
+      off off off off cmp done decant_hold_analog
CSAR   vout   0      2p
CCMP   cmp    0      5f
CDONE  done   0      5f

* ----------------------------------------------------------------------
* vout - VCM in unity feedback, the sign that the search's latch sees
* ----------------------------------------------------------------------

.option klu
.control
set num_threads=1
save v(vout) v(vcm)
dc vcode 0 63 1
let residual = (v(vout) - v(vcm))*1000
let k = 0
while k < 64
  let value = residual[k]
  echo "code $&k residual_mv $&value"
  let k = k + 1
end
.endc

.end
