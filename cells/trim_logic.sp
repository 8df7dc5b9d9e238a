* ======================================================================
* trim_logic.sp  Trim search logic, co-simulated in Icarus
* ======================================================================

* The deck defines model trim_sar_cosim (d_cosim running trim_sar.vvp).
* Every output is an ideal source, so it may drive kit logic cells only.

.subckt trim_logic vdd vss clk rst_n cmp p1_in p1e_in p1r_in p2_in pd
+ code5 code4 code3 code2 code1 code0 half p1 p1e p1r p2 strobe done lpd retain

* ----------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------

* One threshold only: a gap between in_low and in_high makes every edge
* pass through an unknown state, which Icarus counts as an extra edge.
Ainput [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss) %vd(p1_in vss)
+       %vd(p1e_in vss) %vd(p1r_in vss) %vd(p2_in vss) %vd(pd vss)]
+      [d_clk d_rst_n d_cmp d_p1_in d_p1e_in d_p1r_in d_p2_in d_pd] trim_logic_in
.model trim_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+      rise_delay=0.2n fall_delay=0.2n

* ----------------------------------------------------------------------
* Search logic
* ----------------------------------------------------------------------

Asearch [d_clk d_rst_n d_cmp d_p1_in d_p1e_in d_p1r_in d_p2_in d_pd]
+       [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+        d_half d_p1 d_p1e d_p1r d_p2 d_strobe d_done d_lpd d_retain] trim_sar_cosim

* ----------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------

Aoutput [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+        d_half d_p1 d_p1e d_p1r d_p2 d_strobe d_done d_lpd d_retain]
+       [%vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss)
+        %vd(code1 vss) %vd(code0 vss) %vd(half vss) %vd(p1 vss)
+        %vd(p1e vss) %vd(p1r vss) %vd(p2 vss) %vd(strobe vss)
+        %vd(done vss) %vd(lpd vss) %vd(retain vss)] trim_logic_out
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+      t_rise=0.2n t_fall=0.2n

.ends trim_logic
