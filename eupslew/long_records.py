# ==============================================================================
# long_records.py  linearity, spectrum and speed on the fast view
# ==============================================================================

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eupslew import model
from eupslew.raw import read_raw
from eupslew.records import linearity, sample_record, spectrum, speed_ratio

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

RAMP_CYCLES      = 256
FULL_SCALE       = 0.4e-12     # C
SEGMENTS         = 8
SEGMENT_CYCLES   = 128
SINE_BIN         = 31          # odd, so prime to the 1024 cycles
SINE_MIDDLE      = 0.2e-12     # C
SINE_AMPLITUDE   = 0.19e-12    # C, 95% of half the span

USAGE = """usage: python3 -m eupslew.long_records linearity|spectrum|speed
  (a signoff command bench: the model is fitted at the corner first)"""


@dataclass
class Corner:
    folder: Path
    header: str
    netlist: str
    process: str
    vdd: float
    vcm: float
    temperature: float
    csens: float
    fclk: float


def corner_from_environment():
    return Corner(Path(model.environment("SIGNOFF_DIR")), model.environment("SIGNOFF_HEADER"),
                  model.environment("SIGNOFF_NETLIST"), model.environment("SIGNOFF_PROCESS"),
                  float(model.environment("SIGNOFF_VDD")),
                  float(model.environment("SIGNOFF_VCM")),
                  float(model.environment("SIGNOFF_TEMP")),
                  float(model.environment("SIGNOFF_CSENS")),
                  float(model.environment("SIGNOFF_FCLK")))


def ramp_charges():
    return [FULL_SCALE * index / (RAMP_CYCLES - 1) for index in range(RAMP_CYCLES)]


def sine_charges():
    """The charge of each of the 1024 cycles, its phase taken from the cycle's index."""
    length = SEGMENTS * SEGMENT_CYCLES
    return [SINE_MIDDLE + SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_BIN * index / length)
            for index in range(length)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fitted(corner):
    """The OTA model fitted at the corner and passed by its own check."""
    parameters, residuals = model.fit_at(corner.folder, corner.header, corner.netlist,
                                         corner.vdd, corner.vcm, corner.temperature)
    model.check_residuals(residuals)
    return parameters, residuals


def deck(corner, view, charges, parameters=None, logic=True):
    logic_view = model.logic_view(corner.process) if logic else None
    return model.amplifier_deck(view, corner.header, corner.netlist, charges, corner.csens,
                                corner.fclk, parameters, logic_view)


def agreement_decks(corner, parameters):
    """The model bench's ten charges on the model bench's view and on the fast view."""
    charges = model.coulombs(model.MODEL_CHARGES_FC)
    return {"model.sp": deck(corner, "model", charges, parameters, logic=False),
            "fast.sp": deck(corner, "fast", charges, parameters)}


def agreement(corner):
    charges = model.coulombs(model.MODEL_CHARGES_FC)
    return model.fast_figures(model.cycles_of(corner.folder / "fast.raw", charges),
                              model.cycles_of(corner.folder / "model.raw", charges))


def sampled_steps(path, count):
    """Output step of each cycle, the reset level less the output at phi_int's fall."""
    record = sample_record(read_raw(path), count)
    return -record.steps


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def linearity_bench(corner):
    """The charge ramped from 0 to full scale, and the ten charges on both views."""
    parameters, checked = fitted(corner)
    charges = ramp_charges()
    decks = {"ramp.sp": deck(corner, "ramp", charges, parameters)}
    decks.update(agreement_decks(corner, parameters))
    model.simulate_together(corner.folder, decks)

    steps = sampled_steps(corner.folder / "ramp.raw", len(charges))
    line = linearity(np.array(charges) * 1e12, steps)
    (corner.folder / "ramp.json").write_text(json.dumps(
        {"charge_pc": list(np.array(charges) * 1e12), "step_v": list(steps),
         "deviation_v": list(line.deviations)}) + "\n")
    figures = {"inl_pct": line.inl_pct, "gain_v_per_pc": line.gain,
               "offset_mv": 1e3 * line.offset, "ramp_cycles": len(charges)}
    figures.update(agreement(corner))
    figures.update(checked)
    return figures


def spectrum_bench(corner):
    """1024 cycles of a coherent sine of charge, as eight segments run side by side."""
    parameters, checked = fitted(corner)
    charges = sine_charges()
    decks = {}
    for segment in range(SEGMENTS):
        part = charges[segment * SEGMENT_CYCLES:(segment + 1) * SEGMENT_CYCLES]
        decks[f"segment_{segment}.sp"] = deck(corner, f"segment_{segment}", part, parameters)
    decks.update(agreement_decks(corner, parameters))
    model.simulate_together(corner.folder, decks)

    steps = np.concatenate([sampled_steps(corner.folder / f"segment_{segment}.raw",
                                          SEGMENT_CYCLES) for segment in range(SEGMENTS)])
    found = spectrum(steps, SINE_BIN)
    (corner.folder / "spectrum.json").write_text(json.dumps(
        {"step_v": list(steps), "amplitude_v": list(found.amplitudes),
         "signal_bin": SINE_BIN}) + "\n")
    figures = {"fundamental_mv": 1e3 * found.fundamental, "h2_dbc": found.h2_dbc,
               "h3_dbc": found.h3_dbc, "sfdr_db": found.sfdr_db, "spur_bin": found.spur_bin,
               "cycles": len(steps)}
    figures.update(agreement(corner))
    figures.update(checked)
    return figures


def simulated_time(path):
    plot = read_raw(path)
    return float(plot.time[-1] - plot.time[0])


def speed_bench(corner):
    """The model bench's ten charges on the transistors and on the fast view, side by side."""
    parameters, _ = fitted(corner)
    charges = model.coulombs(model.MODEL_CHARGES_FC)
    usage = model.simulate_together(corner.folder, {
        "transistors.sp": model.amplifier_deck("transistors", corner.header, corner.netlist,
                                               charges, corner.csens, corner.fclk),
        "fast.sp": deck(corner, "fast", charges, parameters)})
    speed = speed_ratio(usage["transistors.sp"], simulated_time(corner.folder / "transistors.raw"),
                        usage["fast.sp"], simulated_time(corner.folder / "fast.raw"))
    figures = {"transistor_cpu_s": usage["transistors.sp"], "fast_cpu_s": usage["fast.sp"],
               "transistor_rate_s_per_us": speed.transistor_rate,
               "fast_rate_s_per_us": speed.fast_rate, "speed_ratio": speed.ratio}
    figures.update(model.fast_gaps(model.cycles_of(corner.folder / "fast.raw", charges)))
    return figures


BENCHES = {"linearity": linearity_bench, "spectrum": spectrum_bench, "speed": speed_bench}


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(args) != 1 or args[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    return model.run_command("eupslew.long_records",
                             lambda: BENCHES[args[0]](corner_from_environment()))


if __name__ == "__main__":
    sys.exit(main())
