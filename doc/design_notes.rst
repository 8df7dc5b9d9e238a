Design notes
============

Each entry is a failure met while the circuit and its layout were built,
with its cause and its fix. Every figure is from a schematic simulation, made by
``signoff sim signoff/decant-hold.toml BENCH --corner CORNER`` with the bench
and corner named beside it, unless the entry names another run.

1 Trim and bias
---------------

**The 1/32 um trim unit has no model.** The kit's continuous pfet_01v8 bins
stop at L = 20 um, so ngspice reported "could not find a valid modelname".
The units, the half cell and the bias replicas are 1/20 um instead.

**The vbpd sink ran 23% low.** A 1 um wide copy of the 10 um reference diode
carried 0.77 uA instead of 1 uA at tt, from the narrow-width threshold shift.
The sink is now 2 um wide, which the replica count (20) follows (dc operating
point of bias with ota_core, a scratch deck, not kept).

**The first LSB was 0.34 mV.** gm1 of the 40/1 um lvt pair is 159 uS at tt,
above the plan's estimate, so 71 nA units gave 0.34 mV steps and a range of
only +-7.2 mV at ss_cold (dc runs of ota_core in unity feedback at codes 0,
32 and 63, a scratch deck, not kept). The units now run at about 83 nA (bias bench at tt),
and the dnl bench at tt gives an LSB of 0.49 to 0.53 mV over 20 seeds.

**The trim step drifted 55% over temperature.** With a fixed unit current
the step is Iu/gm1, and gm1 of the lvt pair falls as the die heats, so a
part trimmed at -40 C and held at 125 C kept about half of its untrimmed
offset. The unit current now comes from a replica of the input pair in bias
(same devices, tail and current density), whose gates differ by
dV = VCM/22 from a divider of equal res_high_po units. Half of its
difference current gm1*dV feeds 24 unit diodes, so the step is dV/48 and
carries neither gm1's temperature dependence nor the resistors'
coefficient. Dc runs of ota_core in unity feedback at codes 0 and 63 with
the bias (a scratch deck, not kept) give a step of 0.455 mV at ss, 1.62 V,
-40 C and 0.474 mV at 125 C, 0.478 and 0.494 mV at ff, 1.98 V, against
0.385 and 0.596 mV with the fixed current.

**The first replica tracked only to 12 to 15%.** With dV near 26 mV and the
replica's mirror load at L = 2 um, the step still rose 12% on ss and 15% on
ff from -40 to 125 C in the same dc runs. The replica's two drains differed
by 20 to 30 mV, and the pair's output conductance adds that straight to the
difference current, most at ff and 125 C. The mirror load is now 48/8 um
(the OTA load's W/L at four times its length) and the difference-current
diode 12.8/8 um, whose Vgs holds the drains within 40 mV at every corner
and within 5 mV where the output conductance is largest. A dV of 12.8 mV
was tried as well. It tracked no better than 25 mV and doubled the spread
from the replica's own offset, so dV stayed at 25 mV.

2 OTA
-----

**Phase margin was 57 deg at ff_cold.** With a 4 um res_high_po nulling
resistor (about 2 kohm) the zero sat too high. A 12 um resistor (about
4.3 kohm) gives 75 deg at tt and 69 deg at ff_cold in an open-loop ac run of
ota_core with 2.3 pF (a scratch deck, not kept), and the hold loop reads
77 deg at tt and 71.6 deg at ff_cold (ota bench).

**The gain fell to 55 dB at ff, 1.62 V, 125 C.** That crossing of the
specification's ranges gives the lvt pair its lowest threshold, so its
sources sit lowest while the NMOS load holds its drains near 0.65 V, and the
pair had 0.25 V across it (bench ota on sweeps/crossings.toml, found by the
plan review). M3, M4 and M6 are now nfet_01v8_lvt, which brings the gain
there to 61.9 dB, and to 66.4 dB at ss_hot (``signoff sim
sweeps/crossings.toml ota --corner CORNER``).

**Held noise is above its budget.** The ota bench's .noise estimate was
313 uV rms at tt against the 130 uV that the budget allows. Three changes
were tried in turn, each on a copy of the ota bench deck at the four
corners (scratch decks, not kept):

1. A 41 kohm res_high_po and a 1.8 pF MIM filter vbp inside bias, which
   removes the bias branch (first of the list at 154 uV from XMN1 alone):
   313 to 242 uV at tt.
2. The first stage at twice the current (tail 40/1 um, load 12/2 um) and
   Cc doubled: 242 to 232 uV at tt. Little changed, because most of the
   output noise lies between 20 and 100 MHz, above the loop's crossover.
   There the Miller path with its 4.3 kohm nulling resistor is resistive
   and passes the first-stage current noise to vout flat up to the output
   pole.
3. Rz cut to about 1.5 kohm (w = 1, l = 4 um), with M6 at 60/2 um to keep
   the load's density ratio: 232 to 181 uV at tt, phase margin 73 deg or
   more at every corner.

All three are in the design. With the lvt load that the crossing needed
(above), the ota bench gives 168 uV at tt, 190 uV at ss_hot, 146 uV at
ss_cold, 155 uV at ff_cold, 193 uV at ff_lv_hot and 151 uV at ss_hv_cold
(``signoff sim sweeps/crossings.toml ota --corner CORNER``), still above
130 uV, so the row held_noise stays in signoff/pending with these figures. The breakdown of
the last run at tt and ss_hot is given in the following table (rms at vout,
share of the total power, ngspice .noise with a per-device summary on a copy
of the ota bench deck).

.. list-table::
   :header-rows: 1

   * - Device
     - tt (uV)
     - tt share
     - ss_hot (uV)
     - ss_hot share
   * - XM6, second stage
     - 74.2
     - 21%
     - 88.7
     - 24%
   * - XM4, first-stage load, output side
     - 71.8
     - 20%
     - 79.4
     - 19%
   * - XM3, first-stage load, diode side
     - 67.8
     - 18%
     - 74.4
     - 17%
   * - XM7, second-stage load
     - 52.3
     - 10%
     - 60.1
     - 11%
   * - XM1, input pair
     - 50.2
     - 10%
     - 54.7
     - 9%
   * - XRZ, nulling resistor
     - 50.6
     - 10%
     - 57.8
     - 10%
   * - XM2, input pair
     - 42.9
     - 7%
     - 47.0
     - 7%
   * - XM5, tail, and XMN1 of the bias branch
     - 19.1
     - 1%
     - 21.4
     - 1%
   * - OTA total (kT/Cs not included)
     - 161.6
     - 100%
     - 182.6
     - 100%

The rest lies with the first-stage load and the second stage, whose noise
the Miller path carries above the loop's bandwidth. Lowering it further
needs a lower gm3/gm1 than the 0.55 V common mode leaves headroom for, or a
band limit at vout that the SAR's sampling network would give but the
bench's bare 2 pF does not.

3 Switches and latch
--------------------

**The boot switch overstressed its own devices.** A plain guard device with
its gate on VDD left its lower node a threshold below VDD, so vin + Vt (about
1.95 V) stood across it. An nfet driven by the boosted gate (XMlift) now holds
that node at VDD. At turn-off the guard saw 2.3 V because the discharge device
pulled too fast; the discharge device (XMdis) is now weak and long.

**The boot capacitor's bottom plate went below ground at turn-on.** It
dipped to -0.24 V because the floating capacitor charged the gate before XMin
conducted, which put 2.0 to 2.3 V across XMoff and XMstart. A release stage
keeps the bottom plate grounded until the gate has risen.

**Ron was 193 ohm at ss_hot** with the 8 um switch. The switch is 10 um wide.

**Short overshoots remain on the boot switch.** For under a nanosecond at
each clock edge, one pair of terminals of the internal clock inverters and
release logic sees 5 to 8% above VDD (switch bench, vmax_v 1.906 V at tt and
1.751 V at ss_cold). The kit buffer that drives p1 itself overshoots to
1.875 V at tt. This is listed in signoff/pending.

**The held spectrum near Nyquist carried a second harmonic.** A coherent
0.8 Vpp sine at 61/128 of fs gave 55.0 dB at ss_cold, with HD2 the largest
spur (the sfdr bench with that input, extracted core). A run of the
sampling network alone, the two switches and Cs with the OTA replaced by its
input capacitance, read 57.5 dB there, and neither a main switch three times
as wide nor a faster gate discharge moved it, while S_x four times as wide
gave 85.5 dB (scratch decks of the boot switch and flip_hold, not kept).
While p1 tracks, the input current Cs dvin/dt, about 5 uA peak, flows to
VCM through S_x. With 1/0.15 um, S_x is about 2 kohm at ss_cold, so x
moves from VCM with the input's slope, S_x's resistance moves with x, and
the tracking error carries the square of the slope. S_x is now 4/0.15 um
with a 2/0.15 um dummy. The sfdr bench at 61/128 then gives 79.4 dB at
ss_cold and 83.6 dB at ss_hot on the schematic core, and 97.5 dB at 11/128
at ss_cold, and the pedestal stays within 0.047 mV (switch bench, all
corners). The row sfdr_nyquist now holds it on the nyquist bench.

**The latch favoured its last decision.** Driving the set-reset latch straight
from the StrongARM outputs loaded the two sides unequally, which gave a wrong
decision for 1 mV at ff_cold. Two equal inverters now isolate the outputs. The
inverted outputs rest high, so the set-reset latch behind them is built from
NAND gates; it holds q through the next precharge, as the NOR latch of the plan
does on the uninverted outputs.

**Latch kickback.** A 100 uA tail kicked 3.4 mV back onto a 1 kohm, 1 pF
source. A long-channel tail of about 10 uA kicks 0.47 mV and still decides in
9.4 ns at ss_cold (latch bench).

4 Logic and co-simulation
-------------------------

**trim_sar outputs were unknown until the first clock edge.** Under d_cosim,
rst_n starts low with no edge, so the asynchronous reset never fired and p1e
went to the bridge's unknown level (VDD/2). rst_n now also forces the outputs
to their reset values.

**d_cosim stopped the run on a rejected time step.** With a 1 ps Icarus time
unit, ngspice rejecting a step by 27 ps made the co-simulation print "time
reversal", which voids the run. The module's time precision is now 1 ns, the
same as its unit, so steps rejected by less than 1 ns pass.

**The gate-level search stopped the run on a time reversal.** The kit's
Verilog cell models declare a 1 ps precision, so the image of the
synthesised trim_sar took that precision, and d_cosim stopped convert at
2.5 us when ngspice rejected a step by 27 ps, as the RTL once did. The make
rule compiles a run-time copy of the cell models with a 1 ns precision, and
fails if the image's precision is finer.

5 Benches
---------

**The start-up figure read 20 us.** The first startup bench also watched the
OTA tail, which follows the input common mode through every reset and hold,
so it never stayed within 1% of its last value. The bench now watches the
bias voltages and the boot capacitor, sampled late in each off phase.

**The ota bench's .noise run did not converge** after three ac runs with the
loop-break sources altered. The noise estimate now runs first, right after
the operating point, with the common-mode source given its ac value only for
that run.

**Settling and pedestal read as missing units.** Both are real and small
(1.4 uV to 30 uV of settling error, 3 to 5 uV of pedestal with the dummy), so
their benches declare them as printed.

**The planted-offset row named a schematic device.** It shifted the threshold
of XM1 by its schematic path, which the extracted core renumbers and splits
into fingers. The planted runs are now a command bench (benches/planted.tcl)
that finds every lvt device whose gate is on ota_core's inn in the netlist
that signoff supplies, and shifts each one. The cal-sweep bench plants its
offsets the same way.

**Block benches probed devices inside the drawn core.** The ota bench read
the tail's Vdsat from XM5 and the bias bench read the unit current from a
trim unit, and neither name survives extraction. The tail node is now a port
of ota, so its voltage has the same name in both views, and its Vdsat is read
from the replica tail in bias (same size, gate and current). The unit current
is read from a unit diode in bias.

**The cal-sweep searches ran outside their folder.** The command-bench runner
started its runs as ``cd DIR && ngspice ... &`` on one line, which moved only
the first background job into the run folder. The other five ngspice runs
started in the project root, found no deck and left empty logs, and the bench
failed on the missing log. The folder change is now a line of its own.

**The dnl bench was the largest share of CI.** Stepping the 64 codes in a
64 us transient cost about two CPU-minutes a seed on the extracted core, 40
seeds in all over the two configurations. The bench now sweeps one code
source through behavioural bit sources in a dc sweep, which reads the same
static levels in 12 s a seed. Over the 20 seeds of the core configuration
at tt, the dc sweep gives the same largest DNL (0.176 LSB, seed 8), INL of
0.033 to 0.136 LSB against 0.032 to 0.134 LSB and the same step range of
0.371 to 0.551 mV (``signoff sim signoff/decant-hold-core.toml dnl --corner
tt``, against the sign-off run on commit 297232e).

**The long benches ran on 1 ns steps.** A tran step of 1 ns also caps
ngspice's internal step at 1 ns, so the 68 us of convert took at least
68,000 points. With 5 ns, the whole circuit holding code 63 for 5 us at tt
(benches/cal_hold.sp in a scratch command bench) took 46 s of CPU instead
of 67 s, and its held values moved by at most 5 uV. KLU as the matrix
solver took another quarter off the same deck with the same figures. The
long whole-circuit benches now use both. The settle bench keeps its 0.5 ns
step and the ota bench, whose .noise run KLU breaks, the default solver.

**make corners drew seeds at tt only.** signoff sim draws mismatch samples
only at the typical corner unless a corner is named, so the target's single
convert call over all corners ran 20 seeds at tt and one nominal run at each
other corner (runs/corners.txt, commit ab974ed). The target now names each
corner in its own call, the four side by side on two cores each, and the
missing corners were run that way on the same commit.

**Held values at the ends of the code range drifted after the start.** With
the whole circuit holding code 63 from a dc start, the held error at 0.94 us
was 0.2 mV above its value after 3 us (benches/cal_hold.sp in model_check,
tt), while code 32 showed no drift. The first model check read 0.29 mV
against the 0.3 mV row for that reason. The hold bench now reads its first
level after 3 us, and the switching block run of the model after 2 us.

6 Layout
--------

**LVS failed on the estimated wire loads.** The schematics of ota and
trim_dac still held their Cw capacitors, which signoff refuses as ideal
elements that cannot be drawn. The drawn core has lost them, since its
extracted netlist now carries the real wiring (2302 fF in all, pex of the
core configuration).

**A via stack lacked its m3 pad.** An m1 to m4 stack drawn without the m3
landing pad broke m3's minimum area (m3.6). The stack procedure now paints
the pad, and the slip is kept as the planted layout fault
(tests/faults/ota_core_layout.patch), which the core configuration's drc
catches.

**The drawn pair lost 2.7 dB of gain at ff, 1.62 V, 125 C.** The first
layout drew each input device as eight fingers of 5 um, and the extracted
core gave 59.2 dB at that crossing against 61.9 dB for the schematic
(``signoff sim sweeps/crossings.toml ota --corner ff_lv_hot``). Copies of the
ota bench deck with the schematic devices split as drawn showed that the
pair alone causes it: fingers of 5 um fall in another bin of the lvt model,
while 8, 10 and 20 um fingers give 62.0 dB. The pair is now drawn as four
fingers of 10 um a device, and the extracted core gives 61.9 dB there.

**Guard-ring contacts of neighbouring devices broke licon.2.** The kit's
generator draws a ring around every device. Where two devices of different
height, or two rows, share a ring side, their contact rows nearly coincide
(41 errors in the first latch, 29 in the first boot switch). In the latch
one ring of each shared pair leaves those contacts out (the generator's
glc, grc, gtc and gbc options). In the boot switch and flip_hold the rings
sit 0.34 um apart, joined by li along their edges.

**The kit's via1 procedure widened m1 into the next column.** It grows m1
sideways by 0.05 um, which left 0.08 um between the two contact columns of
a 0.15 um device (m1.2, 180 errors in the first boot switch). The boot
switch and flip_hold scripts draw their own via1, stretched along the
column.

**The boot capacitor sat too close to other m3.** The MIM spacing rules
(capm.2b, capm.11, m3.3) failed where the bottom plate came within 0.35 um
of track ends and of the top plate's via stack. The plate now keeps 1.5 um
from all other m3.

**The drawn boot switch lost 3% of its boot voltage.** The first layout
had 9.5 fF of wiring on the switch gate, which cut the gate drive at tt from
1.715 V to 1.661 V and raised Ron by 4%. The gate net now takes the lowest
channel track first (8.0 fF), and the extracted Ron stays 1.2 to 1.6% above
the schematic's with its estimated loads (switch bench, tt and ss_hot).

**The first flip_hold doubled the pedestal.** It gave 0.054 mV at tt and
0.142 mV at ff_cold, against 0.013 and 0.061 mV for the schematic
(flip_hold bench), because p1eb coupled twice as much to x as p1e did
(0.164 against 0.083 fF). p1e's m2 now runs 1 um down the gap between the x
columns of S_x and its dummy, which brings the two to 0.152 and 0.142 fF
and the pedestal to 0.0035 to 0.081 mV over the corners (flip_hold
configuration).

**The drawn latch had a systematic offset.** With the tail beside the
regeneration row, dp coupled 0.03 fF more to clkb than dn did, which gave
about 0.25 mV of offset. The tail is now on the axis, and a vss and a vdd
track sit at equal distance from the outp and outn crossings. A threshold
sweep of the extracted latch (a scratch deck, not kept) puts it within
0.03 mV of the schematic at tt.

**The drawn bias runs a 5% higher unit current.** The replica tail is
drawn as four 10 um fingers and the difference diode as two 6.4 um units,
which the model bins differently from the schematic's single devices. The
extracted unit current is 138 nA at tt against 132 nA for the schematic
(bias bench), and a schematic with only those two devices split reproduces
it. The OTA's own tail is drawn in the same 10 um fingers, so the replica
now matches it more closely, and the drawing is kept.

**Benches probed devices that the extraction renumbers.** The bias bench
read a unit diode's current and the sink's saturation voltage from devices
inside bias, and the ota bench read the tail's saturation voltage from the
replica tail. Both now read bench copies of those devices held at the
block's own node voltages. The switch bench and the model's static hold
named nets inside S_f hierarchically, which the flat extracted flip_hold
names xflip_gate and the like, so the switch bench names them one by one
and the command benches rename such paths.

**Magic exits 0 after a script error.** A draw that stopped on an error
would have left the previous GDS in place for the checks. The make rule
deletes the GDS first and checks that a new one exists.

7 Model and logic
-----------------

**The dc gain overstated the held gain error four times.** The first model
took its gain from dc operating points of the static hold (70 dB at tt, a
held error falling by 0.28 mV for every volt of input). The switching hold
block at code 32 (benches/model_step.sp at tt) falls by only 0.08 mV/V, and
the whole circuit holding the same code (benches/cal_hold.sp) by 0.07 mV/V,
so the first model missed the transistors by 0.16 mV at 1.2 V. The held
value also remembers the sample before it: one period after a 0.4 V step it
still differs by 0.02 to 0.04 mV from its value two periods after (the same
bench with one period a level). The cause is not traced yet. A bias node
with a time constant near one period, driven by the output's swing, would
give both. The model now takes the held value's gain from the switching
hold, measured on the second period at each level, and keeps the dc gain for
the search, where the OTA integrates open loop.

**The memory of the previous sample sits on vbp.** The switching hold with
four periods at 0.8 V and then 0.4 V (benches/model_step.sp lengthened, on
the schematic, a scratch deck not kept) held 8 uV more in the first period
at 0.4 V than in the following ones at ss_cold with S_x at 1/0.15 um, and
vbp at the sampling instant moved by 0.3 mV between those two periods,
and the tail and the first-stage nodes that it biases with it, while x
moved by 1 uV. The
reset step of vout, from the previous held value to VCM, kicks vbp through
the gate-drain capacitance of M5 and M7, and the 41 kohm and 1.8 pF filter
leaves about 6% of the kick at the next sampling instant. With the filter
resistor cut to a twentieth the memory fell to 3 uV, which confirms the node;
the filter stays, because it carries the noise work of section 2. With S_x
at 4/0.15 um the memory is below 1 uV at tt and 4 uV at ss_cold.

**The block runs of one sample drew different offsets.** ngspice draws
each device's mismatch in netlist order, and the static hold deck placed its
bench buffers ahead of the blocks while the switching hold placed kit
inverters there. At tt the two decks of one seed gave OTA offsets of -5.1
and +3.6 mV, and the model took the difference as a pedestal, so
``make model`` on commit c2163b5 held errors of -6.3 to +9.0 mV over 20
seeds at tt (stopped after tt). Both decks now instance bias, ota_core and
the two switches first, in the same order, and the held error that the
static hold predicts at code 32 agrees with the switching hold's within
0.03 mV on three seeds (``signoff sim`` of a scratch command bench running
both decks, tt).

**Icarus read the parameter file into defaults.** A case statement on a
string variable failed at run time with "%cmp/u operand width mismatch",
and the model went on with its default parameters. The loader now compares
with if and else, and the model bench fails on any line from vvp that names
an error.

**The code sweep was the slowest block run.** Altering six bit sources and
running op for each code took 0.5 s a code on the extracted core at tt. One
swept source now carries the code and behavioural sources turn it into
bits, so that one dc sweep covers the codes. The whole deck still took 47 s
of CPU on the loaded machine, and 19 s with KLU as the matrix solver, with
the same figures to the last digit. The switching hold took 25 s, and 20 s
with KLU. In the HSPICE compatibility mode that signoff runs ngspice in,
every point of the sweep is still solved from scratch with gmin stepping,
about 21 s a sample. Scratch copies of the deck with an event-driven probe
on vdd (an adc_bridge that loads nothing), which makes each point start
from the one before, and reltol 1e-6, which keeps such a start from
stopping short (269 uV at the default, 0.10 uV at 1e-6), took 4.5 s and
gave every model parameter within 0.1 uV over 4 corners and 20 seeds on
commit 0e94eae. benches/model_dc.sp carries that change since commit
0b9d46a, where the deck took 17 s against the switching hold's 30 s in
the same run at tt. The startup bench likewise runs 20 us with 40 boot
periods since commit da8ad85, instead of 30 us and 60; its figure at tt
stayed 1.2893 us (``signoff sim`` of the startup bench at tt before and
after the change).

**The model read 1.2% low at the ends of the trim range.** The held value
takes the trim residual about 0.9% more strongly than beta, the ac share of
vout on x, says. Between S_r opening and S_x opening, vout and the first
stage drift open loop by amounts that follow the residual: at code 0 vout
is 204 mV below VCM when S_x opens, at code 63 265 mV above (whole circuit,
tt, 0e94eae). x keeps the charge that this couples onto it, about two
thirds through flip_hold's own 0.834 fF from x to vout and the rest through
the input pair. That coupling alone accounts for 0.57%, the step from 0.6%
with ota_core alone drawn to 1.2% with every block drawn. The trim step
itself is 0.19% larger in the switching hold than in the dc sweep. Ruled
out with runs: the block runs' x against the whole circuit's (x span over
held span 0.9469 against 0.9471), extra capacitance from x to ground (30 fF
moves the ac and the held 1/beta alike), and the ac run's frequency. The
model now takes the trim through held_beta, the dc error span from code 0
to 63 over the held span of the switching hold at those codes, and keeps
beta for the loop bandwidth. The block runs also run at trtol 1, as the
whole-circuit benches do because of their XSPICE logic; the default of 7
moved the held value by 0.1 mV at ff_cold. model_check at tt went from
0.2114 to 0.0454 mV on commit 0e94eae, and from 0.2847 to 0.1094 mV with
the macro drawn (scratch runs of the command bench on copies of each
tree). Carrying the routing's couplings from x and a to vout as couplings
in benches/wires.inc, rather than to ground, took the latter to 0.0704 mV.

**The trim rounds below the held value's zero.** The search decides on vout
with x held at VCM and vout near VCM, so it sees neither the pedestal nor
the held value's dependence on the level, while the hold at 0.8 V sees
both. Whole-circuit runs that hold codes c - 1, c and c + 1 and repeat the
search's own trials at each seed (a scratch stand-in for trim_sar in each
convert deck, nominal run and seeds 1 to 4) put the search's threshold
0.42 LSB below the held value's zero at ff_cold (0.38 to 0.46) and 0.31 LSB
below at tt (0.27 to 0.36), negative in all 20 runs, with the macro drawn.
In all 40 trials the latch's decision matched the sign of vout - VCM. At
0.8 V the level term, mostly the x to vout coupling, gives -0.12 to
-0.15 mV and the pedestal and the rest -0.02 to -0.11 mV. make corners
SEEDS=20 on the macro shows the same skew: held errors at 0.8 V of -0.43
to +0.09 mV at tt and -0.56 to +0.01 mV at ff_cold.

The half cell was therefore made 0.82 of a unit instead of 0.48. Its
upper device became five units in parallel, over the one unit in series
below it. The four new units take the place of the spare units beside bit
0 in the array's centre row and of the two ring units at its ends, and
they join dh1 and vbpd through two m3 lines across that row. A dc run of
trim_dac alone at tt (scratch deck, 100 nA unit) gave 48.2 nA for the old
half cell and 82.0 nA for the new one against 100.0 nA for bit 0. The
convert bench over 6 seeds (signoff sim, samples 6, working tree of
commit 0fd5b3c with the new cell) then held -0.22 to +0.23 mV at tt and
-0.31 to +0.16 mV at ff_cold at 0.8 V, against -0.43 to +0.09 mV and
-0.56 to +0.01 mV over 20 seeds with the old cell (make corners on commit
142ecc2). The nominal parts moved from +0.04 to +0.23 mV at tt and from
-0.03 to +0.16 mV at ff_cold, both at code 33, which is the 0.34 of an LSB
that the cell added. make corners SEEDS=20 on commit 439ecaa, with the
power-down devices in as well, holds -0.27 to +0.22 mV at tt, -0.22 to
+0.34 mV at ss_hot, -0.17 to +0.38 mV at ss_cold and -0.29 to +0.22 mV at
ff_cold (runs/corners.txt).

8 Analog macro
--------------

decant_hold_analog places the five blocks as their own scripts draw them,
so each block keeps its own configuration and its figures. The macro's
script (layout/decant_hold_analog.tcl) places every block from a point of
its own: x on one line from flip_hold's x track to the OTA's inverting
input, S_in mirrored beside flip_hold with its a port level with
flip_hold's a, bias with its unit diodes facing the trim array and its
vbpd level with the OTA's, and the latch under the OTA's output column.

**The blocks' pin order forces one crossing of the phase lines.** S_in has
its ports on one edge in the order p1, a, vss, vin, vdd, and flip_hold has
p1r and p1e above vcm and a, and p2 below a. With a straight from S_in to
flip_hold and x straight on to the OTA, S_in, a, flip_hold, x and the OTA
divide the macro into a part that holds the logic edge and a part that
holds the analog edge. p1 and p2 stay on the logic side. p1e and p1r must
reach the analog side, and there they meet vin and vcm, which leave for
the analog edge. They cross on m4 over vin's and vcm's m2 risers, with a
grounded m3 plate between them over the whole crossing. The plan's rule
that vin runs to the edge without crossing a phase line is therefore met
only with that shield in place. The macro's extraction gives 0.014 and
0.012 fF from p1e and p1r to vin, and 0.090 and 0.012 fF to vcm, most of
the latter inside flip_hold.

**Coupling onto a after S_x opens does not reach the held value.** Once S_x
is open, x floats and its charge is fixed, so any step on a moves x with it
and leaves the charge that the hold transfers unchanged. Only coupling onto
x counts. A scratch copy of the macro's extraction with 1 fF added from a
phase to x moved the held value at 0.8 V by +0.85 mV for p1 or p1e and by
-0.86 mV for p2 (macro bench, tt). The top-level routing adds 0.004 fF from
p1r to x and nothing measurable from any other switched net.

**The ground plate over Cs adds 84 fF to x.** The grounded m5 plate that
keeps chip routing off x and Cs lies about 1.3 um over Cs's m4 top plates.
The macro's extraction gives x 84 fF more than flip_hold's and ota_core's
own extractions together, nearly all of it to vss under the plate. This
lowers beta by about 3%, which scales the trim step and the finite-gain
term by as much. benches/wires.inc carries it into the model's block runs,
so the model and the whole circuit see the same x.

**A 0.28 um via area gave no cut.** The first macro left the OTA's supply
unconnected: an array of via3 drawn 0.28 um tall, the height of the m2
line, produces no cut in Magic's GDS, since via3 needs 0.32 um with its
border, and LVS reported an n-well of 50 devices apart from vdd. The m3 bar
under the array is now 0.8 um tall.

**A ground via beside x touched the OTA's output column.** The m2 ground
lines beside x were tied up to the m3 plate by via2 at both ends, and the
east via's m3 pad reached 0.2 um into the OTA's vout column, which shorted
vout to vss in LVS. The east vias now sit under the plate, 0.5 um clear of
the column. The lower ground line has no via2 at all, because the MIM
spacing rule keeps m3 1.34 um from Cs's edge.

**ibias could not be reached at its label.** The bias block's ibias comb
is 0.23 um tall at its label, and a via there bridged it to a source
finger of the mirror (LVS: ibias shorted to vss). ibias now leaves on m2
from the comb's own via pad and rises on m5 beyond the block's east edge.

**How signoff simulates the macro and its blocks.** signoff/decant-hold.toml
lists decant_hold_analog and the five blocks, each with its layout. A
bench that instances decant_hold gets the macro's own flat extraction, in
which the blocks' devices appear once, with their inner nets named after
the instance (xhold_xflip_gate, xcore_tail), and every capacitor of the
top-level routing beside them. A bench that instances a block directly
gets that block's own extraction, with benches/wires.inc for the routing.
``signoff extract signoff/decant_hold_analog.toml`` on commit 142ecc2
gives 512 devices: 434 of the blocks' own extractions (ota_core 256, bias
92, latch 37, flip_hold 29 with S_f, S_in 20) and 78 of the thirteen kit
buffers, and 791 capacitors, against 644 in the five blocks alone. The
benches that probe a block's inner net (startup reads S_in's boot
capacitor) name it in the flat form (xanalog.xin_top).

9 Power-down
------------

An input pd at the top level turns off every static current of the macro
and keeps the trim code, so that the first held value after a wake is
already trimmed. trim_sar counts pd only once done is high and orders
entry and wake on the clock with two outputs, each through a kit buffer
to a pin of the macro's logic edge.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Output
     - Rises
     - Falls
   * - lretain
     - at once when pd and done are both high
     - three rising clk edges after lpd falls (1.25 us)
   * - lpd
     - at the rising clk edge after a falling edge that saw pd high, once
       every phase has ended
     - at the first falling clk edge that sees pd low

p1, p1e and p1r stop at the falling edge that sees pd (all three are low
there), p2 at the rising edge after it (p2 is low there), so a phase is
never cut short, and on wake every phase passes again from the next whole
period. In power-down the bias block cuts the ibias pin from its reference
diode with an lvt nfet, holds the mirror gates at vss, pulls the vbp diode
node to vdd and opens the foot of the VCM/22 divider; ota_core opens the
trim array's path into inj_a and the dump diode's foot, opens the
reference switch and pulls vout to vss. vbpd, the gates of the 101 array
units, reaches the bias block's diode node vbpdx through an nfet (XSV)
that lretain opens.

**Where the design differs from the plan.** The plan opens both steering
switches of every bit. Here each bit's pair stays as the code sets it and
the array's two paths to vss open instead, with the reference switch, so
that the steering row needs no gate per switch. The units stop and their
drains rise to vdd in both versions. The plan opens the unit diodes' own
connection; here the diodes stay diode-connected on vbpdx and the array's
gates are cut from them, and a second output, lretain, keeps them cut from
before the array stops until after the diode loop has restarted. The
first review of the changed plan (design review, section 9) showed why.
The unit drains' swing to vdd on entry moves the isolated vbpd by their
channel charge, 94 to 116 mV (make power-down, runs/power-down.txt), and
the swing back on wake returns it only if vbpd is still isolated then.
Closing the switch together with lpd instead (a scratch copy of the
schematic with XSV's gate on pdb) gave held errors of 0.79 mV at tt and
1.06 mV at ss_hot 2 us after the wake and a wake time of 1.94 us at
ss_hot and ss_cold, against 0.14 and 0.12 mV and 1.44 us with lretain in
the same scratch runs of the wake bench on the schematic.

**A pfet cannot pass vbpd.** The first cut joined vbpd to vbpdx with a
pfet whose gate sat at vss in normal operation. vbpd sits between 0.25 V
(ss_cold) and 0.89 V (ff, 1.98 V, 125 C), and with its body at vdd the
pfet stayed off: an operating point of the schematic at tt gave vbpdx at
0.033 V and vbpd at 0.679 V, and the dnl bench's trim step fell from 0.49
to 0.196 mV. The switch is now a 1/0.5 um nfet with its gate at vdd.

**A port named keep reordered the gate-level netlist.** lretain's output
was first called keep. Yosys wrote it second in the module header of the
synthesized trim_sar, and d_cosim takes the ports in header order, so in
the whole-circuit benches every output of the logic landed on the wrong
pin: convert at tt held -800 mV and settle missed by 187 mV. The output
was renamed retain, and the header now keeps the RTL's order.

**The held vbpd drifts about 1 mV a millisecond at 125 C.** make
power-down holds the macro in power-down for 2 ms with the bench's
reference on (benches/droop.sp, runs/power-down.txt). vbpd falls by 0.99
mV/ms at ss_hot and by 0.96 mV/ms at ff, 1.98 V, 125 C, and by 0.003 to
0.024 mV/ms at the other corners. A unit's current rises by 0.58 to 0.66%
for each millivolt that its gate falls (operating point of one unit at
each corner's vbpd, scratch deck), so with the 7.5 mV trim of the wake
bench the held value moves by about 0.044 mV for each millivolt of drift
until lretain falls. With the wake error of about 0.3 mV, 1.2 mV are left,
or about 27 mV of drift: the wake target holds for power-downs of up to
about 25 ms at 125 C, an estimate from these runs that no bench has
simulated at that length. Once lretain falls the diode loop takes the
drift out: after 2 ms at ss_hot vbpd was 2.75 mV low when XSV closed,
0.34 mV low 1 us later and within 0.01 mV 10 us later, with vbpdx within
5 mV of its level at the close.

**Current in power-down.** The wake bench gives 0.008 uA at tt and 3.08
uA at ff, 1.98 V, 125 C (make power-down), which no sign-off corner
covers; the droop bench at that corner gives 2.56 uA. The figure is not
broken down by device. The logic is co-simulated and draws nothing in the
benches. trim_sar holds 26 flops and, as placed by the flow, some buffers;
at the review's leakage of 2.9 nA a flop and 0.75 nA a buffer at ff, 1.98
V, 125 C (its own runs), that is under 0.1 uA, and a clock left running
adds the clock pins' switching, which is not estimated here.

**The flow's derate check read 0.04%.** report.tcl takes the derate as the
ratio of a register-to-register arrival with the SDC's derate to the same
arrival without it. pd_sequence brings the first path launched on the
falling clk edge, whose arrival holds the 250 ns of the edge itself, which
no derate scales, so the ratio fell to 0.04% and the flow bench stopped
(sign-off run of CI on commit 3348dbb). Arrivals now count from the
launching edge, and the flow bench gives 5% again.

**Start-up is slower with the power-down devices in.** The startup row
reads 1.29, 2.64, 3.08 and 0.12 us at tt, ss_hot, ss_cold and ff_cold in
the sign-off run of CI on commit da8ad85, against 0.73, 1.58, 2.39 and
0.00 us on commit 464f98f, within the 5 us limit. The new paths into the
bias block (the ibias cut, vbpd reaching the array's 16 pF through XSV)
lie on the start-up path, but no run has separated their shares.

**The clock must run through entry and wake.** lpd rises only after a
falling and a rising clk edge, so with the clock stopped when pd rises the
macro stays powered. lretain falls three rising edges after lpd, so a
clock stopped within that count leaves vbpd cut from the diode loop, with
its drift uncorrected, until the clock runs again.

**The model** takes lpd as its pd and holds vout at vss in power-down and
for a wake time after it, which benches/model_wake.sp measures on the hold
path's blocks with bench sources in trim_sar's order, after 1 us of
power-down: 1.19 us from lpd falling at tt and 0.69 us at ss_hot
(``signoff sim`` of the model bench, nominal sample, commit da8ad85). The
block run was first 13 us long with 5 us of power-down. It then set the
time of every model sample, 63 s against 30 s for the switching hold at tt,
and the model bench's 80 samples took the sign-off run of CI on commit
3348dbb to 49 min 27 s. With 1 us of power-down and 4 us in all it gives
the same 1.19 us at tt. The model bench adds 20 us of power-down after its holds
and prints the wake time from pd falling (1.74 us at tt in the same run,
the 0.25 us to the falling edge and whole periods added) and the held
error after it.

10 Records of earlier commits
-----------------------------

The comparisons below were made as the blocks were drawn one by one, and
each names the runs that it compares. The README gives the figures of the
drawn macro.

**Schematic blocks against extracted blocks.** The table gives the figures
that moved by more than 10% between the blocks' schematics and their
layouts. The schematic column is the run ``signoff sim
signoff/decant-hold.toml convert sfdr nyquist settle supply startup ota
switch latch bias --samples 0`` on commit fcec9dc (runs/schematic.txt),
with every block but ota_core as its schematic with estimated wire loads
and ota_core extracted. The extracted column is the sign-off run of commit
3bbcb2f, with all five blocks extracted and the routing between them as
estimated loads. Every other figure of those benches moved by less than
10%. The latch slows by about a quarter with its drawn wiring (72 fF in
all) and keeps a factor of eight below its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic blocks, extracted core
     - All blocks extracted
   * - Largest held error at 0.4, 0.8 and 1.2 V (mV)
     - tt
     - 0.215
     - 0.273
   * -
     - ss_hot
     - 0.222
     - 0.279
   * -
     - ss_cold
     - 0.226
     - 0.298
   * -
     - ff_cold
     - 0.123
     - 0.210
   * - Held error at 0.8 V (mV)
     - tt
     - 0.177
     - 0.081
   * -
     - ss_hot
     - 0.151
     - 0.082
   * -
     - ss_cold
     - 0.196
     - 0.132
   * -
     - ff_cold
     - 0.123
     - 0.016
   * - Settling error at 200 ns (mV)
     - ss_hot
     - 0.232
     - 0.297
   * - Pedestal on x (mV)
     - tt
     - 0.0207
     - 0.0067
   * -
     - ss_cold
     - 0.0472
     - 0.0371
   * -
     - ff_cold
     - 0.0265
     - 0.0571
   * - Latch decision for 1 mV (ns)
     - tt
     - 4.88
     - 6.26
   * -
     - ss_hot
     - 7.83
     - 9.89
   * -
     - ss_cold
     - 9.40
     - 11.74
   * -
     - ff_cold
     - 2.97
     - 3.86

**Trim DAC over the drawing steps.** The ladder (ota_core in unity
feedback, pure binary coding) over 20 seeds at tt, largest figure of the
20. The runs of commits f568f5a and 89bc9dd stepped the 64 codes in one
transient; later ones read the same levels from one dc sweep (section 5).
With bias drawn, the replica's tail and difference diode are drawn in
fingers, which raises the step by about 5% (section 6) and draws the
replica's mismatch from other devices, so the seeds give other steps.

.. list-table::
   :header-rows: 1

   * - Extracted, ``signoff run signoff/decant-hold-core.toml`` on commit f568f5a
     - 0.176
     - 0.134
     - all 20
     - 0.371 to 0.551
   * - Extracted, dc sweep, ``signoff run signoff/decant-hold-core.toml`` on commit 578fd2e
     - 0.176
     - 0.136
     - all 20
     - 0.371 to 0.551
   * - Schematic, ``signoff sim signoff/decant-hold.toml dnl --corner tt`` on commit 89bc9dd
     - 0.161
     - 0.121
     - all 20
     - 0.380 to 0.569
   * - Extracted core, bias schematic, ``signoff run signoff/decant-hold-core.toml`` on commit 3bbcb2f
     - 0.176
     - 0.136
     - all 20
     - 0.371 to 0.551
   * - Extracted core and bias, ``signoff run signoff/decant-hold.toml`` on commit 3bbcb2f
     - 0.221
     - 0.130
     - all 20
     - 0.425 to 0.599

**Trim across temperature.** ``make cal-sweep`` gave 0.57 mV at ss and
1.18 mV at ff on commit cf808f6 (input pair in 5 um fingers, ota_core
alone drawn), 0.57 and 0.94 mV on commit e0675ed (redrawn pair, wider
S_x), and 0.61 and 0.82 mV on commit 21596c8 with every block extracted.

**Corners before the blocks were drawn.** ``make corners SEEDS=20`` on
commit ab974ed, ota_core alone extracted and S_x at 1/0.15 um, gave the
following figures over 20 seeds a corner. Its SFDR read up to 6 dB away
from the sign-off run of commit f568f5a (1 ns steps, the RTL and no KLU);
the largest spurs, 4 to 23 uV on the held samples, are of the size of the
5 uV by which the 5 ns step alone moved a held value (section 5).

.. list-table::
   :header-rows: 1

   * - Convert over 20 seeds
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Held error at 0.8 V after trim (mV)
     - ±1.5
     - -0.213 to +0.214
     - -0.276 to +0.199
     - -0.211 to +0.203
     - -0.224 to +0.284
   * - Largest error at 0.4, 0.8 and 1.2 V (mV)
     - 1.5
     - 0.237
     - 0.299
     - 0.236
     - 0.284
   * - Untrimmed held error at 0.8 V (mV)
     -
     - -4.43 to +4.81
     - -4.36 to +4.64
     - -4.37 to +4.83
     - -4.49 to +4.96
   * - Final code
     -
     - 22 to 40
     - 22 to 40
     - 21 to 40
     - 21 to 40
   * - Calibration time (us)
     - 60
     - 54.40
     - 54.40
     - 54.40
     - 54.40
