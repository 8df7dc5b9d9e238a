* ======================================================================
* trim_dac.sp  Six-bit current-steering offset trim
* ======================================================================

.subckt trim_dac vdd vss code5 code4 code3 code2 code1 code0 half vbpd inj_a inj_b pd

* ----------------------------------------------------------------------
* Bit inverters
* ----------------------------------------------------------------------

* minimum inverters make the steering gate pairs from the buffered code
XI5N   code5b code5 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5P   code5b code5 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N   code4b code4 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P   code4b code4 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N   code3b code3 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P   code3b code3 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N   code2b code2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P   code2b code2 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N   code1b code1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P   code1b code1 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0N   code0b code0 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P   code0b code0 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN   halfb  half  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHP   halfb  half  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Unit current sources
* ----------------------------------------------------------------------

* Every unit is pfet_01v8 1/20 um at about 100 nA: wide enough to leave the
* narrow-width range, 20 um being the longest model bin, no cascode.

* bit 5, 32 units
XU5_01 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_02 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_03 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_04 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_05 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_06 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_07 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_08 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_09 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_10 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_11 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_12 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_13 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_14 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_15 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_16 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_17 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_18 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_19 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_20 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_21 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_22 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_23 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_24 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_25 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_26 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_27 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_28 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_29 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_30 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_31 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5_32 d5    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
XU4_01 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_02 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_03 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_04 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_05 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_06 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_07 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_08 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_09 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_16 d4    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
XU3_01 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_02 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_03 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_04 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_05 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_06 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_07 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_08 d3    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
XU2_01 d2    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_02 d2    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_03 d2    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_04 d2    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XU1_01 d1    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_02 d1    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
XU0_01 d0    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half step, five units in parallel over one in series: 0.82 of a unit at
* tt, so that the held value rounds to its zero although the search decides
* 0.3 to 0.4 of a unit below it (no pedestal, no level term while searching)
XUH_01 dh1   vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH_03 dh1   vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH_04 dh1   vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH_05 dh1   vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH_06 dh1   vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH_02 dh    vbpd  dh1   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, 32 units into the output side of the first stage
XUR_01 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_02 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_03 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_04 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_05 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_06 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_07 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_08 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_09 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_10 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_11 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_12 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_13 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_14 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_15 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_16 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_17 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_18 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_19 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_20 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_21 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_22 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_23 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_24 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_25 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_26 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_27 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_28 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_29 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_30 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_31 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_32 dr    vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------

* lvt so the unit drains sit only about 0.5 V above inj_a at ss_cold
XSA5   inj_t code5b d5    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD5   dump  code5  d5    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4   inj_t code4b d4    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD4   dump  code4  d4    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3   inj_t code3b d3    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD3   dump  code3  d3    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2   inj_t code2b d2    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2   dump  code2  d2    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA1   inj_t code1b d1    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1   dump  code1  d1    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA0   inj_t code0b d0    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD0   dump  code0  d0    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAH   inj_t halfb dh    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDH   dump  half  dh    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on but in power-down, so the reference drains see the same voltage as the bits
XSR    inj_b pd    dr    vdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------
* Dump
* ----------------------------------------------------------------------

* lvt diode, as the OTA load, holds the dump near inj_a
XMD    dump  dump  dfoot vss   sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

* minimum inverter, as for the bits
XPDN   pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP   pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* The array's two paths to vss open, so its units stop. Each drops under
* 20 mV at the array's full 6.3 uA at ss, 1.62 V, -40 C; long for low
* leakage with vdd across it.
XCA    inj_t pdb   inj_a vss   sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD    dfoot pdb   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trim_dac
