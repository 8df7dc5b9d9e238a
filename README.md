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
so the step is a fixed fraction of VCM. The five analog blocks and the
kit buffers that drive them are drawn as one macro, decant_hold_analog,
with its LEF abstract; trim_sar sits beside it as its own routed block.
Every whole-circuit figure is simulated on the macro's flat extraction,
the routing between the blocks included. An input pd powers the macro
down between samples and keeps the trim, so the first held value after a
wake is already trimmed.

## 1 Block diagram

The diagram shows the signal path and the calibration loop. Everything
inside the frame is the macro decant_hold_analog.

```
 ┌─ decant_hold_analog ───────────────────────────────────────────────────────────────┐
 │          p1                                p2 (S_f)                                  │
 │ vin ──[boot_switch]──── a ──────────────[boot_switch]──────┬──── vout ──► SAR (2 pF) │
 │                         │                                  │                         │
 │                        Cs 2 pF          flip_hold          │                         │
 │                         │      p1e (S_x)        p1r (S_r)  │                         │
 │                         x ──┬──[sw]── vcm    x ──[sw]──────┤                         │
 │                             │                              │                         │
 │                             └──────────(−)[ ota ]──────────┘                         │
 │                               vcm ──── (+)[     ]◄── inj_a, inj_b ◄── [trim_dac]     │
 │ vcm, ibias ──► [bias] ──► vbp, vbpd ──► ota, trim_dac    (ota and trim_dac: ota_core)│
 │ vout, vcm ──► [latch] ──► cmp                                                        │
 │ kit buffers: code, half, phases, strobe, done ◄── l5…l0, lhalf, lp1…lp2, lstrobe     │
 │ kit buffers: power-down of bias and ota_core ◄── lpd, lretain                        │
 └──────────────────────────────────────────────────┬──────────────────────▲───────────┘
                                                    cmp                    │
                                                     └──► [trim_sar] ──────┘
                                                           ▲
                                                      clk, rst_n, pd
```

Each analog block is one SPICE subcircuit in cells/ and is drawn by its own
Magic script, layout/BLOCK.tcl, with the drawing procedures that
layout/draw.tcl holds for all of them. cells/decant_hold_analog.sp places
the five blocks and fifteen sky130_fd_sc_hd__buf_2 cells, one on every
switch gate, code bit, the strobe, done and the two power-down lines, and layout/decant_hold_analog.tcl
draws it from the blocks' own cells. cells/decant_hold.sp is the whole
circuit: trim_sar and one macro. In the whole-circuit benches trim_sar runs
as its synthesised sky130_fd_sc_hd netlist (the OpenROAD flow's synthesis,
with the kit's Verilog cell models) in Icarus inside ngspice through
d_cosim. The RTL is simulated in the logic bench.

## 2 Results

### 2.1 Sign-off

The table gives the figures of the sign-off run of CI (`bash .ci/run` on a
clean clone of commit da8ad85, `signoff run signoff/decant-hold.toml`), on
the macro's flat extraction, with trim_sar co-simulated from its
synthesised netlist. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V,
125 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C).
signoff labels these figures "on the schematic", as it does every figure of
a configuration of kind models, though each run's netlist holds the
extraction (signoff/pending, view_label). The held errors are those of the
nominal parts, which the half cell of 0.82 unit rounds to code 33 at every
corner; section 2.4 gives them over 20 seeds. The model's figures are in
section 2.7 and the power-down rows in section 2.9.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Largest held error at 0.4, 0.8 and 1.2 V after trim (mV) | 1.5 | 0.426 | 0.483 | 0.489 | 0.387 |
| Held error at 0.8 V after trim (mV) | ±1.5 | 0.219 | 0.266 | 0.307 | 0.155 |
| Calibration time from reset release (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |
| SFDR, 0.8 Vpp at 11/128 of fs, untrimmed (dB) | ≥ 60 | 96.0 | 89.3 | 87.2 | 93.9 |
| SFDR, 0.8 Vpp at 61/128 of fs, sampling path, untrimmed (dB) | ≥ 60 | 89.5 | 79.8 | 78.8 | 96.7 |
| Settling error 200 ns after the hold edge (mV) | 1.0 | 0.135 | 0.297 | 0.114 | 0.109 |
| Supply current at 2 MS/s (uA) | 600 | 261.9 |  |  |  |
| OTA gain, lowest over 0.4 to 1.2 V out (dB) | ≥ 60 | 69.7 | 66.7 | 71.0 | 70.9 |
| OTA gain-bandwidth with the hold load (MHz) | ≥ 10 | 16.0 | 12.4 | 17.8 | 20.6 |
| Hold-loop phase margin (deg) | ≥ 60 | 74.7 | 75.9 | 83.3 | 72.9 |
| Start-up after the 10 us supply ramp (us) | 5 | 1.29 | 2.64 | 3.08 | 0.12 |
| Held noise, .noise estimate plus kT/Cs (uV rms) | 130 | 166 | 189 | 144 | 153 |
| Largest held error with -9 to 9 mV planted (mV) | 1.5 | 0.453 |  |  |  |
| Input switch Ron over 0.4 to 1.2 V (ohm) | 200 | 94.8 | 157.1 | 102.6 | 48.4 |
| S_f Ron over 0.4 to 1.2 V (ohm) | 200 | 94.9 | 157.6 | 102.9 | 48.4 |
| Pedestal on x when S_x opens (mV) | 0.25 | 0.0067 | 0.0283 | 0.0371 | 0.0571 |
| Latch decision for 1 mV (ns) | 100 | 6.26 | 9.89 | 11.74 | 3.86 |
| OTA tail margin above saturation (mV) | ≥ 0 | 470 | 327 | 132 | 650 |
| vbpd sink margin above saturation (mV) | ≥ 0 | 388 | 310 | 116 | 506 |
| Current in power-down, typical (uA) | 1 | 0.0077 |  |  |  |
| Current in power-down (uA) | 5 | 0.0077 | 0.0857 | 0.0012 | 0.0030 |
| Wake, pd falling to the first held value within 1.5 mV (us) | 2 | 1.44 | 1.44 | 1.44 | 1.44 |
| Held error after 20 us of power-down, 7.5 mV planted (mV) | ±1.5 | 0.256 | 0.284 | 0.249 | 0.132 |

The noise line is an estimate: ngspice's devices are silent in a transient,
so the ota bench runs .noise on the OTA in the hold loop at 0.8 V with the
2 pF SAR load and adds kT/Cs. It leaves out the noise that the switches
sample and the latch. It misses the 130 uV of the plan's budget after three
recorded attempts (design notes, section 2) and stays in signoff/pending.

When the macro was first drawn, the figures that moved by more than 10%
against the run with the five blocks extracted on their own and the
routing between them as estimated loads (the sign-off run of commit
3bbcb2f) were those in the following table, against the sign-off run of CI
on commit 464f98f. Every other figure moved by less than 10%. Both runs
predate the half cell of 0.82 unit. The held errors at
0.8 V are tens of microvolts, where the trim's rounding sets the figure;
their largest move is 0.05 mV. The planted-offset row moves with the
rounding of its searches, and model_agreement with the model's held share
of the trim (section 2.7).

| Figure | Corner | Five blocks, estimated routing (3bbcb2f) | Macro extracted (CI of 464f98f) |
|---|---|---|---|
| Held error at 0.8 V (mV) | tt | 0.081 | 0.031 |
| | ff_cold | 0.016 | -0.033 |
| Largest held error at 0.4, 0.8 and 1.2 V (mV) | tt | 0.273 | 0.240 |
| | ff_cold | 0.210 | 0.248 |
| SFDR at 61/128 of fs (dB) | ff_cold | 86.8 | 97.4 |
| Largest held error with offsets planted (mV) | tt | 0.410 | 0.468 (CI of 3cc81b9) |
| Model against transistors (mV) | tt | 0.211 | 0.070 |

### 2.2 Trim DAC

The trim DAC ladder (ota_core in unity feedback, pure binary coding) runs
over 20 mismatch seeds at tt. In the sign-off run of CI on commit da8ad85
the largest DNL is 0.133 LSB with ota_core extracted and bias as its
schematic (signoff/decant-hold-core.toml), and 0.125 LSB with both
extracted (signoff/decant-hold.toml), the largest INL 0.085 LSB, every
seed monotonic. The step spreads by about 10% sigma from the replica's own
offset, as the review of the replica bias predicted (design review,
section 4). Earlier runs are compared in the design notes, section 10.

### 2.3 Trim held across temperature

`make cal-sweep` plants an offset on the input pair, runs the search at one
temperature extreme, then holds 0.8 V at the other with the code carried
over, at ss (1.62 V) and ff (1.98 V). The table gives the run of commit
21596c8 (runs/cal-sweep.txt), with every block extracted.

The largest held error is 0.61 mV at ss and 0.82 mV at ff, against the
row cal_sweep's 1.5 mV. The sweep costs about two CPU-hours and has not
been repeated on the macro, whose top-level routing moves the held values
of the sign-off run by 0.05 mV at most (section 2.1).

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

`make corners SEEDS=20` ran on the macro on commit 439ecaa
(runs/corners.txt), with the half cell of 0.82 unit and the power-down
devices in, and trim_sar co-simulated from its synthesised netlist. Every
sample of every corner is trimmed and meets the held-error rows and the
stretch row's 0.75 mV, as the following table gives.

| Convert over 20 seeds | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.270 to +0.219 | -0.220 to +0.340 | -0.171 to +0.384 | -0.287 to +0.220 |
| Largest error at 0.4, 0.8 and 1.2 V (mV) | 1.5 | 0.453 | 0.560 | 0.573 | 0.534 |
| Untrimmed held error at 0.8 V (mV) | | -7.79 to +3.31 | -7.41 to +3.18 | -7.50 to +3.34 | -8.16 to +3.49 |
| Final code | | 24 to 46 | 25 to 46 | 24 to 46 | 24 to 46 |
| Calibration time (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |

The held errors now lie about zero. On commit 142ecc2, with a half cell of
0.48 unit, they spanned -0.43 to +0.09 mV at tt and -0.56 to +0.01 mV at
ff_cold, because the search decides on vout with x at VCM and sees neither
the pedestal nor the held value's dependence on the level, so it rounds
0.31 LSB (tt) to 0.42 LSB (ff_cold) below the held value's zero at 0.8 V
(design notes, section 7). The half cell of 0.82 unit takes that up. The
untrimmed offsets differ from that run's, because the new devices move the
order in which the seeds draw mismatch. The same run repeats dnl over 20
seeds at tt (largest DNL 0.125 LSB, INL 0.085 LSB, all monotonic) and every
other bench once a corner.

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
10% above the supply is an open item of section 2.11.

### 2.6 Layout

![decant_hold_analog layout](doc/decant_hold_analog_layout.png)

The macro decant_hold_analog measures 435.2 x 156.0 um (67,885 um2). Its
configuration (signoff/decant_hold_analog.toml) ended on SIGNOFF PASS in
the sign-off run of CI on commit da8ad85: no DRC error in KLayout or Magic,
an LVS match of 381 devices and 23 ports (after parallel fingers are merged),
4136 fF of extracted wiring, the LEF check, and its own rows given
below. Antenna and density rules are not run.

The blocks are placed from one line: x runs straight on m2 from flip_hold's
x track into the OTA's inverting input, 24.6 um, between m2 ground lines,
over an m1 ground plate and under an m3 one, and vout runs beside it on the
far side of the upper ground line. S_in is mirrored beside flip_hold with a
straight across, bias faces the trim array with vbpd level with the OTA's,
and the latch sits under the OTA's output column. The fifteen buffers sit
in one row at the logic edge inside a substrate ring, below the vdd and
vss straps. A grounded m5 plate covers S_in, flip_hold and the x route, and
supply pieces on every routing layer at two opposite corners make the
abstract obstruct the whole macro. p1e and p1r cross vin's and vcm's
risers on m4 over a grounded m3 plate, the one crossing that the blocks'
pin order forces (design notes, section 8).

| Row on the macro alone | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V, code 32 with the half cell on (mV) | ±1.5 | -0.285 | -0.277 | -0.200 | -0.424 |
| Largest coupling onto x from a switched net (fF) | 0.1 | 0.0697 (p1r, inside flip_hold) | | | |
| Share of the macro that the abstract leaves open, worst layer (%) | 1 | 0.693 (met5, pin access) | | | |
| Ports with no pin, pins narrower than their layer's minimum | 0 | 0, 0 | | | |

The extracted couplings of x and a are listed by `make wires` in
runs/couplings.txt, as the macro's total, the blocks' own and the
top-level routing's share. The following table gives every switched net's
coupling to x and to a in the macro, and x's coupling to every other net
but vss. S_x's gate (p1e) and its dummy's (p1eb) are switched too; their
couplings set the pedestal, which the pedestal row holds.

| Net | To x (fF) | Of it, top-level routing | To a (fF) | Of it, top-level routing |
|---|---|---|---|---|
| p1 (g1) | 0 | 0 | 2.720 | 0.131 |
| p1e (g1e) | 0.152 | 0 | 0 | -0.007, shielded by the plates |
| p1r (g1r) | 0.070 | 0.004 | 0.001 | 0.000 |
| p2 (g2) | 0 | 0 | 2.735 | 0 |
| S_f's inner nodes, largest (mid) | 0.053 | 0 | 1.395 (bottom) | 0 |
| S_in's inner nodes | 0 | 0 | 1.395 (bottom) | 0 |
| strobe, code bits, logic pins | 0 | 0 | 0 | 0 |
| p1eb, S_x's dummy gate | 0.142 | 0 | | |
| vcm | 2.131 | 0.330 | | |
| vout | 0.988 | 0.119 | | |
| vbp | 0.182 | 0 | | |
| vdd | 0.128 | 0.001 | | |
| OTA tail and first-stage nodes | 7.776 | 0.008 | | |

Coupling onto a after S_x opens does not reach the held value, since x
then floats with its charge fixed; only coupling onto x counts, about
0.85 mV a fF from p1 or p2 (design notes, section 8). The m5 plate adds
84 fF from x to vss, which lowers beta by about 3%.

The supplies enter at four vdd pins (two on the top edge above the OTA's
and the bias block's supply columns, one at each end of the logic edge's
vdd strap) and two vss pins (both ends of the vss strap); the m5 plate
carries the OTA's ground to the strap. Sheet resistances are the kit's
Magic technology file's (m3 and m4 0.047, m5 0.029 ohm/sq; via2 and via3
3.41, via4 0.38 ohm a cut). With every pin connected, a resistor model of
the drawn straps (review of the macro) gives 0.45 mV at the OTA's vdd and
0.23 mV at its vss at ff_cold, where the OTA draws 198 uA; with vdd brought
to the logic edge alone it gives 2.4 mV, which moved the held value by
2.3 uV. Every supply pin must therefore be connected for the plan's 1 mV.

| Strap | Layer | Width (um) | Length (um) |
|---|---|---|---|
| vdd, logic edge | m4 | 2.0 | 435 |
| vss, logic edge | m4 | 2.0 | 435 |
| vdd, top edge | m4 | 3.5 | 352 |
| vdd, east edge, joining the two | m4 | 2.0 | 140 |
| OTA supply column | m4 | 1.2 over 34.5 um, else 9.7 to 15.7 | 75 |
| OTA supply bar, on 48 via2 and via3 pairs | m4 | 0.8 | 32 |
| bias supply column | m4 | 8.0 | 58 |
| bias ground column | m3 | 1.0 | 24 |
| ground plate over S_in, flip_hold and x | m5 | 123.7 x 71.0 | |

Each block is also signed off alone in a configuration of kind analog
(signoff/BLOCK.toml), with zero DRC errors, an LVS match and rows on that
block alone. The table gives the sign-off run of CI on commit da8ad85, in
which every block configuration ended on SIGNOFF PASS. The LVS counts are
of the schematic's devices after parallel fingers are merged and shorted
dummies dropped.

| Block | Size (um) | Area (um2) | LVS devices | Wiring (fF) | Row on the block alone | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| ota_core | 159 x 106 | 16,823 | 145 | 2383 | trim DNL over 20 seeds (LSB), limit 0.5 | 0.133 | | | |
| boot_switch | 62.2 x 19.0 | 1,179 | 20 | 112 | Ron over 0.4 to 1.2 V (ohm), limit 200 | 94.7 | 157.1 | 102.6 | 48.4 |
| flip_hold | 67.7 x 67.2 | 4,549 | 29 | 271 | pedestal (mV), limit 0.25 | 0.0035 | 0.0243 | 0.0378 | 0.0812 |
| | | | | | S_f Ron (ohm), limit 200 | 94.9 | 157.4 | 102.9 | 48.4 |
| latch | 15.4 x 21.2 | 327 | 27 | 72 | decision for 1 mV (ns), limit 100 | 6.26 | 9.90 | 11.75 | 3.86 |
| bias | 137.2 x 76.2 | 10,449 | 70 | 711 | vbpd sink margin (mV), at least 0 | 388 | 310 | 116 | 506 |
| | | | | | trim unit current (nA), 50 to 250 | 138.1 | 120.2 | 156.5 | 160.9 |

![ota_core layout](doc/ota_core_layout.png)

ota_core holds the OTA column on the left: M6, the mirror load (dummy, M3,
M4, M4, M3, dummy), the input pair in the same order with 10 um fingers in
its own n-well on the tail, M5 and M7, and the Cc MIM with Rz on top. The
trim array on the right holds the 101 units of pfet_01v8 1/20 um (63
binary units, the six half-step units and the 32 reference units) in 5 by
35 cells, with bit 0 at the centre between four of the half step's units
and every other group in pairs mirrored through it, inside a ring of 74
dummy units. The steering switches, bit inverters, dump diode and the
power-down cuts of the trim's paths to vss sit below.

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

    vout = vin + (Vos - Vtrim)/beta_held + Vped - (vin - VCM)/(A beta)

with the 64 trim levels and the half step, and its calibration integrates
the residual open loop for as long as trim_sar keeps p1r low, then compares
it with the latch's threshold. trim_sar's RTL drives it in Icarus
(model/model_bench.sv). The command bench model takes every parameter from
block runs at the sample's corner and seed, writes them to model.params in
the sample's run folder and runs the model.

| Parameter | Block run |
|---|---|
| Vos, the 64 trim levels, the half step | benches/model_dc.sp: static hold on the extracted ota_core, one dc sweep over the codes |
| beta, gain-bandwidth, dc gain for the search | benches/model_dc.sp: ac run and the error at 0.4 and 1.2 V out |
| beta_held, the held value's share of the trim | benches/model_dc.sp's span over codes 0 to 63 against benches/model_step.sp's held span at codes 0 and 63 |
| A and Vped as the held value sees them | benches/model_step.sp: switching hold at code 32, 0.8, 0.4 and 1.2 V |
| Latch threshold and sense | benches/model_latch.sp: bisection to 0.3 mV |
| Wake time, lpd falling to the first settled hold | benches/model_wake.sp: the hold path woken from 1 us of power-down in trim_sar's order |

A is taken from the switching hold because the held error there falls by a
quarter of what the dc gain gives, and beta_held because the held value
takes the trim about 1% more strongly than the ac share gives (design
notes, section 7). The block runs instance the drawn blocks' extracted
netlists and the routing between them from the macro's extraction
(benches/wires.inc, written by `make wires`). The table gives the model
bench of the sign-off run of CI on commit da8ad85, 20 seeds at each corner.
Every figure in it is the model's.

| Figure over 20 seeds | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.251 to +0.322 | -0.153 to +0.426 | -0.190 to +0.413 | -0.260 to +0.251 |
| Untrimmed held error at 0.8 V (mV) | | -5.66 to +3.31 | -5.63 to +3.17 | -5.62 to +3.36 | -5.73 to +3.44 |

Every sample meets the stretch row's 0.75 mV as well. The model also
takes lpd and holds vout at vss in power-down and for the wake time of its
block run after it; its bench prints the wake time from pd falling, 1.74
us at tt. The record of `make model SEEDS=20` (runs/model.txt) is of
commit 3cc81b9, before the half cell of 0.82 unit and the power-down. The
model's seeds draw other offsets than the whole circuit's, because the
block runs instance the devices in another order.

The model and the whole circuit (benches/cal_hold.sp with the code held by
benches/code_hold.sv) hold the same nine codes at 0.4, 0.8 and 1.2 V in the
command bench model_check at tt. In the sign-off run the largest
difference is 0.071 mV against the row model_agreement's 0.3 mV.

| Code | 0.4 V, model / transistors (mV) | 0.8 V (mV) | 1.2 V (mV) |
|---|---|---|---|
| 0 | -17.681 / -17.683 | -17.885 / -17.953 | -18.088 / -18.151 |
| 1 | -17.129 / -17.133 | -17.332 / -17.401 | -17.536 / -17.599 |
| 2 | -16.577 / -16.582 | -16.780 / -16.849 | -16.984 / -17.047 |
| 4 | -15.473 / -15.483 | -15.677 / -15.746 | -15.880 / -15.943 |
| 8 | -13.268 / -13.285 | -13.471 / -13.541 | -13.675 / -13.735 |
| 16 | -8.864 / -8.893 | -9.068 / -9.135 | -9.271 / -9.325 |
| 32 | -0.073 / -0.120 | -0.276 / -0.332 | -0.480 / -0.521 |
| 33 (the search's code) | +0.477 / +0.429 | +0.274 / +0.218 | +0.070 / +0.030 |
| 63 | +16.995 / +16.923 | +16.791 / +16.776 | +16.588 / +16.582 |

### 2.8 Search logic and flow

The self-checking logic bench (benches/logic_bench.sv) runs trim_sar's RTL
against the model with an offset planted at the centre and 0.2 LSB inside
both edges of each of the 64 codes, and checks the code, the half cell,
done and the phase override through every search. At every code it then
runs five power-down sequences: pd high from reset release, 24 pd pulses
walking through the clock phase during the search, pd after done (and
again within the wake count), a reset in power-down, and a 40 ns pd pulse
between two falling clk edges once done. It checks done at 54.1 us after
its release in every search (54.4 us in convert, which releases 0.3 us
earlier in the period), lpd and lretain at two points of every cycle
against the sequence of section 2.9, that no phase rises while lpd is
high, and that every phase pulse once done is as wide as the bench's. The
reset test (benches/reset_test.sv) starts trim_sar with every register
unknown, toggles pd, and counts unknown outputs after the reset edge.
`make flow` takes trim_sar through the kit's stock OpenROAD flow on
sky130hd with CORNERS = slow fast (ss 100 C 1.60 V and ff -40 C 1.95 V
Liberty) and a 5% derate on both. The flow's synthesis also gives the
netlist that the whole-circuit benches co-simulate. The table gives the
sign-off run of CI on commit da8ad85.

| Row | Limit | Figure |
|---|---|---|
| logic_failures | 0 | 0 |
| logic_checks | ≥ 64 | 26176 |
| logic_reset (unknown outputs after reset) | 0 | 0 |
| flow_setup, worst setup slack (ns) | ≥ 0 | 147.16 (slow) |
| flow_hold, worst hold slack (ns) | ≥ 0 | 0.180 (fast) |
| flow_violations, routing DRC and antenna | 0 | 0 |
| flow_derate (%) | ≥ 5 | 5 |

### 2.9 Power-down

pd, an input of trim_sar, powers the macro down between samples and keeps
the trim code, so no new search is needed on wake. trim_sar counts pd only
once done is high, so power-up, reset and the search always run powered.
It stops the phases at clock edges where each is low and drives two pins
of the macro: lpd turns off the bias block and ota_core, and lretain cuts
the trim array's gates (vbpd) from the bias block's diodes from pd rising
until 1.25 us after lpd falls, so that vbpd keeps its level through the
power-down (design notes, section 9). The modes are listed in the
following table. The currents and times are from the sign-off run of CI on
commit da8ad85 unless another run is named.

| Mode | Set by | Current from vdd, vcm and ibias | Time |
|---|---|---|---|
| Power-up and trim | rst_n released, pd ignored | 261.9 uA at tt (supply bench, whole circuit) | done 54.40 us after release at every corner (cal_time) |
| Sampling | done high, pd low | 261.9 uA at tt | 2 MS/s |
| Power-down | pd high; lpd rises one clk period later | 0.0077 uA at tt, 0.0857 uA at ss_hot, 0.0012 uA at ss_cold, 0.0030 uA at ff_cold; 3.08 uA at ff, 1.98 V, 125 C (make power-down on commit 0b9d46a) | entered one clk period after pd rises |
| Wake | pd low; lpd falls at the next falling clk edge | as sampling | first held value within 1.5 mV of the input 1.44 us after pd falls, at every corner |

The wake bench (benches/wake.tcl) plants 7.5 mV on the OTA input pair,
the 3-sigma part of make cal-sweep, finds the code that trim_sar's search
gives for it from the macro's residual at every code, and holds that code
through the top level's logic. It holds 0.8 V, powers down from 3 to 23 us
and reads every held value after it. The rows count the current from vdd,
vcm and the ibias pin, averaged over the last 10 us of the power-down,
with the bench's reference, a kit PMOS mirror from vdd, left on. The held
error after the wake is within 0.033 mV of the one before the power-down.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Current in power-down, typical (uA) | 1 | 0.0077 |  |  |  |
| Current in power-down (uA) | 5 | 0.0077 | 0.0857 | 0.0012 | 0.0030 |
| pd falling to the first held value from which all are within 1.5 mV (us) | 2 | 1.44 | 1.44 | 1.44 | 1.44 |
| Largest held error 2 to 5.5 us after the wake (mV) | ±1.5 | 0.256 | 0.284 | 0.249 | 0.132 |
| Held error at 0.8 V before the power-down, not a row (mV) | | 0.222 | 0.268 | 0.241 | 0.131 |

The figure below plots the held values after pd falls at the four corners,
from the same sign-off run (make plots).

![Held error after a wake](doc/wake.png)

The held vbpd drifts by about 1 mV a millisecond at 125 C (0.99 mV/ms at
ss_hot, 0.96 mV/ms at ff, 1.98 V, 125 C; make power-down on commit
0b9d46a, runs/power-down.txt) and by 0.003 to 0.024 mV/ms at the other
corners. From that drift and the units' current change per millivolt, the
wake target holds for power-downs of up to about 25 ms at 125 C, an
estimate that no bench has simulated at that length (design notes,
section 9). Once lretain falls, the bias block's diode loop takes the drift
out within about 10 us.

### 2.10 Planted faults

Each fault is a patch that signoff applies to a copy of the project, with
the row that must fail. The figure is the one that caught it in the
sign-off run of CI on commit da8ad85.

| Fault | Patch | Row that catches it | Figure |
|---|---|---|---|
| Boot capacitor drawn at a quarter of its area | tests/faults/boot_capacitor_quarter_size.patch | input_switch_ron | 256.473 ohm at ss_hot |
| S_x drawn with S_r's 1/0.15 um cell | tests/faults/sx_narrow.patch | sfdr_nyquist | 54.14 dB at ss_cold |
| Code bits 4 and 3 exchanged at the core's pins in the macro, schematic and layout | tests/faults/core_code_bits_swapped.patch | model_agreement | 4.4732 mV |
| Keep and clear of a trial bit exchanged in trim_sar | tests/faults/trim_sar_keep_clear.patch | logic_failures | 512 |
| The switch between the unit diodes and the trim array's gates strapped on, schematic and layout | tests/faults/unit_diodes_closed.patch | wake_time | 3.44 us at ss_hot |
| p2 carried over the hold capacitor on m5 through a slot in the ground plate | tests/faults/p2_over_hold_capacitor.patch | macro_held_error, x_switched_coupling (macro configuration) | -8.407 mV at ff_cold; 7.5129 fF |
| The m5 piece at the macro's bottom-left corner left out | tests/faults/m5_corner_missing.patch | abstract_open (macro configuration) | 11.823% |
| m3 pad missing in a via stack of ota_core | tests/faults/ota_core_layout.patch | drc (core configuration) | m3.6 |
| Replica gate strap run to the vcm riser in bias | tests/faults/bias_replica_gate.patch | lvs (bias configuration) | XR2's gate on vcm |

### 2.11 Open items

Items not met or not built yet are listed with their reasons in
signoff/pending, which `make check` prints. They are the held noise
estimate, the plan's 70 dB gain target (the specification's 60 dB is met),
overshoots of up to 10% inside the boot switches for under 1 ns, the view
label that signoff prints for the figures of the extracted blocks, and the
CI run's time, which met the 45 minutes on one clean clone and not on the
next (section 4).

## 3 Pins

The macro decant_hold_analog is the cell that the chip places. Its pins
are labelled on metal at the macro's edge, and its abstract
(build/lef/decant_hold_analog.lef, written by Magic) gives them as the
following table lists. trim_sar drives the logic edge from outside the
macro.

| Pin | Edge | Layer | Direction | Driven by, or drives | Needs |
|---|---|---|---|---|---|
| vin | top | m2 | input | the divided output or battery voltage, 0.4 to 1.2 V | a source of 1 kohm or less; Cs takes 2 pF of charge each sample |
| vcm | top | m5 | input | a 0.55 V reference | 100 ohm or less with 10 pF to vss, as in the benches |
| ibias | top | m5 | input | a 10 uA current source from vdd | the pin sits at an NMOS diode's gate voltage; in power-down it is cut off and rises to the source's compliance |
| vout | top | m3 | output | the SAR's 2 pF sampling capacitor | sampled 440 ns into each 500 ns period |
| l5 … l0, lhalf | bottom | m2 | input | trim_sar's code and half cell | static after done |
| lp1, lp1e, lp1r, lp2 | bottom | m2 | input | trim_sar's gated phases | non-overlapping, with the plan's timing, edges of about 0.2 ns |
| lstrobe, ldone | bottom | m2 | input | trim_sar's strobe and done | |
| lpd | bottom | m2 | input | trim_sar's power-down of the analog blocks | rises one clk period after pd, once every phase has ended; falls at the first falling clk edge after pd falls |
| lretain | bottom | m2 | input | trim_sar's hold of vbpd | high from pd rising until three rising clk edges after lpd falls |
| cmp | bottom | m3 | output | trim_sar's cmp input | the latch's decision, held through the next precharge |
| done | bottom | m2 | output | the chip | buffered by a kit cell |
| vdd | top (two), west, east | m4 | supply | 1.62 to 1.98 V | every pin connected |
| vss | west, east | m4 | ground | | both pins connected; the substrate ties to vss |

pd itself is an input of trim_sar, which counts it only once the trim is
done. The 2 MHz clock must run for one period after pd rises, or the
macro stays powered, and for three rising edges after lpd falls, or vbpd stays
cut from the bias block's diodes with its drift uncorrected (design
notes, section 9).

## 4 Use

The IP needs the SKY130 kit under PDK_ROOT, ngspice 45 with d_cosim, Icarus
Verilog, tclsh, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts
under FLOW_HOME and signoff, the project's sign-off command. The commands
are listed in the following table.

| Command | Runs |
|---|---|
| `make typ` | whole circuit at typical: convert, sfdr, settle and supply |
| `make check` | tcltest cases, then `signoff run` on every configuration in signoff/ |
| `make core` | draws ota_core, runs its configuration and redraws the layout picture |
| `make layout` | draws the five analog blocks and the macro and their layout pictures |
| `make wires` | the macro's extracted couplings (runs/couplings.txt) and benches/wires.inc |
| `make corners SEEDS=20` | convert over SEEDS seeds at every corner, dnl over SEEDS at tt, every other bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make cal-sweep` | trim at one temperature extreme, hold at the other |
| `make power-down` | the held vbpd's drift over 2 ms of power-down at every corner and at ff, 1.98 V, 125 C, and the wake bench there |
| `make model SEEDS=20` | block runs and the real-number model over SEEDS seeds at every corner, then the model against the transistors |
| `make flow` | trim_sar through the OpenROAD flow on sky130hd, slow and fast corners |
| `make plots` | the datasheet's plots from a sign-off run (installs gnuplot-nox if missing) |

`make check` is the test command that CI runs. It runs the seven
configurations side by side (decant-hold, decant_hold_analog,
decant-hold-core and one for each of boot_switch, flip_hold, latch and
bias). .ci/run prints its own wall time and the CPU minutes of its runs:
43 min 11 s and 285.5 CPU-minutes on a clean clone of commit da8ad85 with an
empty HOME, on 8 cores with nothing else running, ending with every
configuration on SIGNOFF PASS but decant-hold, on SIGNOFF OPEN with
held_noise its only open row. The same run on commit a4b47a6, which only
realigns four SystemVerilog files, ended the same way but took 56 min 47 s
and 379.6 CPU-minutes, a third more CPU time for the same work; this is
open in signoff/pending (ci_time). The run targets write their figures, with the date and
commit, to runs/. signoff is a tool the project needs and does not
contain; only its last line SIGNOFF PASS is signed off.

The datasheet is doc/datasheet.rst. The design review is in
doc/design_review.rst and the failures met while designing are in
doc/design_notes.rst.
