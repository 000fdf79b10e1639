# ==============================================================================
# psrr.py  supply rejection curves of the psrr bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from eupslew.datasheet import CORNERS, DatasheetError, figure, save
from eupslew.raw import RawError, read_raw

USAGE = "usage: python3 -m eupslew.psrr SPEC_FOLDER PNG RUN_NAME"
LEVELS = ("supply_gain_low", "supply_gain_high")


def supply_gain_db(path):
    """Frequency and gain from the supply to out in dB, the worse of the two output levels."""
    plot = read_raw(path, "ac")
    frequency = plot.vector("frequency").real
    with np.errstate(divide="ignore", invalid="ignore"):
        gains = [20 * np.log10(np.abs(plot.vector(name))) for name in LEVELS]
    worse = np.maximum(*gains)
    if not len(frequency) or not np.all(np.isfinite(worse)):
        raise DatasheetError(f"{path}: the supply gain is empty or not finite")
    return frequency, worse


def psrr_plot(spec, path, run):
    fig, axis = figure()
    for corner in CORNERS:
        raw = spec / "psrr" / corner / "psrr.raw"
        if not raw.is_file():
            raise DatasheetError(f"{raw} is missing; the psrr bench did not run at {corner}")
        axis.semilogx(*supply_gain_db(raw), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out over vdd, worse level (dB)")
    axis.set_title("Supply to output in the integrate phase (extracted)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(fig, path, "the psrr bench", run, software="python3 -m eupslew.psrr")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        psrr_plot(Path(args[0]), Path(args[1]), args[2])
    except (DatasheetError, RawError) as error:
        print(f"eupslew.psrr: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
