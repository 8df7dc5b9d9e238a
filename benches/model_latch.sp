* model_latch: latch threshold by bisection, for the real-number model
* ======================================================================
* model_latch.sp  Latch offset and sense
* ======================================================================

* ----------------------------------------------------------------------
* Supplies, one strobe at 100 ns
* ----------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}

.param edge=0.2n
Vclk clk_src 0 pulse(0 {vdd} 100n {edge} {edge} {250n-edge} 500n)
Xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------
* Inputs as in the hold: VCM on inp, vout on inn
* ----------------------------------------------------------------------

Vinp inp_src 0 dc 0.55
Vinn inn_src 0 dc 0.55
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cinp inp 0 1p
Cinn inn 0 1p

Xdut vdd 0 inp inn clk q latch
Xload q 0 0 vdrv vdrv qload sky130_fd_sc_hd__inv_2

.option reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
set num_threads=1
save v(q) v(vdd)

* sense: q for vout 40 mV below and 40 mV above VCM
alter vinn dc = 0.51
tran 0.05n 400n 0 0.5n
meas tran qlow find v(q) at=340n
meas tran supply find v(vdd) at=340n
let low_high = qlow gt supply/2
set low_high = $&low_high
alter vinn dc = 0.59
tran 0.05n 400n 0 0.5n
meas tran qhigh find v(q) at=340n
meas tran supply find v(vdd) at=340n
let high_high = qhigh gt supply/2
set high_high = $&high_high
if $low_high = $high_high
  echo "latch_sense = 0"
  quit 1
end
let sense = 2*$low_high - 1
echo "latch_sense = $&sense"

* threshold of vout - VCM, by bisection to 0.3 mV
set below = -0.04
set above = 0.04
foreach step 1 2 3 4 5 6 7 8
  let middle = ($below + $above)/2
  set middle = $&middle
  let level = 0.55 + middle
  alter vinn dc = $&level
  tran 0.05n 400n 0 0.5n
  meas tran qmid find v(q) at=340n
  meas tran supply find v(vdd) at=340n
  let mid_high = qmid gt supply/2
  if mid_high = $low_high
    set below = $middle
  else
    set above = $middle
  end
end
let threshold = 1000*($below + $above)/2
echo "latch_mv = $&threshold"
.endc

.end
