==================================================
eupslew charge-sensitive amplifier, IHP SG13G2
==================================================

1 Description
=============

eupslew turns a 0.4 pC sensor packet into a 0.4 V step on the 10 pF
sampling capacitor of a SAR ADC, settled to 1 mV within 1.5 us, from a
1.08 to 1.32 V supply at under 50 uW. The packet is integrated on a 1 pF
MIM feedback capacitor around a recycling folded-cascode OTA. The OTA's
3:1 PMOS recycling mirrors are biased at the edge of triode by a replica of
the mirror input stack, so a large input drives the mirror input into
triode and the output device carries several times its rest current while
the quiescent current stays close to class A. A bias generator fed by a
1 uA reference, a CMOS reset switch with half-size dummies and a
non-overlapping clock generator of the kit's standard cells complete the
amplifier.

The blocks are connected as follows.

.. code-block:: text

                 clk ──► eupslew_clkgen ──► phi_rst, phi_rst_b ─────────────┐
               rst_n ──►                ──► phi_int ──► ADC                 │
                                                                            ▼
  excitation ─┤├ Csens 2 pF ──┬──────────── eupslew_fb ─────────────────┬──► out ──┤├ Cload 10 pF
  (timed from clk)            │  Cpar 1 pF  (Cf 1 pF, CMOS reset,       │
                              │              half-size dummies)         │
                              └──► in ┌──────────────┐                  │
                     vcm 0.75 V ──►   │ eupslew_ota  │ out ─────────────┘
                                      └──────▲───────┘
                   iref 1 uA ──► eupslew_bias ┘ vbn, vcn, vcp, vrep

2 Pins
======

The top level ``eupslew_csa`` has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - 1 uA bias reference flowing into the pin, drawn from vdd, and pulled
       to vss in power-down
   * - vcm
     - input
     - input and reset level, 0.75 V
   * - in
     - inout
     - sensor node, inverting input and feedback capacitor
   * - out
     - output
     - amplifier output to the ADC sampling capacitor
   * - clk
     - input
     - 250 kHz clock, high for the reset phase
   * - rst_n
     - input
     - asynchronous reset, low holds the reset switch closed (release:
       section 3)
   * - pd
     - input
     - power-down, active high, taken at the rising edge of clk (section 8)
   * - phi_int
     - output
     - integrate phase, the ADC samples on its falling edge

3 Operation and timing
======================

While clk is high the reset switch shorts out to in, and the output returns
to the reset level (vcm plus the OTA offset and the switch pedestal). When
clk falls the switch opens first and phi_int rises after the non-overlap
gap. The sensor driver raises its excitation by 0.2 V 50 ns after the clock
edge, which injects 0.4 pC and steps the output down by 0.4 V. When clk
rises phi_int falls first and the ADC samples, and phi_rst rises at least
2 ns later at every corner. The ADC's aperture delay, from the fall of
phi_int at its pin to the opening of its sampling switch, must therefore
stay below 2 ns. The sensor driver must be timed from clk, never from
phi_int, and must hold its level until the reset switch has closed (the
benches return it 1 us after the clock rises). rst_n low holds the reset
phase whatever clk does. Release rst_n while clk is high: released while
clk is low, it opens a short integrate phase at once, whose sample is not
valid. pd high powers the amplifier down from the next rising edge of clk
(section 8).

The timing figures below come from the transistor benches of the run named
in section 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Greatest
     - Unit
   * - phi_int falling to phi_rst rising (ADC aperture budget)
     - 2.40
     - 
     - ns
   * - switch opening to excitation edge
     - 10 (limit)
     - 
     - ns
   * - time with both phases high
     - 
     - 0
     - ns
   * - clk rising to sleep, power-down entry and exit
     - 
     - 10 (limit, row ``pd_sleep_timing``)
     - ns
   * - pd setup and hold against clk rising
     - none
     - 
     - 

4 Electrical characteristics
============================

Every row of the specification and of the design's own budgets is listed
with its least, typical and greatest value over the five corners (tt,
ss_cold and ss_hot at 1.08 V, ff_cold and ff_hot at 1.32 V, -20 and 85 C,
the MIM at the matching end of its range). All four blocks are drawn, and
every transistor row is simulated on their extracted layouts (capacitance
only), joined by the top-level wire loads that ``make gds`` takes from the
extraction of the whole macro. The Netlist column names what each row ran
on: extracted for the transistor rows, model for the nonlinearity, model
against extracted for the model's settling and step, fast view for its
gaps and fast view against model for its agreement with the model bench's
view (section 6.2), Icarus for the clock generator's logic bench and flow
for its routed timing.

.. include:: results/characteristics.rst

The row ``model_settle`` is not met at three corners (section 6), and the
clock generator's own row ``clkgen_current`` is missed at ff_hot by the
power-down flip-flop (0.410 uA against 0.4 uA, section 7). Both stand in
the pending list. The stretch rows gate nothing. The peak slopes meet the
4 V/us stretch at every corner (4.39 V/us falling and 4.54 V/us rising,
both at ss_hot), and the settling meets the 0.8 us stretch.

5 Mismatch and crossings
========================

The quiescent current under 20 fixed mismatch seeds stays at 40.8 uA at
most (ff_hot), 1.26 times the typical nominal of 32.5 uA, against twice
the nominal (the run named in section 4). The step bench with 20 seeds at
ff_hot, ss_hot and ss_cold gives the figures below (``make
mismatch-step``, kept in ``doc/results/mismatch_step.md``). It ran on
2026-12-24 with only the OTA and the bias generator drawn, the feedback
block and the clock generator from their schematics and estimated wire
loads, and was not run again on the whole extracted amplifier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst sample
     - Corner
     - Limit
   * - peak slope of the integrate step
     - 3.22 V/us
     - ss_hot
     - at least 2 V/us
   * - peak slope of the reset recovery
     - 3.51 V/us
     - ss_hot
     - at least 2 V/us
   * - settling to 1 mV
     - 641 ns
     - ss_hot
     - at most 1500 ns

Each block's shortest bench, the step bench and the model bench were also
run once at the crossings of the ranges (slow and cold at 1.32 V, fast and
hot at 1.08 V with the MIM at both ends, and the passives against the
transistors) and at two points inside them (ss_mid at 1.14 V and 10 C,
ff_mid at 1.26 V and 55 C). The table is in ``doc/results/crossings.md``
(``make crossings`` of 2026-12-24 on commit 1869df7, 14.5 minutes on 8
cores, with only the OTA and the bias generator drawn; not run again on
the whole extracted amplifier). Every binding row holds there but the two that apply at tt alone,
and the slowest settling is 463 ns. At 1.08 V and 85 C the reset recovery
peaks 35 to 50 mV above the ceiling of the output range and is compressed
there, while it still settles within 200 ns. The integrate undershoot
reaches 11.3 mV at ss_cold_hv and 14.7 mV at ss_cold_cmax_rlow, above the
10 mV of its stretch row, which holds at the five corners. The model is
fitted at every crossing, and its settling lies 5.8 to 55.4 % from the
transistors' there (worst at ss_cold_hv).

The step bench alone was run again at the ten crossing points on the
sizes for the stretch slope, with all four blocks extracted (``signoff sim
flow/crossings.toml step`` on 4e29a1b). The peak slopes stay above
4 V/us at every point, 4.16 V/us falling and 4.26 V/us rising at worst
(ss_hot_cmax_rlow), the slowest settling is 451 ns (ff_hot_cmin_rhigh)
and the largest integrate undershoot 8.6 mV (ss_cold_cmax_rlow). The
mismatch run above and the other benches of the crossings were not run on
these sizes.

6 Behavioural model
===================

``model/eupslew_ota.va`` is a Verilog-A model of the OTA, compiled by
OpenVAF (``make model``). Its nodes are the OTA's own inner nets, so it
builds and releases the mirror boost as the transistors do. The module
``eupslew_ota_va`` has the nine ports of ``eupslew_ota`` followed by the
eight inner nets g3, g4, n3, n4, x1, x2, y1 and tail. A wrapper subcircuit
with the ports of ``eupslew_ota`` (``MODEL_CELL`` in ``eupslew/model.py``)
keeps the inner nets as its own nets, under the names that the OTA's layout
gives them. It loads the same bias generator as the transistors.

Every device is one line of the module. With F(x) = ln(1 + e^x)^2 and the
thermal voltage U, a channel of specific current I_s, threshold V_t and
slope factor n carries

   I = I_s [F((V_p - V_S) / 2U) - F((V_p - V_D) / 2U)],   V_p = (V_G - V_t) / n

with its levels taken from vss for NMOS and from vdd for PMOS devices. The
devices are the following.

.. list-table::
   :header-rows: 1

   * - Devices
     - Law
   * - M1A, M1B, M2A, M2B
     - channel with the threshold lowered by DIBL times V_DS, sources on
       the tail node; offset added to inp
   * - MT
     - itail + gtail (V_tail - vtail_rest)
   * - M3B, M4B under M3C, M4C
     - two channels in series through n3 and n4, the cascodes' gates at
       vrep
   * - M3A, M4A
     - channel from vdd to x2 and x1, triode included
   * - M5, M6
     - channel at vcp; M6 in saturation
   * - M9, M10
     - channel with its drain at y1, bending over towards a limit where M9
       and M10 leave saturation
   * - output
     - M6 less M10, less an output conductance that grows with the drive,
       plus the output current at rest against the output level with a
       soft floor and ceiling; the conductance at rest is linear between
       its values at the ends of the fitted window (0.25 V and 0.85 V) and
       held at them outside, so it is positive wherever both are

The capacitances are the mirror gates' (a floor that steps up as the mirror
devices invert), the couplings of x1 into g4 and x2 into g3 (stepping up as
M3A and M4A enter triode), of x1 and x2 into vcp (stepping up as the
cascodes invert), of n3 and n4 and of g3 and g4 into vrep, and constant
ones for n3, n4, x1, x2, y1, the tail, both inputs and the output.

At each corner ``python3 -m eupslew.model`` characterises the extracted OTA
and bias generator in three decks. The free deck gives the rest levels, the
output sweep, the transfer at three output levels, two AC runs with the
output held and the input steps of 100 mV. The forced deck sweeps g4 with
the inn half of the pair off and g3 held off, which gives the mirror input
stack, the mirror output, the cascode and the NMOS mirror from one sweep,
and sweeps the input and the drain of M2A with both gates held, which gives
the pair. The held deck holds every inner net and bias net with voltage
sources and reads the capacitance of each net and its couplings from AC
runs, at rest and at ten gate levels where the OTA puts the nets. Each law
is fitted on its own data. The fitted model then runs the free deck and
must meet the transistors' transfer within 10 %, their transconductance up
to 30 MHz within 15 % and their step current within 6 % rms, or the bench
fails. Every fitted parameter is bounded to its physical range, the same
range that the module's ``from`` clause gives it, and a value outside fails
the fit. ngspice reports a parameter outside its range as "out of bounds"
and may carry on, so the bench fails on that message as on an error. Last,
the amplifier runs with the model in the OTA's place (ten charges from 0.04
to 0.4 pC), with the transistors (three charges) and on the fast view
(section 6.2).

.. include:: results/model.rst

The model's steps lie within 0.02 % of the span of the transistors', and
its charge gain is linear to 0.01 % of the span. Its settling meets the
15 % of the row ``model_settle`` at ss_hot and ff_hot only. It settles
13 % late at tt and 70 to 80 % late at the cold corners, where the
transistors slew all the way to the settled level and the model releases
its boost early and comes in from 27 mV above it (design notes, sections
21, 22 and 31). The row is marked out of reach in the specification's
limits after three recorded attempts, the best worst corner being 44.9 %
(design notes, section 22, attempt 4). It stays in ``signoff/pending`` and
is still run and printed. The model must not be used for settling figures.
The curve below shows the error of the 0.4 pC step in both views.

.. figure:: settle_error.png

   Error of the 0.4 pC step against its settled level at tt, ss_cold and
   ff_hot, model dashed and extracted transistors solid.

6.1 Fit over the ranges
-----------------------

The model was fitted at 30 points: typical transistors at 1.08, 1.14, 1.20,
1.26 and 1.32 V, each at -20, 10, 27, 50 and 85 C, and the five corners
(``make model-grid``, ``doc/results/model_grid.md``). A point passes only
when the fitted model passes its own check. Every point passes on
b96a62a. The largest residuals are 9.9 % of the transfer (ff_cold, against
10 %), 6.5 % of the transconductance (tt at 1.08 V and 85 C, against 15 %)
and 5.2 % rms of the step current (ff_cold, against 6 %). At every point
the NMOS mirror's knee (``sharp_nmirror``) and the coupling of g3 to n3
(``cgate_stack``) lie on their lower bounds, and at most points so does
the cascode's coupling to vcp below inversion (``ccascode``). No output
conductance lies on zero. The settle error over the grid runs from 0.1 %
to 80.3 %, largest at -20 C (ff_cold, ss_cold and typical at 1.32 V).

6.2 Fast view
-------------

The fast view is the whole amplifier with the OTA model and the clock
generator as logic, the feedback block and the bias generator staying
extracted transistors. ``make model`` writes the clock generator's logic
view for tt, ss and ff (``python3 -m eupslew.logic_view``): one XSPICE gate
for each of its 19 kit cells, with the rise and fall delay of the kit's
Liberty tables at the cell's load and input transition (typical 1.20 V
25 C for tt, slow 1.08 V 125 C for ss, fast 1.32 V -40 C for ff), bridges
at half the supply on clk, rst_n and pd, and output bridges that ramp at
the driving cell's transition. The non-overlap gap therefore comes from
the delay cells' own delays. The view does not follow the supply or the
temperature within a process, so its gap is 3.59 ns at every tt point.

The model bench runs its ten charges on the fast view at every corner in
CI. Its steps are held to those of the model bench's own view (the OTA
model with the extracted clock generator) within 0.02 % of the span, in
each step and in the nonlinearity, and its gaps from phi_int falling to
phi_rst rising and to phi_rst_b falling at 2 ns or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - step, fast view less model bench's view
     - at most 0.02 %
     - 0.0016 %
     - ss_cold
   * - nonlinearity, fast view less model bench's view
     - at most 0.02 %
     - 0.0004 %
     - ff_cold
   * - phi_int falling to phi_rst rising
     - at least 2 ns
     - 2.40 ns
     - ff_cold, ff_hot
   * - phi_int falling to phi_rst_b falling
     - at least 2 ns
     - 2.36 ns
     - ff_cold, ff_hot

The figures are from ``signoff sim signoff/eupslew.toml model`` at the five
corners on b96a62a.

The fast view's speed was measured with the model bench's ten charges
(43 us) on the extracted transistors and on the fast view side by side at
tt, each on one ngspice thread, as process CPU time (user plus system) per
simulated microsecond (``make speed``, ``doc/results/speed.md``, run on
926c588). The fast view runs at 0.153 s per simulated microsecond against
3.69 s for the transistors, 24.1 times faster. A 1024-cycle record (4.1 ms)
thus takes about 10 CPU minutes, which the spectrum spreads over eight
segments.

6.3 Long records
----------------

The records too long for CI run on the fast view, with the model fitted at
each corner first (``flow/long_records.toml``). In each, the model bench's
ten charges also run on both views at each corner, and their steps and
nonlinearity agree within 0.002 % of the span.

The full linearity ramps the charge from 0 to 0.4 pC in 256 cycles and
samples the output at phi_int's fall, where the ADC samples
(``make linearity``, ``doc/results/linearity.md``, run on 2e3a5e2 in
200 s of wall time on 8 cores). Its results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/pC)
     - Integral nonlinearity (% of span)
   * - tt
     - 0.9938
     - 0.0045
   * - ss_cold
     - 1.104
     - 0.0033
   * - ss_hot
     - 1.102
     - 0.033
   * - ff_cold
     - 0.9048
     - 0.0042
   * - ff_hot
     - 0.9036
     - 0.0061

The gain follows the MIM capacitors' corner. At ss_hot the smallest charges
lie up to 0.13 mV above the line, which the model bench's ten charges, the
least being 0.04 pC, do not reach.

.. figure:: linearity.png

   Step less its least-squares line against charge, fast view, at the five
   corners.

The long spectrum runs 1024 cycles with a charge of 0.2 pC plus a coherent
sine of 0.19 pC at bin 31, as eight segments of 128 cycles side by side,
each after its own initial reset and with the sine's phase taken from the
cycle index (``make spectrum``, ``doc/results/spectrum.md``, run on 3d07649
at tt in 135 s of wall time on 8 cores). The fundamental of the sampled
steps is 188.8 mV, the second harmonic -84.2 dBc, the third -114.5 dBc and
the spurious-free dynamic range 84.2 dB. Transient runs hold no device
noise, so the record shows distortion only.

.. figure:: spectrum.png

   Spectrum of the 1024 sampled steps at tt, fast view.

7 Clock generator
=================

``rtl/eupslew_clkgen.sv`` is the clock generator as a structural netlist of
the same kit cells as its SPICE subcircuit: the request gate, the
power-down flip-flop and the NOR gate that holds the request with it, the
cross-coupled NOR gates, nine delay cells from phi_int and one from phi_rst,
and the drivers. A self-checking Icarus testbench (``tb/``) checks the
phases against a reference model through power-up with unknown inputs,
reset with the clock running and stopped, 1000 random half-periods from a
fixed seed, and pd against clk and rst_n in every order and at random
points of a phase. It checks that sleep changes only at a rise of the
request or with rst_n low, that every phi_int high time is a whole
integrate phase or absent, and that no output moves in power-down. The kit's cell models have no delay, so it checks
function and the order of events, and the gap is held by the transistor
bench and the flow. ``flow/clkgen_flow.py`` takes the netlist through the
stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate. The SDC breaks the NOR loop at both
feedback arcs and times each delay chain and the paths from clk and rst_n
to the phases and to sleep. The results of the run named in section 4 are
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks of the Icarus bench
     - 0 of 48539
     - 0, at least 200 checks
   * - worst setup slack (max-delay paths)
     - 0.797 ns
     - at least 0
   * - worst hold slack (min-delay paths)
     - 0.094 ns
     - at least 0
   * - slack of the 2 ns gap at the fast corner
     - 0.123 ns
     - 
   * - routing and antenna violations
     - 0
     - 0
   * - constrained endpoints
     - 8
     - exactly 8
   * - cells, die
     - 19, 28.8 um by 22.68 um (653 um2)
     - 

The flip-flop adds about 21 nA of leakage and 5 nA of clocking to the
clock generator at ff_hot, so its supply current there is 0.410 uA
against the row's 0.4 uA. The savings that were tried each weaken a bound
of the flow or save too little (design notes, section 30), and the row
stands in the pending list.

8 Power-down
============

A high level on pd powers the amplifier down between bursts. The clock
generator samples pd in a flip-flop clocked by the reset request (clk high,
or rst_n low), so pd is taken only at the start of a reset phase. Raised in
an integrate phase, pd lets that phase run to its end, and the amplifier
powers down at the next rising edge of clk. Lowered, it is taken at the
next rising edge of clk, and the whole reset phase that follows passes
before the next integrate phase, so the ADC never samples a phase cut short
and no phase starts half-way. pd has no setup or hold time against clk: a
sample taken at the edge resolves inside the reset phase that the request
holds anyway. rst_n low clears the flip-flop, so the amplifier runs and is
held in reset, as at start-up, whatever pd is.

While powered down the clock generator holds phi_rst high and phi_int low
and its outputs no longer toggle, whatever clk does. The iref pin is pulled
to vss, which turns off the tail and every branch of the bias generator.
The mirror gates, the cascode gates and the replica level are parked at
their rails, and out is held at vss, so the reset switch holds in at vss
as well. A reference left on by the microcontroller flows into vss through
the iref pin (1 uA). Where that current matters, the reference can be
switched off from the rising edge of clk that takes pd, and must be on
again by the time pd falls. Switched off together with pd during an
integrate phase, it starves that phase, and its sample fails the 1 mV
settling. The supply current below excludes the reference.

The power-down bench (``benches/powerdown.sp``) raises pd in the middle of
the third integrate phase, holds it for three cycles and lowers it in the
middle of a reset phase, with the clock running at 250 kHz throughout and
the excitation stopped. The supply current is averaged over the last whole
clock period before pd falls. The wake-up time runs from pd falling to the
settling instant of the first integrate step that settles to 1 mV and lies
within 1 mV of the step before power-down.

.. include:: results/powerdown.rst

Leakage of the clock generator's cells and of the OTA's wide devices sets
the current at ff_hot. The first step after pd falls is already good at
every corner, so the wake-up time is the wait for the next rising edge of
clk, one whole reset phase and the step's own settling.

.. figure:: powerdown.png

   Entry and exit at tt: pd rises in an integrate phase that runs to its
   end, and after pd falls the first integrate phase follows a whole reset
   phase.

9 Layout and area
=================

eupslew_csa is a hard macro of 92.55 um by 76.06 um (7,039 um2, against
0.01 mm2 in the specification). ``make gds`` builds its GDS from the
scripts in ``layout/`` and writes a LEF abstract of it (outline, pins on
their metal, every other metal shape as an obstruction); the xschem symbol
is ``xschem/eupslew_csa.sym``. The origin is the lower left corner of the
outline, and the pins lie on its edges as below (um, from the LEF).

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
     - x
     - y
   * - in
     - Metal2
     - bottom
     - 34.45 to 34.75
     - 0 to 1.0
   * - vcm
     - Metal2
     - bottom
     - 35.25 to 35.55
     - 0 to 1.0
   * - vdd
     - Metal5, a strap over the full height
     - bottom
     - 87.55 to 89.55
     - 0 to 1.0
   * - vss
     - Metal5, a strap over the full height
     - bottom
     - 90.55 to 92.55
     - 0 to 1.0
   * - out
     - Metal2
     - right
     - 91.55 to 92.55
     - 22.925 to 23.225
   * - clk
     - Metal2
     - top
     - 4.70 to 4.90
     - 75.055 to 76.055
   * - rst_n
     - Metal2
     - top
     - 8.54 to 8.74
     - 75.055 to 76.055
   * - pd
     - Metal2
     - top
     - 12.38 to 12.58
     - 75.055 to 76.055
   * - phi_int
     - Metal2
     - top
     - 20.06 to 20.26
     - 75.055 to 76.055
   * - iref
     - Metal3
     - top
     - 39.11 to 39.41
     - 75.055 to 76.055

The feedback block sits at the lower left with its inn pin level with the
OTA's, so that in crosses the gap between them as one straight Metal2 wire
with no other net over it. The bias generator sits over the OTA, across a
channel that holds the four bias lines, sleep and sleep_b, and out two
tracks away from them, and the clock generator over the feedback block.
sleep and sleep_b drop from the clock generator onto their channel tracks
and reach the OTA round its right edge. vdd and vss are Metal5
straps along the right edge and over the top, joined to every block's
Metal1 rails.

The OTA, the bias generator and the feedback block are drawn by KLayout
scripts that place the kit's PCells and read every size from the cell's
SPICE file. The input pair is two common-centroid groups, the recycling
mirrors are interdigitated with end dummies, and substrate ties lie within
20 um of all N+ active. The feedback capacitor has its top plate on inn and
its bottom plate on out, so the plate's substrate capacitance loads out,
and the reset switch's dummies share its inn diffusion. The clock
generator is the routed GDS of the flow, four rows on a die of 28.8 um by
22.68 um with Metal1 rails and a Metal4 strap for each supply. Every block
and the macro pass the kit's DRC and LVS in their own configurations, and
the capacitor counts are those of the extracted netlists of ``make gds`` on
commit 4e29a1b. The power-down switches sit at the right end of the bias
generator's rows, and in the OTA the y1 and out pull-downs under its vss
rail and the g3 and g4 pull-ups over the PMOS cascodes.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Extracted capacitors
   * - eupslew_ota
     - 1143 um2 (43.65 um by 26.19 um)
     - 133
   * - eupslew_bias
     - 325 um2 (29.48 um by 11.02 um)
     - 39
   * - eupslew_fb
     - 1044 um2 (34.5 um by 30.27 um)
     - 15
   * - eupslew_clkgen
     - 653 um2 (28.8 um by 22.68 um)
     - 784
   * - eupslew_csa, the macro
     - 7039 um2 (92.55 um by 76.06 um), against 0.01 mm2
     - 973

.. figure:: layout_eupslew_csa.png

   Layout of the macro eupslew_csa: the clock generator at the upper left,
   the bias generator at the upper right, the feedback block at the lower
   left and the OTA at the lower right.

.. figure:: layout_eupslew_ota.png

   Layout of eupslew_ota.

.. figure:: layout_eupslew_bias.png

   Layout of eupslew_bias.

.. figure:: layout_eupslew_fb.png

   Layout of eupslew_fb.

10 Typical curves
=================

The curves are drawn by ``python3 -m eupslew.datasheet`` from the raw files
of the run named in section 4.

.. figure:: step_corners.png

   Integrate step and reset recovery of a 0.4 pC packet at tt, ss_hot and
   ff_hot (extracted).

.. figure:: loop_gain.png

   Loop gain of the integrate phase at tt (extracted).

.. figure:: boost_current.png

   Output current of the OTA against differential input at the five
   corners, output held at 0.6 V (extracted).

.. figure:: model_step.png

   Integrate step of 0.4 pC at tt, model and extracted transistors.

The supply rejection of the integrate phase comes from a bench of its own
(``benches/psrr.sp``, ``make psrr``, kept out of CI), an AC run with the
reset switch open and the output held at each end of the integrate phase
through the loop bench's DC path. The curve is the worse of the two
levels. From 1 kHz to about 1 MHz the output follows the supply at -32.3
to -34.7 dB, in opposite phase, and above the loop's bandwidth the gain
falls to -45 to -46 dB at 10 MHz. At ss_hot and ff_hot it rises towards
1 kHz at 20 dB a decade, to -30.5 dB, the shape of a supply-dependent
current integrated on the feedback capacitor, which the reset phase clears
every cycle; its source was not traced. The figures of the run of
``make psrr`` on 85b52d7 are kept in ``doc/results/psrr.md``.

.. figure:: psrr.png

   Output over supply in the integrate phase at the five corners
   (extracted).

11 Application information
===========================

The specification's rows load out with an ideal 10 pF capacitor. The
application bench (``benches/application.sp``, ``make application``, kept
out of CI) loads it instead with the SAR ADC's track-and-hold drawn from
the kit's devices: a CMOS sampling switch closed while phi_int is high and
ten 1 pF MIM capacitors, which a conversion switch discharges to 0 V before
each sample. When phi_int rises the switch joins the empty capacitor to
out, which is near 0.75 V, and kicks it by about 0.69 V before the
excitation edge. Settling to 1 mV is taken from the excitation edge, as in
the step bench, on the whole amplifier with its four blocks extracted. The
run of ``make application`` on commit f72a0dc gave these figures
(``doc/results/application.md``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick at the phi_int rise (mV)
     - Output step (mV)
     - Settling to 1 mV (ns)
   * - tt
     - 692
     - 397.6
     - 452
   * - ss_cold
     - 691
     - 441.5
     - 465
   * - ss_hot
     - 690
     - 440.6
     - 485
   * - ff_cold
     - 694
     - 362.0
     - 402
   * - ff_hot
     - 693
     - 361.4
     - 431

The settling stays under the 1.5 us limit of the ideal load at every
corner. Against the ideal load in the run named in section 4 (294 to
553 ns) it settles 55 to 158 ns later at tt, ss_cold, ff_cold and ff_hot,
and 68 ns earlier at ss_hot; the cause of the earlier settling at ss_hot
was not looked into. An ADC whose sampling capacitor is left at another level, or that
reconnects earlier than phi_int's rise, should be simulated with its own
track-and-hold on this bench.
