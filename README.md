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
so the step is a fixed fraction of VCM. The OTA with its trim array
(ota_core) is drawn in common centroid, and every whole-circuit figure is
simulated on its extracted netlist.

## 1 Block diagram

The diagram shows the signal path and the calibration loop.

```
            p1                                p2 (S_f)
 vin ──[boot_switch]──── a ──────────────[boot_switch]──────┬──── vout ──► SAR (2 pF)
                         │                                  │
                        Cs 2 pF          flip_hold          │
                         │      p1e (S_x)        p1r (S_r)  │
                         x ──┬──[sw]── vcm    x ──[sw]──────┤
                             │                              │
                             └──────────(−)[ ota ]──────────┘
                               vcm ──── (+)[     ]◄── inj_a, inj_b ◄── [trim_dac] ◄── code, half
 vcm, ibias ──► [bias] ──► vbp, vbpd ──► ota, trim_dac   (ota and trim_dac form ota_core, drawn)
 vout, vcm ──► [latch] ──► cmp ──► [trim_sar] ──► code[5:0], half, phases, strobe, done
```

Each analog block is one SPICE subcircuit in cells/. The top level,
cells/decant_hold.sp, drives every switch gate and code bit from the logic
through sky130_fd_sc_hd__buf_2 cells. In the whole-circuit benches trim_sar
runs as its synthesised sky130_fd_sc_hd netlist (the OpenROAD flow's
synthesis, with the kit's Verilog cell models) in Icarus inside ngspice
through d_cosim. The RTL is simulated in the logic bench. The layout of
ota_core is drawn by layout/ota_core.tcl with Magic.

## 2 Results

### 2.1 Sign-off

The table gives the figures of the sign-off run `make check` (`signoff run
signoff/decant-hold.toml`, CI on a clean clone) on commit 578fd2e, with
the extracted ota_core, every other block as schematic transistors with
junction areas and estimated wire loads, and trim_sar co-simulated from
its synthesised netlist. The corners are tt (1.8 V, 27 C), ss_hot
(ss, 1.62 V, 125 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V,
-40 C). The column "tt, schematic" is from runs of the schematic core, with
its estimated wire loads, at tt on commit 89bc9dd (`signoff sim
signoff/decant-hold.toml BENCH --corner tt`), and is blank where that bench
was not run on that commit. The model's figures are in section 2.7.

| Figure | Limit | tt, schematic | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Largest held error at 0.4, 0.8 and 1.2 V after trim (mV) | 1.5 | 0.253 | 0.199 | 0.183 | 0.211 | 0.192 |
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.179 | 0.175 | 0.137 | 0.184 | 0.191 |
| Calibration time from reset release (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 | 54.40 |
| SFDR, 0.8 Vpp at 171.875 kHz, untrimmed (dB) | ≥ 60 | 100.8 | 100.2 | 86.0 | 84.6 | 91.4 |
| Settling error 200 ns after the hold edge (mV) | 1.0 |  | 0.131 | 0.135 | 0.107 | 0.108 |
| Supply current at 2 MS/s (uA) | 600 |  | 258.1 |  |  |  |
| OTA gain, lowest over 0.4 to 1.2 V out (dB) | ≥ 60 | 69.2 | 69.7 | 66.7 | 71.0 | 70.9 |
| OTA gain-bandwidth with the hold load (MHz) | ≥ 10 | 16.6 | 16.2 | 12.6 | 18.1 | 20.9 |
| Hold-loop phase margin (deg) | ≥ 60 | 75.5 | 75.1 | 76.4 | 84.2 | 73.2 |
| Start-up after the 10 us supply ramp (us) | 5 |  | 0.80 | 1.62 | 2.45 | 0.00 |
| Held noise, .noise estimate plus kT/Cs (uV rms) | 130 | 168 | 166 | 189 | 145 | 153 |
| Largest held error with -9 to 9 mV planted (mV) | 1.5 |  | 0.164 |  |  |  |

The noise line is an estimate: ngspice's devices are silent in a transient,
so the ota bench runs .noise on the OTA in the hold loop at 0.8 V with the
2 pF SAR load and adds kT/Cs. It leaves out the noise that the switches
sample and the latch. It misses the 130 uV of the plan's budget after three
recorded attempts (design notes, section 2) and stays in signoff/pending.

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

The step spreads by about 10% sigma from the replica's own offset, as the
review of the replica bias predicted (doc/design_review.rst, section 4).

### 2.3 Trim held across temperature

`make cal-sweep` plants an offset on the input pair, runs the search at one
temperature extreme, then holds 0.8 V at the other with the code carried
over, at ss (1.62 V) and ff (1.98 V). The table gives the run of commit
cf808f6 (runs/cal-sweep.txt), extracted core, with the input pair drawn in
5 um fingers as it then was (section 2.6).

The largest held error is 0.57 mV at ss and 1.18 mV at ff, against the
row cal_sweep's 1.5 mV.

| Process, supply | Trim at | Hold at | Planted offset (mV) | Code | Error at trim (mV) | Held error (mV) |
|---|---|---|---|---|---|---|
| ss, 1.62 V | -40 C | 125 C | -7.5 | 47 | +0.242 | +0.572 |
| ss, 1.62 V | -40 C | 125 C | +0.0 | 33 | +0.151 | +0.018 |
| ss, 1.62 V | -40 C | 125 C | +7.5 | 19 | +0.041 | -0.558 |
| ss, 1.62 V | 125 C | -40 C | -7.5 | 46 | +0.052 | -0.254 |
| ss, 1.62 V | 125 C | -40 C | +0.0 | 33 | +0.019 | +0.151 |
| ss, 1.62 V | 125 C | -40 C | +7.5 | 20 | -0.034 | +0.536 |
| ff, 1.98 V | -40 C | 125 C | -7.5 | 45 | -0.197 | -0.602 |
| ff, 1.98 V | -40 C | 125 C | +0.0 | 33 | +0.173 | -0.596 |
| ff, 1.98 V | -40 C | 125 C | +7.5 | 20 | -0.044 | -1.179 |
| ff, 1.98 V | 125 C | -40 C | -7.5 | 46 | -0.043 | +0.336 |
| ff, 1.98 V | 125 C | -40 C | +0.0 | 34 | -0.036 | +0.706 |
| ff, 1.98 V | 125 C | -40 C | +7.5 | 22 | -0.057 | +1.032 |

With no offset planted, the held value at ff still moves by 0.6 to 0.7 mV
between the two temperatures. That part is not the trim step's but the held
value's own change with temperature at ff and 1.98 V (the untrimmed OTA's
offset drift, finite gain and pedestal together), which this run does not
separate. The trim step moves the planted parts by a further 0.58 mV at
most.

### 2.4 Mismatch and corners

`make corners SEEDS=20` ran on commit ab974ed (runs/corners.txt), extracted
core, with trim_sar co-simulated from its synthesised netlist. Its convert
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
125 C, high res and cap). The table gives the run of commit 935bcc8
(runs/crossings.txt), extracted core.

| Bench, figure | Limit | ss_hv_cold | ff_lv_hot |
|---|---|---|---|
| switch, Ron of the input switch over 0.4 to 1.2 V (ohm) | 200 | 77.0 | 131.3 |
| switch, Ron of S_f (ohm) | 200 | 77.0 | 132.6 |
| switch, pedestal on x (mV) | 0.25 | 0.0069 | 0.0010 |
| switch, highest voltage across a device (V) | | 2.097 | 1.712 |
| latch, decision for 1 mV (ns) | 100 | 3.98 | 6.21 |
| latch, holds both decisions | 1 | 1 | 1 |
| bias, unit current (nA) | | 158.0 | 112.7 |
| bias, vbpd sink margin (mV) | ≥ 0 | 475 | 356 |
| ota, lowest gain over 0.4 to 1.2 V out (dB) | ≥ 60 | 71.8 | 61.9 |
| ota, gain-bandwidth (MHz) | ≥ 10 | 21.7 | 12.0 |
| ota, hold-loop phase margin (deg) | ≥ 60 | 71.9 | 78.0 |
| ota, tail margin above saturation (mV) | ≥ 0 | 490 | 489 |
| ota, held noise estimate (uV rms) | 130 | 149 | 193 |
| dnl, largest DNL, nominal devices (LSB) | 0.5 | 0.014 | 0.006 |
| dnl, step (mV) | | 0.472 | 0.492 |

Every row holds at both crossings but the noise estimate. The first layout
gave 59.2 dB at ff_lv_hot, which the redrawn input pair mended (design notes,
section 6). The boot switch's internal overshoot of about 6% above the
supply is an open item of section 2.10.

### 2.6 Layout

![ota_core layout](doc/ota_core_layout.png)

ota_core is 159 by 106 um (16,823 um2). The OTA column is on the left: M6,
the mirror load (dummy, M3, M4, M4, M3, dummy), the input pair in the same
order with 10 um fingers in its own n-well on the tail, M5 and M7, and the
Cc MIM with Rz on top. The trim array on the right holds the 97 units of
pfet_01v8 1/20 um (63 binary units, the two half-step units and the 32
reference units) in 5 by 35 cells, with bit 0 at the centre and every other
group in pairs mirrored through it, inside a ring of 78 dummy units. The steering switches, bit inverters and dump diode sit
below. In the sign-off runs on commits f568f5a and 578fd2e the core configuration
(`signoff run signoff/decant-hold-core.toml`) finds no DRC error in KLayout
or Magic, matches 136 devices and 14 ports in LVS and extracts 2300 fF of
wiring. The picture is drawn by layout/plot_layout.py from the GDS that
`make core` writes.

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
quarter of what the dc gain gives (design notes, section 7). The table gives
`make model SEEDS=20` on commit 99cee03 (runs/model.txt), 20 seeds at each
corner, with the blocks' parameters from the extracted ota_core. Every
figure in it is the model's.

| Figure over 20 seeds | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Held error at 0.8 V after trim (mV) | ±1.5 | -0.257 to +0.196 | -0.272 to +0.158 | -0.301 to +0.171 | -0.302 to +0.147 |
| Untrimmed held error at 0.8 V (mV) | | -4.67 to +4.37 | -4.64 to +4.27 | -4.62 to +4.44 | -4.74 to +4.44 |
| Final code | | 22 to 40 | 22 to 40 | 22 to 41 | 22 to 40 |
| Calibration time (us) | 60 | 54.40 | 54.40 | 54.40 | 54.40 |

Every sample meets the stretch row's 0.75 mV as well. Over the 80 samples
the dc gain is 2,680 to 4,120 and beta 0.953 to 0.965, while the gain that
the held value sees is above 7,300 in magnitude and negative in two samples,
so the held error moves by at most 0.15 mV per volt of input. The latch
thresholds lie between -12.3 and +7.7 mV, about 20 uV at the OTA's input.

The model and the whole circuit (benches/cal_hold.sp with the code held by
benches/code_hold.sv) hold the same nine codes at 0.4, 0.8 and 1.2 V in the
command bench model_check at tt. In the same run the largest difference is
0.108 mV against the row model_agreement's 0.3 mV.

| Code | 0.4 V, model / transistors (mV) | 0.8 V (mV) | 1.2 V (mV) |
|---|---|---|---|
| 0 | -16.329 / -16.387 | -16.353 / -16.449 | -16.376 / -16.472 |
| 1 | -15.826 / -15.883 | -15.850 / -15.944 | -15.873 / -15.966 |
| 2 | -15.324 / -15.378 | -15.347 / -15.438 | -15.371 / -15.458 |
| 4 | -14.319 / -14.373 | -14.343 / -14.428 | -14.366 / -14.449 |
| 8 | -12.311 / -12.358 | -12.335 / -12.411 | -12.358 / -12.431 |
| 16 | -8.302 / -8.336 | -8.325 / -8.380 | -8.348 / -8.398 |
| 32 | -0.294 / -0.305 | -0.318 / -0.328 | -0.342 / -0.342 |
| 33 (the search's code) | +0.206 / +0.197 | +0.183 / +0.176 | +0.159 / +0.162 |
| 63 | +15.248 / +15.286 | +15.224 / +15.311 | +15.201 / +15.309 |

The model reads about 0.6% low at the ends of the range, where the held
error is beta's share of 16 mV, so its beta from the ac run at 100 kHz is a
little high. The search's code is the one that convert finds at tt.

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
flow` on commit 99cee03.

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
the row that must fail.

| Fault | Patch | Row that catches it |
|---|---|---|
| Boot capacitor at a quarter of its area | tests/faults/boot_capacitor_quarter_size.patch | input_switch_ron |
| m3 pad missing in a via stack of ota_core | tests/faults/ota_core_layout.patch | drc (core configuration) |
| Code bits 4 and 3 exchanged at the core's pins | tests/faults/core_code_bits_swapped.patch | model_agreement |
| Keep and clear of a trial bit exchanged in trim_sar | tests/faults/trim_sar_keep_clear.patch | logic_failures |

### 2.10 Open items

Items not met or not built yet are listed with their reasons in
signoff/pending, which `make check` prints. They are the held noise
estimate, the plan's 70 dB gain target (the specification's 60 dB is met)
and short overshoots inside the boot switch.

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
| `make corners SEEDS=20` | convert over SEEDS seeds at every corner, dnl over SEEDS at tt, every other bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make cal-sweep` | trim at one temperature extreme, hold at the other |
| `make model SEEDS=20` | block runs and the real-number model over SEEDS seeds at every corner, then the model against the transistors |
| `make flow` | trim_sar through the OpenROAD flow on sky130hd, slow and fast corners |
| `make plots` | the datasheet's plots from a sign-off run (installs gnuplot-nox if missing) |

`make check` is the test command that CI runs. The run targets write their
figures, with the date and commit, to runs/. signoff is a tool the project
needs and does not contain; only its last line SIGNOFF PASS is signed off.

The datasheet is doc/datasheet.rst. The design review is in
doc/design_review.rst and the failures met while designing are in
doc/design_notes.rst.
