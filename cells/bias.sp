* ======================================================================
* bias.sp  Cascode bias mirror and replica-tracking trim bias
* ======================================================================

.subckt bias vdd vss vcm ibias vbp vbpc vbpd pd retain

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* minimum inverters; each drives only the small switches below
XPDN  pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP  pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRTN  retainb retain  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRTP  retainb retain  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pin cut from the reference diode; lvt because its source sits a diode
* above vss, with 0.8 V of gate drive at ss, 1.62 V, -40 C. The pin may
* rise to vdd behind it while the reference stays on.
XSI   ibias pdb   ibn   vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror gates to vss; minimum, since it carries no current once XSI is open
XSG   ibn   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp diode node to vdd, which turns off every tail and load that copies it;
* minimum, as MN1 is off behind it
XSP   vbpi  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------

* reference diode, 10 uA from outside
XMN0  ibn   ibn   vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6

* ----------------------------------------------------------------------
* vbp, low-voltage cascode diode
* ----------------------------------------------------------------------

XMN1  vbpi  ibn   vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6
* diode that the OTA tail (4x), the replica tail (4x) and the second-stage load (10x) copy
XMP0  pc    vbpi  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMP0C vbpi  vbpc  pc    vdd   sky130_fd_pr__pfet_01v8 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6

* cascode gate, a quarter-size diode so MP0 keeps about one Vov across it
XMN2  vbpc  ibn   vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMP2  vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.6 ps=5.6

* The mirror copies the bias branch's noise tenfold into the second stage,
* so vbp is filtered: about 41 kohm and 1.8 pF, a pole near 2 MHz.
XRF   vbpi  vbp   vss   sky130_fd_pr__res_high_po w=0.35 l=40
XCF   vbp   vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------
* Replica of the OTA input pair
* ----------------------------------------------------------------------

* Same devices, tail and current density as the OTA pair, so that the
* difference current gm*dV follows gm1 over process and temperature.
XRT   rtail vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XR1   ra    vcm   rtail rtail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XR2   rb    vlo   rtail rtail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* mirror load at the OTA load's W/L; L = 8 because a drain mismatch through
* the pair's output conductance adds straight to the difference current
XRA   ra    ra    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
XRB   rb    ra    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6

* difference current, 6 to 8 uA; its W/L holds rb within 40 mV of ra
XRD   rb    rb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12.8 l=8 ad=3.71 as=3.71 pd=26.2 ps=26.2

* sink of the unit gate diode, half the difference current
XMN3  vbpdx rb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=6.4 l=8 ad=1.86 as=1.86 pd=13.2 ps=13.2

* ----------------------------------------------------------------------
* dV, VCM/22 from a divider of equal res_high_po units
* ----------------------------------------------------------------------

* 25 mV, so the replica's own offset (about 2.6 mV sigma) moves the step by
* about 10%; about 3.4 uA from VCM
XDT01 vcm   vlo   vss   sky130_fd_pr__res_high_po w=1 l=20
XDB01 vlo   dv01  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB02 dv01  dv02  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB03 dv02  dv03  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB04 dv03  dv04  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB05 dv04  dv05  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB06 dv05  dv06  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB07 dv06  dv07  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB08 dv07  dv08  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB09 dv08  dv09  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB10 dv09  dv10  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB11 dv10  dv11  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB12 dv11  dv12  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB13 dv12  dv13  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB14 dv13  dv14  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB15 dv14  dv15  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB16 dv15  dv16  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB17 dv16  dv17  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB18 dv17  dv18  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB19 dv18  dv19  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB20 dv19  dv20  vss   sky130_fd_pr__res_high_po w=1 l=20
XDB21 dv20  dfoot vss   sky130_fd_pr__res_high_po w=1 l=20

* foot switch, 0.4% of the divider at tt, which the search trims with the rest
XSD   dfoot pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------
* vbpd, trim unit gate
* ----------------------------------------------------------------------

* 24 unit replicas share half the difference current, so Iu = gm1*dV/48 and
* the trim step is dV/48, about 0.5 mV
XMD01 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD02 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD03 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD04 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD05 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD06 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD07 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD08 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD09 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD16 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD17 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD18 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD19 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD20 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD21 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD22 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD23 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD24 vbpdx vbpdx vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The array's 16 pF of unit gates reach the diodes through XSV, which
* retain opens before the array stops and closes after it restarts. The gates keep
* their charge, so the drains' swing down on wake undoes their swing up on
* entry. nfet because vbpd sits at 0.3 to 1 V, long for low leakage.
XSV   vbpd  retainb vbpdx vss   sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
