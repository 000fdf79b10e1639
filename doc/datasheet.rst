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
     - 1 uA bias reference flowing into the pin, drawn from vdd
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
     - asynchronous reset, low holds the reset switch closed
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
phase whatever clk does.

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

4 Electrical characteristics
============================

Every row of the specification and of the design's own budgets is listed
with its least, typical and greatest value over the five corners (tt,
ss_cold and ss_hot at 1.08 V, ff_cold and ff_hot at 1.32 V, -20 and 85 C,
the MIM at the matching end of its range). The OTA and the bias generator
are simulated from their extracted layouts (capacitance only), while the
feedback block and the clock generator are simulated from their
schematics with estimated wire loads. signoff names the netlist of each row
after the block that is still a schematic, so its column reads "schematic"
for rows that use the extracted OTA. The model rows judge the Verilog-A
model against the extracted OTA, and the rows with the netlist
"configured" come from the clock generator's Icarus bench and its flow.

.. include:: results/characteristics.rst

The row ``model_settle`` is not met. The model's settling lies 9.5 to
45 % from the extracted transistors' (section 6), and the row stands in
the pending list.
The stretch rows gate nothing. The peak slopes miss the 4 V/us stretch
(3.48 V/us falling at ss_hot), and the settling meets the 0.8 us stretch.

5 Mismatch and crossings
========================

The quiescent current under 20 fixed mismatch seeds stays at 41.7 uA at
most (ff_hot), 1.32 times the typical nominal of 31.6 uA, against twice
the nominal. The step bench with 20 seeds at ff_hot, ss_hot and ss_cold
gives the figures below (``make mismatch-step``, kept in
``doc/results/mismatch_step.md``).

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

Each block's shortest bench and the step bench were also run once at the
crossings of the ranges (slow and cold at 1.32 V, fast and hot at 1.08 V
with the MIM at both ends, and the passives against the transistors). The
table is in ``doc/results/crossings.md`` (``make crossings``). Every binding
row holds there but the two that apply at tt alone, and the slowest settling
is 463 ns. At 1.08 V and 85 C the reset recovery peaks 35 to 50 mV above
the ceiling of the output range and is compressed there, while it still
settles within 200 ns.

6 Behavioural model
===================

``model/eupslew_ota.va`` is a Verilog-A model of the OTA with the ports of
``eupslew_ota``, compiled by OpenVAF (``make model``). The differential
input reaches a drive curve (the boost of the recycling mirrors on either
side, each meeting its own limit) through a mirror node. That node follows
the input with the non-dominant pole near rest and slows as it swings into
the boost, so the boosted current builds and releases late, as in the
transistors. A zero passes part of the input straight on. The output
current is the drive less an output conductance that grows with the drive,
less a current against the output level with a soft floor and ceiling.
Input, coupling and output capacitances and the quiescent supply current
complete it. At each corner ``python3 -m eupslew.model`` simulates the
extracted OTA and bias (output current against differential input at 0.40,
0.55 and 0.75 V out, the output current across the output range, AC runs
and 100 mV input steps with the output held), fits the parameters and runs
the whole amplifier with the model in the OTA's place. The figures below
are that run's, next to the transistors of the same bench with the
extracted OTA.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm, pole, vslow (model)
     - Step, model / extracted
     - Falling slope, model / extracted
     - Rising slope, model / extracted
     - Settling, model / extracted
   * - tt
     - 451 uS, 18.4 MHz, 24 mV
     - 398.68 / 398.72 mV
     - 4.02 / 3.86 V/us
     - 3.83 / 3.65 V/us
     - 403 / 278 ns
   * - ss_cold
     - 443 uS, 20.2 MHz, 28 mV
     - 442.90 / 442.94 mV
     - 3.84 / 3.79 V/us
     - 4.09 / 4.08 V/us
     - 513 / 369 ns
   * - ss_hot
     - 393 uS, 14.6 MHz, 38 mV
     - 441.89 / 441.99 mV
     - 3.48 / 3.48 V/us
     - 3.61 / 3.72 V/us
     - 604 / 551 ns
   * - ff_cold
     - 520 uS, 22.5 MHz, 18 mV
     - 362.92 / 362.97 mV
     - 4.24 / 4.07 V/us
     - 4.05 / 3.74 V/us
     - 247 / 304 ns
   * - ff_hot
     - 462 uS, 15.6 MHz, 24 mV
     - 362.46 / 362.55 mV
     - 3.43 / 3.67 V/us
     - 4.21 / 3.91 V/us
     - 318 / 373 ns

The charge gain of the model is linear to 0.01 % of the span over ten
charges from 0.04 to 0.4 pC, and its steps lie within 0.025 % of the span
of the transistors' at 0.04, 0.2 and 0.4 pC. Its slopes lie within
0.32 V/us of the transistors'. Its 1 mV settling lies within 15 % of the
transistors' at ss_hot and ff_hot only and is up to 45 % slow at tt,
because the transistors' boosted mirror carries the output through the
last 40 mV faster than the model's single mirror node (design notes,
section 16). The model must not be used for settling figures.

7 Clock generator
=================

``rtl/eupslew_clkgen.sv`` is the clock generator as a structural netlist of
the same kit cells as its SPICE subcircuit: the request gate, the
cross-coupled NOR gates, nine delay cells from phi_int and one from phi_rst,
and the drivers. A self-checking Icarus testbench (``tb/``) checks the
phases against a reference model through power-up with unknown inputs,
reset with the clock running and stopped, and 1000 random half-periods
from a fixed seed. The kit's cell models have no delay, so it checks
function and the order of events, and the gap is held by the transistor
bench and the flow. ``flow/clkgen_flow.py`` takes the netlist through the
stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 % derate. The SDC breaks the NOR loop at both
feedback arcs and times each delay chain and the paths from clk and rst_n
to the phases. The results of the run named in section 4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks of the Icarus bench
     - 0 of 13677
     - 0, at least 200 checks
   * - worst setup slack (max-delay paths)
     - 0.784 ns
     - at least 0
   * - worst hold slack (min-delay paths)
     - 0.115 ns
     - at least 0
   * - slack of the 2 ns gap at the fast corner
     - 0.122 ns
     - 
   * - routing and antenna violations
     - 0
     - 0
   * - constrained endpoints
     - 6
     - exactly 6
   * - cells, die
     - 18, 140 um by 140 um
     - 

8 Layout and area
=================

The OTA and the bias generator are drawn by KLayout scripts that place the
kit's PCells and read every size from the cell's SPICE file. The input pair
is two common-centroid groups, the recycling mirrors are interdigitated
with end dummies, and substrate ties lie within 20 um of all N+ active.
Both blocks pass the kit's DRC and LVS and are extracted for every bench.
The areas are signoff's figures from the runs of the block configurations.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
   * - eupslew_ota
     - 1026 um2 (44.0 um by 23.3 um)
     - 105 fF
   * - eupslew_bias
     - 302 um2
     - 17.7 fF
   * - core, both blocks
     - 1328 um2, against 0.01 mm2
     - 

.. figure:: layout_eupslew_ota.png

   Layout of eupslew_ota.

.. figure:: layout_eupslew_bias.png

   Layout of eupslew_bias.

9 Typical curves
================

The curves are drawn by ``python3 -m eupslew.datasheet`` from the raw files
of the run named in section 4.

.. figure:: step_corners.png

   Integrate step and reset recovery of a 0.4 pC packet at tt, ss_hot and
   ff_hot (extracted OTA and bias).

.. figure:: loop_gain.png

   Loop gain of the integrate phase at tt (extracted OTA and bias).

.. figure:: boost_current.png

   Output current of the OTA against differential input at the five
   corners, output held at 0.6 V (extracted OTA and bias).

.. figure:: model_step.png

   Integrate step of 0.4 pC at tt, model and extracted transistors.
