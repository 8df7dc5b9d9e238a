# decant-hold

decant-hold is the sample-and-hold at the front of the sense ADC in a
buck-boost power-management chip, on SKY130 with 1.8 V devices. It samples a
divided output or battery voltage of 0.4 to 1.2 V at 2 MS/s and hands the SAR
a held value within 1.5 mV of its input, from 1.62 to 1.98 V and -40 to
125 C. A bootstrapped switch tracks the input onto a 2 pF MIM capacitor,
which is then flipped around a two-stage Miller OTA, so the gain is one with
no capacitor ratio. The OTA's offset is trimmed once at power-up by a 6-bit
current-steering DAC in its first stage. The code is found by a
successive-approximation search that reuses the hold's reset, a StrongARM
latch and the logic in rtl/trim_sar.sv.

The trim step follows the input pair's gm1 over temperature, so a part
trimmed cold still holds its trim hot. The unit current comes from a
replica of the input pair in the bias block, whose gates differ by VCM/22,
so the step is a fixed fraction of VCM. Every analog block is drawn in
Magic, with the matched devices in common centroid or mirror symmetry with
dummies, and every whole-circuit figure is simulated on the extracted
netlists of all five blocks.

## 1 Block diagram

The diagram shows the signal path and the calibration loop.

```
            p1                                p2 (S_f)
 vin ──[boot_switch]──── a ──────────────[boot_switch]──────┬──── vout ──► SAR (2 pF)
        drawn            │                                  │
                        Cs 2 pF          flip_hold, drawn   │
                         │      p1e (S_x)        p1r (S_r)  │
                         x ──┬──[sw]── vcm    x ──[sw]──────┤
                             │                              │
                             └──────────(−)[ ota ]──────────┘
                               vcm ──── (+)[     ]◄── inj_a, inj_b ◄── [trim_dac] ◄── code, half
 vcm, ibias ──► [bias, drawn] ──► vbp, vbpd ──► ota, trim_dac   (ota and trim_dac form ota_core, drawn)
 vout, vcm ──► [latch, drawn] ──► cmp ──► [trim_sar] ──► code[5:0], half, phases, strobe, done
```

Each analog block is one SPICE subcircuit in cells/. The top level,
cells/decant_hold.sp, drives every switch gate and code bit from the logic
through sky130_fd_sc_hd__buf_2 cells. In the whole-circuit benches trim_sar
runs as its synthesised sky130_fd_sc_hd netlist (the OpenROAD flow's
synthesis, with the kit's Verilog cell models) in Icarus inside ngspice
through d_cosim. The RTL is simulated in the logic bench. Each analog
block's layout is drawn by its own Magic script, layout/BLOCK.tcl, with the
drawing procedures that layout/draw.tcl holds for all of them, and
flip_hold places the boot_switch cell for S_f. The top level is not drawn,
so the routing between the blocks is carried as estimated wire loads in
cells/decant_hold.sp and, for benches that instance the blocks directly, in
benches/wires.inc.

## 2 Results

### 2.1 Sign-off

The table gives the figures of the sign-off run `make check` (`signoff run
signoff/decant-hold.toml`) on commit 3bbcb2f, with all five analog blocks
as their extracted netlists, the routing between them as estimated wire
loads, and trim_sar co-simulated from its synthesised netlist. The corners
are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C), ss_cold (ss, 1.62 V,
-40 C) and ff_cold (ff, 1.98 V, -40 C). signoff labels these figures "on the
schematic", as it does every figure of a configuration of kind models,
though each run's netlist holds the extracted blocks (signoff/pending,
view_label). The model's figures are in section 2.7.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Largest held error at 0.4, 0.8 and 1.2 V after trim (mV) | 1.5 | 0.273 | 0.279 | 0.298 | 0.210 |
| Held error at 0.8 V after trim (mV) | ±1.5 | 0.081 | 0.082 | 0.132 | 0.016 |
| Calibration time from reset release (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |
| SFDR, 0.8 Vpp at 11/128 of fs, untrimmed (dB) | ≥ 60 | 97.3 | 91.7 | 89.8 | 99.3 |
| SFDR, 0.8 Vpp at 61/128 of fs, sampling path, untrimmed (dB) | ≥ 60 | 89.4 | 80.6 | 79.7 | 86.8 |
| Settling error 200 ns after the hold edge (mV) | 1.0 | 0.130 | 0.297 | 0.118 | 0.106 |
| Supply current at 2 MS/s (uA) | 600 | 261.7 |  |  |  |
| OTA gain, lowest over 0.4 to 1.2 V out (dB) | ≥ 60 | 69.7 | 66.7 | 71.0 | 70.9 |
| OTA gain-bandwidth with the hold load (MHz) | ≥ 10 | 16.2 | 12.5 | 18.0 | 20.9 |
| Hold-loop phase margin (deg) | ≥ 60 | 75.0 | 76.2 | 84.0 | 73.0 |
| Start-up after the 10 us supply ramp (us) | 5 | 0.73 | 1.58 | 2.39 | 0.00 |
| Held noise, .noise estimate plus kT/Cs (uV rms) | 130 | 166 | 189 | 144 | 152 |
| Largest held error with -9 to 9 mV planted (mV) | 1.5 | 0.410 |  |  |  |
| Input switch Ron over 0.4 to 1.2 V (ohm) | 200 | 94.8 | 157.1 | 102.6 | 48.4 |
| S_f Ron over 0.4 to 1.2 V (ohm) | 200 | 94.9 | 157.6 | 102.9 | 48.4 |
| Pedestal on x when S_x opens (mV) | 0.25 | 0.0067 | 0.0283 | 0.0371 | 0.0571 |
| Latch decision for 1 mV (ns) | 100 | 6.26 | 9.89 | 11.74 | 3.86 |
| OTA tail margin above saturation (mV) | ≥ 0 | 470 | 327 | 132 | 650 |
| vbpd sink margin above saturation (mV) | ≥ 0 | 388 | 309 | 115 | 506 |

The noise line is an estimate: ngspice's devices are silent in a transient,
so the ota bench runs .noise on the OTA in the hold loop at 0.8 V with the
2 pF SAR load and adds kT/Cs. It leaves out the noise that the switches
sample and the latch. It misses the 130 uV of the plan's budget after three
recorded attempts (design notes, section 2) and stays in signoff/pending.

The figures that moved by more than 10% between the blocks' schematics and
their layouts are given in the following table. The schematic column is the
run `signoff sim signoff/decant-hold.toml convert sfdr nyquist settle supply
startup ota switch latch bias --samples 0` on commit fcec9dc (runs/schematic.txt),
with every block but ota_core as its schematic with estimated wire loads and
ota_core extracted. The extracted column is the sign-off run above. Every
other figure of those benches moved by less than 10%.

| Figure | Corner | Schematic blocks, extracted core | All blocks extracted |
|---|---|---|---|
| Largest held error at 0.4, 0.8 and 1.2 V (mV) | tt | 0.215 | 0.273 |
| | ss_hot | 0.222 | 0.279 |
| | ss_cold | 0.226 | 0.298 |
| | ff_cold | 0.123 | 0.210 |
| Held error at 0.8 V (mV) | tt | 0.177 | 0.081 |
| | ss_hot | 0.151 | 0.082 |
| | ss_cold | 0.196 | 0.132 |
| | ff_cold | 0.123 | 0.016 |
| Settling error at 200 ns (mV) | ss_hot | 0.232 | 0.297 |
| Pedestal on x (mV) | tt | 0.0207 | 0.0067 |
| | ss_cold | 0.0472 | 0.0371 |
| | ff_cold | 0.0265 | 0.0571 |
| Latch decision for 1 mV (ns) | tt | 4.88 | 6.26 |
| | ss_hot | 7.83 | 9.89 |
| | ss_cold | 9.40 | 11.74 |
| | ff_cold | 2.97 | 3.86 |

The held errors are a few tenths of a millivolt, where the trim's rounding
and the pedestal of tens of microvolts set the figure, so their moves stay
well inside the budget. The latch slows by about a quarter with its drawn
wiring (72 fF in all) and keeps a factor of eight below its limit.

### 2.2 Trim DAC

The trim DAC ladder (ota_core in unity feedback, pure binary coding) was run
over 20 mismatch seeds at tt in both views. The table gives the largest
figure of the 20 seeds. The runs of commits f568f5a and 89bc9dd stepped
the 64 codes in one transient. The bench now reads the same levels from one
dc sweep (design notes, section 5).

| View and run | Largest DNL (LSB) | Largest INL (LSB) | Monotonic | Step (mV) |
|---|---|---|---|---|
| Extracted, `signoff run signoff/decant-hold-core.toml` on commit f568f5a | 0.176 | 0.134 | all 20 | 0.371 to 0.551 |
| Extracted, dc sweep, `signoff run signoff/decant-hold-core.toml` on commit 578fd2e | 0.176 | 0.136 | all 20 | 0.371 to 0.551 |
| Schematic, `signoff sim signoff/decant-hold.toml dnl --corner tt` on commit 89bc9dd | 0.161 | 0.121 | all 20 | 0.380 to 0.569 |
| Extracted core, bias schematic, `signoff run signoff/decant-hold-core.toml` on commit 3bbcb2f | 0.176 | 0.136 | all 20 | 0.371 to 0.551 |
| Extracted core and bias, `signoff run signoff/decant-hold.toml` on commit 3bbcb2f | 0.221 | 0.130 | all 20 | 0.425 to 0.599 |

The step spreads by about 10% sigma from the replica's own offset, as the
review of the replica bias predicted (doc/design_review.rst, section 4).
With bias drawn, the replica's tail and difference diode are drawn in
fingers, which raises the unit current and the step by about 5% (design
notes, section 6) and draws the replica's mismatch from other devices, so
the seeds give other steps.

### 2.3 Trim held across temperature

`make cal-sweep` plants an offset on the input pair, runs the search at one
temperature extreme, then holds 0.8 V at the other with the code carried
over, at ss (1.62 V) and ff (1.98 V). The table gives the run of commit
21596c8 (runs/cal-sweep.txt), with every block extracted.

The largest held error is 0.61 mV at ss and 0.82 mV at ff, against the
row cal_sweep's 1.5 mV. The run of commit cf808f6, with the input pair in
5 um fingers and ota_core alone drawn, gave 0.57 and 1.18 mV, and that of
commit e0675ed, with the redrawn pair and the wider S_x, 0.57 and 0.94 mV.

| Process, supply | Trim at | Hold at | Planted offset (mV) | Code | Error at trim (mV) | Held error (mV) |
|---|---|---|---|---|---|---|
| ss, 1.62 V | -40 C | 125 C | -7.5 | 47 | +0.185 | +0.609 |
| ss, 1.62 V | -40 C | 125 C | +0.0 | 33 | +0.132 | +0.083 |
| ss, 1.62 V | -40 C | 125 C | +7.5 | 19 | +0.063 | -0.460 |
| ss, 1.62 V | 125 C | -40 C | -7.5 | 46 | +0.064 | -0.319 |
| ss, 1.62 V | 125 C | -40 C | +0.0 | 33 | +0.082 | +0.129 |
| ss, 1.62 V | 125 C | -40 C | +7.5 | 20 | +0.083 | +0.563 |
| ff, 1.98 V | -40 C | 125 C | -7.5 | 46 | +0.035 | -0.020 |
| ff, 1.98 V | -40 C | 125 C | +0.0 | 33 | +0.016 | -0.407 |
| ff, 1.98 V | -40 C | 125 C | +7.5 | 20 | -0.037 | -0.818 |
| ff, 1.98 V | 125 C | -40 C | -7.5 | 46 | -0.052 | +0.019 |
| ff, 1.98 V | 125 C | -40 C | +0.0 | 33 | -0.430 | -0.006 |
| ff, 1.98 V | 125 C | -40 C | +7.5 | 21 | -0.273 | +0.501 |

With no offset planted, the held value at ff moves by about 0.4 mV between
the two temperatures. That part is not the trim step's but the held value's
own change with temperature at ff and 1.98 V (the untrimmed OTA's offset
drift, finite gain and pedestal together), which this run does not
separate. The trim step moves the planted parts by a further 0.5 mV at
most.

### 2.4 Mismatch and corners

`make corners SEEDS=20` ran on commit ab974ed (runs/corners.txt), extracted
core, with trim_sar co-simulated from its synthesised netlist. That commit
predates the wider S_x and the drawn blocks, and the 80 convert samples
have not been repeated on them; the sign-off run holds the whole circuit at
each corner with nominal devices (section 2.1), and the model over 20 seeds
a corner with every block extracted (section 2.7). Its convert
step sampled tt only, because signoff sim draws samples at tt unless a
corner is named, so convert over 20 seeds at ss_hot, ss_cold and ff_cold
was run on the same commit with the corner named, as the target now does.
The record holds both. Every sample of every corner is trimmed and meets
the held-error rows, as the following table gives.

| Convert over 20 seeds | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.213 to +0.214 | -0.276 to +0.199 | -0.211 to +0.203 | -0.224 to +0.284 |
| Largest error at 0.4, 0.8 and 1.2 V (mV) | 1.5 | 0.237 | 0.299 | 0.236 | 0.284 |
| Untrimmed held error at 0.8 V (mV) | | -4.43 to +4.81 | -4.36 to +4.64 | -4.37 to +4.83 | -4.49 to +4.96 |
| Final code | | 22 to 40 | 22 to 40 | 21 to 40 | 21 to 40 |
| Calibration time (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |

The same run repeats dnl over 20 seeds at tt (largest DNL 0.176 LSB, INL
0.136 LSB, all monotonic) and every other bench once a corner, with the
figures of the sign-off table of section 2.1. The SFDR there reads up to
6 dB away from the sign-off run of commit f568f5a (94.4, 84.5, 89.5 and
89.6 dB, with 1 ns steps, the RTL and no KLU). Its largest spurs of 4 to
23 uV on the held samples are of the size of the 5 uV by which the 5 ns
step alone moved a held value (design notes, section 5), so the SFDR figure
can move by several dB between such changes while staying far above 66 dB. The noise estimate misses its 130 uV at every corner, as
in section 2.1.

### 2.5 Crossings

`make crossings` runs each block's shortest bench once at the crossings of
the specification's ranges, with the passives on the opposite side:
ss_hv_cold (ss, 1.98 V, -40 C, low res and cap) and ff_lv_hot (ff, 1.62 V,
125 C, high res and cap). The table gives the run of commit 21596c8
(runs/crossings.txt), with every block extracted.

| Bench, figure | Limit | ss_hv_cold | ff_lv_hot |
|---|---|---|---|
| switch, Ron of the input switch over 0.4 to 1.2 V (ohm) | 200 | 78.0 | 132.9 |
| switch, Ron of S_f (ohm) | 200 | 78.1 | 134.2 |
| switch, pedestal on x (mV) | 0.25 | 0.0162 | 0.0099 |
| switch, highest voltage across a device (V) | | 2.091 | 1.734 |
| latch, decision for 1 mV (ns) | 100 | 5.11 | 7.96 |
| latch, holds both decisions | 1 | 1 | 1 |
| bias, unit current (nA) | | 166.5 | 117.7 |
| bias, vbpd sink margin (mV) | ≥ 0 | 464 | 346 |
| ota, lowest gain over 0.4 to 1.2 V out (dB) | ≥ 60 | 71.8 | 61.9 |
| ota, gain-bandwidth (MHz) | ≥ 10 | 21.7 | 12.0 |
| ota, hold-loop phase margin (deg) | ≥ 60 | 71.7 | 77.9 |
| ota, tail margin above saturation (mV) | ≥ 0 | 487 | 486 |
| ota, held noise estimate (uV rms) | 130 | 149 | 192 |
| dnl, largest DNL, nominal devices (LSB) | 0.5 | 0.015 | 0.007 |
| dnl, step (mV) | | 0.498 | 0.514 |

Every row holds at both crossings but the noise estimate. The first layout
of the core gave 59.2 dB at ff_lv_hot, which the redrawn input pair mended
(design notes, section 6). The boot switch's internal overshoot of up to
10% above the supply is an open item of section 2.10.

### 2.6 Layout

Every analog block is drawn by its own Magic script with the kit's device
generators and hand routing, and has a sign-off configuration of kind
analog (signoff/BLOCK.toml) that requires zero DRC errors in KLayout and
Magic, an LVS match, and rows on that block alone from its own bench on the
extracted netlist. The table gives the sign-off runs of `make check` on
commit 3bbcb2f, in which every block configuration ended on SIGNOFF PASS. Antenna and density rules are
not run.

| Block | Size (um) | Area (um2) | LVS devices | Wiring (fF) | Row on the block alone | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| ota_core | 159 x 106 | 16,823 | 136 | 2300 | trim DNL over 20 seeds (LSB), limit 0.5 | 0.176 | | | |
| boot_switch | 62.2 x 19.0 | 1,179 | 20 | 112 | Ron over 0.4 to 1.2 V (ohm), limit 200 | 94.7 | 157.1 | 102.6 | 48.4 |
| flip_hold | 67.7 x 67.2 | 4,549 | 29 | 271 | pedestal (mV), limit 0.25 | 0.0035 | 0.0243 | 0.0378 | 0.0812 |
| | | | | | S_f Ron (ohm), limit 200 | 94.9 | 157.4 | 102.9 | 48.4 |
| latch | 15.4 x 21.2 | 327 | 27 | 72 | decision for 1 mV (ns), limit 100 | 6.26 | 9.90 | 11.75 | 3.86 |
| bias | 137.2 x 74.2 | 10,175 | 61 | 666 | vbpd sink margin (mV), at least 0 | 388 | 309 | 115 | 506 |
| | | | | | trim unit current (nA), 50 to 250 | 138.2 | 120.4 | 156.6 | 161.0 |

The LVS counts are of the schematic's devices after parallel fingers are
merged and shorted dummies dropped.

![ota_core layout](doc/ota_core_layout.png)

ota_core holds the OTA column on the left: M6, the mirror load (dummy, M3,
M4, M4, M3, dummy), the input pair in the same order with 10 um fingers in
its own n-well on the tail, M5 and M7, and the Cc MIM with Rz on top. The
trim array on the right holds the 97 units of pfet_01v8 1/20 um (63 binary
units, the two half-step units and the 32 reference units) in 5 by 35
cells, with bit 0 at the centre and every other group in pairs mirrored
through it, inside a ring of 78 dummy units. The steering switches, bit
inverters and dump diode sit below.

![boot_switch layout](doc/boot_switch_layout.png)

boot_switch holds its 0.5 pF boot capacitor at one end, with the routes of
its top and bottom plates apart, and the main switch next to it on a short
gate net (8 fF extracted). Every net that the switch bench probes is
labelled in the cell.

![flip_hold layout](doc/flip_hold_layout.png)

flip_hold holds Cs as four 0.5 pF MIM units in common centroid around x,
with x on the top plates and the met3 bottom plates on a. The switch row
below holds S_x beside its dummy, S_r and the dummy's inverter, and places
the boot_switch cell as S_f, with S_f's boot capacitor away from x. p1e's
route runs between the x columns of S_x and its dummy, so that p1e and p1eb
couple about equally to x.

![latch layout](doc/latch_layout.png)

The latch is mirror-symmetric about one axis: the input pair row (dummy,
XM1, XM2, dummy), the regeneration row with the tail on the axis, and the
nfet row with XM5 and XM6 under XM3 and XM4, each with dummies at its ends.
The set-reset latch and output buffer sit in two rows below.

![bias layout](doc/bias_layout.png)

bias holds the 24 unit diodes (pfet_01v8 1/20 um, the trim array's unit in
its orientation and row pitch) in a column with a dummy at each end along
the edge that faces the trim array, the replica pair and its load in common
centroid with dummies like the OTA's, the difference diode and the vbpd
sink interleaved between dummies, the VCM/22 divider's equal res_high_po
units in one row with a dummy at each end, and the vbp filter MIM.

The pictures are drawn by layout/plot_layout.py from the GDS files that
`make layout` writes.

### 2.7 Real-number model

model/decant_hold_model.sv holds the value that the plan's equation gives,

    vout = vin + (Vos - Vtrim)/beta + Vped - (vin - VCM)/(A beta)

with the 64 trim levels and the half step, and its calibration integrates
the residual open loop for as long as trim_sar keeps p1r low, then compares
it with the latch's threshold. trim_sar's RTL drives it in Icarus
(model/model_bench.sv). The command bench model takes every parameter from
three block runs at the sample's corner and seed, writes them to
model.params in the sample's run folder and runs the model.

| Parameter | Block run |
|---|---|
| Vos, the 64 trim levels, the half step | benches/model_dc.sp: static hold on the extracted ota_core, one dc sweep over the codes |
| beta, gain-bandwidth, dc gain for the search | benches/model_dc.sp: ac run and the error at 0.4 and 1.2 V out |
| A and Vped as the held value sees them | benches/model_step.sp: switching hold at code 32, 0.8, 0.4 and 1.2 V |
| Latch threshold and sense | benches/model_latch.sp: bisection to 0.3 mV |

A is taken from the switching hold because the held error there falls by a
quarter of what the dc gain gives (design notes, section 7). The block runs
instance the drawn blocks' extracted netlists and the estimated routing
between them (benches/wires.inc). The table gives the model bench of the
sign-off run of commit 3bbcb2f, 20 seeds at each corner. Every figure in it
is the model's.

| Figure over 20 seeds | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.364 to +0.170 | -0.341 to +0.212 | -0.272 to +0.238 | -0.336 to +0.232 |
| Untrimmed held error at 0.8 V (mV) | | -6.63 to +3.75 | -6.62 to +3.58 | -6.60 to +3.79 | -6.67 to +3.97 |
| Final code | | 24 to 42 | 24 to 42 | 24 to 43 | 24 to 42 |
| Calibration time (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |

Every sample meets the stretch row's 0.75 mV as well. The seeds draw other
offsets than in `make model SEEDS=20` on commit 99cee03 (runs/model.txt),
with ota_core alone extracted, because the drawn blocks' devices are drawn
in another order.

The model and the whole circuit (benches/cal_hold.sp with the code held by
benches/code_hold.sv) hold the same nine codes at 0.4, 0.8 and 1.2 V in the
command bench model_check at tt. In the sign-off run the largest difference
is 0.211 mV against the row model_agreement's 0.3 mV.

| Code | 0.4 V, model / transistors (mV) | 0.8 V (mV) | 1.2 V (mV) |
|---|---|---|---|
| 0 | -17.091 / -17.250 | -17.279 / -17.490 | -17.467 / -17.669 |
| 1 | -16.562 / -16.718 | -16.750 / -16.957 | -16.938 / -17.134 |
| 2 | -16.033 / -16.185 | -16.221 / -16.423 | -16.409 / -16.600 |
| 4 | -14.976 / -15.120 | -15.164 / -15.357 | -15.352 / -15.533 |
| 8 | -12.864 / -12.994 | -13.052 / -13.225 | -13.240 / -13.397 |
| 16 | -8.647 / -8.747 | -8.835 / -8.964 | -9.022 / -9.135 |
| 32 | -0.226 / -0.261 | -0.414 / -0.451 | -0.602 / -0.620 |
| 33 (the search's code) | +0.300 / +0.270 | +0.112 / +0.081 | -0.075 / -0.085 |
| 63 | +16.121 / +16.227 | +15.933 / +16.093 | +15.745 / +15.917 |

The model reads about 1.2% low at the ends of the range, where the held
error is beta's share of 16 mV, against 0.6% with ota_core alone drawn
(commit 99cee03), so its beta from the ac run at 100 kHz is a little high
and more so with the drawn flip_hold. The cause of that difference is not
traced. The search's code is the one that convert finds at tt.

### 2.8 Search logic and flow

The self-checking logic bench (benches/logic_bench.sv) runs trim_sar's RTL
against the model with an offset planted at the centre and 0.2 LSB inside
both edges of each of the 64 codes, and checks the code, the half cell,
done and the phase override through every search. The reset test
(benches/reset_test.sv) starts trim_sar with every register unknown and
counts unknown outputs after the reset edge. `make flow` takes trim_sar
through the kit's stock OpenROAD flow on sky130hd with CORNERS = slow fast
(ss 100 C 1.60 V and ff -40 C 1.95 V Liberty) and a 5% derate on both. The
flow's synthesis also gives the netlist that the whole-circuit benches
co-simulate. The table gives `signoff sim signoff/decant-hold.toml logic
flow` on commit 99cee03, and the sign-off run of commit 3bbcb2f gives the
same figures.

| Row | Limit | Figure |
|---|---|---|
| logic_failures | 0 | 0 |
| logic_checks | ≥ 64 | 7104 |
| logic_reset (unknown outputs after reset) | 0 | 0 |
| flow_setup, worst setup slack (ns) | ≥ 0 | 147.79 (slow) |
| flow_hold, worst hold slack (ns) | ≥ 0 | 0.152 (fast) |
| flow_violations, routing DRC and antenna | 0 | 0 |
| flow_derate (%) | ≥ 5 | 5 |

### 2.9 Planted faults

Each fault is a patch that signoff applies to a copy of the project, with
the row that must fail. The figure is the one that caught it in the
sign-off run of CI (`bash .ci/run` on a clean clone) on commit e07e4d9,
whose figures are otherwise those of commit 3bbcb2f to the last digit.

| Fault | Patch | Row that catches it | Figure |
|---|---|---|---|
| Boot capacitor drawn at a quarter of its area | tests/faults/boot_capacitor_quarter_size.patch | input_switch_ron | 256.5 ohm at ss_hot |
| S_x drawn with S_r's 1/0.15 um cell | tests/faults/sx_narrow.patch | sfdr_nyquist | 54.4 dB at ss_cold |
| m3 pad missing in a via stack of ota_core | tests/faults/ota_core_layout.patch | drc (core configuration) | m3.6 |
| Replica gate strap run to the vcm riser in bias | tests/faults/bias_replica_gate.patch | lvs (bias configuration) | XR2's gate on vcm |
| Code bits 4 and 3 exchanged at the core's pins | tests/faults/core_code_bits_swapped.patch | model_agreement | 4.39 mV |
| Keep and clear of a trial bit exchanged in trim_sar | tests/faults/trim_sar_keep_clear.patch | logic_failures | 192 |

### 2.10 Open items

Items not met or not built yet are listed with their reasons in
signoff/pending, which `make check` prints. They are the held noise
estimate, the plan's 70 dB gain target (the specification's 60 dB is met),
overshoots of up to 10% inside the boot switches for under 1 ns, and the
view label that signoff prints for the figures of the extracted blocks.

## 3 Use

The IP needs the SKY130 kit under PDK_ROOT, ngspice 45 with d_cosim, Icarus
Verilog, tclsh, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts
under FLOW_HOME and signoff, the project's sign-off command. The commands
are listed in the following table.

| Command | Runs |
|---|---|
| `make typ` | whole circuit at typical: convert, sfdr, settle and supply |
| `make check` | tcltest cases, then `signoff run` on every configuration in signoff/ |
| `make core` | draws ota_core, runs its configuration and redraws the layout picture |
| `make layout` | draws all five analog blocks and their layout pictures |
| `make corners SEEDS=20` | convert over SEEDS seeds at every corner, dnl over SEEDS at tt, every other bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make cal-sweep` | trim at one temperature extreme, hold at the other |
| `make model SEEDS=20` | block runs and the real-number model over SEEDS seeds at every corner, then the model against the transistors |
| `make flow` | trim_sar through the OpenROAD flow on sky130hd, slow and fast corners |
| `make plots` | the datasheet's plots from a sign-off run (installs gnuplot-nox if missing) |

`make check` is the test command that CI runs. It runs the six
configurations side by side (decant-hold, decant-hold-core and one for each
of boot_switch, flip_hold, latch and bias); on commit 3bbcb2f it took
21 min 54 s of wall time and 148 min of CPU on 8 cores. .ci/run prints its
own wall time, 20 min 31 s on a clean clone of commit e07e4d9 with an
empty HOME, where every block configuration ended on SIGNOFF PASS and
decant-hold on SIGNOFF OPEN with held_noise its only open row. The run targets write their figures, with the date and
commit, to runs/. signoff is a tool the project
needs and does not contain; only its last line SIGNOFF PASS is signed off.

The datasheet is doc/datasheet.rst. The design review is in
doc/design_review.rst and the failures met while designing are in
doc/design_notes.rst.
