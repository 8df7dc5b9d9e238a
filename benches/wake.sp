* wake: whole circuit, 20 us of power-down with a held code, then wake
* ======================================================================
* wake.sp  Power-down current, wake time and held error after wake
* ======================================================================

* Run by benches/wake.tcl, which supplies the model trim_sar_cosim
* (code_hold with the searched code) and the planted offset.

.include cells/decant_hold.sp

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
VCMS   vcms   0      0.55
RCM    vcms   vcm    100
CCM    vcm    0      10p

* 10 uA reference from a kit PMOS mirror on its own supply, so that the
* pin can rise towards vdd once the IP lets go of it
VREF   vref   0      {vdd}
IREFB  rgate  0      10u
XRD    rgate rgate vref vref sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRO    rpin  rgate vref vref sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
VPIN   rpin   ibias  0

* ----------------------------------------------------------------------
* Input, clock and phases; pd from 3 to 23 us
* ----------------------------------------------------------------------

VIN    vins   0      0.8
RIN    vins   vin    1k
.include benches/phases.inc
VRST   srst   0      0
XDRST  srst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_2
VPD    spd    0      pwl(0 {vdd} 3u {vdd} 3.0002u 0 23u 0 23.0002u {vdd})
XDPD   spd 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Device under test, SAR input as the load
* ----------------------------------------------------------------------

XDUT   vdd 0 vin vcm ibias vout clk rst_n p1 p1e p1r p2 pd done decant_hold
CSAR   vout   0      2p

* ----------------------------------------------------------------------
* Current in the last 10 us of power-down, every held value
* ----------------------------------------------------------------------

* Held values are read 200 ns after each hold edge, as in the settle row.
.option klu
.control
set num_threads=1
save v(vout) i(vdd) i(vcms) i(vpin)
tran 5n 28.5u
let supply = -i(vdd) - i(vcms) + i(vpin)
meas tran iavg avg supply from=13u to=23u
let pd_ua = iavg*1e6
echo "pd_current_ua = $&pd_ua"
let k = 0
while k < 57
  let tread = k*500e-9 + 440e-9
  meas tran vread find v(vout) at=$&tread
  let error = (vread - 0.8)*1000
  echo "read $&tread error_mv $&error"
  let k = k + 1
end
.endc

.end
