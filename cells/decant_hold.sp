* ======================================================================
* decant_hold.sp  Sample-and-hold top level with power-up trim
* ======================================================================

.include cells/ota_core.sp
.include cells/trim_logic.sp

.subckt decant_hold vdd vss vin vcm ibias vout clk rst_n p1 p1e p1r p2 done

* ----------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------

Xlogic vdd vss clk rst_n cmp p1 p1e p1r p2
+      l5 l4 l3 l2 l1 l0 lhalf lp1 lp1e lp1r lp2 lstrobe ldone trim_logic

* kit buffers between the logic and every analog input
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

* ----------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------

Xbias  vdd vss vcm ibias vbp vbpc vbpd bias
Xin    vdd vss vin a g1 boot_switch
Xhold  vdd vss a x vout vcm g1r g1e g2 flip_hold
Xcore  vdd vss vcm x vout vbp vbpd c5 c4 c3 c2 c1 c0 hf ota_core

* latch: cmp = 1 keeps the bit, so it asks whether vout still sits below VCM
Xlatch vdd vss vcm vout strobe cmp latch

* ----------------------------------------------------------------------
* Estimated wire loads of the routing between blocks
* ----------------------------------------------------------------------

* The blocks are drawn and extracted on their own, so only the top-level
* routing between them is estimated here. x must run short and shielded,
* since every fF of coupling from a switched net moves the held value.
Cwa    a       vss 8f   $ 40 um of met2, input switch to the Cs bottom plates
Cwx    x       vss 8f   $ 40 um of met2, Cs top plates to the OTA input
Cwout  vout    vss 12f  $ 60 um of met2, OTA output to S_f and S_r
Cwpin  vout    vss 20f  $ 100 um of met2 to the pin and the latch
Cwvbp  vbp     vss 20f  $ 100 um of met2, bias to the OTA
Cwvbpd vbpd    vss 20f  $ 100 um of met2, bias to the trim array
Cwvcm  vcm     vss 30f  $ 150 um of met2 to bias, S_x, the OTA and the latch
Cwg1   g1      vss 10f  $ 50 um of met1 from each buffer to its switch
Cwg1e  g1e     vss 10f
Cwg1r  g1r     vss 10f
Cwg2   g2      vss 10f
Cwcmp  cmp     vss 5f   $ 25 um of met1
Cwstb  strobe  vss 5f   $ 25 um of met1

.ends decant_hold
