.. ==============================================================================
.. design_review.rst  review findings of the eupslew plan and their coverage
.. ==============================================================================

=======================
eupslew design review
=======================

1 Scope
=======

The plan of eupslew was reviewed by reading and hand calculation before any
circuit was simulated. The findings R1 to R10 came from that review, and the
plan was corrected before design work started. A second reading of the plan
gave the cases S1 to S4. The findings D1 and D2 came up while the first
transistor-level design was built and simulated. No limit of the
specification was eased for any of them.

Status is one of: covered (a test or row exists and passes on the schematic
or the extracted layout), open (the test exists and the item stays in
``signoff/pending``), or not built (the part that the test needs does not
exist yet).

2 Findings of the plan review
=============================

The table below lists each finding with its failing case, the fix and the test
or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - blocking
     - At 94 mV of input a weakly inverted mirror cascode raises its VSG by
       under 30 mV, so M3B never reaches triode and the falling slope stays
       at 1.4 to 1.7 V/us at ss_hot and ff_hot.
     - M3C strongly inverted, replica M11 copying the M3C stack, margin set
       near the edge of triode, mirror gain budgeted at 1.5 times linear at
       1.8 times the rest input.
     - Bench ``boost`` at every corner (output current at 30, 66 and 94 mV,
       mirror gain from 1 to 2.2 times rest), rows ``boost_mirror``,
       ``boost_sink``, ``slope_fall`` and ``iq_mismatch``; planted fault
       ``replica_like_m3b``.
     - covered
   * - R2
     - blocking
     - The closed switch adds Csens, Cpar and Cin to the load, and the charge
       sharing jump of about 25% fell inside a 30 to 70% slope window, so a
       worse switch read a higher slope.
     - Rise slope budgeted at 13.35 pF and taken from the later of 50 ns
       after phi_rst and the 30% point. Excitation return moved to 1 us after
       the clock rise.
     - pytest case of a 25% jump of 8 ns before a 1.5 V/us ramp; row
       ``slope_rise``.
     - covered
   * - R3
     - serious
     - M3A or M4A must pass about 42 uA under a cascode at fixed vcp, and the
       squeeze limits the rise to 1.9 to 2.3 V/us at ss_hot.
     - vcp places the folding nodes about 0.2 V below vdd, M5 to M8 weakly
       inverted at rest.
     - Bench ``boost`` prints the sourced current at full imbalance with the
       output at 0.45 V and 0.7 V; rows ``boost_source`` and ``slope_rise``.
     - covered
   * - R4
     - serious
     - Signed error figures let a recovery 5 mV short print -5 mV and pass,
       and a settled error of a few microvolts looked like a unit slip.
     - Both error figures absolute, worst over all resets, listed in
       ``as_printed``.
     - pytest cases (-3 mV reads 3 mV, overshoot, microvolt error, both
       orders, truncated raw file); rows ``reset_settle`` and ``startup``.
     - covered
   * - R5
     - serious
     - A gate-leakage offset through a 1 TOhm DC path moves the loop and noise
       operating points by volts, and the output spends the integrate phase
       anywhere from 0.31 to 0.75 V.
     - DC path through a 1 GH inductor in series with a bench source, at both
       ends of the output swing, worse figure reported, operating point
       checked against its target.
     - Benches ``loop`` and ``noise``, rows ``pm_integrate``, ``pm_reset``,
       ``noise``, ``loop_operating_point`` and ``noise_operating_point``.
     - covered
   * - R6
     - serious
     - The CPU estimate left out mismatch transients, fault reruns and
       extracted runs.
     - Initial reset cut to 3 us, quiescent current from a short transient,
       faults aimed at short benches.
     - CPU time of each bench recorded with the landing that built it.
     - covered
   * - R7
     - minor
     - Settling at ss_hot takes about 6.1 closed-loop time constants of
       210 ns.
     - Budget restated at 1.3 us.
     - Row ``settle``.
     - covered
   * - R8
     - minor
     - The switch pole with Cf across the closed switch lowers the reset-loop
       margin to 65 to 77 degrees.
     - Switch resistance at most 2 kOhm at ss_hot.
     - Row ``pm_reset``; bench ``fb`` prints the switch resistance.
     - covered
   * - R9
     - minor
     - Thermal noise was a typical figure; at ss_hot it is about 180 uV.
     - Budget restated.
     - Row ``noise``.
     - covered
   * - R10
     - minor
     - The MIM perimeter term does not scale with the corner, and coupling
       between inn and out adds to Cf.
     - Cf drawn to 1.00 pF at typical including its perimeter; inn to out
       coupling under 10 fF.
     - Rows ``step`` and ``step_typical``; row ``inn_out_coupling`` of the
       drawn OTA (0 fF extracted).
     - covered

3 Cases of the second reading
=============================

The second reading worked concrete cases through the corrected plan. Each
case below was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - serious
     - Comparing the first and third steps after the supply ramp passes an
       amplifier whose bias never starts, since both steps are equally wrong.
     - The start-up bench runs the same stimulus twice, once after a supply
       ramp and once from the operating point, and reports the larger
       difference of the first step and of its settled level.
     - Row ``startup``; pytest case of a flat ramp run reading about 400 mV.
     - covered
   * - S2
     - serious
     - The boost depends on replica matching, but the only mismatch run
       reads the supply current in reset, which looks healthy when the boost
       is weak.
     - Step bench with 20 fixed mismatch seeds at ff_hot, ss_hot and
       ss_cold as a recorded make target.
     - ``make mismatch-step``, recorded in ``doc/results/mismatch_step.md``
       on the extracted core (every sample met).
     - covered
   * - S3
     - serious
     - Driving the excitation from phi_int returns it to zero on the edge at
       which the ADC samples, with the switch still open.
     - The excitation is timed from clk and held until the reset switch has
       closed. The block diagram no longer sends phi_int to the sensor.
     - README operation section; every bench times the excitation from the
       clock.
     - covered
   * - S4
     - serious
     - The gap between the fall of phi_int and the rise of phi_rst had no
       value, and a short gap lets the reset jump corrupt the ADC sample.
     - Minimum gap of 2 ns at the loaded phi_int pin at every corner, which
       is the ADC's largest allowed aperture delay.
     - Row ``adc_gap`` on the step bench.
     - covered

4 Findings during design
========================

These findings came up while the first transistor-level design was built.
Each is also described with its cause in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - blocking
     - With vcm at 0.75 V and an NMOS input pair, the pair's drains at the
       mirror inputs sit at vdd less VSG of M3B. A mirror input with a
       0.2 V overdrive leaves M1A no drain headroom at ss_cold and 1.08 V.
     - M3B in moderate inversion (W/L of 20), which keeps 0.2 V of VDS on
       M1A at ss. The strongly inverted M3C supplies the squeeze that drives
       M3B into triode.
     - Bench ``boost`` at every corner; row ``boost_mirror``.
     - covered
   * - D2
     - serious
     - The operating point of the whole amplifier was lost in up to a fifth
       of the mismatch samples at the slow corners, so the quiescent row
       could not be measured.
     - The transient benches ramp the supply from zero in the initial reset
       instead of starting from an operating point.
     - Row ``iq_mismatch`` with 20 samples at every corner.
     - covered

5 Findings on the first cut and the drawn core
==============================================

The step waveforms of the first cut were read at four corners (L1 to L3),
and the plan for the drawn core, the model and the logic was reviewed
(P1 to P5). The table lists the cases that the drawn core, the model and
the clock generator's logic cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - serious
     - The reset recovery overshoots the settled reset level by 55 to
       75 mV at every corner. At 1.08 V the output stage has little room
       above the reset level, so the peak can clip.
     - Overshoot printed and budgeted at 100 mV, a quarter of the step.
       The range fixture shows the ceiling at the reset level at 1.08 V and
       85 C, so the peak is compressed there and the recovery still
       settles. The ceiling cannot rise without losing the boost (design
       note 14).
     - Row ``reset_overshoot`` at the five corners; ``ceiling_v`` and
       ``headroom_mv`` printed; crossings table.
     - covered
   * - L2
     - serious
     - With the small MIM at ss_cold the integrate phase ends at 0.307 V,
       near the floor of the wide-swing output stage. At the crossing of
       fast hot transistors with the small MIM it ended 3.5 mV below the
       floor.
     - The step bench prints the lowest output of each integrate phase and
       the floor, where the open-loop gain has halved. MN3 shortened from
       6 um to 5 um, which lowers the floor by 10 to 17 mV (design note 15).
     - Rows ``integrate_floor`` (step bench) and ``output_floor`` (range
       bench) at the five corners; crossings table.
     - covered
   * - L3
     - minor
     - The clock generator draws 0.56 uA at ff_hot against its 0.4 uA
       budget.
     - The phi_rst to phi_int chain, which only keeps the phases apart, cut
       to one delay cell (design note 9).
     - Row ``clkgen_current``; rows ``adc_gap`` and ``clkgen_overlap``
       unchanged.
     - covered
   * - P1
     - blocking
     - Once eupslew_bias is drawn every row simulates its extracted GDS, so
       a fault that patches only the schematic either breaks the match of
       schematic and layout or leaves the extraction unchanged.
     - The layout scripts read w, l and ng from the cell's SPICE file, and
       ``replica_like_m3b`` rebuilds the GDS (``build = "make gds"``). The
       bias layout stays clean with the patched M11C (design note 11).
     - Faults check of ``signoff/eupslew.toml``.
     - covered
   * - P2
     - serious
     - The clock generator holds 172 of the 201 transistors of a step run,
       so the amplifier with the model in place of the OTA is hardly cheaper
       than with the transistors, and the fault reruns the bench at every
       corner.
     - One transient a view: ten charges as successive cycles after one
       initial reset for the model, three for the transistors, whose cycles
       carry the check charges and the settling case. ``minutes = 10`` from
       the measured 2.5 minutes a corner.
     - Bench ``model``; its CPU time is recorded with each run.
     - covered
   * - P3
     - serious
     - The kit's Verilog cell models have no delay, so the delay chains take
       no time in Icarus and a fault that only moves a phase across a delay
       is identical to the correct circuit.
     - The bench checks function and the order of events in delta order.
       The gap is held by the transistor bench and the flow's minimum delay.
       The planted logic fault swaps the request gate's pins (design
       note 19).
     - Rows ``logic_bench`` and ``logic_checks``; fault
       ``request_pins_swapped``.
     - covered
   * - P4
     - serious
     - With no register and a loop through both delay chains, OpenSTA cuts
       an arc of its own choosing, and an unconstrained path reads infinite
       slack.
     - ``set_disable_timing`` at both NOR feedback arcs, ``set_min_delay``
       and ``set_max_delay`` on each chain, clk and rst_n timed to the four
       phases, reasons in the SDC. The flow bench fails on a missing or
       infinite slack, on another set of constrained endpoints than the
       six expected and on a loop cut at another arc.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route``.
     - covered
   * - P5
     - serious
     - Extraction is capacitance only and mismatch is not positional, so a
       broken centroid moves no figure. The boost bench probes xota.g3,
       which an extracted netlist names only if the layout labels it.
     - Own row for the extracted inn to out coupling, at most 10 fF. The
       layout fault leaves out the tie row beside the input pair, which
       fails LU.b. Every inner net of the OTA is labelled in its top cell.
     - Row ``inn_out_coupling``; faults ``tie_row_removed`` (DRC) and
       ``tie_row_removed_rules`` (row ``tie_distance`` of
       ``layout/rules.py``) in ``signoff/eupslew_ota.toml``.
     - covered

6 Findings on the model and the netlist labels
==============================================

The model bench's waveforms were read at tt, at a slow 1.32 V -20 C point
and at a fast 1.08 V 85 C point with the small MIM, together with the OTA's
inner nets probed in the same step (W1 to W3). W4 to W6, on the drawn
clock generator and the macro, are in section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W1
     - serious
     - After the slew the model with one lagging mirror node is left with
       four times the transistors' error (10.1 mV against 2.5 mV at 200 ns
       at tt), and it never undershoots, while the transistors undershoot
       by 6.6 mV at ss_cold and 8.7 mV at ff_cold. When the input is back
       within 1.5 mV the mirror gate g4 is still 10 to 39 mV and the NMOS
       mirror gate y1 18 to 61 mV from rest.
     - The model is rebuilt with the OTA's inner nets as states (g3, g4,
       n3, n4, x1, x2, y1 and the tail), each device law and capacitance
       fitted at the corner, and its couplings to the bias nets vrep and
       vcp (design notes, sections 21 and 22). The step bench and the model
       bench print the integrate undershoot of both views.
     - Row ``model_settle`` at five corners; the model bench at every
       crossing (``make crossings``); figure ``undershoot_mv``.
     - open
   * - W2
     - serious
     - The fit stopped at an intermediate supply and temperature (the
       transfer fit missed by 25178%), because it had only run at the five
       locked corners.
     - Each device law is fitted on its own from forced-node sweeps, with
       starting values read from the data. Two intermediate points, ss_mid
       (1.14 V, 10 C) and ff_mid (1.26 V, 55 C), join the crossings.
     - Model bench at the crossings, ``doc/results/crossings.md``.
     - covered
   * - W3
     - minor
     - The characteristics table and the README say "schematic" for rows
       that ran on the extracted OTA and bias generator, because signoff
       names a run after its least-drawn block.
     - The datasheet generator names the blocks of each row's bench that
       ran extracted and those that ran from their schematics, from the
       configuration's layout keys.
     - Datasheet table ``doc/results/characteristics.rst``; tests of the
       labels in ``tests/test_datasheet.py``.
     - covered

7 Findings on the clock generator, the macro and their plan
===========================================================

W4 to W6 came from a reading of the routed clock generator and of a trial
run of signoff's analog checks on it; Q1, Q2 and Q5 from a reading of the
plan to draw the whole amplifier as one macro. Q3 and Q4 came from the same
reading and concern the power-down and the stretch slope.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W4
     - serious
     - The flow's clock generator was 140 um by 140 um (19,600 um2) for 18
       cells of 293 um2, fifteen times the drawn core, mostly fill and
       power ring.
     - A die of 28.8 um by 22.68 um with four rows, Metal1 rails, one
       Metal4 strap for each supply and no ring; the pins at fixed places
       on the top and bottom edges (``flow/clkgen/``).
     - Row ``area`` of ``signoff/eupslew_clkgen.toml``: 653.18 um2 against
       at most 1,000 um2.
     - covered
   * - W5
     - serious
     - The 2 ns gap kept 0.12 ns of slack at the flow's derated fast
       corner and had never been measured on an extracted clock
       generator.
     - The clock generator bench runs on the extracted GDS of the flow at
       the five corners.
     - Row ``adc_gap`` of ``signoff/eupslew_clkgen.toml``, 2.57 ns at
       ff_cold on the extracted block; row ``adc_gap`` of the amplifier
       with all four blocks extracted.
     - covered
   * - W6
     - serious
     - The extraction of the flow's first GDS held 11,718 capacitors for
       110 transistors (power ring, straps and fill), and the clock
       generator bench on it had not finished at tt after 10 minutes;
       every amplifier bench runs that block.
     - The compact floorplan of W4, with the signals on Metal2 and Metal3
       below the straps.
     - The extraction holds 678 capacitors; the step bench at tt with all
       four blocks extracted takes 74 s of CPU time (``signoff sim
       signoff/eupslew.toml step --corner tt``); CI's wall time.
     - covered
   * - Q1
     - blocking
     - ``make gds`` is redrawn for every planted fault in a drawn block.
       With the clock generator's flow inside it, each fault copy would
       rerun the flow on top of its five-corner row.
     - The clock generator's GDS is a file target of its own, remade when
       the hash of ``rtl/``, ``flow/clkgen/`` and the flow script differs
       from the one kept beside it; ``make gds`` redraws the KLayout cells
       and reassembles the macro around the GDS already built.
     - CI's wall time and each configuration's time; the faults of the
       OTA and the feedback block run ``make gds`` without the flow.
     - covered
   * - Q2
     - serious
     - A committed file of wire capacitances taken from the macro's
       extraction would be extraction output, and would go stale: a
       layout change or a layout fault would never reach the rows.
     - ``eupslew/wires.py`` writes the top-level wire loads into
       ``build/wires/`` at build time from the extractions of the macro
       and of its four blocks, and the benches include that file.
       ``eupslew_csa.spice`` holds only the four block instances.
     - The macro's LVS in ``signoff/eupslew_csa.toml``; the generator's
       tests in ``tests/test_wires.py``.
     - covered
   * - Q5
     - minor
     - Asking every row's view to read "extracted" contradicts the
       specification, which marks nonlinearity as a model figure and has
       logic and flow rows.
     - Each row names what it ran on: extracted, model, model against
       extracted, Icarus or flow.
     - The README's table and the datasheet's table.
     - covered
   * - Q3
     - serious
     - "pd forces phi_int low at once" and "no phi_int pulse at pd's entry
       or exit" contradict each other. pd rising in an integrate phase
       would cut it short and the ADC would sample an unsettled output,
       and pd falling with clk low would start a short phase. The
       zero-delay Icarus bench cannot show the race.
     - pd is taken only in a reset phase, by a flip-flop clocked by the
       reset request (clk high or rst_n low) and cleared by rst_n, whose
       output keeps the reset phase requested. It changes only while the
       reset phase is already requested, and after it falls a whole
       clk-high reset phase passes before the next integrate phase.
     - Rows ``pd_phases_cut``, ``pd_phases_missing``, ``pd_phases_whole``,
       ``pd_rst_glitches``, ``pd_held`` and ``pd_sleep_timing`` of the
       transistor bench ``clkgen_pd``, which sweeps pd's edges across clk
       in one transient at the five corners on the extracted clock
       generator; the Icarus bench for the order of events (row
       ``logic_bench``); rows ``pd_supply``, ``pd_output`` and ``wake_up``
       of the bench ``powerdown``.
     - covered
   * - Q4
     - serious
     - The stretch slope work required the model to meet model_settle,
       which the model work may leave pending after three attempts, so
       the stretch could never finish.
     - The model, refitted with the power-down switches on the mirror
       gates, meets model_settle or, where that row stands pending, its
       settle error gets no worse at any corner.
     - Row ``model_settle`` of ``signoff run signoff/eupslew.toml`` on
       4e29a1b against the run of c919869 (design notes, section 31). The
       error is smaller at tt, ss_hot and ff_hot and larger at ss_cold
       (22.4 % to 69.7 %) and ff_cold (53.7 % to 80.3 %), so the condition
       is not met at the cold corners.
     - open

8 Findings on the model as a fast view
======================================

M1 to M5 came from a reading of the plan to run the long records on the
model, against the landed model, fit and clock generator. Nothing was
simulated in that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 22 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - M1
     - serious
     - The kit's cell models have zero delay and the bridges only shape
       edges, so a logic view would release phi_int falling and phi_rst
       rising at the same instant, the gap code would read 0 ns, and a
       check that the phases never overlap would pass on coincident edges.
     - The logic view is made of XSPICE gates, one a kit cell, each with
       the rise and fall delay of the kit's Liberty at its load and input
       transition (``eupslew/logic_view.py``).
     - Rows ``fast_view_gap`` and ``fast_view_gap_b`` of the model bench at
       the five corners in CI (2.40 ns and 2.36 ns at ff_cold and ff_hot,
       ``signoff sim signoff/eupslew.toml model`` on b96a62a), the same rows
       of each long record, and the logic view's own testbench in
       ``tests/test_logic_view.py``.
     - covered
   * - M2
     - serious
     - At 20 times the transistor rate a 1024-cycle spectrum would take
       848 s on one thread plus the fit, over the 15-minute target, and a
       speed read as wall time would hide the Icarus route's own thread.
     - The spectrum runs as eight segments of 128 cycles side by side, each
       after its own initial reset. The speed is each run's own CPU time
       (user plus system, from ``os.wait4``) per simulated microsecond,
       both runs of the same deck side by side.
     - ``make speed`` on 926c588: 24.1 times the transistors, 0.153 s per
       simulated microsecond (row ``fast_view_speed``). ``make spectrum``
       on 3d07649 in 135 s and ``make linearity`` on 2e3a5e2 in 200 s of
       wall time, fits included.
     - covered
   * - M3
     - serious
     - The fast view was compared only at tt and only within the 0.2 % of
       model_step, the whole nonlinearity limit.
     - Both views run the model bench's ten charges at each corner that a
       long record runs, held within 0.02 % of the span in each step and
       in the nonlinearity.
     - Rows ``fast_view_step`` and ``fast_view_nonlinearity`` of the model
       bench at the five corners in CI (0.0016 % and 0.0004 % at worst),
       and the same rows of ``make linearity`` and ``make spectrum``.
     - covered
   * - M4
     - serious
     - The sampler, the integral nonlinearity, the spectrum, the speed
       ratio and the grid had no tests, and the cycle code stops on a
       ramp's zero-charge cycle.
     - ``eupslew/records.py`` finds the cycles from phi_int alone and
       holds the sampler, the linearity, the spectrum and the speed ratio.
     - ``tests/test_records.py`` (known answers, both orders of H2 and H3,
       a swapped phase, the ratio the wrong way round, truncated raw files)
       and ``tests/test_long_records.py`` (the record plans, the grid
       table, the fast view without its logic view); ``tests/test_model.py``
       for the bounds.
     - covered
   * - M5
     - serious
     - The optimiser reports success with a parameter on a bound, the
       output conductance could turn negative with each parameter in its
       range, and ngspice carries on after "out of bounds".
     - Every fitted parameter is bounded as in the module's ``from``
       clauses, the conductance is fitted at both ends of the window at
       zero or above, a grid point passes only on the model's own check
       with its parameters on a bound listed, and the bench fails on "out
       of bounds" (design notes, section 32).
     - ``make model-grid`` on b96a62a (``doc/results/model_grid.md``): 30
       of 30 points pass; ``tests/test_model.py``.
     - covered
