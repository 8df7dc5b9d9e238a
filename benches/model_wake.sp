* model_wake: hold network woken from power-down, time to a settled hold
* ======================================================================
* model_wake.sp  Wake time of the hold block for the model
* ======================================================================

.include cells/ota_core.sp

* ----------------------------------------------------------------------
* Blocks, ahead of every bench device
* ----------------------------------------------------------------------

* Mismatch is drawn in netlist order, so the blocks come first and in the
* same order as in model_dc.sp, to draw the same devices at each seed.
XBIAS  vdd 0 vcm ibias vbp vbpc vbpd sleep retain bias
XCORE  vdd 0 vcm x vout vbp vbpd c5 c4 c3 c2 c1 c0 hf sleep ota_core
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
VIN    vins   0      0.8
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Power-down from 0.3 us to 1.75 us, in trim_sar's order
* ----------------------------------------------------------------------

* retain at once, p1, p1e and p1r stopped at the falling clk edge, p2 and
* lpd at the rising edge after; lpd falls at a falling edge, p2 passes
* again from the next rising edge and retain falls 1.25 us after lpd.
VRET   sret   0      pwl(0 0 0.3u 0 0.3002u {vdd} 3.0u {vdd} 3.0002u 0)
VSLP   sslp   0      pwl(0 0 0.751u 0 0.7512u {vdd} 1.751u {vdd} 1.7512u 0)
VST1   sst1   0      pwl(0 0 0.501u 0 0.5012u {vdd} 1.751u {vdd} 1.7512u 0)
VST2   sst2   0      pwl(0 0 0.751u 0 0.7512u {vdd} 2.001u {vdd} 2.0012u 0)
Xbrt   sret 0 0 vdd vdd retain sky130_fd_sc_hd__buf_2
Xbpd   sslp 0 0 vdd vdd sleep  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Bench phases, stopped in power-down, through kit buffers
* ----------------------------------------------------------------------

.include benches/phases.inc
BP1    q1   0 v = v(p1)  * (1 - v(sst1) / {vdd})
BP1E   q1e  0 v = v(p1e) * (1 - v(sst1) / {vdd})
BP1R   q1r  0 v = v(p1r) * (1 - v(sst1) / {vdd})
BP2    q2   0 v = v(p2)  * (1 - v(sst2) / {vdd})
Xbp1   q1   0 0 vdd vdd g1  sky130_fd_sc_hd__buf_2
Xbp1e  q1e  0 0 vdd vdd g1e sky130_fd_sc_hd__buf_2
Xbp1r  q1r  0 0 vdd vdd g1r sky130_fd_sc_hd__buf_2
Xbp2   q2   0 0 vdd vdd g2  sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* The latch's input as part of the load, code 32, half cell off
* ----------------------------------------------------------------------

XLATCH vdd 0 vcm vout off cmp latch
CSAR   vout   0      2p
.include benches/wires.inc
.include benches/code_bits.inc

.option klu
.option trtol=1

* ----------------------------------------------------------------------
* Held value of every period after lpd falls
* ----------------------------------------------------------------------

.control
set num_threads=1
save v(vout)
tran 5n 4u
let k = 0
while k < 5
  let tread = 1.94e-6 + k*500e-9
  meas tran vread find v(vout) at=$&tread
  let error = (vread - 0.8)*1000
  echo "read $&tread error_mv $&error"
  let k = k + 1
end
.endc

.end
