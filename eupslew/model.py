# ==============================================================================
# model.py  OTA model bench: characterisation, fit, check and amplifier runs
# ==============================================================================

import json
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from eupslew.measure import (MeasureError, checked_cycles, cycle_figures, find_edges,
                             format_figure, initial_level, measuring)
from eupslew.model_fit import (AC_LEVEL, AC_RESIDUAL, BIAS_NETS, CHECK_BAND, EDGE,
                               GATE_HEADROOM, GATE_LOWEST, GATE_OFF, INNER_NETS, RANGE_MARGIN,
                               STEP_HOLD, STEP_INPUTS, STEP_RESIDUAL, TRANSFER_LEVELS,
                               TRANSFER_REACH, TRANSFER_RESIDUAL, ModelError, checked_bounds, fit_folder,
                               held_levels, rest_levels, sweep)
from eupslew.raw import RawError, read_raw
from eupslew.records import run_together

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


# ------------------------------------------------------------------------------
# Characterisation runs
# ------------------------------------------------------------------------------

# The decks run on the extracted OTA and, for the check, on the fitted model,
# which names its inner nets as the OTA's layout does.
MODEL_CELL = """.subckt eupslew_ota_model vdd vss inp inn out vbn vcn vcp vrep sleep sleep_b
nota vdd vss inp inn out vbn vcn vcp vrep sleep sleep_b g3 g4 n3 n4 x1 x2 y1 tail ota_fit
.ends eupslew_ota_model
"""

BLOCKS = """eupslew OTA characterisation, {title}
.include {header}
.include {netlist}
{model}
vsup     vdd      0  {{vdd}}
vsup_ota vdd_ota  0  {{vdd}}
iiref    vdd      iref  1u
vinp     inp      0  dc {{vcm}}
vinn     inn      0  dc {{vcm}} ac 0 pwl({steps})
xbias    vdd 0 iref vbn vcn vcp vrep 0 vdd eupslew_bias
xota     vdd_ota 0 inp inn out vbn vcn vcp vrep 0 vdd_ota {ota}
vout     out      0  dc {ac_level} ac 0
{extra}
.control
set num_threads=1
{commands}
.endc

.end
"""

FREE = """op
write rest.raw {rest}
dc vout {range_low} {range_high} 2m
write output.raw i(vout)
{transfers}
alter vout dc={ac_level}
alter vinn ac=1
ac dec 20 1e3 1e9
write input_ac.raw i(vout) i(vinn)
alter vinn ac=0
alter vout ac=1
ac dec 20 1e3 1e9
write output_ac.raw i(vout) i(vinn)
alter vout ac=0
tran 0.2n {step_stop}
write steps.raw v(inn) i(vout)"""

TRANSFER = """alter vout dc={level}
dc vinn {low} {high} 1m
write transfer_{index}.raw i(vout) v(xota.g3) v(xota.g4) v(xota.x1) v(xota.x2) v(xota.y1)"""

NODE = """alter {source} ac=1
ac dec 5 1e5 1e7
write node_{node}.raw {currents}
alter {source} ac=0"""

FORCED = """alter vinn dc={sink_input}
alter vg3 dc={gate_off}
{sinks}
alter vout dc={ac_level}
alter vg3 dc={g3}
alter vg4 dc={g4}
dc vinn {low} {high} 1m
write pair.raw i(vg3) i(vg4) v(xota.tail) v(xota.x1) v(xota.x2)
alter vinn dc={vcm}
dc vg4 {drain_low:.6g} {drain_high:.6g} 2m
write drain.raw i(vg4) v(xota.tail) {drain_nets}"""

SINK = """alter vout dc={level}
dc vg4 {highest:.6g} {lowest} -2m
write sink_{index}.raw i(vout) i(vg3) i(vg4) v(xota.n4) v(xota.x1) v(xota.y1) v(xota.tail)"""


def input_steps(vcm):
    """inn held at vcm, stepped away and back, sinking first, then sourcing."""
    points = [f"0 {vcm:.6g}"]
    moment, level = STEP_HOLD, vcm
    for step in STEP_INPUTS:
        for target in (vcm + step, vcm):
            points += [f"{moment:.6g} {level:.6g}", f"{moment + EDGE:.6g} {target:.6g}"]
            moment, level = moment + STEP_HOLD, target
    return " ".join(points)


def model_view(parameters):
    """The OTA cell to place and the lines that define it: the transistors or the model."""
    if parameters is None:
        return "eupslew_ota", ""
    return "eupslew_ota_model", parameters.card() + "\n" + MODEL_CELL


def block_deck(title, header, netlist, vcm, commands, extra="", parameters=None):
    ota, model = model_view(parameters)
    return BLOCKS.format(title=title, header=header, netlist=netlist, model=model, ota=ota,
                         steps=input_steps(vcm), ac_level=AC_LEVEL, extra=extra,
                         commands=commands)


def free_deck(header, netlist, vdd, vcm, parameters=None):
    """Operating point, output and transfer sweeps, AC runs and input steps, nothing forced."""
    rest = " ".join([f"v(xota.{node})" for node in INNER_NETS]
                    + [f"v({net})" for net in BIAS_NETS] + ["i(vsup_ota)"])
    transfers = "\n".join(TRANSFER.format(level=level, index=index, low=vcm - TRANSFER_REACH,
                                          high=vcm + TRANSFER_REACH)
                          for index, level in enumerate(TRANSFER_LEVELS))
    commands = FREE.format(rest=rest, range_low=RANGE_MARGIN, range_high=vdd - RANGE_MARGIN,
                           transfers=transfers, ac_level=AC_LEVEL,
                           step_stop=f"{(2 * len(STEP_INPUTS) + 1) * STEP_HOLD:.6g}")
    return block_deck("free", header, netlist, vcm, commands, parameters=parameters)


def forced_deck(header, netlist, vdd, vcm, rest, parameters=None):
    """Mirror sweeps with one side of the pair off, the pair and M2A with the gates held."""
    sinks = "\n".join(SINK.format(level=level, index=index, lowest=GATE_LOWEST,
                                  highest=vdd - GATE_OFF)
                      for index, level in enumerate(TRANSFER_LEVELS))
    commands = FORCED.format(sink_input=vcm - TRANSFER_REACH, gate_off=vdd - GATE_OFF,
                             sinks=sinks, ac_level=AC_LEVEL, g3=rest["g3"], g4=rest["g4"],
                             low=vcm - TRANSFER_REACH, high=vcm + TRANSFER_REACH, vcm=vcm,
                             drain_low=rest["tail"] + GATE_HEADROOM, drain_high=vdd - GATE_OFF,
                             drain_nets=" ".join(f"v(xota.{node})" for node in INNER_NETS
                                                 if node not in ("g4", "tail")))
    extra = (f"vg3      xota.g3  0  dc {rest['g3']:.6g}\n"
             f"vg4      xota.g4  0  dc {rest['g4']:.6g}")
    return block_deck("mirror gates forced", header, netlist, vcm, commands, extra, parameters)


COUPLING = """{levels}
alter vnode_g4 ac=1
ac dec 5 1e5 1e7
write gate_{index}.raw i(vnode_g4)
alter vnode_g4 ac=0
alter vnode_x1 ac=1
ac dec 5 1e5 1e7
write coupling_{index}.raw i(vnode_g4) i(vhold_vcp)
alter vnode_x1 ac=0"""


def held_deck(header, netlist, vcm, rest, levels=(), parameters=None):
    """Every inner net and bias net held: capacitances and couplings at rest, and the gate
    capacitance and the couplings of x1 at each gate level, the nets held where the OTA
    puts them at that level.

    Holding the bias nets keeps their own response out of the readings: at low
    frequency vrep follows g4 through M4C and hides about a fifth of its charge.
    The model loads the same bias generator, so it makes that response itself.
    """
    extra = "\n".join([f"vnode_{node} xota.{node} 0 dc {rest[node]:.9g} ac 0"
                       for node in INNER_NETS]
                      + [f"vhold_{net} {net} 0 dc {rest[net]:.9g}" for net in BIAS_NETS])
    currents = " ".join([f"i(vnode_{node})" for node in INNER_NETS]
                        + [f"i(vhold_{net})" for net in BIAS_NETS])
    commands = [NODE.format(node=node, source=f"vnode_{node}", currents=currents)
                for node in INNER_NETS]
    for index, level in enumerate(levels):
        settings = "\n".join(f"alter vnode_{node} dc={value:.9g}" for node, value in level.items())
        commands.append(COUPLING.format(levels=settings, index=index))
    return block_deck("inner nets held", header, netlist, vcm, "\n".join(commands), extra,
                      parameters)


def characterise(folder, header, netlist, vdd, vcm, parameters=None):
    """The characterisation decks in folder, the free one first for the rest levels."""
    simulate(folder, "free.sp", free_deck(header, netlist, vdd, vcm, parameters))
    rest = rest_levels(folder)
    simulate(folder, "forced.sp", forced_deck(header, netlist, vdd, vcm, rest, parameters))
    simulate(folder, "held.sp", held_deck(header, netlist, vcm, rest,
                                          held_levels(folder, rest), parameters))


# ------------------------------------------------------------------------------
# Check of the fitted model against the transistors
# ------------------------------------------------------------------------------

def check_model(transistors, model):
    """Transfer, transconductance and step current of the model against the transistors.

    Both folders hold a free characterisation run. Returns the residuals in %, and fails
    on the first that misses its limit.
    """
    figures = model_residuals(transistors, model)
    check_residuals(figures)
    return figures


def check_residuals(figures):
    for name, figure, limit in (("transfer curves", "check_transfer_pct", TRANSFER_RESIDUAL),
                                ("transconductance", "check_ac_pct", AC_RESIDUAL),
                                ("step current", "check_steps_pct", STEP_RESIDUAL)):
        share = figures[figure] / 100
        if not share <= limit:
            raise ModelError(f"the fitted model misses the transistors' {name} by "
                             f"{share * 100:.1f}% (at most {limit * 100:.0f}%)")


def model_residuals(transistors, model):
    """The residuals of the check, in %."""
    transfer = 0.0
    for index in range(len(TRANSFER_LEVELS)):
        _, measured = sweep(transistors / f"transfer_{index}.raw", "vout#branch")
        _, modelled = sweep(model / f"transfer_{index}.raw", "vout#branch")
        transfer = max(transfer, float(np.max(np.abs(modelled - measured))
                                       / np.max(np.abs(measured))))

    frequency, measured = sweep(transistors / "input_ac.raw", "vout#branch", analysis="ac")
    _, modelled = sweep(model / "input_ac.raw", "vout#branch", analysis="ac")
    band = frequency.real <= CHECK_BAND
    ac = float(np.max(np.abs(modelled[band] - measured[band])) / np.abs(measured[0]))

    measured_steps = read_raw(transistors / "steps.raw")
    modelled_steps = read_raw(model / "steps.raw")
    time = measured_steps.time
    current = measured_steps.vector("vout#branch")
    model_current = np.interp(time, modelled_steps.time, modelled_steps.vector("vout#branch"))
    steps = float(np.sqrt(np.mean((model_current - current) ** 2)) / np.abs(current).max())

    return {"check_transfer_pct": 100 * transfer, "check_ac_pct": 100 * ac,
            "check_steps_pct": 100 * steps}


# ------------------------------------------------------------------------------
# Amplifier runs
# ------------------------------------------------------------------------------

AMPLIFIER = """eupslew amplifier, {view}
.include {header}
.include {netlist}
{model}
{top}
.include {fixture}
.include {wires}
vpd     pd_src  0       0
vexc    exc_src 0       pwl({excitation})

* The charges differ tenfold, so the cycles are found on a marker of the
* same timing and a fixed height.
vmark   mark    0       pwl({marker})

.control
tran 1n {stop:.6g} 0 2n uic
let phi_rst = v(xcsa.phi_rst)
* phi_rst_b turned over, so that its fall is found as a rise of phi_rst
let phi_rst_b_inverted = v(vdd) - v(xcsa.phi_rst_b)
write {view}.raw v(out) v(phi_int) phi_rst phi_rst_b_inverted v(mark) v(vdd)
.endc

.end
"""


def top_level(ota_cell, logic=False):
    """The eupslew_csa subcircuit of cells/ with the OTA cell given, and the clock
    generator as logic where asked."""
    cells = ROOT / "cells"
    text = (cells / "eupslew_csa.spice").read_text()
    match = re.search(r"^\.subckt eupslew_csa .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise ModelError("cells/eupslew_csa.spice holds no eupslew_csa subcircuit")
    top, count = re.subn(r"^(xota\s.*\s)eupslew_ota\s*$", rf"\g<1>{ota_cell}", match.group(0),
                         flags=re.M | re.I)
    if count != 1:
        raise ModelError("the eupslew_csa subcircuit must place exactly one eupslew_ota as xota")
    if logic:
        top, count = re.subn(r"^(xclkgen\s.*\s)eupslew_clkgen\s*$",
                             r"\g<1>eupslew_clkgen_logic supply={vdd}", top, flags=re.M | re.I)
        if count != 1:
            raise ModelError("the eupslew_csa subcircuit must place exactly one eupslew_clkgen "
                             "as xclkgen")
    return top


def logic_view(process):
    """The clock generator's logic view of a process, as make model writes it."""
    path = ROOT / "build" / "model" / f"eupslew_clkgen_logic_{process}.spice"
    if not path.is_file():
        raise ModelError(f"the clock generator's logic view {path} is missing (make model "
                         f"writes it)")
    return path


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


def amplifier_deck(view, header, netlist, charges, csens, fclk, parameters=None, logic=None):
    """The amplifier with the given charges, on the transistors, on the OTA model, or on
    the OTA model and the clock generator's logic view (the path of its file)."""
    ota_cell, model = model_view(parameters)
    if logic is not None:
        model += f"\n.include {logic}"
    return AMPLIFIER.format(view=view, header=header, netlist=netlist, model=model,
                            top=top_level(ota_cell, logic is not None),
                            fixture=ROOT / "benches" / "amplifier_fixture.sp",
                            wires=ROOT / "benches" / "amplifier_wires.sp",
                            excitation=excitation(charges, csens, fclk),
                            marker=excitation([csens] * len(charges), csens, fclk),
                            stop=INITIAL_RESET + len(charges) / fclk)


def cycles_of(path, charges):
    """Figures of each cycle of an amplifier run, paired with the charges in order.

    Each cycle's gap_b is the gap from phi_int falling to phi_rst_b falling.
    """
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
        figures = [cycle_figures(time, out, cycle, initial) for cycle in cycles]

        # The same gap code on phi_rst_b turned over
        inverted = checked_cycles(find_edges(plot, "v(mark)", "v(phi_rst_b_inverted)"),
                                  len(charges))
        if len(inverted) != len(charges):
            raise MeasureError(f"found {len(inverted)} cycles on phi_rst_b for "
                               f"{len(charges)} charges")
        for cycle, other in zip(figures, inverted):
            cycle["gap_b"] = other.rst_rise - other.int_fall
        return figures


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
        "undershoot_model_mv":       1e3 * model_full["undershoot"],
        "undershoot_transistor_mv":  1e3 * transistor_full["undershoot"],
    }
    for charge, cycle in zip(MODEL_CHARGES_FC, model_cycles):
        figures[f"step_model_{charge}fc_mv"] = 1e3 * cycle["step"]
    for charge, cycle in zip(TRANSISTOR_CHARGES_FC, transistor_cycles):
        figures[f"step_transistor_{charge}fc_mv"] = 1e3 * cycle["step"]
    return figures


def fast_figures(fast_cycles, model_cycles):
    """The fast view against the model bench's view, on the same charges, and its gaps."""
    fast_steps = [cycle["step"] for cycle in fast_cycles]
    model_steps = [cycle["step"] for cycle in model_cycles]
    charges = coulombs(MODEL_CHARGES_FC)
    fast_nonlinearity = nonlinearity_pct(charges, fast_steps)
    figures = {
        "fast_step_error_pct":         100 * max(abs(fast - model) for fast, model
                                                 in zip(fast_steps, model_steps)) / SPAN,
        "fast_nonlinearity_pct":       fast_nonlinearity,
        "fast_nonlinearity_error_pct": abs(fast_nonlinearity
                                           - nonlinearity_pct(charges, model_steps)),
        "model_gap_ns":                1e9 * min(cycle["gap"] for cycle in model_cycles),
    }
    figures.update(fast_gaps(fast_cycles))
    return figures


def fast_gaps(cycles):
    """The fast view's least gaps from phi_int falling to phi_rst and phi_rst_b."""
    return {"fast_gap_ns":   1e9 * min(cycle["gap"] for cycle in cycles),
            "fast_gap_b_ns": 1e9 * min(cycle["gap_b"] for cycle in cycles)}


# Fitted values printed with the figures, in the datasheet's units
PARAMETER_UNITS = {"itail": ("itail_ua", 1e6), "n_pair": ("n_pair", 1.0),
                   "dibl_pair": ("dibl_pair_mv_per_v", 1e3),
                   "cgate": ("cgate_ff", 1e15), "cgate_on": ("cgate_on_ff", 1e15),
                   "cgate_triode": ("cgate_triode_ff", 1e15),
                   "crep_source": ("crep_source_ff", 1e15), "cfold": ("cfold_ff", 1e15),
                   "cnmirror": ("cnmirror_ff", 1e15), "cin": ("cin_ff", 1e15),
                   "cout": ("cout_ff", 1e15), "gout_low": ("gout_low_ns", 1e9),
                   "gout_high": ("gout_high_ns", 1e9)}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def simulate(folder, deck_name, text):
    """One ngspice run of a deck written into folder, its log checked."""
    simulate_together(folder, {deck_name: text})


def simulate_together(folder, decks):
    """ngspice runs of several decks at once, one thread each, every log checked.

    Returns the CPU seconds (user plus system) of each run, by deck name.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for deck_name, text in decks.items():
        (folder / deck_name).write_text(text)
    logs = [folder / (Path(deck_name).stem + ".log") for deck_name in decks]
    try:
        usages = run_together([["ngspice", "-b", deck_name] for deck_name in decks],
                              cwd=folder, logs=logs)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    for (deck_name, (usage, returncode)), log in zip(zip(decks, usages), logs):
        check_log(folder / deck_name, returncode, log.read_text(errors="replace"))
    return {deck_name: usage for deck_name, (usage, _) in zip(decks, usages)}


def check_log(deck, returncode, text):
    for line in text.splitlines():
        # ngspice names a model parameter outside its from range and carries on
        # with the rest of the script
        if "out of bounds" in line.lower():
            raise ModelError(f"ngspice found a parameter out of its range on {deck}: "
                             f"{line.strip()}")
    if returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {returncode}); see {deck.stem}.log")
    for line in text.splitlines():
        if re.search(r"\berrors?\b", line, re.I) and "no error" not in line.lower():
            raise ModelError(f"ngspice reported an error on {deck}: {line.strip()}")


def run_bench():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    process = environment("SIGNOFF_PROCESS")
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = float(environment("SIGNOFF_VCM"))
    temperature = float(environment("SIGNOFF_TEMP"))
    csens = float(environment("SIGNOFF_CSENS"))
    fclk = float(environment("SIGNOFF_FCLK"))
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
              "temperature": temperature, "fitted": False, "check_passed": False,
              "message": "", "at_bound": [], "figures": {}}
    try:
        return fit_and_compare(folder, header, netlist, process, vdd, vcm, temperature, csens,
                               fclk, record)
    except (ModelError, MeasureError, RawError) as error:
        record["message"] = record["message"] or str(error)
        raise
    finally:
        (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")


def fit_at(folder, header, netlist, vdd, vcm, temperature):
    """The model fitted at a corner, and the residuals of its check, not yet judged."""
    characterisation = folder / "characterisation"
    characterise(characterisation, header, netlist, vdd, vcm)
    parameters = fit_folder(characterisation, vdd, vcm, temperature)
    (folder / "ota_fit.model").write_text(parameters.card() + "\n")
    simulate(folder / "check", "free.sp", free_deck(header, netlist, vdd, vcm, parameters))
    return parameters, model_residuals(characterisation, folder / "check")


def fit_and_compare(folder, header, netlist, process, vdd, vcm, temperature, csens, fclk,
                    record):
    """Fit at this corner, check the fit, and run both views of the amplifier.

    A model that misses its check still runs the amplifier, so that its settling
    is on record, and fails at the end.
    """
    parameters, residuals = fit_at(folder, header, netlist, vdd, vcm, temperature)
    record.update(fitted=True, parameters=asdict(parameters),
                  at_bound=checked_bounds(parameters))
    record["figures"].update(residuals)
    try:
        check_residuals(residuals)
        record["check_passed"] = True
    except ModelError as error:
        record["message"] = str(error)

    # Both views of the amplifier
    model_charges, transistor_charges = (coulombs(MODEL_CHARGES_FC),
                                         coulombs(TRANSISTOR_CHARGES_FC))
    simulate(folder, "model.sp", amplifier_deck("model", header, netlist, model_charges,
                                                csens, fclk, parameters))
    simulate(folder, "transistors.sp", amplifier_deck("transistors", header, netlist,
                                                      transistor_charges, csens, fclk))
    model_cycles = cycles_of(folder / "model.raw", model_charges)
    figures = bench_figures(model_cycles,
                            cycles_of(folder / "transistors.raw", transistor_charges))

    # The fast view, with the clock generator as logic as well
    simulate(folder, "fast.sp", amplifier_deck("fast", header, netlist, model_charges, csens,
                                               fclk, parameters, logic_view(process)))
    figures.update(fast_figures(cycles_of(folder / "fast.raw", model_charges), model_cycles))
    figures.update(residuals)
    figures["fit_at_bound"] = len(record["at_bound"])
    for name, (figure, scale) in PARAMETER_UNITS.items():
        figures[f"fit_{figure}"] = scale * getattr(parameters, name)
    record["figures"] = figures
    if not record["check_passed"]:
        raise ModelError(record["message"])
    return figures


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args in (["-h"], ["--help"]):
        print("usage: python3 -m eupslew.model   (as a signoff command bench)")
        return 0
    if args:
        print("usage: python3 -m eupslew.model   (as a signoff command bench)", file=sys.stderr)
        return 2
    return run_command("eupslew.model", run_bench)


def run_command(program, bench):
    """Figures of a command bench printed, or its error; the exit code signoff reads."""
    try:
        figures = bench()
    except (ModelError, MeasureError, RawError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
