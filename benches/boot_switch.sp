boot_switch bench: on-resistance and gate drive of one bootstrapped switch
* ======================================================================
* boot_switch.sp  Bootstrapped switch testbench
* ======================================================================

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------

* One idle period charges the boot capacitor, then three sample periods
* follow at vin = 0.4, 0.8 and 1.2 V.
.param period=500n edge=0.2n start=500n

Vp1  p1_src 0 pulse(0 {vdd} {start} {edge} {edge} {220n-edge} {period})
Xbp1 p1_src 0 0 vdrv vdrv p1 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Input and hold capacitor
* ----------------------------------------------------------------------

* vin changes while the switch is open.
Vin vin_src 0 pwl(0 0.4 800n 0.4 810n 0.8 1300n 0.8 1310n 1.2)
Rin vin_src vin 1k

Chold a 0 2p

* ----------------------------------------------------------------------
* Ron probe current
* ----------------------------------------------------------------------

* 100 uA enters a and leaves again at vin, so that none flows in Rin.
.param ion=100u
Iprobe 0   a pwl(0 0
+ 540n 0 545n {ion} 650n {ion} 655n 0
+ 1040n 0 1045n {ion} 1150n {ion} 1155n 0
+ 1540n 0 1545n {ion} 1650n {ion} 1655n 0)
Iret   vin 0 pwl(0 0
+ 540n 0 545n {ion} 650n {ion} 655n 0
+ 1040n 0 1045n {ion} 1150n {ion} 1155n 0
+ 1540n 0 1545n {ion} 1650n {ion} 1655n 0)

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------

Xdut vdd 0 vin a p1 boot_switch

.save v(vin) v(a) v(xdut.gate)

.control
set num_threads=1
tran 0.05n 1800n 0 0.5n

* ----------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------

let drop = v(a) - v(vin)
meas tran drop1 find drop at=645n
meas tran drop2 find drop at=1145n
meas tran drop3 find drop at=1645n
let ron = vector(3)
let ron[0] = drop1
let ron[1] = drop2
let ron[2] = drop3
let ron_ohm = vecmax(ron) / 100e-6

* ----------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------

let vgs = v(xdut.gate) - v(vin)
meas tran vgs1 min vgs from=530n  to=715n
meas tran vgs2 min vgs from=1030n to=1215n
meas tran vgs3 min vgs from=1530n to=1715n
let drive = vector(3)
let drive[0] = vgs1
let drive[1] = vgs2
let drive[2] = vgs3
let vgs_min_v = vecmin(drive)

echo "ron_ohm = $&ron_ohm"
echo "vgs_min_v = $&vgs_min_v"
.endc

.end
