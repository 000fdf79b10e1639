# ==============================================================================
# datasheet.py  datasheet plots and tables from one sign-off run
# ==============================================================================

import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from eupslew import model
from eupslew.raw import RawError, read_raw

USAGE = "usage: python3 -m eupslew.datasheet SPEC_FOLDER DOC_FOLDER RUN_NAME"
ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "eupslew.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEP_CORNERS = ["tt", "ss_hot", "ff_hot"]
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


def save(fig, path, source, run):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": "python3 -m eupslew.datasheet",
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
    waveform_plot(traces, "Integrate step and reset recovery, 0.4 pC (extracted OTA and bias)",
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
    magnitude.set_title("Loop gain in the integrate phase at tt (extracted OTA and bias)")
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
    axis.set_title("OTA output current at 0.6 V out (extracted OTA and bias)")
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
            netlist = ", ".join(sorted({record["netlist"] for record in records}))
        else:
            least = middle = greatest = "not measured"
            netlist = "-"
        lines += [f"   * - {row['name']}", f"     - {source}", f"     - {limit_text(row)}",
                  f"     - {least}", f"     - {middle}", f"     - {greatest}",
                  f"     - {row.get('unit', '')}", f"     - {netlist}"]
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
        step_plot(spec, doc / "step_corners.png", run)
        loop_plot(spec, doc / "loop_gain.png", run)
        boost_plot(spec, doc / "boost_current.png", run)
        model_plot(spec, doc / "model_step.png", run)
    except (DatasheetError, RawError, KeyError) as error:
        print(f"eupslew.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
