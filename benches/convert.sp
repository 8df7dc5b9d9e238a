* convert: whole circuit, supply ramp, calibration and three holds
* ======================================================================
* convert.sp  Power-up, trim search and held error
* ======================================================================

.include cells/decant_hold.sp
.model trim_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/gl/trim_sar.vvp"] delay=0.2n

* ----------------------------------------------------------------------
* Supplies, ramped together over 5 us
* ----------------------------------------------------------------------

VDD    vdd    0      pwl(0 0 5u {vdd})
VDRV   vdrv   0      pwl(0 0 5u {vdd})
IBIAS  vdrv   ibias  10u
VCMS   vcms   0      0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* ----------------------------------------------------------------------
* Input, 0.8 V then 0.4 V then 1.2 V after the trim
* ----------------------------------------------------------------------

.param tcal  = 8.1u
.param thold = 64u
VIN    vins   0      pwl(0 0.8 {thold} 0.8 {thold+10n} 0.4 {thold+2u} 0.4 {thold+2u+10n} 1.2)
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Clock, phases and reset through kit inverters
* ----------------------------------------------------------------------

.include benches/phases.inc
VRST   srst   0      pwl(0 {vdd} {tcal} {vdd} {tcal+te} 0)
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2

* pd high at reset release and through half the search, which must run
* on regardless
VPD    spd    0      pwl(0 0 {tcal+30u} 0 {tcal+30.1u} {vdd})
XDPD   spd 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------


* sparse solver, a quarter faster on the extracted core
.option klu
.control
set num_threads=1
save v(vdd) v(vout) v(done) v(xdut.xanalog.c5) v(xdut.xanalog.c4) v(xdut.xanalog.c3) v(xdut.xanalog.c2) v(xdut.xanalog.c1) v(xdut.xanalog.c0)
tran 5n 68u

* untrimmed, code 32 with the half cell off
meas tran vu find v(vout) at=7.94u
* trimmed holds at 0.8, 0.4 and 1.2 V, at the SAR's sampling instant
meas tran vm find v(vout) at=63.94u
meas tran vl find v(vout) at=65.94u
meas tran vh find v(vout) at=67.94u

* release to done, and the code held afterwards
meas tran vsup find v(vdd) at=61u
let threshold = vsup/2
meas tran tdone when v(done)=$&threshold rise=1
meas tran b5 find v(xdut.xanalog.c5) at=67.9u
meas tran b4 find v(xdut.xanalog.c4) at=67.9u
meas tran b3 find v(xdut.xanalog.c3) at=67.9u
meas tran b2 find v(xdut.xanalog.c2) at=67.9u
meas tran b1 find v(xdut.xanalog.c1) at=67.9u
meas tran b0 find v(xdut.xanalog.c0) at=67.9u

let untrimmed = (vu - 0.8)*1000
let err_mid   = (vm - 0.8)*1000
let err_low   = (vl - 0.4)*1000
let err_high  = (vh - 1.2)*1000
let caltime   = (tdone - 8.1e-6)*1e6
let code = 32*(b5 gt threshold) + 16*(b4 gt threshold) + 8*(b3 gt threshold)
let code = code + 4*(b2 gt threshold) + 2*(b1 gt threshold) + (b0 gt threshold)

echo "untrimmed_mv = $&untrimmed"
echo "final_code = $&code"
echo "held_error_mv = $&err_mid"
echo "cal_time_us = $&caltime"
echo "$&err_low $&err_mid $&err_high" > convert.errors
.endc

.end
