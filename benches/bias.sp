* bias: bias mirror with the OTA core as its load
* ======================================================================
* bias.sp  Bias voltages and trim unit current
* ======================================================================

.include cells/ota_core.sp

VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
IBIAS  vdrv   ibias  10u
VCM    vcm    0      0.55

XBON   vdrv 0 0 vdrv vdrv on  sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XCORE  vdd 0 vcm out out vbp vbpd on off off off off off off off ota_core
CL     out    0      2p

* ----------------------------------------------------------------------
* Bench copies of a unit diode and of the vbpd sink
* ----------------------------------------------------------------------

* Both copies sit at the bias devices' own terminal voltages, since the
* extracted bias renumbers its devices and cannot be probed.
VUNIT  vunit  0      {vdd}
EUNIT  dunit  0      vbpd 0 1
VIU    dunit  du     0
XUNIT  du     vbpd   vunit vunit sky130_fd_pr__pfet_01v8     w=1   l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

ESINK  dsink  0      vbpd 0 1
XSINK  dsink  xbias.rb 0   0     sky130_fd_pr__nfet_01v8_lvt w=6.4 l=8  ad=1.86 as=1.86 pd=13.2 ps=13.2

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbpd) v(xbias.pc) i(viu)
+ @m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10n 5u
meas tran vbp   find v(vbp)  at=4.9u
meas tran vbpc  find v(vbpc) at=4.9u
meas tran vbpd  find v(vbpd) at=4.9u
meas tran vpc   find v(xbias.pc) at=4.9u
meas tran vsup  find v(vdd) at=4.9u
meas tran unit  find i(viu) at=4.9u
* saturation voltage of the sink copy, gate on rb and drain on vbpd
meas tran vdsat find @m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=4.9u
let iu = abs(unit)*1e9
let sink_margin = (vbpd - vdsat)*1000
let mirror_vsd = (vsup - vpc)*1000
echo "vbp_v = $&vbp"
echo "vbpc_v = $&vbpc"
echo "vbpd_v = $&vbpd"
echo "iu_na = $&iu"
echo "sink_margin_mv = $&sink_margin"
echo "mirror_vsd_mv = $&mirror_vsd"
.endc

.end
