# ==============================================================================
# datasheet.py  datasheet plots and tables from one sign-off run
# ==============================================================================

import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from eupslew import model
from eupslew.measure import (MeasureError, checked_cycles, find_edges, measuring,
                             microseconds, step_levels, window)
from eupslew.raw import RawError, read_raw

USAGE = "usage: python3 -m eupslew.datasheet SPEC_FOLDER DOC_FOLDER RUN_NAME"
ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "eupslew.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEP_CORNERS = ["tt", "ss_hot", "ff_hot"]
ERROR_CORNERS = ["tt", "ss_cold", "ff_hot"]
CLOCK_PERIOD = 4e-6                 # 250 kHz at every corner

# second cycle of the step bench, clock falling to clock falling
STEP_CYCLE = (model.INITIAL_RESET + CLOCK_PERIOD, model.INITIAL_RESET + 2 * CLOCK_PERIOD)


class DatasheetError(Exception):
    """A run folder that lacks what the datasheet needs."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(width=6.4, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot.subplots(figsize=(width, height), dpi=100)


def save(fig, path, source, run, software="python3 -m eupslew.datasheet"):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": software,
                                "Description": f"Generated from {source} of {run}"})
    import matplotlib.pyplot as pyplot
    pyplot.close(fig)


def output_window(path, start, stop):
    """Output of a transient raw file from start to stop, time counted from start."""
    plot = read_raw(path)
    time, out = plot.time, plot.vector("v(out)")
    inside = (time >= start) & (time <= stop)
    return (time[inside] - start) * 1e6, out[inside]


def waveform_plot(traces, title, path, source, run):
    fig, axis = figure()
    for label, (time, out) in traces:
        axis.plot(time, out, label=label)
    axis.set_xlabel("time from the clock falling edge (us)")
    axis.set_ylabel("out (V)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, path, source, run)


def step_plot(spec, path, run):
    traces = [(corner, output_window(spec / "step" / corner / "step.raw", *STEP_CYCLE))
              for corner in STEP_CORNERS]
    waveform_plot(traces, "Integrate step and reset recovery, 0.4 pC (extracted)",
                  path, "the step bench", run)


def loop_plot(spec, path, run):
    plot = read_raw(spec / "loop" / "tt" / "loop.raw", "ac")
    frequency = plot.vector("frequency").real
    gain = plot.vector("loop_gain")
    fig, magnitude = figure()
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)", color="tab:blue")
    magnitude.grid(True, which="both", alpha=0.3)
    phase = magnitude.twinx()
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="tab:red")
    phase.set_ylabel("phase (deg)", color="tab:red")
    magnitude.set_title("Loop gain in the integrate phase at tt (extracted)")
    save(fig, path, "the loop bench", run)


def boost_plot(spec, path, run):
    fig, axis = figure()
    for corner in CORNERS:
        plot = read_raw(spec / "boost" / corner / "boost.raw", "dc")
        vinn = plot.data[:, 0].real
        current = plot.vector("vout#branch")
        # The bench holds inp at vcm, which the sweep centres on.
        vid = vinn.mean() - vinn
        axis.plot(vid * 1e3, current * 1e6, label=corner)
    axis.set_xlabel("differential input inp - inn (mV)")
    axis.set_ylabel("output current, sourced (uA)")
    axis.set_title("OTA output current at 0.6 V out (extracted)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(fig, path, "the boost bench", run)


def model_plot(spec, path, run):
    """The full-scale cycle of each view of the model bench at tt."""
    folder = spec / "model" / "tt"
    traces = []
    for name, label, charges in (("transistors.raw", "extracted", model.TRANSISTOR_CHARGES_FC),
                                 ("model.raw", "model", model.MODEL_CHARGES_FC)):
        start = model.INITIAL_RESET + charges.index(400) * CLOCK_PERIOD
        stop = start + 0.5 * CLOCK_PERIOD + 0.1e-6
        traces.append((label, output_window(folder / name, start, stop)))
    waveform_plot(traces, "Integrate step of 0.4 pC at tt, model and transistors", path,
                  "the model bench", run)


def settle_error(path, charges, charge=400):
    """|out - settled level| of the given charge's cycle of a model bench run, in V.

    Returned against time from the excitation edge, in s, up to the end of the
    integrate phase. Edges and settled level follow the step measurement.
    """
    plot = read_raw(path)
    with measuring(plot):
        cycles = checked_cycles(find_edges(plot, "v(mark)"), len(charges))
        if len(cycles) != len(charges):
            raise MeasureError(f"found {len(cycles)} cycles with an excitation for "
                               f"{len(charges)} charges")
        cycle = cycles[charges.index(charge)]
        time, out = plot.time, plot.vector("v(out)")
        settled = step_levels(time, out, cycle)[1]
        moments, levels = window(time, out, cycle.excitation, cycle.int_fall,
                                 f"integrate phase at {microseconds(cycle.int_rise)}")
    return moments - cycle.excitation, np.abs(levels - settled)


def settle_error_plot(spec, path, run):
    fig, axis = figure()
    for index, corner in enumerate(ERROR_CORNERS):
        folder = spec / "model" / corner
        for name, label, charges, style in (
                ("model.raw", "model", model.MODEL_CHARGES_FC, "--"),
                ("transistors.raw", "extracted", model.TRANSISTOR_CHARGES_FC, "-")):
            moments, error = settle_error(folder / name, charges)
            axis.plot(moments * 1e9, error * 1e3, style, color=f"C{index}", linewidth=1.2,
                      label=f"{corner}, {label}")
    axis.axhline(1.0, color="black", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_ylim(0.01, 1000)
    axis.set_xlim(0, 1500)
    axis.set_xlabel("time from the excitation edge (ns)")
    axis.set_ylabel("|out - settled level| (mV)")
    axis.set_title("Settling error of the 0.4 pC step, model and transistors")
    axis.grid(True, alpha=0.3)
    axis.legend(ncol=3, fontsize="small")
    save(fig, path, "the model bench", run)


# ------------------------------------------------------------------------------
# Netlist of each row
# ------------------------------------------------------------------------------

def deck_lines(path, title=True):
    """Lines of a deck with its own includes read in and continuation lines joined."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    lines = text.replace("\n+", " ").splitlines()
    for line in lines[1:] if title else lines:
        line = re.split(r"\s\$\s|;", line)[0].strip()
        words = line.split()
        if words and words[0].lower().startswith(".inc"):
            # Kit files are named through the environment and place no cell of ours.
            name = words[1].strip("'\"")
            if "$" not in name:
                yield from deck_lines(path.parent / name, title=False)
        elif words and not words[0].startswith("*"):
            yield line


def deck_cells(path, library):
    """Cells of the library that a deck places, through its includes and subcircuits."""
    placed, inside = {}, ""
    for line in deck_lines(path):
        words = [word.lower() for word in line.split()
                 if "=" not in word and word.lower() != "params:"]
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
        elif words[0] == ".ends":
            inside = ""
        elif words[0].startswith("x"):
            placed.setdefault(inside, set()).add(words[-1])

    found, pending = set(), [""]
    while pending:
        for name in placed.get(pending.pop(), ()):
            if name not in found:
                found.add(name)
                pending.append(name)
    return [cell for cell in library if cell.lower() in found]


def bench_blocks():
    """Extracted and schematic cells of each bench of the configuration."""
    with open(CONFIGURATION, "rb") as stream:
        configuration = tomllib.load(stream)
    library = configuration["library"]["cells"]
    layouts = {cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")}
    blocks = {}
    for bench in configuration.get("bench", []):
        if "deck" in bench:
            cells = deck_cells(ROOT / bench["deck"], library)
        else:
            cells = [cell for cell in library if cell in bench.get("cell", [])]
        blocks[bench["name"]] = ([cell for cell in cells if cell in layouts],
                                 [cell for cell in cells if cell not in layouts])
    return blocks


def block_names(cells):
    names = [cell.split("_", 1)[-1] for cell in cells]
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


# Benches that simulate no cell of the library, by what they run on
OWN_VIEWS = {"clkgen_tb": "Icarus", "clkgen_flow": "flow"}

# Figures of the model bench that the model gives alone
MODEL_ONLY = {"model.nonlinearity_pct"}


def netlist_label(row, recorded, blocks):
    """What a row ran on: extracted, model, model against extracted, Icarus or flow.

    signoff records "schematic" for a bench that holds any cell without a layout,
    and "configured" for one whose cells all come from their layouts, or that
    simulates none of them. Where some blocks ran from their schematics, the
    label names the extracted and the schematic blocks.
    """
    bench = row["figure"].split(".")[0]
    if bench in OWN_VIEWS:
        return OWN_VIEWS[bench]
    extracted, plain = blocks.get(bench, ([], []))
    if not extracted and not plain:
        return recorded
    if (recorded == "schematic") != bool(plain):
        raise DatasheetError(f"row {row['name']} ran on the netlist '{recorded}', but bench "
                             f"{bench} holds the extracted cells {extracted or 'none'} and the "
                             f"schematic cells {plain or 'none'}")
    if row["figure"] in MODEL_ONLY:
        return "model"
    if not plain:
        view = "extracted"
    elif not extracted:
        view = "schematic"
    else:
        view = f"{block_names(extracted)} extracted, {block_names(plain)} schematic"
    return f"model against {view}" if bench == "model" else view


# ------------------------------------------------------------------------------
# Characteristics table
# ------------------------------------------------------------------------------

def rows_of_configuration():
    """Every row of the configuration, locked rows first, in file order."""
    with open(ROOT / "signoff" / "eupslew.limits.toml", "rb") as stream:
        locked = tomllib.load(stream)["spec"]
    with open(CONFIGURATION, "rb") as stream:
        own = tomllib.load(stream).get("spec", [])
    return [(row, "specification") for row in locked] + [(row, "own") for row in own]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts) or "none"


def characteristics(values_path, run):
    blocks = bench_blocks()
    values = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append(record)

    lines = [f"Generated by ``python3 -m eupslew.datasheet`` from the values of {run}.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Source", "     - Limit", "     - Least", "     - Typical (tt)",
             "     - Greatest", "     - Unit", "     - Netlist"]
    for row, source in rows_of_configuration():
        records = values.get(row["name"], [])
        if row.get("stretch"):
            source += ", stretch"
        if records:
            numbers = [float(record["value"]) for record in records]
            typical = [float(record["value"]) for record in records if record["where"] == "tt"]
            least, greatest = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
            middle = f"{typical[0]:.4g}" if len(typical) == 1 else "-"
            netlist = "; ".join(sorted({netlist_label(row, record["netlist"], blocks)
                                        for record in records}))
        else:
            least = middle = greatest = "not measured"
            netlist = "-"
        lines += [f"   * - {row['name']}", f"     - {source}", f"     - {limit_text(row)}",
                  f"     - {least}", f"     - {middle}", f"     - {greatest}",
                  f"     - {row.get('unit', '')}", f"     - {netlist}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Fitted values shown, as the model bench prints them
FIT_COLUMNS = [("fit_itail_ua", "itail (uA)"), ("fit_n_pair", "n of the pair"),
               ("fit_dibl_pair_mv_per_v", "DIBL (mV/V)"), ("fit_cgate_ff", "cgate (fF)"),
               ("fit_cgate_on_ff", "cgate_on (fF)"), ("fit_cgate_triode_ff", "cgate_triode (fF)"),
               ("fit_crep_source_ff", "crep_source (fF)"), ("fit_cfold_ff", "cfold (fF)"),
               ("fit_cnmirror_ff", "cnmirror (fF)"), ("fit_gout_ns", "gout (nS)")]

# Model against transistors, as pairs of printed figures
ACCURACY_COLUMNS = [("step", "step_model_mv", "step_transistor_mv", "{:.2f}", "mV"),
                    ("falling slope", "slope_fall_model_vus", "slope_fall_transistor_vus",
                     "{:.2f}", "V/us"),
                    ("rising slope", "slope_rise_model_vus", "slope_rise_transistor_vus",
                     "{:.2f}", "V/us"),
                    ("undershoot", "undershoot_model_mv", "undershoot_transistor_mv",
                     "{:.2f}", "mV"),
                    ("settling", "settle_model_ns", "settle_transistor_ns", "{:.0f}", "ns")]


def bench_figures(path):
    """Figures printed by a command bench, one "name = number" a line."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: unreadable figure line: {line.strip()}") from None
    return found


def figure_of(found, name, corner):
    if name not in found:
        raise DatasheetError(f"the model bench at {corner} printed no {name}")
    return found[name]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def model_tables(spec, run):
    """Fitted values and accuracy of the model at the five corners, as reST."""
    figures = {corner: bench_figures(spec / "model" / corner / "command.log")
               for corner in CORNERS}
    fitted = [[label] + [f"{figure_of(figures[corner], name, corner):.4g}"
                         for corner in CORNERS] for name, label in FIT_COLUMNS]
    accuracy = []
    for corner in CORNERS:
        row = [corner]
        for _, model_name, transistor_name, text, _ in ACCURACY_COLUMNS:
            row.append(text.format(figure_of(figures[corner], model_name, corner)) + " / "
                       + text.format(figure_of(figures[corner], transistor_name, corner)))
        row.append(f"{figure_of(figures[corner], 'settle_error_pct', corner):.1f}")
        accuracy.append(row)
    lines = [f"Generated by ``python3 -m eupslew.datasheet`` from the model bench of {run}.",
             "", "Fitted values of the model at each corner:", ""]
    lines += list_table(["Parameter"] + CORNERS, fitted)
    lines += ["", "The model against the extracted amplifier in the same "
              "bench, model / transistors:", ""]
    lines += list_table(["Corner"] + [f"{label} ({unit})"
                                      for label, _, _, _, unit in ACCURACY_COLUMNS]
                        + ["settle error (%)"], accuracy)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    spec, doc, run = Path(args[0]), Path(args[1]), args[2]
    try:
        values = spec / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values} is missing; run the sign-off first")
        (doc / "results").mkdir(parents=True, exist_ok=True)
        (doc / "results" / "characteristics.rst").write_text(characteristics(values, run))
        (doc / "results" / "model.rst").write_text(model_tables(spec, run))
        step_plot(spec, doc / "step_corners.png", run)
        loop_plot(spec, doc / "loop_gain.png", run)
        boost_plot(spec, doc / "boost_current.png", run)
        model_plot(spec, doc / "model_step.png", run)
        settle_error_plot(spec, doc / "settle_error.png", run)
    except (DatasheetError, MeasureError, RawError, KeyError) as error:
        print(f"eupslew.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
