* ======================================================================
* code_bits.inc  Trim code and half cell from bench sources
* ======================================================================

* One swept source carries the code, so that one dc sweep steps through
* all 64 codes. Each bit source drives a kit buffer.
VCODE  code   0      dc 32
RCODE  code   0      1meg
BS5    s5     0      v={vdd}*floor(v(code)/32 + 1e-3)
BS4    s4     0      v={vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
BS3    s3     0      v={vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
BS2    s2     0      v={vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
BS1    s1     0      v={vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
BS0    s0     0      v={vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
VSH    sh     0      dc 0
XB5    s5 0 0 vdrv vdrv c5 sky130_fd_sc_hd__buf_2
XB4    s4 0 0 vdrv vdrv c4 sky130_fd_sc_hd__buf_2
XB3    s3 0 0 vdrv vdrv c3 sky130_fd_sc_hd__buf_2
XB2    s2 0 0 vdrv vdrv c2 sky130_fd_sc_hd__buf_2
XB1    s1 0 0 vdrv vdrv c1 sky130_fd_sc_hd__buf_2
XB0    s0 0 0 vdrv vdrv c0 sky130_fd_sc_hd__buf_2
XBH    sh 0 0 vdrv vdrv hf sky130_fd_sc_hd__buf_2
