* ota: OTA in the hold loop with S_f, 2 pF load, loop by Tian's method
* ======================================================================
* ota.sp  Hold-loop gain, bandwidth, phase margin and noise
* ======================================================================

.include cells/ota_core.sp

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
IBIAS  vdrv   ibias  10u
VCMS   vcms   0      dc 0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* ----------------------------------------------------------------------
* Static hold phase: p2 high, the others low, code 32
* ----------------------------------------------------------------------

XBON   vdrv 0 0 vdrv vdrv on  sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XCORE  vdd 0 vcm x oo vbp vbpd on off off off off off off off ota_core
XIN    vdd 0 vin a off boot_switch
XHOLD  vdd 0 a x vout vcm off off on flip_hold
VIN    vins   0      0.8
RIN    vins   vin    1k
CSAR   vout   0      2p
.include benches/wires.inc

* The operating point cannot hold the charge of S_f's boot capacitor,
* so a bench source keeps it at the 0.92 VDD that the transient gives.
VBOOT  xhold.xflip.top xhold.xflip.bottom {0.92*vdd}

* Cs holds vout - VCM in a real hold; here a 1 GH path sets it at dc
.param level = 0.8
LDC    vout   xl     1g
VLEVEL xl     x      {level-0.55}

* ----------------------------------------------------------------------
* Loop break at the OTA output
* ----------------------------------------------------------------------

VI     oo     vout   dc 0 ac 1
II     0      oo     dc 0 ac 0

* Bench copy of the tail, drawn as four 10 um fingers, at the tail's own
* gate and drain voltages, since the drawn core and bias renumber their
* devices and cannot be probed
VTCOPY vtcopy 0      {vdd}
ETAIL  dtail  0      xcore.tail 0 1
XTAIL1 dtail  vbp    vtcopy vtcopy sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL2 dtail  vbp    vtcopy vtcopy sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL3 dtail  vbp    vtcopy vtcopy sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL4 dtail  vbp    vtcopy vtcopy sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bench thermometer for kT/C
BTEMP  tkelvin 0     v={temper+273.15}
RTEMP  tkelvin 0     1meg

.control
set num_threads=1
save all
op
let vsd = vdd - v(xcore.tail)
let vdsat = abs(@m.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
let margin = (vsd - vdsat)*1000
let kelvin = v(tkelvin)
echo "tail_margin_mv = $&margin"
set kelvin = $&kelvin

* held noise at 0.8 V out, an estimate: the OTA's noise from .noise in
* the hold loop plus the kT/Cs sampled on 2 pF
alter vcms ac = 1
noise v(vout) vcms dec 20 1k 10g
setplot noise2
let kt_cs = 1.380649e-23*$kelvin/2e-12
let held = sqrt(onoise_total^2 + kt_cs)*1e6
echo "noise_uv = $&held"
alter vcms ac = 0

* loop at each held output level
set gain_low = 1000
set gbw_low = 1e4
set pm_low = 360
foreach level 0.4 0.8 1.2
  alter vlevel dc = $level - 0.55
  alter vi ac = 1
  alter ii ac = 0
  ac dec 40 100 1g
  set voltage_run = $curplot
  let open = db(-v(oo)/v(x))
  meas ac gain find open at=100
  meas ac fgbw when open=0
  let gbw = fgbw/1e6
  set gain = $&gain
  set gbw = $&gbw
  alter vi ac = 0
  alter ii ac = 1
  ac dec 40 100 1g
  let loop = -1/(1-1/(2*({$voltage_run}.i(vi)*v(oo)-{$voltage_run}.v(oo)*i(vi))+{$voltage_run}.v(oo)+i(vi)))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fc when loop_db=0
  meas ac phase find loop_phase when loop_db=0
  let pm = 180 + phase
  set pm = $&pm
  echo "level $level: gain $gain dB, gbw $gbw MHz, pm $pm deg"
  if $gain < $gain_low
    set gain_low = $gain
  end
  if $gbw < $gbw_low
    set gbw_low = $gbw
  end
  if $pm < $pm_low
    set pm_low = $pm
  end
end
echo "gain_db = $gain_low"
echo "gbw_mhz = $gbw_low"
echo "pm_deg = $pm_low"
.endc

.end
