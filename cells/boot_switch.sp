* ======================================================================
* boot_switch.sp  Bootstrapped input switch
* ======================================================================

.subckt boot_switch vdd vss vin a p1

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------

XMinvn p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small load
XMinvp p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet for mobility

* ----------------------------------------------------------------------
* Main switch
* ----------------------------------------------------------------------

* Ron 155 ohm at ss_hot, the worst corner, with 0.93 VDD on the gate
XMs vin gate a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------
* Boot capacitor and its precharge
* ----------------------------------------------------------------------

* 0.5 pF keeps 0.92 VDD across the gate against about 40 fF on gate and top plate
XCboot top bottom sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* XMtop needs no clock booster. It is on while the gate is low and sees zero Vgs
* once the gate follows the top plate. Its well rides on the top plate.
XMtop top    gate    vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ recharges 0.5 pF in about 2 ns
XMbot bottom release vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ holds the bottom plate within 0.1 V of ground while the gate charges

* ----------------------------------------------------------------------
* On path
* ----------------------------------------------------------------------

XMgate   gate    control top    top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ lifts 40 fF of gate in about 0.5 ns
XMin     bottom  gate    vin    vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weaker than XMbot to limit the kick on vin at turn-off

* control starts the on phase through XMstart and then follows the bottom plate
* through XMfollow, so XMgate never sees more than VDD from gate to channel.
XMstart  control p1      bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ discharges control within 0.1 ns
XMfollow control gate    bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as XMstart
XMoff    control p1      vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ holds XMgate off

* ----------------------------------------------------------------------
* Bottom plate release
* ----------------------------------------------------------------------

* XMbot lets go of the bottom plate only once mid shows that the gate has
* risen. Released with p1, the floating capacitor is dragged below ground while
* it charges the gate, and control with it. The mid nfet sits at the foot of the
* stack so that the release edge does not couple back onto mid. XMrelnf keeps
* foot from floating below ground while the switch is off.
XMrelpa release p1  feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small kick from p1
XMrelpw feed    vss vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, so the bottom plate falls slowly enough for the gate to follow
XMrelpb release mid vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ holds release against the p1 edge
XMrelna release p1  foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small kick from p1
XMrelnb foot    mid vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on mid
XMrelnf foot    p1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds foot

* ----------------------------------------------------------------------
* Gate discharge
* ----------------------------------------------------------------------

* XMguard keeps the boosted gate voltage off XMdis. XMlift, driven by the boosted
* gate itself, holds mid at VDD while the switch is on, since XMguard alone would
* leave mid a threshold lower and put vin + Vt across itself. XMdis is slow so
* that the gate first follows the top plate down towards VDD.
XMguard gate vdd  mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ much stronger than XMdis, so mid falls slowly
XMdis   mid  p1b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, discharges the gate in about 2 ns
XMlift  vdd  gate mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only a few fF to hold

.ends boot_switch
