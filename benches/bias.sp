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

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd bias
XCORE  vdd 0 vcm out out vbp vbpd on off off off off off off ota_core
CL     out    0      2p

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbpd) v(xbias.pc)
+ @m.xbias.xmd01.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10n 5u
meas tran vbp   find v(vbp)  at=4.9u
meas tran vbpc  find v(vbpc) at=4.9u
meas tran vbpd  find v(vbpd) at=4.9u
meas tran vpc   find v(xbias.pc) at=4.9u
meas tran vsup  find v(vdd) at=4.9u
* unit current on a unit diode in bias, since the drawn core renumbers its devices
meas tran unit  find @m.xbias.xmd01.msky130_fd_pr__pfet_01v8[id] at=4.9u
meas tran vdsat find @m.xbias.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=4.9u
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
