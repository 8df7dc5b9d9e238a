* model_step: hold network at a fixed code, held error at 0.8, 0.4 and 1.2 V
* ======================================================================
* model_step.sp  Held error of the hold block with a fixed code
* ======================================================================

.include cells/ota_core.sp

* ----------------------------------------------------------------------
* Blocks, ahead of every bench device
* ----------------------------------------------------------------------

* Mismatch is drawn in netlist order, so the blocks come first and in the
* same order as in model_dc.sp, to draw the same devices at each seed.
XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XCORE  vdd 0 vcm x vout vbp vbpd c5 c4 c3 c2 c1 c0 hf off ota_core
XIN    vdd 0 vin a g1 boot_switch
XHOLD  vdd 0 a x vout vcm g1r g1e g2 flip_hold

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
* Input, 0.8 V for four periods, then two periods at each level
* ----------------------------------------------------------------------

VIN    vins   0      pwl(0 0.8 2u 0.8 2.01u 0.4 3u 0.4 3.01u 1.2)
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Bench phases through kit buffers
* ----------------------------------------------------------------------

.include benches/phases.inc
Xbp1   p1   0 0 vdd vdd g1  sky130_fd_sc_hd__buf_2
Xbp1e  p1e  0 0 vdd vdd g1e sky130_fd_sc_hd__buf_2
Xbp1r  p1r  0 0 vdd vdd g1r sky130_fd_sc_hd__buf_2
Xbp2   p2   0 0 vdd vdd g2  sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* The latch's input as part of the load
* ----------------------------------------------------------------------

XLATCH vdd 0 vcm vout off cmp latch
CSAR   vout   0      2p
.include benches/wires.inc

* ----------------------------------------------------------------------
* Trim code, half cell off
* ----------------------------------------------------------------------

* Code 32 unless the model runs alter vcode ahead of the tran
.include benches/code_bits.inc

* sparse solver, a quarter faster on the extracted core
.option klu

* The whole-circuit benches run at trtol 1, which ngspice sets for their
* XSPICE logic. The default of 7 moved the held value by 0.1 mV at ff_cold.
.option trtol=1

.control
set num_threads=1
save v(vout)
tran 5n 4u
meas tran vm find v(vout) at=1.94u
meas tran vl find v(vout) at=2.94u
meas tran vh find v(vout) at=3.94u
let err_mid  = (vm - 0.8)*1000
let err_low  = (vl - 0.4)*1000
let err_high = (vh - 1.2)*1000
echo "mid_error_mv = $&err_mid"
echo "low_error_mv = $&err_low"
echo "high_error_mv = $&err_high"
.endc

.end
