Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults below, each with its failing case. The table gives the
severity, the fix taken into the plan and the test or run that covers it. A
figure in the last column names the run that made it. Figures in sections 1
to 5 are from schematic simulations with estimated wire loads unless they
say otherwise, and those in sections 6 and 7 from the extracted blocks.

1 Findings of the plan review
-----------------------------

The ten findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - S_f as a transmission gate is off for held values of about 0.7 to
       1.05 V at ss, 1.62 V, -40 C, which puts a 1 MHz pole in the hold loop.
     - high
     - S_f is a second boot_switch, clocked by p2 and tracking vout.
     - Bench switch at ss_cold: Ron 101.0 ohm for the input switch and
       101.1 ohm for S_f over 0.4 to 1.2 V (``signoff sim
       signoff/decant-hold.toml switch --corner ss_cold``). Bench ota runs
       S_f in the loop at 0.4, 0.8 and 1.2 V output; at ss_cold the lowest
       phase margin is 84.2 deg with the extracted core (sign-off run on
       commit f568f5a). Rows input_switch_ron, flip_switch_ron and
       hold_phase_margin hold both at every corner.
   * - 2
     - A pfet_01v8 pair at 0.55 V common mode needs its sources near 1.75 V
       at ss_cold, above the 1.62 V supply.
     - high
     - pfet_01v8_lvt pairs in the OTA (40/1 um, well on the common source)
       and in the latch.
     - Bench ota prints the tail's margin above saturation, 135 mV at
       ss_cold with the 40 uA tail and the extracted core (sign-off run on
       commit f568f5a), held by row tail_headroom. The spread of the untrimmed
       offset over 20 seeds at every corner is row untrimmed_offset of the
       real-number model (``make model``, runs/model.txt).
   * - 3
     - A PMOS-input StrongARM rests low, so a NAND latch behind it reads 1
       after every precharge and the search keeps every bit.
     - high
     - A set-reset latch that holds through the precharge, and trim_sar
       registers cmp half a cycle after the strobe. The latch inverts both
       outputs first, so its set-reset stage is built from NAND gates on the
       inverted signals (design notes, section 3).
     - Bench latch: q holds both decisions through the next precharge at
       every corner, decision in 9.4 ns at ss_cold (``signoff sim
       signoff/decant-hold.toml latch --corner ss_cold``). Bench convert with
       planted offsets of -9, -5.7, 5.7 and 9 mV at ss_cold ends on codes 53,
       45, 18 and 10, each on the side that the offset's sign asks for, with
       a held error of at most 0.18 mV (``signoff sim
       signoff/decant-hold.toml convert --corner ss_cold``).
   * - 4
     - Stepping 64 codes by alterparam and reset re-parses the deck each
       time, hours of CPU for 20 seeds.
     - high
     - The dnl bench steps the codes by pulse bit sources through kit
       buffers in one transient, and no seeded bench resets.
     - Bench dnl ran 20 seeds at tt in 24 CPU-minutes, DNL at most
       0.179 LSB (``signoff sim signoff/decant-hold.toml dnl --corner tt``).
       .ci/run prints its wall time.
   * - 5
     - The held-error budget did not close at 1.2 V with 60 dB of gain.
     - medium
     - Gain target 70 dB over 0.4 to 1.2 V output, pedestal 0.25 mV, budget
       worked at 1.2 V.
     - Bench ota prints the lowest gain over 0.4, 0.8 and 1.2 V output:
       on the extracted core 71.0 dB at ss_cold, 69.7 dB at tt and 66.7 dB
       at ss_hot (sign-off run on commit f568f5a), so the 70 dB target is
       missed at tt and ss_hot and listed in signoff/pending; the locked
       60 dB row is met. Bench convert prints range_error_mv at every
       corner, 0.222 mV at ss_cold.
   * - 6
     - Noise was missing from the budget.
     - medium
     - Noise is a budget line of its own, estimated from .noise.
     - Bench ota prints noise_uv, the .noise estimate of the held noise plus
       kT/Cs: 166 uV rms at tt, 145 uV at ss_cold, 189 uV at ss_hot and
       153 uV at ff_cold on the extracted core (sign-off run on commit
       f568f5a), above the 130 uV of the budget; listed in signoff/pending.
   * - 7
     - The trim drifts with temperature after the power-up search.
     - medium
     - make cal-sweep trims at one temperature extreme and holds at the
       other; Iu from a replica of the input pair if the drift exceeds 0.4 mV.
     - Dc runs of ota_core in unity feedback at codes 0 and 63 (a scratch
       deck, not kept, nominal devices) gave an LSB of 0.385 mV at ss_cold
       and 0.596 mV at ss_hot with the fixed unit current. The replica bias
       of section 4 replaced it, and make cal-sweep now trims at one extreme
       and holds at the other (README section 2.3).
   * - 8
     - A 0.5 um wide DAC unit sits in the model's narrow-width range, and a
       cascode would need a gate near 0.12 V.
     - medium
     - Units 1 um wide with no cascode, a diode-held dump, and vbpd from a
       plain NMOS sink. The units are 1/20 um because the kit has no bin
       above L = 20 um (design notes, section 1).
     - Bench bias at ss_cold with the replica bias: vbpd 0.262 V, Iu
       148.5 nA, sink 126 mV above saturation (sign-off run on commit
       f568f5a). Bench dnl: DNL at most 0.176 LSB and monotonic over 20
       seeds at tt on the extracted core.
   * - 9
     - x did not relax to VCM within 10 ns before S_x opened.
     - low
     - p1r ends at 150 ns, 60 ns before p1e, and S_x is 1/0.15 um.
     - Bench convert at ss_cold on the extracted core: held error 0.187 mV
       at 0.8 V, largest error 0.222 mV over 0.4, 0.8 and 1.2 V (sign-off
       run on commit f568f5a). Row model_agreement compares the model with
       the whole circuit holding nine codes at 0.4, 0.8 and 1.2 V
       (``make model``, runs/model.txt).
   * - 10
     - CI time had no budget.
     - medium
     - 240 core-minutes, listed by bench in the plan.
     - .ci/run prints its wall time: 39 min 05 s on 8 cores for commit
       578fd2e, with the model's 80 samples, after the dnl bench became a
       dc sweep and the long benches took 5 ns steps and KLU (design notes,
       section 5).

2 Cases from the second review of the plan
------------------------------------------

A second review of the plan, by reading and arithmetic, raised four cases.
Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A part trimmed at one temperature extreme and held at the other drifts
       by the change of the LSB times its untrimmed offset, and no row trims
       and holds at opposite temperatures.
     - high
     - Iu from a replica of the input pair at its current density, built as
       reviewed in section 4.
     - With a fixed Iu, dc runs gave 0.385 mV at ss_cold and 0.596 mV at
       ss_hot, so a 7.5 mV offset drifted by about 4.1 mV. ``make
       cal-sweep`` on commit cf808f6 holds within 1.18 mV (row cal_sweep,
       runs/cal-sweep.txt).
   * - 2
     - Held error and hold settling are judged only on the schematic, while
       the specification binds them on the extracted core.
     - high
     - convert and settle must run with the extracted ota_core in place once
       the core is drawn.
     - Done: convert and settle simulate the extracted ota_core, held error
       0.139 to 0.217 mV and settling 0.107 to 0.135 mV over the corners
       (sign-off run on commit f568f5a).
   * - 3
     - A row with only a maximum passes a large negative settling or range
       error.
     - medium
     - settle.error_mv and convert.range_error_mv are the largest absolute
       error over the steps or inputs.
     - tcltest cases in tests/largest.test and tests/worst.test pick a
       negative worst in both orders and report its magnitude.
   * - 4
     - A search on nominal devices trims almost nothing, so two swapped code
       bits would pass convert.
     - medium
     - Row held_error_planted_offset runs convert with -9, -5.7, 5.7 and
       9 mV planted on the OTA input pair (a shifted threshold of one pair
       device) and holds the largest trimmed error within 1.5 mV.
     - At ss_cold the four runs end on codes 53, 45, 18 and 10 with a
       largest error of 0.182 mV (``signoff sim signoff/decant-hold.toml
       convert --corner ss_cold``).

3 Proposed change: trim unit current from a replica of the input pair
---------------------------------------------------------------------

To make the LSB track gm1, the bias block would feed the unit replicas from
the difference current of a replica of the input pair (two 40/1 um lvt
devices on a 20 uA tail) whose gates differ by dV = 10 uA x 2.5 kohm, with
Iu = dI/50 and so LSB = dV/50. A reviewer given only the specification, the
plan and this change found the following, by one- and few-device ngspice runs
of the kit's models with assumed sizes.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Suggested fix
   * - 1
     - The step still rises by 12.3% from -40 C to 125 C at ss, 1.62 V (the
       resistor's 8.1% and the replica's smaller tail headroom), so a 7.5 mV
       part drifts by 0.92 mV against the plan's 0.4 mV.
     - medium
     - Hold the replica's common mode at or below VCM at every corner and
       cancel the resistor's drift.
   * - 2
     - At ff_cold the step is 0.417 mV and dV only 21 mV, so the replica's
       own offset widens the step's spread and the range covers 4.5 sigma
       of the untrimmed offset, not 5.
     - medium
     - More replica area at the same W/L, or dV near 50 mV with Iu = dI/100.
   * - 3
     - At ss_hot a part whose replica is 2 sigma high has a 0.685 mV step,
       so the trim residual reaches 0.41 to 0.44 mV against 0.4 mV.
     - low
     - As for case 2.
   * - 4
     - The plan's 1/32 um unit has no model (L stops at 20 um).
     - low
     - Already fixed in the first cut (1/20 um units).

That change was not built. The replica of section 4 replaced it.

4 Review of the replica bias, the vbp filter and the first stage
----------------------------------------------------------------

The plan was changed so that a replica of the input pair sets the trim unit
current (dV taken from VCM by a resistor divider, so that the step is
dV/N and tracks gm1), vbp is filtered inside bias, and the first stage runs
at 40 uA with Cc about 2 pF and Rz about 1.5 kohm. A reviewer given only the
specification and the changed plan worked cases through it with one- and
few-device ngspice runs of the kit, with sizes of its own where the plan gave
none, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The step still rose 13 to 25% from -40 C to 125 C, so a 7.5 mV part
       trimmed cold and held hot at tt kept 1.17 mV, over 1.5 mV with the
       pedestal and finite gain. The replica's output node sat up to 0.1 V
       from its mirror side, and the 1:2 mirror's output at vbpd moved
       against its input.
     - high
     - dV is 25 mV (VCM/22). The replica's mirror load is 48/8 um and its
       difference-current diode 12.8/8 um, both lvt, which hold the two
       drains within 40 mV, and the 1:2 sink is 6.4/8 um, so channel-length
       modulation is a quarter of that at L = 2 um.
     - Dc runs of ota_core in unity feedback at codes 0 and 63 with the bias
       (a scratch deck, not kept): step 0.455 mV at ss, 1.62 V, -40 C and
       0.474 mV at 125 C (+4.3%), 0.478 and 0.494 mV at ff, 1.98 V (+3.4%).
       make cal-sweep on commit cf808f6, extracted core: largest held error
       0.57 mV at ss and 1.18 mV at ff against 1.5 mV (runs/cal-sweep.txt).
   * - 2
     - The OTA gain falls to 58 dB at ff, 1.62 V, 125 C, where the lvt
       pair has 0.25 V across it.
     - high
     - M3, M4 and M6 are nfet_01v8_lvt, which lowers the first-stage output
       by about 0.1 V. The replica's NMOS and the dump diode follow.
     - Bench ota at the crossing ff_lv_hot on the schematic: 54.9 dB
       before, 61.9 dB after (``signoff sim sweeps/crossings.toml ota
       --corner ff_lv_hot``). On the extracted core, 59.2 dB with the pair
       drawn in 5 um fingers, and 61.9 dB with 10 um fingers (``make
       crossings`` on commit 935bcc8, runs/crossings.txt). The plan's
       70 dB target is still missed at tt, ss_hot and ff_lv_hot, listed in
       signoff/pending.
   * - 3
     - The budget lines add to 1.68 mV with the noise line at 3 sigma of the
       estimate.
     - medium
     - None in the circuit beyond the noise work of this change. The held
       error is judged on noiseless transients, and the noise estimate is
       reported beside it.
     - Row held_noise, pending with 145 to 189 uV over the corners (sign-off
       run on commit f568f5a) and 149 and 193 uV at the crossings (make
       crossings on commit 935bcc8), extracted core.
   * - 4
     - The replica's own offset (pair and load, about 2.6 mV sigma) gives
       sigma(step) of about 10.8% at dV = 25 mV, so a part 3 sigma low has
       a range of +-10.9 mV, 4.2 sigma of the untrimmed offset.
     - low
     - dV stays at 25 mV rather than the 12.8 mV tried first, which would
       have doubled the spread. The range is not widened further, because a
       part needs a 4 sigma offset and a 3 sigma low step at once to fall
       outside it.
     - Bench dnl over 20 seeds at tt, schematic on commit 89bc9dd: the
       step spreads from 0.380 to 0.569 mV, sigma 0.045 mV or 9.7%
       (``signoff sim signoff/decant-hold.toml dnl --corner tt``).
   * - 5
     - The trim array draws about 12.4 uA, not 5 uA, since every unit always
       conducts.
     - low
     - The supply figure is measured, not taken from the table.
     - Bench supply at tt: 250 uA against 600 uA.
   * - 6
     - Budget text left from the fixed-current first cut (step of 0.65 mV at
       ss_hot, range of +-13 mV at ff_cold).
     - low
     - The datasheet figures are measured ones.
     - README section 2.
   * - 7
     - vbpc leaves bias but nothing outside uses it.
     - low
     - None. It stays a port, because the bias bench prints it as the
       cascode's operating point.
     - Bench bias prints vbpc_v at every corner.

5 Cases of the drift, noise and extraction work
-----------------------------------------------

Three more cases were worked through while the circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A part with 7.5 mV of untrimmed offset (3 sigma) trimmed at -40 C and
       held at 125 C kept about 4 mV, since the step of a fixed unit current
       falls with gm1.
     - high
     - The replica bias of section 4.
     - make cal-sweep: planted offsets of -7.5, 0 and 7.5 mV, trim at one
       extreme and hold at the other, at ss and ff. On commit cf808f6 the
       largest held error is 0.57 mV at ss and 1.18 mV at ff (row
       cal_sweep, runs/cal-sweep.txt).
   * - 2
     - The held noise estimate was 0.27 to 0.36 mV rms against 0.13 mV.
     - medium
     - The vbp filter, the first stage at 40 uA with Cc doubled, and Rz cut
       to about 1.5 kohm (design notes, section 2).
     - Row held_noise on bench ota at every corner: 145 to 189 uV on the
       extracted core (sign-off run on commit f568f5a), pending with three
       recorded attempts.
   * - 3
     - The planted-offset row altered XM1's threshold by its schematic name,
       which the extracted core renumbers, so the row would fail once
       ota_core is drawn.
     - medium
     - Bench planted finds every lvt device whose gate is on ota_core's inn
       in the netlist that signoff supplies, fingers included, and shifts
       each one.
     - tcltest cases in tests/netlist.test (fingers, hierarchy, the other
       input, garbled netlists). Row held_error_planted_offset on bench
       planted, extracted core at tt: -9, -5.7, 5.7 and 9 mV end on codes
       49, 43, 22 and 16, with a largest error of 0.163 mV (sign-off run on
       commit f568f5a).

6 Review of the wider S_x, the nyquist row and the drawn blocks
-----------------------------------------------------------------

A coherent 0.8 Vpp sine at 61/128 of fs held only 55.0 dB at ss_cold, with
HD2 the largest spur, because the input current flows through S_x while p1
tracks (design notes, section 3). The plan was changed so that S_x is
4/0.15 um with a 2/0.15 um dummy, a short bench of the sampling path holds
the SFDR at 61/128 to 60 dB at every corner (row sfdr_nyquist), and every
analog block is drawn and simulated extracted. A reviewer given only the
specification and the changed plan worked cases through it with one- and
few-device ngspice runs of the kit and a Magic extraction, with sizes of its
own where the plan gave none, and reported the findings below. The reviewer
did not check the real bootstrap circuit, the OTA, the trim DAC, the latch,
bias start-up, the logic or mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - S_x at 4/0.15 um with a 2/0.15 um dummy, whose inverter (a kit
       inv_1) takes S_x's gate, steps x by 0.44 mV at ff_cold and 0.20 mV
       at tt when S_x opens, against the plan's 0.25 mV.
     - high
     - Not reproduced on flip_hold as drawn, whose dummy is driven by its
       own minimum inverter from S_x's gate net. The first layout did
       double the pedestal through p1eb's coupling to x, and p1e was
       rerouted (design notes, section 6).
     - Row flip_hold_pedestal on the extracted flip_hold: 0.0035 to
       0.081 mV over the corners, largest at ff_cold (``signoff run
       signoff/flip_hold.toml``). Row pedestal on the switch bench and the
       held-error rows, which the trim does not correct for the pedestal,
       at every corner (section 7).
   * - 2
     - S_x at 2/0.15 um already holds 72 dB at 61/128 in the reviewer's
       tracking network, so the row would pass that size with 12 dB to
       spare and only 1/0.15 um fails it.
     - medium
     - S_x stays at 4/0.15 um for its margin, since the drawn pedestal is
       small (case 1). The planted fault is S_x drawn with S_r's
       1/0.15 um cell.
     - Fault sx_narrow, caught by row sfdr_nyquist (section 7).
   * - 3
     - If the dummy's inverter took p1e ahead of S_x's gate buffer, the
       dummy would turn on 0.07 to 0.17 ns early and cancel only 30%.
     - medium
     - The inverter is inside flip_hold and takes p1e, S_x's own gate net.
     - Row flip_hold_pedestal, as for case 1.
   * - 4
     - The plan has no rule on coupling into x. 0.5 fF from a boosted gate
       or a phase line moves the held value by 0.5 to 0.75 mV, which the
       trim does not see.
     - medium
     - x is on the MIM top plates with the met3 bottom plates on a, S_f's
       boot capacitor is kept away from x, and p1e and p1eb couple to x
       about equally (0.152 and 0.142 fF). Every coupling inside the drawn
       blocks is in their extracted netlists. The top level, which is not
       drawn, must run x short and shielded (cells/decant_hold.sp).
     - Held-error, sfdr and sfdr_nyquist rows on the extracted IP
       (section 7).
   * - 5
     - With every block drawn and its estimated wire loads gone, the
       routing between the blocks (x, a, vout, vbp, vbpd, the phases) was
       neither drawn nor estimated.
     - medium
     - Estimated loads of that routing in cells/decant_hold.sp, and in
       benches/wires.inc for the benches that instance the blocks of the
       hold path directly.
     - Every whole-circuit row. Row model_agreement reads 0.264 mV with
       the loads in the whole circuit only and 0.211 mV with them in the
       model's block runs too (``signoff sim signoff/decant-hold.toml
       model_check --corner tt`` on the working tree before commit
       3bbcb2f).
   * - 6
     - S_x at 4/0.15 um is 651 ohm at ss_cold and 759 ohm at ss_hot, not
       about 0.5 kohm, so x moves 3.8 mV at 5 uA.
     - low
     - The size comment in cells/flip_hold.sp gives 0.65 to 0.76 kohm at
       ss.
     - Row sfdr_nyquist at ss_hot and ss_cold (section 7).
   * - 7
     - Tightening reltol to 1e-5 for the nyquist bench costs 34 times the
       CPU for no gain, and the plan's CPU table has no line for the four
       new block configurations.
     - low
     - The benches keep ngspice's default tolerances with KLU. The CI wall
       time is measured and printed.
     - README, section 3.

7 Cases of the Nyquist and layout work
--------------------------------------

The cases below were worked through while the sampling path was changed
and the blocks were drawn. The sign-off run named in this section is
``make check`` on commit 3bbcb2f, with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 0.8 Vpp sine at 61/128 of fs held 55.0 dB at ss_cold and 58.2 dB
       at ss_hot, HD2 the largest spur. The input current through the
       1/0.15 um S_x moved x with the input's slope, and S_x's resistance
       with it.
     - high
     - S_x is 4/0.15 um with a 2/0.15 um dummy (design notes, section 3).
     - Row sfdr_nyquist on the nyquist bench at every corner: 89.4, 80.6,
       79.7 and 86.8 dB at tt, ss_hot, ss_cold and ff_cold (sign-off run).
       Row sfdr at 11/128 rose from 84.6 dB at its worst to 89.8 dB.
   * - 2
     - S_x drawn with S_r's 1/0.15 um cell, a slip of one word in the
       layout script and one in the schematic, would go unseen by every
       row at 11/128.
     - medium
     - Kept as the planted fault sx_narrow (tests/faults/sx_narrow.patch).
     - Caught by row sfdr_nyquist: 54.4 dB at ss_cold, two corners outside
       (sign-off run).
   * - 3
     - A replica gate strap run to the wrong riser in bias would put both
       replica gates on VCM and leave the trim with no step.
     - medium
     - Kept as the planted layout fault bias_replica_gate
       (tests/faults/bias_replica_gate.patch).
     - Caught by lvs of the bias configuration, which finds XR2's gate on
       vcm (sign-off run).
   * - 4
     - The boot-capacitor fault patched the schematic alone, which no
       longer applies once boot_switch is drawn, so the sign-off run of
       commit 3bbcb2f reported it as an error, not a catch.
     - medium
     - The patch now draws the quarter-size capacitor in the layout too,
       and its entry rebuilds boot_switch and flip_hold.
     - Caught by row input_switch_ron: 256.5 ohm at ss_hot against
       200 ohm (sign-off run of CI on a clean clone of commit e07e4d9).
   * - 5
     - The held value remembered the sample before it by 8 to 9 uV one
       period after a 0.4 V step (design notes, section 7).
     - low
     - Traced to vbp, which the reset step of vout kicks through M5 and M7.
       The filter stays for its noise. With the wider S_x the memory is
       below 1 uV at tt and 4 uV at ss_cold.
     - Switching hold with four periods at each level, schematic, scratch
       decks not kept.

8 Review of the analog macro
----------------------------

Section 7 of the plan was reviewed before the macro was drawn. Its
findings 13 and 15 concern the macro, and 11, 12 and 14 the power-down
mode, which is not built yet. A reviewer with no part in the drawing then
had the specification, the plan, the macro's layout picture, its extracted
couplings and its strap widths, and reported four faults (findings R1 to
R4), working by reading, ngspice runs of the macro bench on scratch copies
of the extraction, a Magic extraction with chip wires added and a resistor
model of the straps. The planted fault of the top level is listed last.
The sign-off run named here is ``signoff run
signoff/decant_hold_analog.toml`` on commit e5978b5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - With the shielded x of the macro at 10 to 15 fF and none in the
       model's block runs, model_check would read about 0.29 to 0.34 mV
       against 0.3 mV (8 uV a fF at the ends of the trim range).
     - medium
     - benches/wires.inc holds each inter-block net's routing capacitance
       from the macro's extraction, written by ``make wires``
       (layout/couplings.tcl). x carries 84 fF, nearly all of it from the
       m5 plate over Cs.
     - Row model_agreement on the macro's extraction (README, section 2.7);
       the wires.inc values and their run are in runs/couplings.txt.
   * - 15
     - A chip net on m5 over Cs or x couples 1.5 to 2 fF onto x and moves
       the held value by up to 1.8 mV at random.
     - medium
     - A grounded m5 plate covers S_in, flip_hold and the x route, x is
       shielded beside, under and above, and the abstract obstructs every
       routing layer over the whole macro.
     - Rows abstract_open (0.693% open at most, on met5, all of it pin
       access) and abstract_missing_pins (0) of the macro, with the lef
       check; the fault m5_corner_missing is caught by abstract_open.
   * - R1
     - The plan's bound of 0.1 fF from a switched net onto x was printed
       but held by no row. The held-error row alone passes 0.8 fF from p2
       (-1.468 mV at ff_cold) and 1.9 fF from p1 (+1.399 mV), and the
       printed list of switched nets left out both boot switches' inner
       nodes.
     - medium
     - Row x_switched_coupling holds the largest coupling onto x from any
       switched net, the boot switches' inner nodes included, at 0.1 fF.
       S_x's gate and its dummy's are left out, because their charge is
       the pedestal, which the pedestal row holds (the reviewer's run: the
       two together move the held value by 6 uV).
     - Row x_switched_coupling: 0.0697 fF from p1r, inside flip_hold
       (sign-off run). The fault p2_over_hold_capacitor is caught by it
       as well as by macro_held_error.
   * - R2
     - Magic's abstract obstructs each layer only over that layer's own
       shapes. On commit 142ecc2 met5 was 26% open and met1 to met4 6 to
       7%, and a chip wire on met5 beside the vcm trunk moved the held
       value by -0.69 mV. The lef check passed.
     - medium
     - Supply pieces on every routing layer at two opposite corners
       (commit 23ad4ce), and a bench that measures the open share of each
       layer from the abstract.
     - Row abstract_open; the fault m5_corner_missing, which leaves out
       the bottom-left m5 piece, is caught by it at 11.8% open (sign-off
       run).
   * - R3
     - On commit d78ff30 the west vdd pin had shrunk to 0.2 by 0.2 um,
       narrower than met4's minimum width, because its label overlapped
       the new via4 area.
     - low
     - The via4 moved off the label; the pin is the strap's end, 1.94 by
       2 um.
     - Row abstract_narrow_pins (0, sign-off run).
   * - R4
     - The drop under 1 mV at the OTA and the bias holds only when every
       vdd and vss pin is tied. With vdd at the bottom pins only, the
       reviewer's strap model gives 2.4 mV at the OTA at ff_cold. Adding
       those drops as series resistors moved the held value by 2.3 uV at
       most, and Magic's full RC extraction with the supplies at the
       straps' east ends moved it by 0.02 to 0.03 mV at tt.
     - low
     - The pin table states that every vdd and vss pin must be connected,
       with the drops of both hookups.
     - The reviewer's strap model and RC-extracted macro bench (scratch
       runs, not kept); README, section 3.
   * - F1
     - A phase line laid over the hold capacitor without the plate: p2
       carried on from flip_hold's port through a slot in the m5 plate
       and across Cs. Layout and LVS stay clean.
     - planted
     - Kept as the planted fault p2_over_hold_capacitor
       (tests/faults/p2_over_hold_capacitor.patch).
     - Caught by macro_held_error, -5.5 to -8.6 mV over the corners, and
       by x_switched_coupling, 7.51 fF (sign-off run).

9 Review of the power-down mode
-------------------------------

The power-down mode departs from section 7.2 of the plan in two ways
(design notes, section 9): the trim array's paths to vss open instead of
every steering switch, and vbpd is cut from the unit diodes by its own
switch. Before it was built, a reviewer with no part in it had the
specification and the plan with that change, and reported six faults
(A1 to A6) from ngspice runs of lumped decks of its own and arithmetic.
Once it was built, a second reviewer had the specification and the plan
as built, with the lretain sequence, and reported six (B1 to B6) in the
same way. The plan review's findings 11, 12 and 14 concern the mode, and
the planted fault is listed last. The sign-off run named here is the run
of CI on commit da8ad85.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - vbpd pulled to vdd in power-down comes back on the 3.6 uA sink
       alone, and a part with a 6.6 mV untrimmed offset still holds 5 to
       6 mV off 2 us after the wake.
     - high
     - vbpd is held on the array's gates and cut from the diodes by XSV;
       the wake bench plants 7.5 mV on the input pair and holds its
       searched code.
     - Rows wake_time and wake_error at every corner (sign-off run:
       wake_time 1.44 us at every corner, wake_error 0.132 to 0.284 mV);
       the fault unit_diodes_closed, which leaves XSV closed, is caught by
       wake_time.
   * - 12
     - pd restarting the search leaves a part untrimmed, and a reset in
       power-down closes S_x and S_r with the OTA off.
     - high
     - pd counts only once done is high, lpd and lretain reach the macro
       through kit buffers, and a reset clears both at once.
     - The logic bench's searches with pd high from reset release, with
       24 pd pulses in the search and with a reset in power-down, at every
       code: done 54.1 us after the bench's release in all (54.4 us in
       convert), 0 failures of 26176 checks (sign-off run). The convert
       bench holds pd high from reset release through half the search:
       row cal_time, 54.40 us at every corner (sign-off run).
   * - 14
     - Pulling ibias to vss sinks the reference's 10 uA for as long as
       pd lasts, from a supply that the row does not count.
     - medium
     - A series nfet cuts the pin from the reference diode and the mirror
       gates are held at vss. The wake bench's reference is a kit PMOS
       mirror on its own supply.
     - Rows pd_current_typical and pd_current, which count vdd, vcm and
       the ibias pin (sign-off run, 0.0012 to 0.0857 uA over the corners).
   * - A1
     - On entry the unit drains rise to vdd and their channel charge
       pushes the isolated vbpd up by 66 to 89 mV; on wake a pfet switch
       closes onto the diodes' node at vdd and cannot pull vbpd back (760
       Mohm at ss, -40 C), so the unit current is 7 to 17% low 2 us after
       the wake.
     - high
     - XSV is an nfet, and the logic's second output lretain opens it
       before the array stops and closes it 1.25 us after lpd falls, so
       the wake swing undoes the entry swing with the diode loop running
       again.
     - Rows wake_time and wake_error (sign-off run). With XSV on pdb
       instead (scratch runs of the wake bench on the schematic) the held
       error from 2 us after the wake was 0.79 mV at tt and 1.06 mV at
       ss_hot, against 0.14 and 0.12 mV (design notes, section 9).
   * - A2
     - At ff, 1.98 V, 125 C a pfet of L = 0.15 um leaks 182 nA/um, the
       held vbpd drifts by 45 mV in 20 us through an off pfet switch, and
       no sign-off corner is hot and fast.
     - medium
     - XSV is an nfet; the cuts with vdd across them in power-down are
       nfets of L = 0.5 um. make power-down adds ff, 1.98 V, 125 C.
     - runs/power-down.txt: drift 0.96 mV/ms at ff, 1.98 V, 125 C and
       0.99 mV/ms at ss_hot; wake bench at ff, 1.98 V, 125 C: 3.08 uA in
       power-down, wake 1.44 us, held error -0.077 mV.
   * - A3
     - A 2/0.15 um nfet in series with the ibias pin passes 5.8 of the
       10 uA at ss, 1.62 V, -40 C with the pin at vdd - 0.3 V.
     - medium
     - The cut is an lvt nfet, 4/0.15 um. The reference must be a single
       diode's worth of compliance from vdd, as the wake bench's PMOS
       mirror is.
     - Wake bench at ss_cold with the PMOS mirror: held error before the
       power-down and after the wake (sign-off run). The pin voltage is
       not printed as a figure.
   * - A4
     - The power-down row cannot see trim_sar, whose flops leak and whose
       clock may keep running.
     - medium
     - None in the row: the logic is co-simulated. Its leakage is under
       0.1 uA at the second reviewer's 2.9 nA a flop at ff, 1.98 V, 125
       C; a running clock's switching is not estimated.
     - Design notes, section 9.
   * - A5
     - lpd = pd and done cuts a phase part-way through, and a wake leaves
       a runt p1, p1e or p2.
     - low
     - p1, p1e and p1r stop at a falling clk edge and p2 at the next
       rising edge, where each is low; lpd follows.
     - The logic bench checks every phase pulse's width once done and
       every phase at two points a cycle (sign-off run). A scratch copy of
       trim_sar with p2 stopped at the falling edge gave 384 failures.
   * - A6
     - A 1/32 um unit lies outside the pfet model's length range, and at
       default tolerances a lumped wake deck rang in the array current.
     - low
     - None: the units are 1/20 um. The wake bench reads held values,
       not unit currents.
     - Wake bench: the held error before the power-down and after the
       wake differ by 0.03 mV at tt (sign-off run).
   * - B1
     - As A6, the 1/32 um unit of the plan's table cannot be simulated.
     - high
     - None: the units are 1/20 um.
     - Every transistor bench (sign-off run).
   * - B2
     - A pd pulse between two falling clk edges raises lretain, lpd never
       rises, and lretain would never fall; pd returning within the wake
       count would let lretain fall with lpd high.
     - high
     - None needed: lretain holds pd and done itself, so it falls with
       such a pulse, and it holds both sleep flags, so it is high whenever
       lpd is. The count reloads while the first flag is high.
     - The logic bench's plan "pd after done" raises pd again two periods
       into the wake count, and its plan "pd between clk edges" pulses pd
       for 40 ns between two falling edges once done; lretain rises with
       the pulse, is low at every later sample, and lpd never rises. Both
       check lretain and lpd at two points of every cycle, at every code
       (0 failures, sign-off run).
   * - B3
     - vbpdx rises towards vdd in power-down and MN3 needs about 6 us to
       bring it back, so after 1 ms or more XSV closes onto a wrong vbpdx
       and moves vbpd by 7 to 20 mV.
     - high
     - None: the sink here carries about 3.3 uA. After 2 ms of power-down
       vbpdx is within 5 mV of its level when XSV closes, at every
       corner.
     - runs/power-down.txt: after 2 ms at ss_hot vbpd is 2.75 mV low at
       the close (its drift), 0.34 mV low 1 us later and within 0.01 mV
       10 us later. The longest power-down, about 25 ms at 125 C, is an
       estimate (design notes, section 9).
   * - B4
     - A clock stopped with pd keeps the macro powered; a clock stopped
       within the wake count leaves vbpd cut from the diodes.
     - medium
     - The clock rule is stated with the pins (README, section 3).
     - None: no bench stops the clock.
   * - B5
     - Power-down has no line in the held-error budget.
     - medium
     - The wake bench prints the held error before the power-down beside
       the one after the wake.
     - Wake bench (sign-off run): the held error from 2 us after the wake
       lies 0.001 to 0.033 mV from the one before the power-down.
   * - B6
     - The wake bench holds its code itself, so a logic fault that loses
       the code in power-down would not show.
     - medium
     - The logic bench checks code, half and done at two points of every
       cycle in power-down.
     - Logic bench, plans "pd from reset", "pd after done" and "reset in
       power-down" at every code (sign-off run).
   * - F2
     - XSV's gate strapped to vdd, in schematic and layout alike, so that
       vbpd follows the dead diode loop towards vdd in power-down.
     - planted
     - Kept as the planted fault unit_diodes_closed
       (tests/faults/unit_diodes_closed.patch).
     - Caught by wake_time (sign-off run, 2.44 to 3.44 us over the corners, 4 of 4 above 2 us); at tt on a scratch
       schematic run, 2.44 us and a held error of 2.66 mV.
