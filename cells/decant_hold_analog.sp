* ======================================================================
* decant_hold_analog.sp  Drawn analog macro of the sample-and-hold
* ======================================================================

.include cells/ota_core.sp

.subckt decant_hold_analog vdd vss vin vcm ibias vout
+ l5 l4 l3 l2 l1 l0 lhalf lp1 lp1e lp1r lp2 lstrobe ldone lpd lretain cmp done

* ----------------------------------------------------------------------
* Kit buffers between the logic and every analog input
* ----------------------------------------------------------------------

Xbc5   l5      vss vss vdd vdd c5     sky130_fd_sc_hd__buf_2
Xbc4   l4      vss vss vdd vdd c4     sky130_fd_sc_hd__buf_2
Xbc3   l3      vss vss vdd vdd c3     sky130_fd_sc_hd__buf_2
Xbc2   l2      vss vss vdd vdd c2     sky130_fd_sc_hd__buf_2
Xbc1   l1      vss vss vdd vdd c1     sky130_fd_sc_hd__buf_2
Xbc0   l0      vss vss vdd vdd c0     sky130_fd_sc_hd__buf_2
Xbhf   lhalf   vss vss vdd vdd hf     sky130_fd_sc_hd__buf_2
Xbp1   lp1     vss vss vdd vdd g1     sky130_fd_sc_hd__buf_2
Xbp1e  lp1e    vss vss vdd vdd g1e    sky130_fd_sc_hd__buf_2
Xbp1r  lp1r    vss vss vdd vdd g1r    sky130_fd_sc_hd__buf_2
Xbp2   lp2     vss vss vdd vdd g2     sky130_fd_sc_hd__buf_2
Xbst   lstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbdn   ldone   vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
Xbpd   lpd     vss vss vdd vdd sleep  sky130_fd_sc_hd__buf_2
Xbrt   lretain   vss vss vdd vdd retain   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------

Xbias  vdd vss vcm ibias vbp vbpc vbpd sleep retain bias
Xin    vdd vss vin a g1 boot_switch
Xhold  vdd vss a x vout vcm g1r g1e g2 flip_hold
Xcore  vdd vss vcm x vout vbp vbpd c5 c4 c3 c2 c1 c0 hf sleep ota_core

* latch: cmp = 1 keeps the bit, so it asks whether vout still sits below VCM
Xlatch vdd vss vcm vout strobe cmp latch

.ends decant_hold_analog
