* model_dc: static hold at every trim code, the model's dc parameters
* ======================================================================
* model_dc.sp  Hold error against code and output level, loop bandwidth
* ======================================================================

.include cells/ota_core.sp

* ----------------------------------------------------------------------
* Blocks, ahead of every bench device
* ----------------------------------------------------------------------

* Mismatch is drawn in netlist order, so the blocks come first and in the
* same order as in model_step.sp, to draw the same devices at each seed.
XBIAS  vdd 0 vcm ibias vbp vbpc vbpd off off bias
XCORE  vdd 0 vcm x oo vbp vbpd c5 c4 c3 c2 c1 c0 hf off ota_core
XIN    vdd 0 vin a off boot_switch
XHOLD  vdd 0 a x vout vcm off off on flip_hold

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
* Static hold phase, code and half cell from bench sources
* ----------------------------------------------------------------------

XBON   vdrv 0 0 vdrv vdrv on  sky130_fd_sc_hd__buf_2
XBOFF  0    0 0 vdrv vdrv off sky130_fd_sc_hd__buf_2

.include benches/code_bits.inc

VIN    vins   0      0.8
RIN    vins   vin    1k
CSAR   vout   0      2p
.include benches/wires.inc

* The operating point cannot hold the charge of S_f's boot capacitor,
* so a bench source keeps it at the 0.92 VDD that the transient gives.
VBOOT  xhold.xflip.top xhold.xflip.bottom {0.92*vdd}

* Cs holds vout - VCM in a real hold; here a 1 GH path sets it at dc
LDC    vout   xl     1g
VLEVEL xl     x      dc 0

* loop break at the OTA output
VI     oo     vout   dc 0 ac 0

* sparse solver, twice as fast on the extracted core
.option klu

* An event-driven probe on vdd, which loads nothing, makes each point of
* the dc sweep start from the one before instead of from gmin stepping;
* reltol 1e-6 keeps such a start from stopping short.
APROBE [vdd] [probe] probe_bridge
.model probe_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
.option reltol=1e-6

.control
set num_threads=1
save v(x) v(vcm) v(oo) v(vout) v(vdd)
op
let vsup = v(vdd)
set vsup = $&vsup

* x - VCM with the output at VCM, every code, half cell off
dc vcode 0 63 1
let error = (v(x) - v(vcm))*1000
let k = 0
while k < 64
  let value = error[k]
  echo "code $&k error_mv $&value"
  let k = k + 1
end

* half cell at code 32
alter vcode dc = 32
alter vsh dc = $vsup
op
let error = (v(x) - v(vcm))*1000
echo "half error_mv $&error"
alter vsh dc = 0

* output levels at code 32
dc vlevel -0.15 0.65 0.4
let error = (v(x) - v(vcm))*1000
let value = error[0]
echo "level 0.4 error_mv $&value"
let value = error[1]
echo "level 0.8 error_mv $&value"
let value = error[2]
echo "level 1.2 error_mv $&value"

* open-loop unity-gain frequency at 0.8 V out, and the feedback factor
* Cs/(Cs + Cx) as the share of vout that reaches x once LDC is open
alter vlevel dc = 0.25
alter vi ac = 1
ac dec 20 10k 1g
let open = db(-v(oo)/v(x))
meas ac funity when open=0
let gbw = funity/1e6
let share = mag(v(x)/v(vout))
meas ac beta find share at=100k
echo "gbw_mhz = $&gbw"
echo "beta = $&beta"
.endc

.end
