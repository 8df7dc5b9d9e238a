* ======================================================================
* flip_hold.sp  Bottom-plate flip-around hold capacitor
* ======================================================================

.subckt flip_hold vdd vss a x vout vcm p1r p1e p2

* ----------------------------------------------------------------------
* Sampling capacitor
* ----------------------------------------------------------------------

* 2 pF as four 0.5 pF units, top plates on the high-impedance node x
XCs1 x a sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs2 x a sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs3 x a sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCs4 x a sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* ----------------------------------------------------------------------
* S_x and its dummy
* ----------------------------------------------------------------------

XMx x p1e vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.65 to 0.76 kohm at ss, so x stays within 4 mV of VCM at Nyquist

* The dummy is half of XMx with drain and source on x, and takes back the channel
* charge that XMx leaves on x. Its inverter is small so that its edge follows p1e
* within a few tens of ps, at the same slope.
XMxdummy x p1eb x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinvn p1eb p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, light load
XMinvp p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the nfet for mobility

* ----------------------------------------------------------------------
* S_r and S_f
* ----------------------------------------------------------------------

XMr vout p1r x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1.5 kohm at 0.55 V is enough for the OTA reset

Xflip vdd vss vout a p2 boot_switch

.ends flip_hold
