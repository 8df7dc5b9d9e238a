* dnl: trim DAC levels of ota_core in unity feedback, pure binary coding
* ======================================================================
* dnl.sp  Trim levels, 64 codes in one dc sweep
* ======================================================================

.include cells/ota_core.sp
.include cells/bias.sp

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
* Code bits from one swept source, half cell off
* ----------------------------------------------------------------------

.include benches/code_bits.inc
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XCORE  vdd 0 vcm out out vbp vbpd c5 c4 c3 c2 c1 c0 hf off ota_core
CL     out    0      2p

* sparse solver, twice as fast on the extracted core
.option klu

.control
set num_threads=1
save v(out)
dc vcode 0 63 1
write dnl.raw v(out)
echo 0 1 > dnl.times
.endc

.end
