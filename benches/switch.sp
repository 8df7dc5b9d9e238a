switch bench: input switch on-resistance, gate drive, stress and S_x pedestal
* ======================================================================
* switch.sp  Input switch and hold switch testbench
* ======================================================================

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------

* One idle period lets both boot capacitors charge, then three sample
* periods follow at vin = 0.4, 0.8 and 1.2 V.
.param period=500n edge=0.2n start=500n

Vp1r p1r_src 0 pulse(0 {vdd} {start}          {edge} {edge} {150n-edge} {period})
Vp1e p1e_src 0 pulse(0 {vdd} {start}          {edge} {edge} {210n-edge} {period})
Vp1  p1_src  0 pulse(0 {vdd} {start}          {edge} {edge} {220n-edge} {period})
Vp2  p2_src  0 pulse(0 {vdd} {start+240n}     {edge} {edge} {250n-edge} {period})

Xbp1r p1r_src 0 0 vdrv vdrv p1r sky130_fd_sc_hd__buf_2
Xbp1e p1e_src 0 0 vdrv vdrv p1e sky130_fd_sc_hd__buf_2
Xbp1  p1_src  0 0 vdrv vdrv p1  sky130_fd_sc_hd__buf_2
Xbp2  p2_src  0 0 vdrv vdrv p2  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Input, common mode and OTA stand-in
* ----------------------------------------------------------------------

* vin changes while the input switch is open.
Vin vin_src 0 pwl(0 0.4 800n 0.4 810n 0.8 1300n 0.8 1310n 1.2)
Rin vin_src vin 1k

Vcm vcm_src 0 0.55
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* vout stands in for the OTA: at VCM while S_r is closed, at the input level during p2.
Vout vout_src 0 pwl(0 0.55
+ 660n 0.55 700n 0.4 990n 0.4 998n 0.55
+ 1160n 0.55 1200n 0.8 1490n 0.8 1498n 0.55
+ 1660n 0.55 1700n 1.2 1990n 1.2 1998n 0.55)
Rout vout_src vout 100

* OTA input capacitance, bringing x to about 2.2 pF
Cota x 0 0.15p

* ----------------------------------------------------------------------
* Ron probe current
* ----------------------------------------------------------------------

* 100 uA enters a and leaves again at vin during p1 and at vout during p2, so
* that no probe current flows in the source resistors.
.param ion=100u
Iprobe   0   a   pwl(0 0
+ 540n 0 545n {ion} 650n {ion} 655n 0 800n 0 805n {ion} 970n {ion} 975n 0
+ 1040n 0 1045n {ion} 1150n {ion} 1155n 0 1300n 0 1305n {ion} 1470n {ion} 1475n 0
+ 1540n 0 1545n {ion} 1650n {ion} 1655n 0 1800n 0 1805n {ion} 1970n {ion} 1975n 0)
Iretin  vin  0   pwl(0 0
+ 540n 0 545n {ion} 650n {ion} 655n 0
+ 1040n 0 1045n {ion} 1150n {ion} 1155n 0
+ 1540n 0 1545n {ion} 1650n {ion} 1655n 0)
Iretout vout 0   pwl(0 0
+ 800n 0 805n {ion} 970n {ion} 975n 0
+ 1300n 0 1305n {ion} 1470n {ion} 1475n 0
+ 1800n 0 1805n {ion} 1970n {ion} 1975n 0)

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

Xin   vdd 0 vin a p1 boot_switch
Xhold vdd 0 a x vout vcm p1r p1e p2 flip_hold

.save v(vin) v(a) v(x) v(vout) v(p1) v(vdd)
+ v(xin.gate) v(xin.top) v(xin.bottom) v(xin.control) v(xin.mid) v(xin.p1b) v(xin.release) v(xin.foot) v(xin.feed)
+ v(xhold.xflip.gate) v(xhold.xflip.top) v(xhold.xflip.bottom) v(xhold.xflip.control) v(xhold.xflip.mid)
+ v(xhold.xflip.p1b) v(xhold.xflip.release) v(xhold.xflip.foot) v(xhold.xflip.feed) v(p2)

* Tight tolerances, since the pedestal is a few microvolts
.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.control
set num_threads=1
tran 0.05n 2000n 0 0.5n

* ----------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------

* The probe current is the parameter ion.
let drop_in   = v(a) - v(vin)
let drop_flip = v(a) - v(vout)
meas tran dvin1  find drop_in   at=645n
meas tran dvin2  find drop_in   at=1145n
meas tran dvin3  find drop_in   at=1645n
meas tran dvout1 find drop_flip at=965n
meas tran dvout2 find drop_flip at=1465n
meas tran dvout3 find drop_flip at=1965n
let ron_in   = vector(3)
let ron_flip = vector(3)
let ron_in[0]   = dvin1
let ron_in[1]   = dvin2
let ron_in[2]   = dvin3
let ron_flip[0] = dvout1
let ron_flip[1] = dvout2
let ron_flip[2] = dvout3
let probe = 100e-6
let ron_in_ohm   = vecmax(ron_in) / probe
let ron_flip_ohm = vecmax(ron_flip) / probe

* ----------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------

let vgs_in = v(xin.gate) - v(vin)
meas tran vgs1 min vgs_in from=530n  to=715n
meas tran vgs2 min vgs_in from=1030n to=1215n
meas tran vgs3 min vgs_in from=1530n to=1715n
let vgs = vector(3)
let vgs[0] = vgs1
let vgs[1] = vgs2
let vgs[2] = vgs3
let vgs_min_v = vecmin(vgs)

* ----------------------------------------------------------------------
* Stress on both bootstrapped switches
* ----------------------------------------------------------------------

* Gate-drain, gate-source and drain-source of every device, and the boot
* capacitor. Bulk junctions are left out, since the main switch's gate sits
* vin + VDD above its grounded body, across an inverted channel.
set pairs = ( s_gate-s_vin s_gate-s_a s_vin-s_a s_top-s_gate s_gate-s_vdd s_top-s_vdd
+ s_bottom-s_release s_release s_bottom s_gate-s_control s_control-s_top s_gate-s_bottom s_bottom-s_vin
+ s_control-s_p1 s_p1-s_bottom s_control-s_bottom s_p1-s_vdd s_control-s_vdd
+ s_release-s_p1 s_p1-s_feed s_release-s_feed s_feed s_feed-s_vdd
+ s_release-s_mid s_mid-s_vdd s_release-s_vdd s_p1-s_foot s_release-s_foot s_foot-s_mid s_mid s_foot s_foot-s_p1b
+ s_p1b-s_p1 s_p1 s_p1b s_p1b-s_vdd s_gate-s_mid s_mid-s_p1b s_top-s_bottom )

* The inner nets are named one by one, so that each name can be mapped to
* the extracted netlist, where S_f's nets are flat (xhold.xflip_gate).
let vmax_v = 0
let s_vdd = v(vdd)
let s_a   = v(a)
foreach switch 1 2
  if $switch = 1
    let s_vin     = v(vin)
    let s_p1      = v(p1)
    let s_gate    = v(xin.gate)
    let s_top     = v(xin.top)
    let s_bottom  = v(xin.bottom)
    let s_control = v(xin.control)
    let s_mid     = v(xin.mid)
    let s_p1b     = v(xin.p1b)
    let s_release = v(xin.release)
    let s_foot    = v(xin.foot)
    let s_feed    = v(xin.feed)
  else
    let s_vin     = v(vout)
    let s_p1      = v(p2)
    let s_gate    = v(xhold.xflip.gate)
    let s_top     = v(xhold.xflip.top)
    let s_bottom  = v(xhold.xflip.bottom)
    let s_control = v(xhold.xflip.control)
    let s_mid     = v(xhold.xflip.mid)
    let s_p1b     = v(xhold.xflip.p1b)
    let s_release = v(xhold.xflip.release)
    let s_foot    = v(xhold.xflip.foot)
    let s_feed    = v(xhold.xflip.feed)
  end
  foreach pair $pairs
    let stress = vecmax(abs($pair))
    if stress > vmax_v
      let vmax_v = stress
    end
  end
end

* ----------------------------------------------------------------------
* Pedestal on x
* ----------------------------------------------------------------------

* x just before S_x opens against x just after, before the input switch opens

meas tran xb1 avg v(x) from=705n  to=709n
meas tran xa1 avg v(x) from=714n  to=718n
meas tran xb2 avg v(x) from=1205n to=1209n
meas tran xa2 avg v(x) from=1214n to=1218n
meas tran xb3 avg v(x) from=1705n to=1709n
meas tran xa3 avg v(x) from=1714n to=1718n
let step = vector(3)
let step[0] = abs(xa1 - xb1)
let step[1] = abs(xa2 - xb2)
let step[2] = abs(xa3 - xb3)
let pedestal_mv = 1e3 * vecmax(step)

echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_flip_ohm = $&ron_flip_ohm"
echo "vgs_min_v = $&vgs_min_v"
echo "vmax_v = $&vmax_v"
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
