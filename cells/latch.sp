* ======================================================================
* latch.sp  StrongARM comparator with set-reset output latch
* ======================================================================

.subckt latch vdd vss inp inn clk q

* ----------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------

XMckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives about 25 fF of gates
XMckp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet for mobility

* ----------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------

* The long-channel tail limits the current to about 10 uA. Against a 100 uA
* tail this cuts the differential kick back onto the inputs about sevenfold
* and still decides within 10 ns.
XMtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset sigma 10.9 mV um x sqrt(2) / sqrt(8 um2) = 5.5 mV (Pelgrom), about
* 6 mV with the regeneration pairs added
XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Regeneration
* ----------------------------------------------------------------------

* lvt pfets, since their sources start about 1 V below VDD at ss_cold
XM3 outn outp dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 outp outn dn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ fast pull-down, small load
XM6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ fast pull-down, small load

* ----------------------------------------------------------------------
* Precharge low
* ----------------------------------------------------------------------

XMrdp   dp   clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears dp within a few ns
XMrdn   dn   clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as XMrdp
XMroutp outp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as XMrdp
XMroutn outn clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as XMrdp

* ----------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------

* Both inverters start from the same state in every evaluation, so outp and
* outn see equal loads whatever the previous decision was. Driving the
* set-reset latch directly would load the two sides unequally and make the
* comparator favour its last decision.
XMsinvn setb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on outp
XMsinvp setb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for mobility
XMrinvn resetb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the set inverter
XMrinvp resetb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the set inverter

* ----------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------

* setb and resetb are both high during precharge, which holds the decision.
XMs1n sfoot setb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ series pair, as wide as the pfets
XMs2n state qbar  sfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ series pair, as wide as the pfets
XMs1p state setb  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small, one logic load
XMs2p state qbar  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small, one logic load

XMr1n rfoot resetb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ as the set gate
XMr2n qbar  state rfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ as the set gate
XMr1p qbar  resetb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ as the set gate
XMr2p qbar  state vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ as the set gate

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------

XMqn q qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ drives a few logic gates
XMqp q qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ twice the nfet for mobility

.ends latch
