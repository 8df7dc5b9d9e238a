* startup: whole circuit from zero through a 10 us supply ramp
* ======================================================================
* startup.sp  Bias and boot capacitor start-up
* ======================================================================

.include cells/decant_hold.sp
.model trim_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/gl/trim_sar.vvp"] delay=0.2n

* ----------------------------------------------------------------------
* Supplies, every node starting at zero
* ----------------------------------------------------------------------

VDD    vdd    0      pwl(0 0 10u {vdd})
VDRV   vdrv   0      pwl(0 0 10u {vdd})
IBIAS  vdrv   ibias  10u
VCMS   vcms   0      0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* ----------------------------------------------------------------------
* Input and phases, reset held
* ----------------------------------------------------------------------

VIN    vins   0      0.8
RIN    vins   vin    1k
.include benches/phases.inc
VRST   srst   0      pwl(0 0 10u {vdd})
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2

* pd high through the ramp, released after it
VPD    spd    0      pwl(0 0 12u 0 12.1u {vdd})
XDPD   spd 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Last time outside 1% of the final value, from the end of the ramp.
* The OTA tail is left out because it follows the input common mode
* through every reset and hold.
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save v(xdut.xanalog.vbp) v(xdut.xanalog.vbpc) v(xdut.xanalog.vbpd) v(xdut.xanalog.xin_top) v(xdut.xanalog.xin_bottom)
tran 5n 20u uic

let last = 10e-6
foreach node xdut.xanalog.vbp xdut.xanalog.vbpc xdut.xanalog.vbpd
  let wave = v($node)
  let final = wave[length(wave)-1]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let tout = vecmax(time*outside)
  if tout > last
    let last = tout
  end
end

* boot capacitor, read late in each off phase
let boot_wave = v(xdut.xanalog.xin_top) - v(xdut.xanalog.xin_bottom)
let boot = vector(40)
let period = 0
while period < 40
  let tread = period*500e-9 + 480e-9
  meas tran vboot find boot_wave at=$&tread
  let boot[period] = vboot
  let period = period + 1
end
let final = boot[39]
let period = 0
while period < 40
  if abs(boot[period] - final) gt 0.01*abs(final)
    let tout = period*500e-9 + 480e-9
    if tout > last
      let last = tout
    end
  end
  let period = period + 1
end

let settle = (last - 10e-6)*1e6
echo "settle_us = $&settle"
.endc

.end
