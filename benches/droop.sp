* droop: analog macro held in power-down for 2 ms, drift of the held vbpd, wake
* ======================================================================
* droop.sp  Drift of the held trim bias in power-down
* ======================================================================

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
VCMS   vcms   0      0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* 10 uA reference from a kit PMOS mirror, as in the wake bench
VREF   vref   0      {vdd}
IREFB  rgate  0      10u
XRD    rgate rgate vref vref sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRO    rpin  rgate vref vref sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
VPIN   rpin   ibias  0

* ----------------------------------------------------------------------
* Phases low, code 20 with the half cell, power-down from 10 us to 2 ms
* ----------------------------------------------------------------------

* retain rises half a period ahead of lpd and falls 1.25 us after it, as
* trim_sar orders them
VIN    vins   0      0.8
RIN    vins   vin    1k
VHIGH  shigh  0      0
VLOW   slow   0      {vdd}
.param twake = 2m
VRET   sret   0      pwl(0 {vdd} 10u {vdd} 10.0002u 0 {twake+1.25u} 0 {twake+1.2502u} {vdd})
VSLP   sslp   0      pwl(0 {vdd} 10.5u {vdd} 10.5002u 0 {twake} 0 {twake+0.2n} {vdd})
XD5    slow  0 0 vdrv vdrv l5      sky130_fd_sc_hd__inv_2
XD4    shigh 0 0 vdrv vdrv l4      sky130_fd_sc_hd__inv_2
XD3    slow  0 0 vdrv vdrv l3      sky130_fd_sc_hd__inv_2
XD2    shigh 0 0 vdrv vdrv l2      sky130_fd_sc_hd__inv_2
XD1    slow  0 0 vdrv vdrv l1      sky130_fd_sc_hd__inv_2
XD0    slow  0 0 vdrv vdrv l0      sky130_fd_sc_hd__inv_2
XDH    shigh 0 0 vdrv vdrv lhalf   sky130_fd_sc_hd__inv_2
XDP    slow  0 0 vdrv vdrv lphase  sky130_fd_sc_hd__inv_2
XDR    sret  0 0 vdrv vdrv lretain sky130_fd_sc_hd__inv_2
XDS    sslp  0 0 vdrv vdrv lpd     sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout l5 l4 l3 l2 l1 l0 lhalf lphase lphase lphase lphase
+      lphase lphase lpd lretain cmp done decant_hold_analog
CSAR   vout   0      2p
CCMP   cmp    0      5f
CDONE  done   0      5f

* ----------------------------------------------------------------------
* vbpd before, just after and long after entry, and after the wake
* ----------------------------------------------------------------------

* The unit drains rise to vdd within tens of microseconds of entry and
* move vbpd by their channel charge; the drift is read after that. The
* diodes' own node vbpdx rises towards vdd in power-down and must come
* back before retain falls and joins it to vbpd again.
.option klu
.control
set num_threads=1
save v(xdut.vbpd) v(xdut.xbias_vbpdx) i(vdd) i(vcms) i(vpin)
tran 100n 2.01m 0 2u
meas tran vbpd_on    find v(xdut.vbpd) at=9.9u
meas tran vbpd_entry find v(xdut.vbpd) at=100u
meas tran vbpd_end   find v(xdut.vbpd) at=2m
let supply = -i(vdd) - i(vcms) + i(vpin)
meas tran iavg avg supply from=1m to=2m
meas tran vbpdx_close find v(xdut.xbias_vbpdx) at=2.00125m
meas tran vbpd_close  find v(xdut.vbpd) at=2.00125m
meas tran vbpd_after  find v(xdut.vbpd) at=2.00225m
meas tran vbpd_late   find v(xdut.vbpd) at=2.01m
let step_mv   = (vbpd_entry - vbpd_on)*1000
let wake_mv   = (vbpd_close - vbpd_on)*1000
let diode_mv  = (vbpdx_close - vbpd_on)*1000
let after_mv  = (vbpd_after - vbpd_on)*1000
let late_mv   = (vbpd_late - vbpd_on)*1000
let drift     = (vbpd_end - vbpd_entry)*1000/1.9
let pd_ua     = iavg*1e6
echo "vbpd_on_v = $&vbpd_on"
echo "entry_step_mv = $&step_mv"
echo "drift_mv_per_ms = $&drift"
echo "pd_current_ua = $&pd_ua"
echo "vbpd_at_close_mv = $&wake_mv"
echo "vbpdx_at_close_mv = $&diode_mv"
echo "vbpd_1us_after_close_mv = $&after_mv"
echo "vbpd_late_mv = $&late_mv"
.endc

.end
