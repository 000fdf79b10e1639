.. ==============================================================================
.. design_notes.rst  design failures met while building eupslew
.. ==============================================================================

=====================
eupslew design notes
=====================

Each note gives a failure met while the blocks were built, its cause and the
fix that is now in the design. Figures are from ngspice 45 with the SG13G2
models, on the schematic up to note 9 and on the extracted OTA and bias
generator from note 14 on, unless a note says otherwise.

1 Wide single fingers are modelled wrongly
==========================================

A first mirror sweep gave an output device of 60 um in one finger less
current than its 20 um input device at the same gate voltage. A sweep of
single PMOS fingers at a fixed bias showed the current per width constant
from 1 um to 15 um, 10% low at 20 um and about seven times low at 60 um. The
same width split into fingers scaled correctly. Every device of the cells now
keeps its fingers at 10 um or less, with ``ng`` for the total width.

2 Tail current 50% high
=======================

The first tail source used two fingers of 7 um against a 1 um reference
diode, and carried 21 uA instead of 14 uA. Narrow devices of this kit carry
noticeably less current per width (1 um against 10 um differ by 25% in the
NMOS sweep). The reference diode, the tail and the bias sinks are now built
from the same 1 um by 2 um unit finger: two for the 1 uA reference, 28 for the
tail and one for each 0.5 uA branch.

3 OTA unbiased in the first top-level run
=========================================

The first step run drew 1 uA from the supply and the output sat at the reset
level without moving. The reference diode of ``eupslew_bias`` had been
written on the net vbn, and the port iref was connected to nothing, so the
bench current had no path into the bias generator. The diode now sits on
iref, the bias branches mirror it from there, and a 55 kOhm rhigh resistor
feeds the tail gate vbn, which also filters the reference.

4 Transient stopped at the clock edges
======================================

The step run stopped with "timestep too small, trouble with node vdd" a
fraction of a nanosecond after a clock edge, first at 5 us and, with a
decoupling capacitor added, at 9 us. Larger supply resistance made it worse.
The options ``abstol=1e-12 chgtol=1e-15 gmin=1e-13``, added to
``method=gear reltol=1e-4``, let the five corners run to the end. Two of 60
mismatch samples of the step bench then stopped the same way at ss_cold and
ss_hot. A tighter truncation-error control (``trtol=1``) ran both of them and
the five corners, at about 35% more CPU time. Dropping the three options
instead failed three of the five corners. All of these options are in the
``[spice]`` table of the configuration.

5 Mirror boost saturated at the slow corners
============================================

With M3B at W/L = 4 um / 1 um the sunk current at 94 mV of input stayed at
15 to 20 uA at ss_cold and ss_hot, against 30 uA needed. The mirror gate of
M3A cannot fall below the tail node, so its largest VSG is fixed by the
headroom, and a narrow M3A carries little current at that VSG. M3B was
made 20 um / 1 um (M3A 60 um / 1 um), which gives 41 uA at ss_hot, and the
replica triode device M11B was widened to 3 um / 8 um to bring the rest point
back to the edge of triode. Section 28 later shortened the mirrors to 0.7 um
and M11B to 7.5 um.

6 Mirror input kept out of strong inversion
===========================================

The plan placed M3B in strong inversion with about 0.2 V of overdrive. With
vcm at 0.75 V the tail node sits at 0.38 to 0.55 V, and the drain of M1A at
vdd less VSG of M3B. At ss_cold and 1.08 V a 0.2 V overdrive leaves M1A
no drain headroom. M3B is therefore in moderate inversion, and the squeeze
that drives it into triode comes from M3C, which is strongly inverted and
raises its VSG by about 80 mV at 1.8 times the rest current. M1A keeps at
least 0.18 V of VDS at every corner.

7 Operating point lost under mismatch
=====================================

The quiescent run failed in 6 to 20 of its 100 mismatch samples at the slow
corners with "transient op failed". A converged run of the same sample, started
from zero, showed a normal bias point. Replacing either the clock generator or
the reset switch with a fixed source let the operating point converge, so the
solver fails on the two solved together: the long delay chains of the clock
generator and the loop that closes through the switch they drive. More
DC iterations (``itl1``) and node hints changed which samples failed, but
never cleared them all. The
transient benches now ramp the supply from zero inside the initial reset
(``uic``), and all 100 samples run.

8 Clock generator operating point lost at ss_cold
=================================================

The clock generator bench, which solves the operating point before its
transient, stopped at ss_cold with "Transient op failed, timestep too small".
The two cross-coupled phases, each closed through a chain of nine delay
cells, are a latch whose operating point Newton cannot find from zero at the
slow corner. The bench now sets ``.nodeset`` hints on both phases and both
chain ends at the reset state that rst_n forces. With the hints removed the
run at ss_cold still stops the same way (``signoff sim signoff/eupslew.toml
clkgen --corner ss_cold`` on 2026-12-24); with them the five corners run.

9 Clock generator current high at ff_hot
========================================

The clock generator bench gave 0.56 uA of supply current at ff_hot against
its budget of 0.4 uA, and 0.30 uA at ff_cold (``signoff sim
signoff/eupslew.toml clkgen`` at each corner). The difference is leakage of
the 18 sg13g2_dlygate4sd3_1 cells in the two delay chains. An operating
point of one cell at ff, 1.32 V and 85 C draws 12 to 14 nA, against 0.7 nA
at ff_cold. The shorter delay cells of the library leak less but give less
delay for the current they draw, so the phi_int chain keeps its nine cells.
Only the phi_int to phi_rst chain sets the ADC aperture gap. The phi_rst to
phi_int chain has only to keep the phases apart, and it is now a single
cell. The clock generator bench then gave 0.37 uA at ff_hot, about 24 nA
for each removed cell with its switching included. phi_int now rises
0.47 ns after phi_rst falls at ff_cold, the phases do not overlap at any
corner, and the step bench still gives an adc_gap of 2.40 ns at ff_cold.

10 Via stacks of the kit crashed in the layout scripts
======================================================

Both layout scripts stopped in the kit's via_stack PCell with "'>' not
supported between 'str' and 'int'". The scripts pass PCell parameters as
strings, which the transistor PCells need, but via_stack compares its via
counts with numbers. ``kit.via_stack`` now passes the counts as integers,
and both scripts use it.

11 pSD gaps between PMOS PCells
===============================

Neighbouring PMOS PCells leave their pSD shapes 0.14 um apart, and the
kit's DRC reported pSD.b (0.31 um) 13 times in the OTA. One pSD box now
covers the whole PMOS band of the OTA. In the bias generator a single box up
to the lowest PMOS top passed until the planted fault ``replica_like_m3b``
drew M11C 10 um wide, which left a notch between M11B and M11C above the
box. The boxes there now join each pair of neighbours up to the shorter
one's top, and the patched copy is clean (``signoff run
signoff/eupslew_bias.toml --only drc,lvs`` on the patched copy).

12 Metal2 pads of Metal1 to Metal3 stacks too small
===================================================

Each Metal1 to Metal3 stack left a Metal2 landing of 0.058 um2 under the
0.144 um2 of rule M2.d, six errors in the OTA. Such stacks now get a
0.4 um by 0.4 um Metal2 pad, and the via on the drain of M6 moved 0.1 um
down to keep the Metal2 space to the x1 track.

13 Well tie of the bias generator
=================================

The first n-well tie of the bias generator sat in the corner of its well.
The buried layer that the DRC deck derives 1 um inside a wide n-well merged
with the tie's own and left a piece under 1 um wide (NBL.a), and the far
end of the PMOS row was 21.8 um from the tie (LU.a). One tie against the
top edge of the well, above the MP2 and MP3 pair, passes both rules.

14 Reset recovery above the output range at 1.08 V
==================================================

The recovery overshoots the settled reset level by 46 to 97 mV over the
corners and crossings (``make crossings``). The step bench now sweeps an
open-loop copy of the OTA and prints the ceiling of the output range, where
the open-loop gain has fallen to half its peak. At 1.2 V the ceiling is
0.90 V, 74 mV above the recovery peak at tt, but at 1.08 V and 85 C it lies
at the 0.75 V reset level itself (0.749 V at ss_hot, 0.760 V at the crossing
ff_hot_lv_cmin), so the peak passes it by 35 to 50 mV and is compressed.
The recovery still settles within 200 ns of the reset edge, and the reset
error stays under 2 uV. Two checks located the cause. A reset switch of
twice the width moved the overshoot at tt from 74 mV to 72 mV on the
schematic, so the switch pole is not the cause, and the peak comes 150 ns
after the reset edge, when the boosted mirror releases. Raising the ceiling
means moving the folding nodes closer to vdd. MP2 and MP3 at 1 um and 2 um
width did so by 40 to 50 mV, but the sunk current at 94 mV fell to 24.9 uA
and 13.6 uA at ss_cold against 30 uA (DC sweeps of the OTA and bias
outside the project's benches, schematic), because M3A then runs out of
VSD under the boosted current. The bias stays as it was. The overshoot is
held by the row ``reset_overshoot`` and the ceiling is printed as
``ceiling_v`` and ``headroom_mv``.

15 Output floor at fast, hot corners with the small MIM
=======================================================

At the crossing ff_hot_cmin_rhigh (ff, 1.32 V, 85 C, small MIM) the
integrate phase reached 0.3075 V, 3.5 mV below the output floor of 0.311 V
where the OTA's open-loop gain is half its peak (first run of ``make
crossings``). The floor at hot corners is set by the NMOS cascode M8, whose
source z2 sat 0.20 V above ground where M10 needs about 0.12 V. DC sweeps of
the output range fixture with MN3 at 3, 4, 5, 6 and 8 um length gave ff_hot
floors of 0.324, 0.289, 0.294, 0.310 and 0.345 V. The shorter diodes lowered
vcn so far at ff_cold that M10 left saturation there (floor 0.347 V at
3 um). MN3 was made 5 um long, which lowers the floor by 10 to 17 mV at every
corner with the least output conductance unchanged. Section 28 later
shortened it to 4.7 um. The crossing then keeps
11.6 mV of margin. The row ``output_floor`` on the range bench holds the
floor below 0.30 V at every locked corner, since no locked corner combines
fast hot transistors with the small MIM.

16 Settling of the OTA model against the transistors
====================================================

The model reproduces the output step of the extracted core within 0.03 %
of the span at every corner, but its 1 mV settling misses the transistors'
by more than the 15 % that the row ``model_settle`` allows at three
corners. At tt the transistor step falls from 86 mV to 7 mV of error
between 100 ns and 150 ns after the excitation edge, and then settles with
a time constant near 86 ns. Over that stretch the differential input falls
from 21 mV to 1.6 mV while the OTA still delivers 32 uA to 3 uA, up to
four times what its static curve gives (transistor run of the model bench
at tt with v(in) saved). Open-loop steps of the block (inn 100 mV from vcm
and back, output held at 0.55 V, tt) show the same: the sunk current
builds over about 30 ns and, after the input returns, stays at 30 to
35 uA for 50 ns before it collapses. The boosted mirror releases late.
Four fits of the dynamics were run against the same transistor runs:

1. Static drive curve, one non-dominant pole and one zero from the AC run:
   settle error 82.9 % at tt, 57.9 % at ss_cold, 35.1 % at ff_cold,
   18.5 % at ff_hot and 16.7 % at ss_hot.
2. The input reaching the drive curve through a node that slews at a
   fitted rate (1.1 V/us), with the AC pole for small steps: 91.6 % at tt.
   The onset became too slow and the late current too small.
3. The plain 3:1 mirror current through the AC pole and the boost through
   a second node that builds at 4.6 MHz and decays at 2.0 MHz, both fitted
   to the open-loop steps (6.5 % rms): 136.9 % at tt, and 110.7 % with the
   plain mirror's limit left free. The lagging boost slows the small-signal
   tail, which the AC run does not show.
4. The input reaching the drive curve through a mirror node that follows
   with the AC pole near rest and slows by 1 + (node/vslow)^2 in the boost,
   vslow fitted to the open-loop steps (18 to 38 mV, 6.3 % rms at tt). This
   is the model kept: 45.2 % at tt, 39.1 % at ss_cold, 18.7 % at ff_cold,
   14.7 % at ff_hot and 9.5 % at ss_hot (model bench, 2026-12-24).

The fourth model follows the transistors down to about 40 mV of error, and
then its mirror node, back near rest, gives the static current while the
transistors' mirror still carries its boost. A model that meets the row
at every corner needs the mirror gate nodes as states of their own, each
with its current, which is more than the drive curve and one node of this
fit. The model was then rebuilt around the OTA's inner nets (section 22).
That model follows the transistors far closer at rest and in the slew, but
its settling still misses the row at three corners.

17 Model: a time derivative inside the output stage
===================================================

The first model wrote the zero as ``ddt`` of the pole node and fed the sum
through the square roots of the output stage. ngspice then took 28 Newton
iterations a time point and a quarter of the points were rejected, so the
model run was slower than the transistor run (3.5 us in more than 5
minutes at ss_hot). OpenVAF needs a time derivative to enter the currents
linearly. The zero is now written from the pole's own equation,
i = x + (fpole/fzero)(drive - x), which is exactly the same transfer and
holds no derivative; the model run of 43 us takes about a minute.

18 Model: floor of the output range
===================================

An exponential floor term fitted the output sweep of the design, but with
the planted cascode fault the floor becomes a knee, a slope of about 5 uS
below 0.25 V that bends within 0.1 V into the output conductance. The fit
missed by 24 % and the model bench stopped, which is no catch. The floor
and the ceiling are now soft-plus terms, a conductance beyond a knee
voltage with a scale, and the fit is judged from 0.25 V to 0.85 V, the
output levels that the amplifier uses.

19 Clock generator bench: faults at zero delay
==============================================

The kit's Verilog models have no delay, so crossing the feedback inputs of
the NOR gates makes a loop that toggles within one time step, and Icarus
never leaves that step. The bench counts phase changes a time step and ends
with an error after 1000, which is a crash and not a catch. The planted
logic fault swaps the pins of the request gate instead, a slip that changes
the function. A fault that only moves the gap (the NOR's feedback tied
low) gives no failure in Icarus, because the falling phase still comes
first in delta order. The gap is held by the row ``adc_gap`` on the
transistors and by the flow's minimum delay.

20 Clock generator flow
=======================

Every instance is marked dont_touch after synthesis, because the flow's
buffer removal takes the delay cells for buffers. ``global_connect`` skips
dont_touch instances, so the first routed run had all 36 supply pins of the
18 cells open and still passed the flow's checks. The hook now connects
the supplies before it marks the cells, and the flow bench fails on an open
supply pin. A delay constraint from the output of the phi_int driver also
stopped every path through that pin, so clk to phi_int went untimed with no
warning. Both chains now start at the first delay cell, and the bench
checks the set of six constrained endpoints.

21 Late release of the boosted mirror
=====================================

At the cold corners the transistors' integrate step passes its settled
level and comes back: by 6.55 mV at ss_cold and 8.67 mV at ff_cold, about
150 to 180 ns after the excitation edge, and by under 0.02 mV at the other
corners (model bench, transistor view). At ff_cold the output crosses the
settled level near 125 ns and spends until 304 ns returning from the
undershoot, so the undershoot, not the linear tail, sets the settling
there. Probes of the inner nets in the same step show how the boost
outlives the input. When the input is back within 2 mV, g4 is still 9 to
36 mV from rest and y1 16 to 57 mV. Runs of the transistor step with one
bias net held by an ideal source at its rest level (tt, outside the
configured benches) show that the bias lines take part. With vrep held the
settling grows from 278 ns to 319 ns, because the release kicks vrep by
2 to 3 mV and M3C and M4C answer it. With vcp held it falls to 272 ns.
vcp dips by 11 to 14 mV while the folding nodes recover, which lowers x1
and lets M4A, deep in triode during the boost, carry more current for a
while. The mirror gate's own capacitance also grows as the boost takes
M4A into triode: its coupling to x1 rises from 26 fF at rest to 324 fF.

22 Model with the OTA's inner nets as states
============================================

The model of section 16 left the row ``model_settle`` open. It was rebuilt
with the OTA's inner nets (g3, g4, n3, n4, x1, x2, y1 and the tail) as
nodes of the Verilog-A module, one line a device, each device an EKV law
fitted at the corner from block simulations with inner nets forced
(datasheet, section 6). The attempts are recorded below with the settle
error at tt, ss_cold, ss_hot, ff_cold and ff_hot in that order. Figures
marked "two cycles" come from amplifier runs of a 0.4 pC and a 0.04 pC
packet outside the configured bench, on the fit of the bench's own decks,
against the transistor figure of the model bench.

1. Device laws with the gate capacitance read with g4 forced and its
   neighbours free, and the couplings of the stack cascodes to vrep:
   40.9 % at tt (two cycles, tt only; 48.6 % without the vrep couplings).
   The model released g4 about 10 ns early in every run.
2. As 1, with constant capacitors from the folding nodes and the tail to
   vcp and vbn: 70.3 % at tt (two cycles). A collapsed x2 turns M6 off, so
   a constant capacitor kicked vcp by 60 mV where the transistors move it
   by 2 mV. Dropped.
3. Every inner net and bias net held in the AC runs, so that no bias line
   answers during the reading. Held this way the gate capacitance at rest
   reads 482 fF against 376 fF with the bias nets free, because vrep
   follows g4 at low frequency through M4C and hides about a fifth of the
   gate's charge. The coupling of x1 into g4 is taken at ten gate levels
   as a capacitance that steps up with the drain-over-gate voltage (M4A
   entering triode): 33.7, 13.4, 3.1, 57.1 and 10.9 % (two cycles).
4. As 3, with the cascodes' gate charge coupling x1 and x2 to vcp, a
   capacitance that steps up as each cascode inverts, so that a collapsed
   folding node lets go of vcp: 32.1, 41.5, 2.9, 44.9 and 11.4 %
   (``signoff sim signoff/eupslew.toml model`` at the five corners,
   2026-12-24). vcp now dips by 11 to 14 mV as in the transistors.
5. As 4, with three faults of the fit mended: the sink current of the
   mirror sweep is taken against the sweep's own end with every branch
   off (the fitted rest current still held the rest drive, which moved the
   NMOS mirror law by 28 mV), the gate capacitance is read at each level
   with every other net held (n4 had taken part of the gate's current),
   and the gate's capacitance is one step, as the held readings show. The
   model's check against the transistors improved to 7.4 % of the transfer
   curves, 7 % of the transconductance up to 30 MHz and 2.8 % rms of the
   step current at the worst corner: 30.8, 20.0, 5.3, 55.8 and 9.9 %
   (two cycles). This is the model kept; the figures of the configured
   run are in the datasheet.

A sixth run added M2A swept with the input of a slew to the pair's fit:
29.0, 33.4, 3.6, 56.9 and 11.7 % (two cycles), not kept. The model meets
the row at ss_hot and ff_hot. At tt it settles late, and at ss_cold and
ff_cold early, because it undershoots by 0.5 to 3 mV where the transistors
undershoot by 6.6 to 8.7 mV. Each attempt found a real mechanism of the
late release, and each moved the model towards the transistors at rest,
in the open-loop steps and through the slew, yet the last millivolts at
the cold corners turn on a current balance at g4 of a few hundred
nanoamperes in 2 uA. With every device law within 1 % of its sweeps, what
is left is the large-signal charge of the mirror devices, which the
quasi-static capacitances of the model do not hold. One run with the gate
capacitance of attempt 1 scaled by 1.6 met tt (3.3 %) but undershot by
2.3 mV where the transistors do not, so no fixed scale stands in for it.
The row stays in ``signoff/pending`` with its best figure.

23 Kit PCell library lost in parallel layout builds
===================================================

A full sign-off run failed the layout fault ``tie_row_removed_rules`` with
"the kit has no PCell nmos". The two layout faults of the OTA build their
copies at the same time, and the kit's PCell library writes a preprocessed
module under a fixed name in the temporary folder while it loads and
deletes it afterwards, so one KLayout run removed the file that the other
was about to import. ``make gds`` now gives each KLayout run a temporary
folder of its own through TMPDIR.

24 Feedback block layout
========================

Three drawing errors of the feedback block came up in its first DRC runs.
The NMOS switch and its dummy first had one Via1 on each of their
neighbouring inn strips, closer together than rule V1.b allows; the two
strips are now joined on Metal1 and carry one via between them. The block's
width first came out at 36.275 um, which put the Metal1 pin off the 5 nm grid of
the macro (metal1_pin_Offgrid); the width is now rounded up to a 0.1 um
grid. The stack from the capacitor's bottom plate down to out left Metal3
and Metal4 landings under the minimum area (M3.d, M4.d); they are now
0.3 um by 0.6 um pads. The shared drain strips of the switches and the
dummies also gave junction areas that the schematic counted twice, so each
shared strip is now split half and half between its two devices in
``cells/eupslew_fb.spice`` and LVS compares areas that match the drawing.

25 Clock generator floorplan
============================

The flow's first floorplan was a 140 um square, with a core of 100 um and a
ring of 20 um around it, for 18 cells of 293 um2, and its extraction held
11,718 capacitors (design review, W4 and W6). A first compact die of 28.8 um
by 21.42 um, with the core 1.26 um inside its bottom and top edges, did not
come out as set: the floorplan snaps the core to whole rows counted from
the die's origin. The die is now 22.68 um high and the core starts and
ends on row boundaries, which leaves a band a row high above and below it
for the pins. With Metal1 rails, one Metal4 strap
for each supply, the signals kept on Metal2 and Metal3 and no ring, the
extraction holds 678 capacitors and the die is 653 um2.

26 Macro assembly
=================

The first assembly of the macro failed DRC at every via stack of the
top-level wires: the kit's via PCells land each metal between the two ends
on a pad under the minimum area (M2.d to M4.d). Each intermediate metal of
a stack now gets a 0.5 um square pad of its own. The estimated wire loads
were an include of ``eupslew_csa.spice``, which LVS of the macro refuses as
ideal elements; they are now generated from the macro's extraction at
build time (design review, Q2), and the subcircuit holds only the four
block instances.

27 Noise bench operating point at ff_hot
========================================

The first run of ``make signoff`` with all four blocks extracted failed
the rows ``noise`` (61 mV) and ``noise_operating_point`` (159 mV) at ff_hot
alone. The operating point of the reset level failed gmin stepping, and
source stepping ended on a point with vbn at -1e15 V, where the
high-resistance poly resistor that feeds the tail gate carries no current,
and out at 0.59 V; the reset level less the step came out right. No device
changed in the bias generator; the blocks' extracted netlists and the
generated wire loads only moved the solver's path. The bench now gives the
solver a starting guess of 0.25 V for vbn (``.nodeset``), and the figure
``op_error_mv`` still checks the point it finds: 0.69 mV at ff_hot, with
the noise at 160 uV (``signoff sim signoff/eupslew.toml noise`` at the five
corners).

28 Peak slope of 4 V/us at every corner
=======================================

The stretch rows ask for 4 V/us in both directions. The sizes on 2223576
gave 3.47 V/us on the integrate step at ss_hot and 3.65 V/us on the reset
recovery at tt (``signoff sim signoff/eupslew.toml step`` at the five
corners). Probes of the inner nets in plain ngspice decks outside
the configured benches showed two limits. In the recovery at tt, x2 rose to
1.177 V while M6 carried the boosted current at 0.61 V of VSG, which left
M3A 23 mV of VSD, so g3 fell on to 0.41 V with little more current. The
mirror gate, about 1 pF with M3A and M3B at 1 um, slewed at about 6 mV/ns on
the pair's 7 uA, so the current built over 80 ns. In the integrate step at
ss_hot, x1 rose to 1.014 V at 1.08 V and g4 fell to 75 mV above the tail,
so M4A ran out of VSD and VSG at once.

The decks placed the schematic OTA and bias generator with the wiring
capacitors of their extractions among the other blocks' extractions and the
macro's wire loads, and matched the extracted slopes within 1.2%. Their
settling and undershoot differed by up to 47 ns and 3.6 mV. Wider PMOS
cascodes alone (M5 and M6 at 16 um) reached 4.07 V/us on the integrate step
at ss_hot, but the late release of section 21 grew with the boost, to 26 mV
of undershoot at ss_cold and 92 mV of overshoot at tt. Mirrors at 0.5 um
alone removed the undershoot at every corner and gave 4.10 V/us on the
integrate step at ss_hot, but only 3.84 V/us on the recovery. Their boost
let go 58 mV from the settled level, so the settling at tt grew from 253 ns
to 471 ns in these decks. Mirrors at 0.7 um with 14 um cascodes balanced the
two.

Two attempts were run on the extracted layout, each with ``make gds`` and
``signoff sim signoff/eupslew.toml step --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`` on 2026-12-25. The figures below are
at tt, ss_cold, ss_hot, ff_cold and ff_hot in that order.

1. M3A, M3B, M4A and M4B at 0.7 um instead of 1 um with their widths kept,
   and M5 and M6 at 14 um instead of 10 um (uncommitted sizes on 2223576).
   The integrate step reached 4.85, 4.69, 4.40, 5.09 and 4.63 V/us and the
   recovery 4.81, 5.09, 4.54, 4.90 and 5.01 V/us. Settling took 392, 342,
   563, 226 and 405 ns, the undershoot stayed under 0.04 mV and the power at
   tt was 41.35 uW. The range bench then put the output floor at ff_hot at
   0.296 V against 0.294 V. The wider cascodes lower x1 and x2 at rest, so
   M3A and M4A carry about 0.3 uA more, and the NMOS side's conductance
   near the floor rises with that current while the PMOS side's falls. The
   step at ff_hot also fell by 0.02 mV. Not kept.
2. As 1, with MN3 at 4.7 um instead of 5 um and M11B at 7.5 um instead of
   8 um (commit d3bded8). The shorter MN3 lowers vcn by 5 to 8 mV, which
   brings the floor back to 0.294 V. The shorter M11B moves the rest point
   of M3B 3 mV closer to triode (74.5 mV of VSD at tt), which raises the
   mirror's gain at rest, so the settling at ss_hot comes back under its
   figure on 2223576. The integrate step reached 4.82, 4.62, 4.40, 5.04 and
   4.67 V/us and the recovery 4.81, 5.09, 4.53, 4.91 and 5.01 V/us. Settling
   took 342, 220, 529, 175 and 373 ns, the undershoot was at most 2.35 mV
   (ff_cold) and the power at tt 41.70 uW. Kept.

The benches that these sizes can move were run at the five corners for the
sizes of attempt 2 and for those on 2223576 (``signoff sim
signoff/eupslew.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``,
quiescent with ``--samples 20``, on 2026-12-25). The worst figure of each
row is listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Sizes on 2223576
     - Sizes of attempt 2
   * - power (tt)
     - at most 50 uW
     - 40.61 uW
     - 41.70 uW
   * - slope_fall
     - at least 2 V/us (stretch 4)
     - 3.47 V/us, ss_hot
     - 4.40 V/us, ss_hot
   * - slope_rise
     - at least 2 V/us (stretch 4)
     - 3.65 V/us, tt
     - 4.53 V/us, ss_hot
   * - settle
     - at most 1500 ns
     - 553 ns, ss_hot
     - 529 ns, ss_hot
   * - reset_settle
     - at most 1 mV
     - 0.0014 mV, ss_cold
     - 0.0014 mV, ss_cold
   * - step_typical
     - 390 to 410 mV
     - 397.87 mV
     - 397.86 mV
   * - step
     - 355 to 450 mV
     - 361.92 to 441.80 mV
     - 361.90 to 441.79 mV
   * - startup
     - at most 1 mV
     - 0.0001 mV, ff_hot
     - 0.0002 mV, ss_hot
   * - pm_integrate
     - at least 60 deg
     - 83.7 deg, ff_hot
     - 85.5 deg, ff_hot
   * - pm_reset
     - at least 45 deg
     - 69.2 deg, ff_hot
     - 73.6 deg, ss_hot
   * - noise
     - at most 500 uV
     - 179 uV, ss_hot
     - 187 uV, ss_hot
   * - iq_nominal (tt)
     - none
     - 31.64 uA
     - 32.46 uA
   * - iq_mismatch, 20 seeds
     - at most 83.3 uA and twice the nominal
     - 39.81 uA, ff_hot (1.26 times)
     - 40.95 uA, ff_hot (1.26 times)
   * - boost_mirror
     - at least 1.5
     - 2.63, ff_cold
     - 3.23, ff_cold
   * - boost_sink
     - at least 30 uA
     - 41.3 uA, ss_hot
     - 54.7 uA, ss_hot
   * - boost_source
     - at least 30 uA
     - 47.4 uA, ss_cold
     - 65.7 uA, ss_cold
   * - reset_overshoot
     - at most 100 mV
     - 74.5 mV, ff_hot
     - 76.7 mV, ff_hot
   * - integrate_undershoot
     - at most 10 mV
     - 7.98 mV, ff_cold
     - 2.35 mV, ff_cold
   * - integrate_floor
     - at least 0 mV
     - 34.9 mV, ss_hot
     - 39.9 mV, ss_hot
   * - output_floor
     - at most 0.30 V
     - 0.294 V, ff_hot
     - 0.294 V, ff_hot

The lower end of the step row lies 0.024 mV lower and its upper end
0.011 mV lower. Both ends move with the open-loop gain in the same
direction, and none of the sizes tried in the decks raised the lower end
without the upper. The output ceiling fell by 2 to 4 mV (0.745 V at
ss_hot). Neither the model bench, the crossings, the mismatch run of the
step bench nor the application bench was run on these sizes. The fault
``cascode_diode_long``, whose row is the model's nonlinearity, was checked
only on the range bench, where it puts the floor at 0.30 to 0.45 V. The
fault ``replica_like_m3b`` still fails ``boost_mirror`` (0.92 at ss_hot).
Both fault patches were rewritten on the new lines of the bias generator.

With the power-down switches added, the whole configuration gave 4.39 V/us
falling and 4.54 V/us rising at worst (ss_hot), 41.7 uW at tt and 528 ns
of settling at ss_hot (``signoff run signoff/eupslew.toml`` on 4e29a1b),
and the step bench at the ten crossing points gave 4.16 V/us and
4.26 V/us at worst, both at ss_hot_cmax_rlow (``signoff sim
flow/crossings.toml step`` on 4e29a1b). The low end of the step over the
MIM tolerance came to 361.88 mV in that run, 0.04 mV under 361.92 mV on
c919869, at the transient's relative tolerance of 1e-4 of the step.

29 Power-down switches in the bias generator and the OTA
========================================================

The bias generator's four switches sit at the right end of its two rows.
The first drawing carried the vrep track on Metal1 across to the vrep
pull-up and shorted vrep to vcn, whose diode rises on Metal1 through that
track (LVS, "the ports vcn and vrep are shorted"). The pull-up now stands
next to M11C in the PMOS row and joins its drain there. DRC then found the
two PMOS switches more than 20 um from the only n-well tie (LU.a) and two
gate contacts under the Metal1 minimum area (M1.d). A second tie above the
switches and contact pads fixed both. With the sizes of section 28 the
block is 324.9 um2 against 288 um2 without the switches.

In the OTA the g3 and g4 pull-ups sit in the well over the PMOS cascodes
and reach the mirror gates on two Metal2 tracks and the gates' own Metal3
risers, and the y1 and out pull-downs sit under the vss rail. The new
risers first ended 0.04 um short of the old ones (M3.b). signoff's
extraction of that drawing had not finished after 14 minutes and was
stopped; the cause was not looked into. With the risers started on the
gate buses it took a second. The 14 um cascodes of section 28 left no room
for the pull-ups under the mirrors' top edge, so the two tracks now run
over the pull-ups and the vdd rail sits above them, 0.9 um higher. The OTA
passes DRC, LVS and its rows at 1,143.2 um2 against 1,026 um2
(``signoff run signoff/eupslew_ota.toml`` and ``signoff/eupslew_bias.toml``
after ``make gds`` with the sizes of section 28).

30 Power-down flip-flop of the clock generator
==============================================

The flip-flop that takes pd was first clocked by clk. At every exit from
power-down it raced the request gate at the clk rise: at zero delay the
Icarus bench saw request_b pulse high and phi_rst glitch at each exit (372
failures). It is now clocked by the reset request (clk high or rst_n low),
so sleep changes only once the reset phase is already requested. With
rst_n falling while sleep is high, the clear arc races the request gate
the other way. On the schematic at the five corners request_b rose by at
most 11 mV and phi_rst stayed at vdd, and the flow holds rst_n to sleep
above 0.15 ns against about 0.06 ns for the request gate at its fast
corner. The Icarus bench then passed 48,539 checks with no failure
(``make logic``), and the transistor bench that sweeps pd across clk found
no phase cut, late or missing and no phi_rst glitch at any corner
(``signoff sim signoff/eupslew.toml clkgen_pd`` at the five corners).

The flip-flop costs the clock generator about 21 nA of leakage and 5 nA
of clocking at ff_hot, where its bench gave 0.410 uA against the row's
0.4 uA (0.381 uA before). Three savings were tried. A dlygate4sd2_1 in
place of the phi_rst to phi_int delay cell saves 9 nA, but the flow then
misses the 0.15 ns minimum of that path at its fast corner by 0.011 ns.
A buf_1 in that place gave 0.384 uA on the schematic at ff_hot, with
0.25 ns from phi_rst falling to phi_int rising, and the same minimum
refuses it by design. A buf_1 in place of the buf_2 that drives phi_int
saves only 5 nA. None meets the row without weakening a bound of the flow,
so ``clkgen_current`` stands in the pending list.

31 Model with the power-down switches and the slope sizes
=========================================================

The model was refitted at the five corners with the power-down switches on
the mirror gates and the sizes of section 28 (``signoff run
signoff/eupslew.toml`` on 4e29a1b). The first run, on 85b52d7, stopped at
ff_cold: the PMOS cascode's fit missed by 5.1 % of its largest current
against the 5 % acceptance. The fit weighs each current by itself, which
suits a sweep over decades, and the misfit lay at the largest currents of
the 14 um cascode. Starting from other thresholds and slope factors gave
the same 5.1 %. Where the relative fit misses the acceptance, the fit now
goes on from its result on the error against the largest current, the
measure that judges it, which gives 3.7 % there; the fits that met the
acceptance at first are left as they were.

The model's 1 mV settling against the extracted transistors is listed
below against the run of c919869 (percent, model against transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - c919869
     - 4e29a1b
     - Settling, model / transistors (ns)
   * - tt
     - 25.4
     - 13.5
     - 387 / 341
   * - ss_cold
     - 22.4
     - 69.7
     - 323 / 191
   * - ss_hot
     - 5.4
     - 4.3
     - 505 / 528
   * - ff_cold
     - 53.7
     - 80.3
     - 321 / 178
   * - ff_hot
     - 9.4
     - 7.9
     - 403 / 373

At the cold corners the shorter mirrors of section 28 no longer hold the
boost late, and the transistors slew all the way and settle within
about 190 ns. The model releases its boost earlier: 100 ns after the
excitation edge it still lies 27 mV above the settled level and comes in
with a time constant of about 70 ns (ff_cold), so it settles about 140 ns
after the transistors. The error is therefore worse at ss_cold and
ff_cold, which the stretch work was meant to avoid, and better at the
other three corners. The model's step, its nonlinearity and its checks
against the transistors (transfer within 9.9 %, AC within 6.3 %, step
current within 5.2 % at the worst corners) still pass. No attempt was
made on the model's release in this work.

32 Bounded fit of the output conductance
========================================

The output current at rest was fitted as a quadratic in the output level,
with a conductance gout in the middle and a slope gout_slope, and the
conductances under drive gdrive_source and gdrive_sink had no lower bound.
Each parameter could stay in its own range while the conductance turned
negative inside the output range, and a negative gdrive_source had once
stopped the model's check with a residual of several hundred times the
transfer. The conductance at rest is now fitted at the two ends of the
fitted window (gout_low at 0.25 V and gout_high at 0.85 V), each at zero or
above, linear between them and held at its end values outside, and both
drive conductances are bounded at zero. Every other fitted parameter got
the same physical range in the fit and in the module's ``from`` clauses.

The first fit with the drive conductances bounded started them on that
bound, at zero, and the optimiser left them there (2e-10 against 0.096 and
0.23 of the known answers of ``tests/test_model.py``). Starting from 0.5
inside the range recovers both. On the present sizes the point of the
earlier failure (typical, 1.14 V, 50 C) fits with gdrive_source at 0.11 and
passes its check with 3.5 % of the transfer, so the bound holds no fit
there. The fits at the five corners give the same model_settle figures as
before the bounds (``signoff sim signoff/eupslew.toml model`` on b96a62a).

ngspice 45 rejects an OSDI model with a parameter outside its range at
setup, prints "Parameter ... is out of bounds!" and runs the rest of the
control script, so a deck could go on to write stale or empty results. The
model bench fails on that message before it looks at the exit code.
