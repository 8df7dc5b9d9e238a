* ======================================================================
* bias.sp  Cascode bias mirror and replica-tracking trim bias
* ======================================================================

.subckt bias vdd vss vcm ibias vbp vbpc vbpd

* reference diode, 10 uA from outside
XMN0  ibias ibias vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6

* ----------------------------------------------------------------------
* vbp, low-voltage cascode diode
* ----------------------------------------------------------------------

XMN1  vbpi  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6
* diode that the OTA tail (4x), the replica tail (4x) and the second-stage load (10x) copy
XMP0  pc    vbpi  vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6
XMP0C vbpi  vbpc  pc    vdd   sky130_fd_pr__pfet_01v8 w=10 l=1  ad=2.9  as=2.9  pd=20.6 ps=20.6

* cascode gate, a quarter-size diode so MP0 keeps about one Vov across it
XMN2  vbpc  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=10 l=2  ad=2.9  as=2.9  pd=20.6 ps=20.6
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
XMN3  vbpd  rb    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=6.4 l=8 ad=1.86 as=1.86 pd=13.2 ps=13.2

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
XDB21 dv20  vss   vss   sky130_fd_pr__res_high_po w=1 l=20

* ----------------------------------------------------------------------
* vbpd, trim unit gate
* ----------------------------------------------------------------------

* 24 unit replicas share half the difference current, so Iu = gm1*dV/48 and
* the trim step is dV/48, about 0.5 mV
XMD01 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD02 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD03 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD04 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD05 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD06 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD07 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD08 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD09 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD13 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD14 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD15 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD16 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD17 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD18 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD19 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD20 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD21 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD22 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD23 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD24 vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1  l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
