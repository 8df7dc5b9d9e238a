* nyquist: sampling path alone, 0.8 Vpp sine at 61/128 of 2 MS/s
* ======================================================================
* nyquist.sp  Held spectrum near Nyquist, sampling path only
* ======================================================================

.include cells/ota_core.sp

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
* Input, 953.125 kHz through 1 kohm
* ----------------------------------------------------------------------

VIN    vins   0      sin(0.8 0.4 953.125k)
RIN    vins   vin    1k

* ----------------------------------------------------------------------
* Phases, and the code held at mid-scale with the half cell off, powered
* ----------------------------------------------------------------------

.include benches/phases.inc

XBC5   vdrv 0 0 vdrv vdrv c5 sky130_fd_sc_hd__buf_2
XBC4   0    0 0 vdrv vdrv c4 sky130_fd_sc_hd__buf_2
XBC3   0    0 0 vdrv vdrv c3 sky130_fd_sc_hd__buf_2
XBC2   0    0 0 vdrv vdrv c2 sky130_fd_sc_hd__buf_2
XBC1   0    0 0 vdrv vdrv c1 sky130_fd_sc_hd__buf_2
XBC0   0    0 0 vdrv vdrv c0 sky130_fd_sc_hd__buf_2
XBHF   0    0 0 vdrv vdrv hf sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Sampling path
* ----------------------------------------------------------------------

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XIN    vdd 0 vin a p1 boot_switch
XHOLD  vdd 0 a x vout vcm p1r p1e p2 flip_hold
XCORE  vdd 0 vcm x vout vbp vbpd c5 c4 c3 c2 c1 c0 hf off ota_core
CSAR   vout   0      2p

.include benches/wires.inc

* ----------------------------------------------------------------------
* Run, then the last 128 of 132 held values
* ----------------------------------------------------------------------

.option klu
.control
set num_threads=1
save v(vout)
tran 5n 66u
write nyquist.raw v(vout)
echo 2.44e-6 5e-7 > nyquist.times
.endc

.end
