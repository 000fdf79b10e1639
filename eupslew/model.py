# ==============================================================================
# model.py  OTA model fit from block simulations, and the model bench
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from eupslew.measure import (MeasureError, checked_cycles, cycle_figures, find_edges,
                             format_figure, initial_level, measuring)
from eupslew.raw import RawError, read_raw

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------

# The model sweeps ten charges after one initial reset. The transistor run
# carries three of them, the last being the full-scale packet whose settling
# both views are compared on.
MODEL_CHARGES_FC      = [40 * step for step in range(1, 11)]
TRANSISTOR_CHARGES_FC = [40, 200, 400]
SPAN               = 0.4        # V, the specified output step
INITIAL_RESET      = 3e-6
EXCITATION_DELAY   = 50e-9      # after the clock falls
EXCITATION_HOLD    = 1e-6       # after the clock rises, inside the reset phase
EDGE               = 2e-9

# Characterisation
TRANSFER_LEVELS    = [0.40, 0.55, 0.75]     # output levels of the transfer sweeps (V)
TRANSFER_REACH     = 0.30                   # differential input either side of zero (V)
AC_LEVEL           = 0.55                   # output level of the AC runs (V)
RANGE_MARGIN       = 0.05                   # output sweep stops this far inside the rails (V)
FIT_BAND           = 30e6                   # highest frequency of the pole and zero fit (Hz)
STEP_INPUTS        = [0.1, -0.1]            # steps of inn from vcm in the transient run (V)
STEP_HOLD          = 400e-9                 # each step and each return held this long (s)
STEP_GRID          = 0.1e-9                 # integration step of the mirror node (s)
OUTPUT_BELOW       = 0.50                   # the output range used, below vcm (V)
OUTPUT_ABOVE       = 0.10                   # and above it (V)
RANGE_CURRENT      = 1e-6                   # output sweep points this far from the middle's current are not fitted (A)
SMOOTHING          = 1e-9                   # rounds the magnitude of the drive at zero (A)
ROUNDING_INPUT     = 1e-9                   # rounds the powers of the input at zero (V)
ROUNDING_CURRENT   = 1e-15                  # rounds the powers of the drive at zero (A)

# Fit acceptance: largest residual against the largest current of the curve
TRANSFER_RESIDUAL  = 0.05
OUTPUT_RESIDUAL    = 0.05
DYNAMIC_RESIDUAL   = 0.10
STEP_RESIDUAL      = 0.10                   # rms, against the largest current of the step run


class ModelError(Exception):
    """A characterisation that cannot be fitted or a bench run that cannot be measured."""


# ------------------------------------------------------------------------------
# Model equations, as in model/eupslew_ota.va
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    gm:            float
    isource:       float
    isink:         float
    vboost_source: float
    vboost_sink:   float
    boost_power:   float
    sharpness:     float
    gtail:         float
    voffset:       float
    gdrive:        float
    vmid:          float
    imid:          float
    gout:          float
    gout_slope:    float
    gfloor:        float
    vfloor:        float
    sfloor:        float
    gceiling:      float
    vceiling:      float
    sceiling:      float
    cin:           float
    cinout:        float
    cout:          float
    fpole:         float
    fzero:         float
    vslow:         float
    iquiescent:    float

    def card(self, name="ota_fit"):
        """ngspice .model line of the compiled Verilog-A module."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}"
                          for field in fields(self))
        return (f".model {name} eupslew_ota_va "
                f"smoothing={SMOOTHING:g} rounding_input={ROUNDING_INPUT:g} "
                f"rounding_current={ROUNDING_CURRENT:g} {values}")


def drive_current(vid, gm, isource, isink, vboost_source, vboost_sink, boost_power, sharpness,
                  gtail, voffset):
    """Output current for a differential input, positive when sourced into out."""
    x = np.asarray(vid, dtype=float) - voffset
    limit = np.where(x >= 0, isource, isink)
    vboost = np.where(x >= 0, vboost_source, vboost_sink)
    boosted = gm * x * (1 + (np.sqrt(x ** 2 + ROUNDING_INPUT ** 2) / vboost) ** boost_power)
    saturation = (np.sqrt(boosted ** 2 + ROUNDING_CURRENT ** 2) / limit) ** sharpness
    return boosted / (1 + saturation) ** (1 / sharpness) + gtail * x


def output_drive(drive, vout, vmid, gdrive):
    """Drive current at the output, less the output conductance that grows with it."""
    drive = np.asarray(drive, dtype=float)
    magnitude = np.sqrt(drive ** 2 + SMOOTHING ** 2)
    return drive - gdrive * magnitude * (np.asarray(vout, dtype=float) - vmid)


def level_current(vout, vmid, imid, gout, gout_slope, gfloor, vfloor, sfloor, gceiling,
                  vceiling, sceiling):
    """Output current with no input against the output level, positive when sourced."""
    v = np.asarray(vout, dtype=float)
    return (imid - (gout + 0.5 * gout_slope * (v - vmid)) * (v - vmid)
            + gfloor * sfloor * np.logaddexp(0, (vfloor - v) / sfloor)
            - gceiling * sceiling * np.logaddexp(0, (v - vceiling) / sceiling))


def transconductance(frequency, gm, fpole, fzero):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gm * (1 + s / (2 * np.pi * fzero)) / (1 + s / (2 * np.pi * fpole))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

DRIVE_NAMES = ["gm", "isource", "isink", "vboost_source", "vboost_sink", "boost_power",
               "sharpness", "gtail", "voffset"]
LEVEL_NAMES = ["imid", "gout", "gout_slope", "gfloor", "vfloor", "sfloor", "gceiling",
               "vceiling", "sceiling"]


def residual_share(measured, fitted):
    return float(np.max(np.abs(measured - fitted)) / np.max(np.abs(measured)))


def fit_level(vout, current, window):
    """Output current against output level at zero input, floor and ceiling included.

    The fit is judged inside window, the output levels that the amplifier uses.
    """
    vout, current = np.asarray(vout, float), np.asarray(current, float)
    if vout.size < 20 or not np.all(np.diff(vout) > 0):
        raise ModelError("the output sweep must rise through at least 20 points")
    if not current[0] > 0 > current[-1]:
        raise ModelError(f"the output current does not fall from sourced to sunk across the "
                         f"output range ({current[0] * 1e9:.1f} nA to {current[-1] * 1e9:.1f} nA)")

    vmid = 0.5 * (vout[0] + vout[-1])
    inside = np.abs(current - np.interp(vmid, vout, current)) <= RANGE_CURRENT
    vout, current = vout[inside], current[inside]
    middle = np.abs(vout - vmid) <= 0.25 * (vout[-1] - vout[0])
    slope, intercept = np.polyfit(vout[middle] - vmid, current[middle], 1)
    if slope >= 0:
        raise ModelError(f"the output conductance is not positive ({-slope * 1e6:.3g} uS)")

    start = [intercept, -slope, 0.0, -20 * slope, vout[0] + 0.1, 0.05, -20 * slope,
             vout[-1] - 0.1, 0.05]
    lower = [-np.inf, 0, -np.inf, 0, vout[0] - 0.5, 5e-3, 0, vmid, 5e-3]
    upper = [np.inf, np.inf, np.inf, np.inf, vmid, 0.5, np.inf, vout[-1] + 0.5, 0.5]
    scale = np.abs(current) + 0.1 * np.abs(current).max()

    def error(values):
        return (level_current(vout, vmid, *values) - current) / scale

    # The knees can lie anywhere in the outer halves of the sweep, so the fit
    # starts from several of them and keeps the best.
    best = None
    for floor in np.linspace(vout[0], 0.5 * (vout[0] + vmid), 4):
        for ceiling in np.linspace(vout[-1], 0.5 * (vout[-1] + vmid), 4):
            start[4], start[7] = floor, ceiling
            result = least_squares(error, start, bounds=(lower, upper), x_scale="jac",
                                   max_nfev=2000)
            if best is None or result.cost < best.cost:
                best = result
    result = best
    fitted = dict(zip(LEVEL_NAMES, result.x), vmid=vmid)
    used = (vout >= window[0]) & (vout <= window[1])
    if used.sum() < 20:
        raise ModelError(f"the output sweep has too few points from {window[0]:.3g} V to "
                         f"{window[1]:.3g} V")
    share = residual_share(current[used], level_current(vout[used], vmid, *result.x))
    if share > OUTPUT_RESIDUAL:
        raise ModelError(f"the output current fit misses by {share * 100:.1f}% of its range "
                         f"from {window[0]:.3g} V to {window[1]:.3g} V")
    return fitted


def fit_drive(vid, currents, levels, vmid):
    """Output current against differential input, one trace an output level, level current removed."""
    vid = np.asarray(vid, float)
    traces = [np.asarray(trace, float) for trace in currents]
    if vid.size < 20 or not np.all(np.diff(vid) > 0):
        raise ModelError("the transfer sweep must rise through at least 20 points")
    if not traces or any(trace.shape != vid.shape for trace in traces):
        raise ModelError("every transfer trace must have one current a point of the sweep")
    if len(levels) != len(traces):
        raise ModelError("every transfer trace must have its output level")
    current = np.mean(traces, axis=0)

    centre = np.abs(vid) <= 0.01
    if centre.sum() < 5:
        raise ModelError("the transfer sweep has too few points within 10 mV of zero input")
    slope = np.polyfit(vid[centre], current[centre], 3)[-2]
    if slope <= 0:
        raise ModelError(f"the output current falls as the differential input rises "
                         f"(slope {slope * 1e6:.3g} uS): the input polarity is swapped")
    if not current[-1] > 0 > current[0]:
        raise ModelError("the transfer sweep does not reach both sourcing and sinking")

    # The slope through zero is held, because it sets the linear settling, and
    # the large-signal shape is fitted around it. It is gm and gtail together.
    start = [current[-1], -current[0], 0.1, 0.1, 2.0, 2.0, 0.0, 0.0, 0.0]
    lower = [1e-9, 1e-9, 1e-3, 1e-3, 1.0, 1.0, 0, -0.05, -10]
    upper = [np.inf, np.inf, 10, 10, 8.0, 20.0, 0.5 * slope, 0.05, 10]
    scale = np.abs(current).max()

    def predicted(values, level):
        gtail = values[6]
        drive = drive_current(vid, slope - gtail, *values[:-1])
        return output_drive(drive, level, vmid, values[-1])

    def error(values):
        return np.concatenate([(predicted(values, level) - trace) / scale
                               for level, trace in zip(levels, traces)])

    result = least_squares(error, start, bounds=(lower, upper), x_scale="jac", max_nfev=8000)
    fitted = dict(zip(DRIVE_NAMES[1:] + ["gdrive"], result.x), gm=slope - result.x[6])
    share = max(residual_share(trace, predicted(result.x, level))
                for level, trace in zip(levels, traces))
    if share > TRANSFER_RESIDUAL:
        raise ModelError(f"the transfer fit misses by {share * 100:.1f}% of the largest current")
    return fitted


def fit_dynamics(frequency, input_out, input_inn, output_out, output_inn, slope):
    """Pole, zero and capacitances from the two AC runs with the output held, against the DC slope.

    input_*: currents into the sources with inn driven (inp and out held);
    output_*: the same with out driven (inp and inn held).
    """
    frequency = np.asarray(frequency, float)
    if frequency.size < 10 or not np.all(np.diff(frequency) > 0):
        raise ModelError("the AC sweep must rise through at least 10 frequencies")
    omega = 2 * np.pi * frequency
    low = frequency <= frequency[0] * 10

    # Driven out: the inn source takes the inn to out coupling alone
    cinout = float(np.median(output_inn[low].imag / omega[low]))
    if cinout < 0:
        raise ModelError(f"the inn to out capacitance reads negative ({cinout * 1e15:.3g} fF)")

    # Driven inn: the output source takes -Gm and the same coupling
    measured = -(np.asarray(input_out) - 1j * omega * cinout)
    if np.median(measured[low].real) <= 0:
        raise ModelError("the AC output current has the wrong sign for a driven inn")
    gm_ac = float(np.median(measured[low].real))
    if abs(gm_ac / slope - 1) > 0.1:
        raise ModelError(f"the AC transconductance {gm_ac * 1e6:.4g} uS differs from the DC "
                         f"slope {slope * 1e6:.4g} uS by more than 10%")

    band = frequency <= FIT_BAND
    shape = measured[band] / gm_ac

    def error(values):
        fitted = transconductance(frequency[band], 1.0, *np.exp(values))
        difference = fitted - shape
        return np.concatenate([difference.real, difference.imag])

    start = np.log([1e7, 1e9])
    result = least_squares(error, start, bounds=(np.log([1e5, 1e6]), np.log([1e10, 1e13])))
    fpole, fzero = np.exp(result.x)
    share = float(np.max(np.abs(transconductance(frequency[band], 1.0, fpole, fzero) - shape)))
    if share > DYNAMIC_RESIDUAL:
        raise ModelError(f"the pole and zero fit misses by {share * 100:.1f}% of gm")

    cin = float(np.median(-np.asarray(input_inn)[low].imag / omega[low])) - cinout
    cout = float(np.median(-np.asarray(output_out)[low].imag / omega[low])) - cinout
    if cin < 0 or cout < 0:
        raise ModelError(f"a capacitance reads negative (cin {cin * 1e15:.3g} fF, "
                         f"cout {cout * 1e15:.3g} fF)")
    return {"cin": cin, "cinout": cinout, "cout": cout, "fpole": float(fpole),
            "fzero": float(fzero)}


def mirror_node(time, vid, fpole, vslow):
    """The model's mirror node for an input waveform, on a uniform grid.

    It follows the input with the pole fpole near rest and slows by
    1 + (node/vslow)^2 as it swings into the boost.
    """
    grid = np.arange(time[0], time[-1], STEP_GRID)
    inputs = np.interp(grid, time, vid)
    node = np.empty_like(inputs)
    state = inputs[0]
    for index, target in enumerate(inputs):
        node[index] = state
        rate = 2 * np.pi * fpole / (1 + (state / vslow) ** 2)
        state += (1 - np.exp(-rate * STEP_GRID)) * (target - state)
    return grid, inputs, node


def step_response(time, vid, drive, fpole, fzero, vslow):
    """Drive current of the model for an input waveform, before the output stage."""
    grid, inputs, node = mirror_node(time, vid, fpole, vslow)
    lagged = drive(node)
    return np.interp(time, grid, lagged + (fpole / fzero) * (drive(inputs) - lagged))


def fit_slowing(time, vid, current, drive, output, fpole, fzero):
    """Swing at which the mirror node slows, from the output current of large input steps.

    drive is the static drive curve, output what the output stage makes of it.
    """
    time, vid, current = (np.asarray(values, float) for values in (time, vid, current))
    if time.size < 100 or not np.all(np.diff(time) > 0):
        raise ModelError("the step run must rise through at least 100 time points")
    if np.ptp(vid) < 0.5 * np.ptp(STEP_INPUTS):
        raise ModelError(f"the input of the step run swings only {np.ptp(vid) * 1e3:.1f} mV")
    scale = np.abs(current).max()

    def error(values):
        response = step_response(time, vid, drive, fpole, fzero, np.exp(values[0]))
        return (output(response) - current) / scale

    result = least_squares(error, [np.log(0.05)], bounds=([np.log(1e-3)], [np.log(10.0)]),
                           diff_step=1e-3)
    share = float(np.sqrt(np.mean(error(result.x) ** 2)))
    if share > STEP_RESIDUAL:
        raise ModelError(f"the step run fit misses by {share * 100:.1f}% rms of its largest "
                         f"current")
    return {"vslow": float(np.exp(result.x[0]))}


# ------------------------------------------------------------------------------
# Characterisation run
# ------------------------------------------------------------------------------

CHARACTERISATION = """eupslew OTA characterisation
.include {header}
.include {netlist}

vsup     vdd      0  {{vdd}}
vsup_ota vdd_ota  0  {{vdd}}
iiref    vdd      iref  1u
vinp     inp      0  dc {{vcm}}
vinn     inn      0  dc {{vcm}} ac 1 pwl({steps})
xbias    vdd 0 iref vbn vcn vcp vrep eupslew_bias
xota     vdd_ota 0 inp inn out vbn vcn vcp vrep eupslew_ota
vout     out      0  dc {ac_level}

.control
set num_threads=1
op
write quiescent.raw i(vsup_ota)
dc vout {range_low} {range_high} 2m
write output.raw i(vout)
{transfers}
alter vout dc={ac_level}
ac dec 20 1e3 1e9
write input_ac.raw i(vout) i(vinn)
alter vinn ac=0
alter vout ac=1
ac dec 20 1e3 1e9
write output_ac.raw i(vout) i(vinn)
tran 0.2n {step_stop}
write steps.raw v(inn) i(vout)
.endc

.end
"""

TRANSFER = """alter vout dc={level}
dc vinn {low} {high} 1m
write transfer_{index}.raw i(vout)"""


def characterisation_deck(header, netlist, vdd, vcm):
    transfers = "\n".join(TRANSFER.format(level=level, index=index, low=vcm - TRANSFER_REACH,
                                          high=vcm + TRANSFER_REACH)
                          for index, level in enumerate(TRANSFER_LEVELS))
    return CHARACTERISATION.format(header=header, netlist=netlist, ac_level=AC_LEVEL,
                                   range_low=RANGE_MARGIN, range_high=vdd - RANGE_MARGIN,
                                   transfers=transfers, steps=input_steps(vcm),
                                   step_stop=f"{(2 * len(STEP_INPUTS) + 1) * STEP_HOLD:.6g}")


def input_steps(vcm):
    """inn held at vcm, stepped away and back, sinking first, then sourcing."""
    points = [f"0 {vcm:.6g}"]
    moment, level = STEP_HOLD, vcm
    for step in STEP_INPUTS:
        for target in (vcm + step, vcm):
            points += [f"{moment:.6g} {level:.6g}", f"{moment + EDGE:.6g} {target:.6g}"]
            moment, level = moment + STEP_HOLD, target
    return " ".join(points)


def sweep(path, name, analysis="dc"):
    plot = read_raw(path, analysis)
    return plot.data[:, 0].real, plot.vector(name)


def fit_folder(folder, vcm):
    """Model parameters from the raw files of one characterisation run."""
    folder = Path(folder)
    quiescent = read_raw(folder / "quiescent.raw", "op")
    iquiescent = -float(quiescent.vector("vsup_ota#branch")[0])

    vout, level = sweep(folder / "output.raw", "vout#branch")
    fitted = fit_level(vout, level, (vcm - OUTPUT_BELOW, vcm + OUTPUT_ABOVE))

    traces = []
    vid = None
    for index, output_level in enumerate(TRANSFER_LEVELS):
        vinn, current = sweep(folder / f"transfer_{index}.raw", "vout#branch")
        order = np.argsort(vcm - vinn)
        vid = (vcm - vinn)[order]
        rest = level_current(output_level, fitted["vmid"],
                             *[fitted[name] for name in LEVEL_NAMES])
        traces.append(current[order] - rest)
    fitted.update(fit_drive(vid, traces, TRANSFER_LEVELS, fitted["vmid"]))

    frequency, input_out = sweep(folder / "input_ac.raw", "vout#branch", "ac")
    _, input_inn = sweep(folder / "input_ac.raw", "vinn#branch", "ac")
    output_frequency, output_out = sweep(folder / "output_ac.raw", "vout#branch", "ac")
    _, output_inn = sweep(folder / "output_ac.raw", "vinn#branch", "ac")
    if not np.array_equal(frequency, output_frequency):
        raise ModelError("the two AC runs do not share their frequencies")
    fitted.update(fit_dynamics(frequency, input_out, input_inn, output_out, output_inn,
                               fitted["gm"] + fitted["gtail"]))
    # Large input steps with the output held at the AC level
    steps = read_raw(folder / "steps.raw")
    drive_values = [fitted[name] for name in DRIVE_NAMES]
    rest = level_current(AC_LEVEL, fitted["vmid"], *[fitted[name] for name in LEVEL_NAMES])

    def drive(vid):
        return drive_current(vid, *drive_values)

    def output(current):
        return output_drive(current, AC_LEVEL, fitted["vmid"], fitted["gdrive"])

    fitted.update(fit_slowing(steps.time, vcm - steps.vector("v(inn)"),
                              steps.vector("vout#branch") - rest, drive, output,
                              fitted["fpole"], fitted["fzero"]))
    fitted["iquiescent"] = iquiescent
    return Parameters(**{field.name: float(fitted[field.name]) for field in fields(Parameters)})


# ------------------------------------------------------------------------------
# Amplifier runs
# ------------------------------------------------------------------------------

MODEL_CELL = """.subckt eupslew_ota_model vdd vss inp inn out vbn vcn vcp vrep
nota vdd vss inp inn out vbn vcn vcp vrep ota_fit
.ends eupslew_ota_model
"""

AMPLIFIER = """eupslew amplifier, {view}
.include {header}
.include {netlist}
{model}
{top}
.include {fixture}
vexc    exc_src 0       pwl({excitation})

* The charges differ tenfold, so the cycles are found on a marker of the
* same timing and a fixed height.
vmark   mark    0       pwl({marker})

.control
tran 1n {stop:.6g} 0 2n uic
let phi_rst = v(xcsa.phi_rst)
write {view}.raw v(out) v(phi_int) phi_rst v(mark) v(vdd)
.endc

.end
"""


def top_level(ota_cell):
    """The eupslew_csa subcircuit of cells/, its wire loads inlined, with the OTA cell given."""
    cells = ROOT / "cells"
    text = (cells / "eupslew_csa.spice").read_text()
    match = re.search(r"^\.subckt eupslew_csa .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("cells/eupslew_csa.spice holds no eupslew_csa subcircuit")
    top = match.group(0).replace(".include eupslew_wires.spice",
                                 (cells / "eupslew_wires.spice").read_text())
    top, count = re.subn(r"^(xota\s.*\s)eupslew_ota\s*$", rf"\g<1>{ota_cell}", top,
                         flags=re.M | re.I)
    if count != 1:
        raise ModelError("the eupslew_csa subcircuit must place exactly one eupslew_ota as xota")
    return top


def excitation(charges, csens, fclk):
    """Excitation steps of the given charges, one a cycle, timed as in the step bench."""
    period = 1 / fclk
    points = ["0 0"]
    for index, charge in enumerate(charges):
        start = INITIAL_RESET + index * period
        rise = start + EXCITATION_DELAY
        fall = start + 0.5 * period + EXCITATION_HOLD
        level = charge / csens
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {level:.6g}",
                   f"{fall:.6g} {level:.6g}", f"{fall + EDGE:.6g} 0"]
    return " ".join(points)


def amplifier_deck(view, header, netlist, charges, csens, fclk, parameters=None):
    ota_cell = "eupslew_ota" if parameters is None else "eupslew_ota_model"
    model = "" if parameters is None else parameters.card() + "\n" + MODEL_CELL
    return AMPLIFIER.format(view=view, header=header, netlist=netlist, model=model,
                            top=top_level(ota_cell), fixture=ROOT / "benches" / "amplifier_fixture.sp",
                            excitation=excitation(charges, csens, fclk),
                            marker=excitation([csens] * len(charges), csens, fclk),
                            stop=INITIAL_RESET + len(charges) / fclk)


def cycles_of(path, charges):
    """Figures of each cycle of an amplifier run, paired with the charges in order."""
    plot = read_raw(path)
    with measuring(plot):
        edges = find_edges(plot, "v(mark)")
        cycles = checked_cycles(edges, len(charges))
        if len(cycles) != len(charges):
            raise MeasureError(f"found {len(cycles)} cycles with an excitation for "
                               f"{len(charges)} charges")
        time = plot.time
        out = plot.vector("v(out)")
        initial = initial_level(time, out, edges, cycles)
        return [cycle_figures(time, out, cycle, initial) for cycle in cycles]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def nonlinearity_pct(charges, steps):
    """Largest deviation of the steps from their best straight line, in % of the span."""
    slope, intercept = np.polyfit(charges, steps, 1)
    deviation = np.asarray(steps) - (slope * np.asarray(charges) + intercept)
    return 100 * float(np.max(np.abs(deviation))) / SPAN


def coulombs(charges_fc):
    return [1e-15 * charge for charge in charges_fc]


def bench_figures(model_cycles, transistor_cycles):
    steps = [cycle["step"] for cycle in model_cycles]
    model_by_charge = dict(zip(MODEL_CHARGES_FC, model_cycles))
    compared = []
    for charge, transistor in zip(TRANSISTOR_CHARGES_FC, transistor_cycles):
        model = model_by_charge[charge]
        compared.append(abs(model["step"] - transistor["step"]))

    model_full = model_by_charge[TRANSISTOR_CHARGES_FC[-1]]
    transistor_full = transistor_cycles[-1]
    settle_error = abs(model_full["settle"] - transistor_full["settle"]) / transistor_full["settle"]

    figures = {
        "nonlinearity_pct":          nonlinearity_pct(coulombs(MODEL_CHARGES_FC), steps),
        "settle_error_pct":          100 * settle_error,
        "step_error_pct":            100 * max(compared) / SPAN,
        "settle_model_ns":           1e9 * model_full["settle"],
        "settle_transistor_ns":      1e9 * transistor_full["settle"],
        "step_model_mv":             1e3 * model_full["step"],
        "step_transistor_mv":        1e3 * transistor_full["step"],
        "slope_fall_model_vus":      1e-6 * model_full["slope_fall"],
        "slope_fall_transistor_vus": 1e-6 * transistor_full["slope_fall"],
        "slope_rise_model_vus":      1e-6 * model_full["slope_rise"],
        "slope_rise_transistor_vus": 1e-6 * transistor_full["slope_rise"],
    }
    for charge, cycle in zip(MODEL_CHARGES_FC, model_cycles):
        figures[f"step_model_{charge}fc_mv"] = 1e3 * cycle["step"]
    for charge, cycle in zip(TRANSISTOR_CHARGES_FC, transistor_cycles):
        figures[f"step_transistor_{charge}fc_mv"] = 1e3 * cycle["step"]
    return figures


PARAMETER_UNITS = {"gm": ("gm_us", 1e6), "isource": ("isource_ua", 1e6),
                   "isink": ("isink_ua", 1e6), "gout": ("gout_ns", 1e9),
                   "fpole": ("fpole_mhz", 1e-6), "cin": ("cin_ff", 1e15),
                   "cout": ("cout_ff", 1e15), "iquiescent": ("iquiescent_ua", 1e6),
                   "vslow": ("vslow_mv", 1e3)}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def simulate(folder, deck_name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                         text=True)
    (folder / (Path(deck_name).stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"ngspice failed on {folder / deck_name} (exit {run.returncode}); "
                         f"see {Path(deck_name).stem}.log")
    for line in (run.stdout + run.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise ModelError(f"ngspice reported an error on {folder / deck_name}: {line.strip()}")


def run_bench():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = float(environment("SIGNOFF_VCM"))
    csens = float(environment("SIGNOFF_CSENS"))
    fclk = float(environment("SIGNOFF_FCLK"))

    # Fit at this corner
    characterisation = folder / "characterisation"
    simulate(characterisation, "characterisation.sp",
             characterisation_deck(header, netlist, vdd, vcm))
    parameters = fit_folder(characterisation, vcm)
    (folder / "ota_fit.model").write_text(parameters.card() + "\n")

    # Both views of the amplifier
    model_charges, transistor_charges = (coulombs(MODEL_CHARGES_FC),
                                         coulombs(TRANSISTOR_CHARGES_FC))
    simulate(folder, "model.sp", amplifier_deck("model", header, netlist, model_charges,
                                                csens, fclk, parameters))
    simulate(folder, "transistors.sp", amplifier_deck("transistors", header, netlist,
                                                      transistor_charges, csens, fclk))
    figures = bench_figures(cycles_of(folder / "model.raw", model_charges),
                            cycles_of(folder / "transistors.raw", transistor_charges))
    for name, (figure, scale) in PARAMETER_UNITS.items():
        figures[f"fit_{figure}"] = scale * getattr(parameters, name)
    return figures


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args in (["-h"], ["--help"]):
        print("usage: python3 -m eupslew.model   (as a signoff command bench)")
        return 0
    if args:
        print("usage: python3 -m eupslew.model   (as a signoff command bench)", file=sys.stderr)
        return 2
    try:
        figures = run_bench()
    except (ModelError, MeasureError, RawError) as error:
        print(f"eupslew.model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
