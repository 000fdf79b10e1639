# Test cases

`rc_charge.sp` is a 10 ns RC charge that ngspice writes once in its binary and once in its ASCII raw format, followed by an AC sweep of the same low-pass written both ways as complex plots. The tests run it, compare both files with the analytic charge, and cut broken inputs from them at test time: binary output cut after 20 points and half of the next one, ASCII output cut inside point 21 with two of its three values, and the first five ASCII points with the variable count written as a word. Each broken file must make `python3 -m eupslew.measure` fail. No raw file is committed.

`rules_cases.py` draws small GDS cases for `layout/rules.py` into the test's temporary folder. An N+ strip ends 19.9 um and 20.1 um from a long substrate tie, and an n-well beyond it holds a p+ area and an n-tap that must not count. A small N+ box lies 19.9 um from a square tie along a 30 degree line, which an octagon-sized tie would read short. Each spacing rule is drawn just under and just over its limit (0.01 um on Metal1 to Metal5, 0.05 um on the 10 um tier and 0.1 um on TopMetal2), with the wide line once on the left and once on the right of a narrow neighbour. A 0.9 um run on Metal1 and Metal2, a 9.5 um run on the 10 um tier, a 48 um run on TopMetal2 and a 0.28 um wide Metal1 line must not count, while a 0.21 um notch in a U-shaped Metal1 polygon must. Every metal case also holds an N+ area 2 um from a tie, because the script refuses a layout without either. A missing or unreadable file, a file without cells or shapes, a file with two top cells and layouts without N+ area or without a tie must make the script fail. No GDS file is committed.

`coupling.spice` is a short netlist in the form that the extraction writes, with 2.05 fF between inn and out of `eupslew_ota` in three capacitors (1.5 fF, 250 aF and 0.3e-15 F, in both node orders and both letter cases) and a 1 pF capacitor between the same net names in another cell, which must not count. The tests also garble one value, ask for a cell or a net that is not there, and give a missing and an empty file, each of which must make `python3 -m eupslew.coupling` fail. The synthetic step waveforms of `tests/synthetic.py` carry the range fixture's current, with a floor and a ceiling where the output conductance doubles, and an optional overshoot of the reset recovery. A cycle can also carry an undershoot of the integrate phase, a dip of the output centred 500 ns after the excitation edge and 60 ns wide.

The model fit is tested on characterisations of the compiled model itself with known parameters, those of a fit of the extracted OTA at tt. `tests/test_model.py` runs the bench's own characterisation decks on it, with `model_header.spice` in place of the kit's header (1.2 V, vcm 0.75 V, 27 C) and `ideal_bias.spice` in place of the extracted bias generator. That bias generator is a set of ideal sources at the bias levels of the typical corner, each behind 1 kOhm so that the held deck can force the bias nets too. The fit must recover the known parameters, and a model with the mirror gate capacitance halved or the input pair current doubled must be told apart (the halved gate also by the step current of the model check). The halved gate capacitance must come out halved, and the fitted mirror gate capacitance must lie within 5% of the known one at every gate level. A run with every net of the model forced compares the compiled model's currents with the equations of the fit. The tests also delete each kind of raw file, truncate one, drop a vector, garble a value in an ASCII copy, exchange the two gate currents of the pair sweep (a swapped input polarity) and flip the sign of the output sweep. No raw file is committed.

`wires/` holds a small top level, written by hand, (`schematic.spice`: `blocka` from in to mid, then `blockb` from mid to out) with an extraction of each block and of the whole macro, written by hand in the form that Magic writes. The macro holds 2 fF more than `blocka` on in, 0.7 fF from in to out that no block holds, 2.5 fF more on the top-level net mid than the two blocks together, and 0.4 fF from mid to the inner net n1 of `xa`, of which `blocka` itself holds 0.1 fF, so 0.3 fF goes from mid to vss. out holds the same in the macro as in `blockb` and gets no load, and the 10 fF between the supplies is left out. The tests raise the capacitance of out in `blockb` by 0.4 fF, which must read as shielding and give no load, and by 1 fF, which must fail; they also drop the net mid from the macro, take a port from `blocka`, delete a block's and the macro's extraction, garble a value and rename the macro's subcircuit, each of which must make `python3 -m eupslew.wires` fail without writing its output. The generated deck must load in ngspice and give the known charge.

`psrr_curves.sp` writes an AC plot in the form of the psrr bench, with two supply gains that are known low-passes: 0.025 with a pole at 200 kHz as `supply_gain_high` and 0.02 with a pole at 1 MHz as `supply_gain_low`, so the worse of the two changes sides near 155 kHz. The tests run it, check the worse curve against the analytic one, draw the plot of five corners from copies of it, and must fail on a missing corner and on a file without `supply_gain_high`. No raw file is committed.

The clock generator's power-down bench is tested on waveforms that `tests/synthetic.py` draws from a list of power-downs, each entered and left at a clk rise: a 200 ns clock, sleep and sleep_b, and phases that follow clk with fixed lags. Faults are drawn into them one at a time: an integrate phase that ends mid-phase, one that starts 30 ns late, one left out, one that runs in power-down, a 1 ns dip of phi_rst to half the supply in power-down, in a reset phase and as rst_n falls, and sleep edges 12 ns to 40 ns late. rst_n falling in power-down must read clean. A truncated binary copy, an ASCII copy with one garbled value, a copy without sleep_b and a missing file must make `python3 -m eupslew.measure clkgen_pd` fail. No raw file is committed.

The long-record measures of `eupslew/records.py` are tested on records drawn in the test. The step waveforms of `tests/synthetic.py` carry steps of 0.1 V, 0.25 V and 0.4 V, and a ramp of five charges from zero has its excitation removed, so the cycles must be found on phi_int alone. An output that rises at 0.1 V/us under phi_int edges lying between the points of a 0.3 ns grid checks the interpolation at the crossings. The phase is also inverted (phi_int_b in place of phi_int), started inside the hysteresis band and cut off by the run end, and the record is cut inside its data in both raw formats and halved into a shorter whole file. The least-squares line of a parabolic bow is derived in the test for 3, 5, 9 and 65 equally spaced charges. The spectra are coherent sines on a DC offset with harmonics at known levels, two of which fold in 64 samples. The speed helper runs two short Python children side by side, one of which spends its CPU time in a second thread. No raw file is committed.

The clock generator's logic view is generated from the real netlist and the kit's Liberty files into the test's temporary folder, where `clkgen_logic_tb.sp` runs each process at its own supply (tt 1.20 V, ss 1.08 V, ff 1.32 V). The bench drives a 250 kHz clock with 1 ns edges through 1 kOhm, holds rst_n low for the first 3 us and raises pd from 19 us to 23 us, so six integrate phases run and the clock rises at 20.5 us and 24.5 us enter and leave power-down. Every gap from phi_int falling to phi_rst rising and to phi_rst_b falling must be at least 2 ns. `clkgen_unknown_cell.spice` holds a kit cell that the view does not map (sg13g2_xnor2_1), `clkgen_unparsed_line.spice` a resistor among the cells, and `liberty_typical_only/` a one-cell Liberty file, written by hand, under the typical file's name and no slow or fast file. Each must make `python3 -m eupslew.logic_view` fail without writing a view, as must the one-cell file copied under all three names, which lacks the used cells, and a PDK_ROOT of nokit.
