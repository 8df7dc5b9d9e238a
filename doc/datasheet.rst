.. ======================================================================
.. datasheet.rst  Datasheet of the decant-hold sample-and-hold
.. ======================================================================

decant-hold sample-and-hold
===========================

1 Description
-------------

decant-hold is the sample-and-hold in front of the sense ADC of a buck-boost
power-management chip, built on SKY130 with 1.8 V devices. It samples a
divided output or battery voltage of 0.4 to 1.2 V at 2 MS/s and hands the SAR
a held value within 1.5 mV of its input, over a supply of 1.62 to 1.98 V and
a temperature of -40 to 125 C.

A bootstrapped switch tracks the input onto a 2 pF MIM capacitor (Cs), which
is then flipped around a two-stage Miller OTA, so the gain is one with no
capacitor ratio. The OTA's offset is trimmed once at power-up by a 6-bit
current-steering DAC in its first stage. The code is found by a
successive-approximation search that reuses the hold's reset switch, a
StrongARM latch and the logic block trim_sar. The trim step is taken from a
replica of the input pair, so it follows the pair's gm over temperature and
is a fixed fraction of VCM. The OTA and its trim DAC form ota_core. Every
analog block is drawn, with its matched devices in common centroid or
mirror symmetry with dummies, and the five blocks and the kit buffers that
drive them form one drawn macro, decant_hold_analog, beside which trim_sar
is placed as its own block. The figures of this datasheet are simulated on
the macro's flat extraction unless a run says otherwise.

The block diagram shows the signal path and the calibration loop.

::

               p1                                 p2
   vin ──[ boot switch ]── a ───────────────────[ S_f ]──────┬── vout ──► SAR, 2 pF
                           │                                 │
                         Cs 2 pF                             │
                           │        p1e                      │
                           x ──┬──[ S_x ]── vcm         p1r  │
                               ├─────────────────────[ S_r ]─┤
                               │                             │
                               └──(−)[ OTA ]─────────────────┘
                          vcm ─────(+)[     ]◄── [ trim DAC ]◄── code[5:0], half
   vcm, ibias ──► [ bias ] ──► vbp, vbpd ──► OTA, trim DAC
   vout, vcm ───► [ latch ] ──► cmp ──► [ trim_sar ] ──► code, half, strobe,
                                                         phases, done

2 Pins
------

The pins of the top-level subcircuit decant_hold are listed in the following
table. The phase inputs pass through trim_sar, which overrides them while it
calibrates (section 5). Logic levels are those of vdd.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - Analog and logic supply
   * - vss
     - ground
     - Ground
   * - vin
     - analog in
     - Input, sampled while p1 is high
   * - vcm
     - analog in
     - Common-mode reference of the OTA and the latch, and the reference of
       the trim step
   * - ibias
     - analog in
     - Reference current into an NMOS diode to vss
   * - vout
     - analog out
     - Held value while p2 is high, at VCM while p1r is high
   * - clk
     - logic in
     - Clock of trim_sar
   * - rst_n
     - logic in
     - Reset, active low. Calibration starts at the first rising clk edge
       after release.
   * - p1
     - logic in
     - Track phase, closes the input switch
   * - p1e
     - logic in
     - Closes S_x (x to vcm), opens before p1 for bottom-plate sampling
   * - p1r
     - logic in
     - Closes S_r (x to vout), resets the hold loop
   * - p2
     - logic in
     - Hold phase, closes S_f (a to vout)
   * - pd
     - logic in
     - Power-down, active high, counted once done is high; the trim code is
       kept (section 6)
   * - done
     - logic out
     - High once the trim code is complete and latched, until the next reset

rst_n must stay low across at least one rising clk edge and must be released
clear of a rising edge to meet the recovery time of trim_sar's registers.
The clock must run for one period after pd rises, or the macro stays
powered, and for three rising edges after lpd falls, or vbpd stays cut
from the bias block's diodes with its drift uncorrected.

The analog macro decant_hold_analog is the cell that the chip places, with
trim_sar beside it as its own routed block. Its pins are labelled on metal
at the macro's edge and listed in the following table, as its abstract
(build/lef/decant_hold_analog.lef) gives them. Every vdd and every vss pin
must be connected: the supply drop at the OTA and the bias stays under
1 mV only then (section 8).

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 12 52

   * - Pin
     - Edge
     - Layer
     - Direction
     - Driven by or drives, and what it needs
   * - vin
     - top
     - m2
     - input
     - The divided output or battery voltage through 1 kohm or less; Cs
       takes 2 pF of charge each sample
   * - vcm
     - top
     - m5
     - input
     - 0.55 V reference, 100 ohm or less with 10 pF to vss
   * - ibias
     - top
     - m5
     - input
     - 10 uA from a current source to vdd; the pin sits at an NMOS diode's
       gate voltage, and in power-down it is cut off and rises to the
       source's compliance
   * - vout
     - top
     - m3
     - output
     - The SAR's 2 pF sampling capacitor, sampled 440 ns into each period
   * - l5 to l0, lhalf
     - bottom
     - m2
     - input
     - trim_sar's code and half cell, static after done
   * - lp1, lp1e, lp1r, lp2
     - bottom
     - m2
     - input
     - trim_sar's gated phases, non-overlapping, with the timing of
       section 3 and edges of about 0.2 ns
   * - lstrobe, ldone
     - bottom
     - m2
     - input
     - trim_sar's latch strobe and done
   * - lpd
     - bottom
     - m2
     - input
     - trim_sar's power-down of the bias block and ota_core: rises one clk
       period after pd, once every phase has ended, and falls at the first
       falling clk edge after pd falls
   * - lretain
     - bottom
     - m2
     - input
     - trim_sar's hold of vbpd: high from pd rising until three rising clk
       edges after lpd falls
   * - cmp
     - bottom
     - m3
     - output
     - The latch's decision to trim_sar, held through the next precharge
   * - done
     - bottom
     - m2
     - output
     - done, buffered by a kit cell
   * - vdd
     - top (two), west, east
     - m4
     - supply
     - 1.62 to 1.98 V, every pin connected
   * - vss
     - west, east
     - m4
     - ground
     - One ground, which the substrate ties to; both pins connected

3 Operating conditions
----------------------

The conditions under which the results of section 4 hold are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Input, vin
     - 0.4
     -
     - 1.2
     - V
   * - Sample rate
     -
     - 2
     -
     - MS/s
   * - clk frequency, 50% duty
     -
     - 2
     -
     - MHz
   * - VCM
     -
     - 0.55
     -
     - V
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Load on vout (SAR input)
     -
     - 2
     -
     - pF
   * - Source resistance at vin
     -
     - 1
     -
     - kohm

The testbenches drive the phases within each 500 ns period as in the
following table, with times taken from the rising edge of clk. The SAR can
take the held value from 200 ns after p2 rises until p2 falls.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Phase
     - High from (ns)
     - High until (ns)
     - Switch closed
   * - p1r
     - 0
     - 150
     - S_r
   * - p1e
     - 0
     - 210
     - S_x
   * - p1
     - 0
     - 220
     - input switch
   * - p2
     - 240
     - 490
     - S_f

4 Results
---------

Every figure comes from one of the runs in the following table. In runs A
and G every bench that instances the whole circuit simulates the analog
macro's flat extraction, the routing between the blocks included, with
trim_sar co-simulated from its synthesised netlist; in run C the five
blocks are extracted on their own, with the routing between them as
estimated loads, and trim_sar runs as its RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Run
     - Command
     - Commit
     - View
   * - A
     - ``bash .ci/run`` on a clean clone (``make check``, ``signoff run`` on every configuration)
     - da8ad85
     - the macro extracted; the model from block runs of the extracted blocks with the macro's routing loads; logic RTL and the routed trim_sar
   * - B
     - ``signoff run signoff/decant-hold-core.toml`` in run A
     - da8ad85
     - ota_core extracted, bias schematic as fixture
   * - C
     - ``make cal-sweep``
     - 21596c8
     - every block extracted, estimated routing
   * - G
     - ``make corners SEEDS=20``
     - 439ecaa
     - the macro extracted
   * - H
     - ``make power-down``
     - 0b9d46a
     - the macro extracted, nominal devices

The worst corner and sample of each row are picked from the run's
spec/values.csv by meas/corner.tcl (for example ``tclsh meas/corner.tcl
build/signoff/decant-hold/spec/values.csv sfdr min``).

The corners are tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C), ss_cold
(ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C), with high resistors and
capacitors at ss and low ones at ff. The results of the specification's rows
at each corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 38 10 6 10 10 10 10

   * - Row (unit)
     - Limit
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Largest held error at 0.4, 0.8 and 1.2 V after trim (mV)
     - 1.5
     - A
     - 0.426
     - 0.483
     - 0.489
     - 0.387
   * - Held error at 0.8 V after trim (mV)
     - ±1.5
     - A
     - 0.219
     - 0.266
     - 0.307
     - 0.155
   * - Trim DAC DNL, largest of 20 seeds (LSB)
     - 0.5
     - B
     - 0.133
     -
     -
     -
   * - SFDR, 0.8 Vpp at 171.875 kHz, no trim (dB)
     - ≥ 60
     - A
     - 96.0
     - 89.3
     - 87.2
     - 93.9
   * - SFDR, 0.8 Vpp at 953.125 kHz, sampling path, no trim (dB)
     - ≥ 60
     - A
     - 89.5
     - 79.8
     - 78.8
     - 96.7
   * - Settling error 200 ns after the hold edge (mV)
     - 1.0
     - A
     - 0.135
     - 0.297
     - 0.114
     - 0.109
   * - Calibration time from reset release (us)
     - 60
     - A
     - 54.40
     - 54.40
     - 54.40
     - 54.40
   * - Supply current at 2 MS/s (uA)
     - 600
     - A
     - 261.9
     -
     -
     -
   * - OTA gain, lowest over 0.4 to 1.2 V out (dB)
     - ≥ 60
     - A
     - 69.7
     - 66.7
     - 71.0
     - 70.9
   * - OTA gain-bandwidth with the hold load (MHz)
     - ≥ 10
     - A
     - 16.0
     - 12.4
     - 17.8
     - 20.6
   * - Hold-loop phase margin (deg)
     - ≥ 60
     - A
     - 74.7
     - 75.9
     - 83.3
     - 72.9
   * - Start-up after the 10 us supply ramp (us)
     - 5
     - A
     - 1.29
     - 2.64
     - 3.08
     - 0.12

The rows of the real-number model and of the search logic are given in the
following table. The model's rows cover 20 seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 38 10 6 10 10 10 10

   * - Row (unit)
     - Limit
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Held error at 0.8 V after trim, model (mV)
     - ±1.5
     - A
     - -0.251 to +0.322
     - -0.153 to +0.426
     - -0.190 to +0.413
     - -0.260 to +0.251
   * - Untrimmed held error at 0.8 V, model (mV)
     - 
     - A
     - -5.66 to +3.31
     - -5.63 to +3.17
     - -5.62 to +3.36
     - -5.73 to +3.44
   * - Largest model against transistor difference (mV)
     - 0.3
     - A
     - 0.071
     -
     -
     -
   * - Logic bench failures, of 26176 checks
     - 0
     - A
     - 0
     -
     -
     -
   * - Unknown outputs after reset
     - 0
     - A
     - 0
     -
     -
     -
   * - Worst setup and hold slack, slow and fast, 5% derate (ns)
     - ≥ 0
     - A
     - 147.16, 0.180
     -
     -
     -
   * - Routing DRC and antenna violations
     - 0
     - A
     - 0
     -
     -
     -

Over 20 mismatch seeds at each corner the whole circuit holds 0.8 V within
-0.270 to +0.219 mV at tt, -0.220 to +0.340 mV at ss_hot, -0.171 to
+0.384 mV at ss_cold and -0.287 to +0.220 mV at ff_cold after trim, and its
largest error over 0.4, 0.8 and 1.2 V is 0.573 mV (run G). The untrimmed
held error spans -8.16 to +3.49 mV and the codes 24 to 46. The half cell of
0.82 unit centres the held errors on zero, because the search rounds 0.31
to 0.42 LSB below the held value's zero at 0.8 V.

The model's difference is taken over codes 0, 1, 2, 4, 8, 16, 32, 63 and
the search's code 33, each at 0.4, 0.8 and 1.2 V, against the whole circuit
holding the same code.

Trim DNL and supply current are specified at tt only. Every one of the 20
seeds is monotonic (run B). With bias
drawn as well, run A gives a largest DNL of 0.125 LSB and INL of
0.085 LSB. The SFDR and supply
current benches hold rst_n low, so the code stays at mid-scale. The
start-up time counts from the end of the ramp to the last time that the
bias voltages or the boot capacitor lie outside 1% of their final values;
the startup bench holds pd high through the ramp. The stretch rows are met
as well: the held error at 0.8 V stays within ±0.75 mV and the SFDR above
66 dB at every corner.

The held error after trim at each corner is plotted against the input in
the following figure, from the convert bench of run A.

.. figure:: held_error.png

   Held error after trim against input, four corners (run A)

The spectrum of the 128 held samples of the SFDR bench at tt, relative to
the fundamental, is shown below (run A). The largest spur is the second
harmonic at 343.75 kHz.

.. figure:: sfdr_spectrum.png

   Spectrum of the held samples at tt (run A)

The trim DAC's DNL and INL against code for each of the 20 mismatch seeds at
tt are plotted below, from the dnl bench of run B (ota_core in unity
feedback, all 64 codes in one dc sweep, endpoint LSB). The endpoint LSB
ranges from 0.392 to 0.567 mV over the seeds.

.. figure:: trim_linearity.png

   DNL and INL of the trim DAC, 20 seeds at tt (run B)

The figure below shows vout and its error against the end of the hold around
the two hold edges of the settle bench at tt, from run A. Its error at
200 ns is 0.135 mV.

.. figure:: settling.png

   vout and its settling error after the hold edge at tt (run A)

Every plot in this section is generated by doc/plots.tcl (``make plots``)
from the run folders of runs A and B, and from the record of run C.

5 Calibration
-------------

The offset trim runs once, after rst_n is released. trim_sar starts the
search at the first rising clk edge with the code at mid-scale (100000) and
tries one bit at a time from the MSB down, taking 18 clk cycles per bit. The
outputs of trim_sar during and after calibration are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Output
     - During calibration
     - After calibration
   * - p1, p2
     - low, so the input and S_f stay open
     - follow the p1 and p2 pins
   * - p1e
     - high, so x stays at VCM
     - follows the p1e pin
   * - p1r
     - high in the first two cycles of each bit, then low
     - follows the p1r pin
   * - strobe
     - one pulse in the second half of the last cycle of each bit
     - low
   * - code[5:0]
     - the bits found so far and the trial bit
     - final code
   * - half, done
     - low
     - high

In the first two cycles of each bit S_r closes the OTA around x and sets
vout to VCM. S_r then opens and the OTA integrates its trimmed offset open
loop for 16 cycles, with both inputs at VCM. The latch compares vout with
VCM at the strobe, and the bit is kept when vout is still below VCM. After
the sixth bit half is asserted, which adds half a step to the final code so
that the residual offset is centred on the last step. Six bits of 18 cycles
take 54 us at 2 MHz, and the convert bench of run A measures 54.40 us from
reset release to done.

The search was checked with offsets of -9, -5.7, 5.7 and 9 mV planted on the
OTA input pair at tt. The largest held error at 0.4, 0.8 and 1.2 V is
0.453 mV (run A).

The trim step is a fixed fraction of VCM and not of the pair's gm, so a code
found at one temperature holds at the other. Run C plants an offset of
-7.5, 0 or 7.5 mV on the input pair, trims at one temperature extreme and
holds 0.8 V at the other with the code carried over, at ss (1.62 V) and ff
(1.98 V). Its held errors are plotted below against the 1.5 mV limit by
doc/plots.tcl, from the record runs/cal-sweep.txt. The largest is 0.61 mV at
ss and 0.82 mV at ff.

.. figure:: cal_sweep.png

   Held error after trimming at one temperature extreme and holding at the
   other (run C)

With no offset planted, the held value at ff still moves by about 0.4 mV
between the two temperatures. That part is the held value's own change with
temperature at ff and 1.98 V (offset drift, finite gain and pedestal
together), which run C does not separate from the trim. The trim step moves
the planted cases by a further 0.5 mV at most.

6 Power-down
------------

pd powers the macro down between samples and keeps the trim code. trim_sar
counts it only once done is high. At the falling clk edge that sees pd it
stops p1, p1e and p1r, at the rising edge after it stops p2 and raises lpd,
which turns off the bias block and ota_core. lretain rises with pd and
falls three rising clk edges after lpd falls; while it is high the trim
array's gates (vbpd) are cut from the bias block's diodes and keep their
level. On wake lpd falls at the first falling clk edge that sees pd low,
and the phases pass again from the next period. The modes are listed in
the following table, with the figures of run A unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Mode
     - Set by
     - Current from vdd, vcm and ibias
     - Time
   * - Power-up and trim
     - rst_n released, pd ignored
     - 261.9 uA at tt
     - done 54.40 us after release
   * - Sampling
     - done high, pd low
     - 261.9 uA at tt
     - 2 MS/s
   * - Power-down
     - pd high
     - 0.0012 to 0.0857 uA over the corners; 3.08 uA at ff, 1.98 V, 125 C (run H)
     - entered one clk period after pd rises
   * - Wake
     - pd low
     - as sampling
     - first held value within 1.5 mV 1.44 us after pd falls, at every corner

The wake bench plants 7.5 mV on the OTA input pair and holds the code that
the search gives for it, so that a trim lost in power-down shows. The
results of its rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 38 10 6 10 10 10 10

   * - Row (unit)
     - Limit
     - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Current in power-down, typical (uA)
     - 1
     - A
     - 0.0077
     -
     -
     -
   * - Current in power-down (uA)
     - 5
     - A
     - 0.0077
     - 0.0857
     - 0.0012
     - 0.0030
   * - pd falling to the first held value from which all are within 1.5 mV (us)
     - 2
     - A
     - 1.44
     - 1.44
     - 1.44
     - 1.44
   * - Largest held error 2 to 5.5 us after the wake (mV)
     - ±1.5
     - A
     - 0.256
     - 0.284
     - 0.249
     - 0.132
   * - Held error at 0.8 V before the power-down, not a row (mV)
     -
     - A
     - 0.222
     - 0.268
     - 0.241
     - 0.131

.. figure:: wake.png

   Held error at 0.8 V after pd falls, 7.5 mV planted, at each corner (run A)

The held vbpd drifts by 0.99 mV/ms at ss_hot and 0.96 mV/ms at ff, 1.98 V,
125 C, and by 0.024 mV/ms or less at the other corners (run H). The wake
target holds for power-downs of up to about 25 ms at 125 C, an estimate
from that drift and the units' current change per millivolt that no bench
has simulated at that length. Run H is ``make power-down`` on commit
0b9d46a (runs/power-down.txt).

7 Noise
-------

The held noise is an estimate, because ngspice's devices are silent in a
transient and every row of the specification is a noiseless transient. The
ota bench runs .noise on the
OTA in the hold loop at 0.8 V with the 2 pF load and adds kT/Cs (46 uV rms
at 27 C). Run A gives 166 uV rms at tt, 189 uV at ss_hot, 144 uV at ss_cold
and 152 uV at ff_cold, so the estimate misses the 130 uV target at every
corner.

The estimate is not a periodic noise analysis. It leaves out the noise that
the switches sample beyond kT/Cs (the OTA's own noise, frozen when S_r and
S_x open), the folding of wideband noise that the sampling causes, and the
latch, whose noise acts on the trim decisions and not on the held value. Three changes
lowered the estimate from 313 uV at tt: a filter on vbp, the first stage at
twice the current with Cc doubled, and the nulling resistor cut to about
1.5 kohm. The remainder comes from the first-stage load and the second
stage, whose noise the Miller path carries to vout above the loop's
bandwidth (Design notes, section 2).

8 Layout
--------

The analog top level is drawn as one macro, decant_hold_analog
(layout/decant_hold_analog.tcl), 435.2 x 156.0 um or 67,885 um2, which
places the five blocks as their own scripts draw them and fifteen kit
buffers in one row at the logic edge inside a substrate ring. Its
configuration (signoff/decant_hold_analog.toml) passes in run A with no
DRC error in KLayout or Magic, an LVS match of 381 devices and 23 ports,
4136 fF of extracted wiring and the LEF check. x runs straight on m2 from
flip_hold to the OTA between ground lines, over an m1 ground plate and
under an m3 one, and a grounded m5 plate covers S_in, flip_hold and the
x route. The abstract obstructs every routing layer over the whole macro
(0.693% of met5 left open, all of it pin access). The largest coupling onto
x from a net that switches after S_x opens is 0.070 fF (p1r, inside
flip_hold), against the plan's 0.1 fF, and the macro alone holds 0.8 V at
code 32 with the half cell on within -0.424 mV at every corner. The
supply drop at the OTA and the bias stays under 1 mV with every supply pin
connected (0.45 mV at the OTA's vdd at ff_cold).

.. figure:: decant_hold_analog_layout.png

   Layout of decant_hold_analog: S_in on the left, flip_hold, the OTA core
   with its trim array, and bias on the right; the buffer row along the
   bottom; the m5 plate outlined

Every analog block is also drawn by its own Magic script (layout/BLOCK.tcl)
with the kit's device generators and hand routing, and is signed off alone
in a configuration of kind analog (signoff/BLOCK.toml): no DRC error in
KLayout or Magic, an LVS match, and the block's own rows on its extracted
netlist. The sizes and checks are given in the following table, from run
A. Antenna rules are not run, and density rules are not run on these
cells.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 12 12

   * - Block
     - Size (um)
     - Area (um2)
     - LVS devices
     - Wiring (fF)
   * - ota_core
     - 159 x 106
     - 16,823
     - 136
     - 2300
   * - boot_switch
     - 62.2 x 19.0
     - 1,179
     - 20
     - 112
   * - flip_hold
     - 67.7 x 67.2
     - 4,549
     - 29
     - 271
   * - latch
     - 15.4 x 21.2
     - 327
     - 27
     - 72
   * - bias
     - 137.2 x 74.2
     - 10,175
     - 61
     - 666

ota_core holds the OTA column on the left, with the mirror load and the
input pair in common centroid, the pair in its own n-well, and the Cc MIM
with Rz on top. The trim array on the right holds 101 units of pfet_01v8
1/20 um (63 binary units, six half-step units and 32 reference units) with
bit 0 at the centre, inside a ring of 74 dummy units. The steering
switches, bit inverters and dump diode are placed below.

.. figure:: ota_core_layout.png

   Layout of ota_core

flip_hold holds Cs as four 0.5 pF MIM units in common centroid around x,
with x on the top plates and the met3 bottom plates on a, and places the
boot_switch cell as S_f, with its boot capacitor away from x. S_x sits
beside its dummy, and p1e runs between their x columns, so that p1e and
p1eb couple about equally to x.

.. figure:: flip_hold_layout.png

   Layout of flip_hold: the switch row at the top, Cs in the middle and the
   boot_switch cell (S_f) along the bottom

.. figure:: boot_switch_layout.png

   Layout of boot_switch

The latch is mirror-symmetric about one axis, with dummies at the ends of
the input pair row, the regeneration row and the nfet row, and the tail on
the axis.

.. figure:: latch_layout.png

   Layout of the latch

bias holds the 24 unit diodes in a column with a dummy at each end, drawn as
the trim array's unit in its orientation, along the edge that faces the
trim array. The replica pair and its load are in common centroid with
dummies, and the VCM/22 divider's units are in one row with a dummy at each
end.

.. figure:: bias_layout.png

   Layout of bias

The pictures are drawn by layout/plot_layout.py (``make layout``) from the
GDS files of commit b83fa2f.

9 Open items
------------

The following items are not met, as the sign-off's pending list
(signoff/pending) records them.

* The held noise estimate of 144 to 189 uV rms (run A) misses the 130 uV
  target (section 7).
* The design plan's 70 dB OTA gain target is missed at tt (69.7 dB), ss_hot
  (66.7 dB) and at ff, 1.62 V, 125 C (61.9 dB). The specification's 60 dB
  row is met.
* The boot switches see up to 9.9% above vdd across a device for under
  1 ns at the clock edges (1.781 V at ss_hot, run A).
* signoff labels every figure of run A as a schematic figure, though the
  run simulates the extracted macro.
* Run A took 43 min 11 s; the same run on commit a4b47a6, with the same
  benches, took 56 min 47 s against the project's 45 minutes.
