flip_hold bench: S_f on-resistance and S_x pedestal
* ======================================================================
* flip_hold.sp  Hold network testbench
* ======================================================================

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------

* One idle period lets the boot capacitor charge, then three sample
* periods follow at 0.4, 0.8 and 1.2 V.
.param period=500n edge=0.2n start=500n

Vp1r p1r_src 0 pulse(0 {vdd} {start}      {edge} {edge} {150n-edge} {period})
Vp1e p1e_src 0 pulse(0 {vdd} {start}      {edge} {edge} {210n-edge} {period})
Vp2  p2_src  0 pulse(0 {vdd} {start+240n} {edge} {edge} {250n-edge} {period})

Xbp1r p1r_src 0 0 vdrv vdrv p1r sky130_fd_sc_hd__buf_2
Xbp1e p1e_src 0 0 vdrv vdrv p1e sky130_fd_sc_hd__buf_2
Xbp2  p2_src  0 0 vdrv vdrv p2  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Input side, common mode and OTA stand-in
* ----------------------------------------------------------------------

* a is driven through 1 kohm, as through the input switch. The source steps
* between samples and sits at the held level through p2, so that Ra carries
* only a share of the probe current, which the measurement takes off.
Va a_src 0 pwl(0 0.4 992n 0.4 998n 0.8 1492n 0.8 1498n 1.2)
Ra a_src a 1k

Vcm vcm_src 0 0.55
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* vout at VCM while S_r is closed, at the sampled level during p2
Vout vout_src 0 pwl(0 0.55
+ 660n 0.55 700n 0.4 990n 0.4 998n 0.55
+ 1160n 0.55 1200n 0.8 1490n 0.8 1498n 0.55
+ 1660n 0.55 1700n 1.2 1990n 1.2 1998n 0.55)
Rout vout_src vout 100

* OTA input capacitance
Cota x 0 0.15p

* ----------------------------------------------------------------------
* Ron probe current
* ----------------------------------------------------------------------

* 100 uA enters a and leaves again at vout during p2.
.param ion=100u
Iprobe  0    a pwl(0 0
+ 800n 0 805n {ion} 970n {ion} 975n 0
+ 1300n 0 1305n {ion} 1470n {ion} 1475n 0
+ 1800n 0 1805n {ion} 1970n {ion} 1975n 0)
Iret    vout 0 pwl(0 0
+ 800n 0 805n {ion} 970n {ion} 975n 0
+ 1300n 0 1305n {ion} 1470n {ion} 1475n 0
+ 1800n 0 1805n {ion} 1970n {ion} 1975n 0)

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

Xdut vdd 0 a x vout vcm p1r p1e p2 flip_hold

.save v(a) v(a_src) v(x) v(vout)

* Tight tolerances, since the pedestal is a few microvolts
.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.control
set num_threads=1
tran 0.05n 2000n 0 0.5n

* ----------------------------------------------------------------------
* On-resistance of S_f
* ----------------------------------------------------------------------

* The part of the probe current that returns through Ra is taken off.
let drop  = v(a) - v(vout)
let split = (v(a) - v(a_src)) / 1k
meas tran drop1  find drop  at=965n
meas tran drop2  find drop  at=1465n
meas tran drop3  find drop  at=1965n
meas tran split1 find split at=965n
meas tran split2 find split at=1465n
meas tran split3 find split at=1965n
let ron = vector(3)
let ron[0] = drop1 / (100e-6 - split1)
let ron[1] = drop2 / (100e-6 - split2)
let ron[2] = drop3 / (100e-6 - split3)
let ron_flip_ohm = vecmax(ron)

* ----------------------------------------------------------------------
* Pedestal on x
* ----------------------------------------------------------------------

* x just before S_x opens against x just after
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

echo "ron_flip_ohm = $&ron_flip_ohm"
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
