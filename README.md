# eupslew

eupslew is a charge-sensitive amplifier IP on IHP SG13G2 for the capacitive-sensing front end of a low-power microcontroller. A 0.4 pC sensor packet is integrated on a 1 pF feedback capacitor, and the output falls by 0.4 V on the 10 pF sampling capacitor of the SAR ADC, settled to 1 mV within 1.5 us, from a 1.2 V supply at under 50 uW.

The OTA is a recycling folded cascode with NMOS inputs. Its 3:1 PMOS recycling mirrors are biased at the edge of triode by a replica of the mirror input stack, so a large input drives the mirror input into triode and the output device carries several times its rest current, while the quiescent current stays close to class A. Everything else is plain: a bias generator fed by a 1 uA reference, a MIM feedback capacitor with a CMOS reset switch and half-size dummies, and a non-overlapping clock generator built from the kit's standard cells.

## Block diagram

```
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
```

The top level `eupslew_csa` has the pins below.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 1 uA bias reference flowing into the pin, drawn from vdd |
| vcm | input | input and reset level, 0.75 V |
| in | inout | sensor node (inverting input and feedback capacitor) |
| out | output | amplifier output to the ADC sampling capacitor |
| clk | input | 250 kHz clock, high for the reset phase |
| rst_n | input | asynchronous reset, low holds the reset switch closed |
| phi_int | output | integrate phase; the ADC samples on its falling edge |

## Operation

The clock is 250 kHz with a 50% duty cycle. While clk is high the reset switch shorts out to in, and the output returns to the reset level (vcm plus the OTA offset and the switch pedestal). When clk falls the switch opens first, phi_int rises after the non-overlap gap, and the sensor driver raises the excitation by 0.2 V 50 ns after the clock edge, which injects 0.4 pC and steps the output down by 0.4 V. When clk rises phi_int falls first and the ADC samples. phi_rst rises at least 2 ns later at every corner, so the ADC's aperture delay, from the fall of phi_int at its pin to the opening of its sampling switch, must stay below 2 ns. The sensor driver must be timed from clk, never from phi_int, and must hold its level until the reset switch has closed. The benches return the excitation to zero 1 us after the clock rise. rst_n low holds the reset phase whatever clk does.

## Results

The figures below are the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless a corner is named. The OTA and the bias generator are drawn, and every bench simulates their extracted layouts (capacitance only), while the feedback block and the clock generator are simulated from their schematics with estimated wire loads. Every figure comes from the run `signoff run signoff/eupslew.toml` of 2026-12-24 on the tree of this landing (report in `build/signoff/eupslew/report.json`). signoff's own tables say "schematic" for these rows, because the clock generator and the switch are still schematics. The mismatch figures of the step bench come from `make mismatch-step` on the same tree, with the extracted core, and are kept in `doc/results/mismatch_step.md`.

| figure | limit | result | where | view |
|---|---|---|---|---|
| average supply power | at most 50 uW | 40.6 uW | tt | extracted core |
| peak slope of the integrate step | at least 2 V/us | 3.48 V/us | ss_hot | extracted core |
| peak slope of the reset recovery | at least 2 V/us | 3.65 V/us | tt | extracted core |
| settling to 1 mV | at most 1500 ns | 551 ns | ss_hot | extracted core |
| reset recovery error | at most 1 mV | 0.0013 mV | ss_hot | extracted core |
| output step | 390 to 410 mV at tt | 398.7 mV | tt | extracted core |
| output step over the MIM tolerance | 355 to 450 mV | 362.6 to 442.9 mV | ff_hot, ss_cold | extracted core |
| first step after a supply ramp | at most 1 mV | 0.0003 mV | ss_hot | extracted core |
| integrate-loop phase margin | at least 60 deg | 83.7 deg | ff_hot | extracted core |
| reset-loop phase margin | at least 45 deg | 69.1 deg | ff_hot | extracted core |
| output noise, 1 kHz to 10 MHz (.noise estimate) | at most 500 uV | 179 uV | ss_hot | extracted core |
| quiescent current, nominal | for reference | 31.6 uA | tt | extracted core |
| quiescent current under mismatch, 20 seeds | at most 83.3 uA, and twice the nominal | 41.7 uA (1.32 times nominal) | ff_hot | extracted core |
| peak slopes under mismatch, 20 seeds | at least 2 V/us | 3.22 V/us fall, 3.51 V/us rise | ss_hot | extracted core |
| settling under mismatch, 20 seeds | at most 1500 ns | 641 ns | ss_hot | extracted core |
| charge-gain nonlinearity | at most 0.2% | not measured | | model not built |
| model settling against transistors | within 15% | not measured | | model not built |

The stretch rows are printed and gate nothing: the peak slopes miss the 4 V/us stretch (3.48 V/us falling at ss_hot), and the settling meets the 0.8 us stretch. The design's own budget rows are in `signoff/eupslew.toml`. The ones added with the drawn core are listed below, from the same run.

| own row | limit | result | where |
|---|---|---|---|
| overshoot of the reset recovery | at most 100 mV | 74.4 mV | ff_hot |
| lowest integrate output above the output floor | at least 0 mV | 34.0 mV | ss_hot |
| output floor (open-loop gain halved) | at most 0.30 V | 0.294 V | ff_hot |
| clock generator current | at most 0.4 uA | 0.370 uA | ff_hot |

Every row not met or not built stands in `signoff/pending` with its reason. Each block's shortest bench and the step bench were also run once at the crossings of the ranges (slow and cold at 1.32 V, fast and hot at 1.08 V with the MIM at both ends, and the passives against the transistors). Their table is in `doc/results/crossings.md`, made by `make crossings`. Every binding row holds there but the two that apply at tt alone (power and the typical step), and the slowest settling is 463 ns (fast and hot at 1.08 V with the small MIM), under the 551 ns of ss_hot. The first crossing run found the integrate phase 3.5 mV below the output floor with fast hot transistors and the small MIM, which was mended in the bias generator (design notes, section 15) and is held since by the row on the output floor. At 1.08 V and 85 C the reset recovery peaks 35 to 50 mV above the ceiling of the output range and is compressed there, while it still settles within 200 ns (design notes, section 14).

## Layout

The OTA and the bias generator are drawn by the KLayout scripts `layout/eupslew_ota.py` and `layout/eupslew_bias.py`, which place the kit's PCells and read every device size from the cell's SPICE file. The input pair is drawn as two common-centroid groups (M1A M2A M2A M1A and M1B M2B M2B M1B), the recycling mirrors as A A A B B A A A with end dummies, and M9/M10, M5/M6 and M7/M8 interdigitated. `make gds` writes `build/gds/CELL.gds`, and `make plots` the pictures `doc/layout_eupslew_ota.png` and `doc/layout_eupslew_bias.png`. The areas and wiring capacitances below are signoff's figures from `signoff run signoff/eupslew_ota.toml` and `signoff run signoff/eupslew_bias.toml` of 2026-12-24, which pass DRC, LVS, extraction and each block's own rows.

| block | area | wiring capacitance | block rows |
|---|---|---|---|
| eupslew_ota | 1026 um2 (44.0 um by 23.3 um) | 105 fF | sunk current at 94 mV 42.9 uA (at least 30), inn to out coupling 0 fF (at most 10), tie distance 6.1 um (at most 20) |
| eupslew_bias | 302 um2 | 17.7 fF | supply current 2.88 uA (at most 3), vrep 0.416 V (at least 0.1), tie distance 13.0 um (at most 20) |
| core, both blocks | 1328 um2 (0.0013 mm2) against 0.01 mm2 | | |

`layout/rules.py` measures two of the kit's rules on the GDS as well: the largest distance from N+ active outside an n-well to a substrate tie (LU.b, at most 20 um) and the least space beside wide metal on Metal1 to TopMetal2. Its figures are rows of both block configurations.

## Building and testing

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the pinned packages of `requirements.txt`, GNU make, and `signoff`, the sign-off command of this project's workplace. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

The whole amplifier runs at the typical corner and prints its figures with

    make typical

The tests (the layout from its scripts, the pytest suite of the measurements and the rule script, then `signoff run` on every configuration in `signoff/`) run with

    make test

`make corners` runs the step bench at the five corners, `make boost` the OTA's large-signal bench, `make crossings` each block's shortest bench and the step bench at the crossings (about 2 minutes on 8 cores), and `make mismatch-step` the step bench with 20 fixed mismatch seeds at ff_hot, ss_hot and ss_cold, which takes about 20 minutes on 4 cores and is kept out of CI. KLayout, with the kit's PCell library under `$PDK_ROOT`, draws the layout.

## Repository

| folder | content |
|---|---|
| `cells/` | one hand-written subcircuit a block, the top level `eupslew_csa` and the estimated wire loads between the blocks |
| `benches/` | ngspice decks: step, startup, loop, noise, quiescent, boost (OTA output current and mirror gain), range (output floor and ceiling), bias, clkgen, fb |
| `layout/` | KLayout scripts of the drawn blocks, their shared helpers, the rule script and the picture generator |
| `eupslew/` | the Python measurement of the step, start-up and range benches, and the coupling figure of an extracted netlist |
| `tests/` | pytest suite of the measurements and the rule script, its inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the amplifier and of each drawn block, the locked limits and the pending list |
| `flow/` | the mismatch and crossing configurations of the step bench and the crossing table's generator |
| `doc/` | design review, design notes, layout pictures and recorded results |
