* dnl: trim DAC ladder of ota_core in unity feedback
* ======================================================================
* dnl.sp  Trim ladder, 64 codes in one transient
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
* Code bits, one code a microsecond
* ----------------------------------------------------------------------

.param tcode = 1u
.param tedge = 0.2n
V5     s5     0      pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
V4     s4     0      pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
V3     s3     0      pulse(0 {vdd} {8*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
V2     s2     0      pulse(0 {vdd} {4*tcode}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
V1     s1     0      pulse(0 {vdd} {2*tcode}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
V0     s0     0      pulse(0 {vdd} {tcode}    {tedge} {tedge} {tcode-tedge}    {2*tcode})
XB5    s5 0 0 vdrv vdrv c5 sky130_fd_sc_hd__buf_2
XB4    s4 0 0 vdrv vdrv c4 sky130_fd_sc_hd__buf_2
XB3    s3 0 0 vdrv vdrv c3 sky130_fd_sc_hd__buf_2
XB2    s2 0 0 vdrv vdrv c2 sky130_fd_sc_hd__buf_2
XB1    s1 0 0 vdrv vdrv c1 sky130_fd_sc_hd__buf_2
XB0    s0 0 0 vdrv vdrv c0 sky130_fd_sc_hd__buf_2
XBH    0  0 0 vdrv vdrv hf sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd bias
XCORE  vdd 0 vcm out out vbp vbpd c5 c4 c3 c2 c1 c0 hf ota_core
CL     out    0      2p

.control
set num_threads=1
save v(out)
tran 2n 64u
write dnl.raw v(out)
echo 0.9e-6 1e-6 > dnl.times
.endc

.end
