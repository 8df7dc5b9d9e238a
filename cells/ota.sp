* ======================================================================
* ota.sp  Two-stage Miller OTA with trim injection
* ======================================================================

.subckt ota vdd vss inp inn out vbp inj_a inj_b tail pd

* ----------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------

* tail, 40 uA as four times the bias diode; the first-stage current sets the
* held noise, and L = 1 keeps Vsd(sat) under the 0.3 V left at ss_cold
XM5   tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=40 l=1  ad=11.6 as=11.6 pd=80.6 ps=80.6

* input pair, lvt for a 0.55 V common mode; 40 um2 each for sigma(Vos) near 2.4 mV
XM1   inj_a inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40 l=1  ad=11.6 as=11.6 pd=80.6 ps=80.6
XM2   inj_b inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40 l=1  ad=11.6 as=11.6 pd=80.6 ps=80.6

* mirror load, lvt so that the pair keeps its Vsd where the lvt pfet's Vt is
* lowest (ff, 1.62 V, 125 C gave 55 dB with nfet_01v8); L = 2 for matching
XM3   inj_a inj_a vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12 l=2  ad=3.48 as=3.48 pd=24.6 ps=24.6
XM4   inj_b inj_a vss   vss   sky130_fd_pr__nfet_01v8_lvt w=12 l=2  ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------

* 5 x M3 at about 23 uA gives the 118 uA of M7 with no systematic offset
XM6   out   inj_b vss   vss   sky130_fd_pr__nfet_01v8_lvt w=60 l=2  ad=17.4 as=17.4 pd=120.6 ps=120.6

* load, 10 x the bias diode; wide so it stays saturated at 1.2 V out and 1.62 V supply
XM7   out   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=100 l=1 ad=29   as=29   pd=200.6 ps=200.6

* ----------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------

* Cc about 2 pF keeps GBW near 17 MHz with the doubled gm1. Rz of about
* 1.5 kohm: a larger one holds the Miller path resistive from 20 MHz up, which
* lets the first-stage current noise through to vout flat to the output pole.
XCC   cz    out   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRZ   inj_b cz    vss   sky130_fd_pr__res_high_po w=1 l=4

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* vout to vss once vbp has turned the load off, so that no node floats
XPO   out   pd    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
