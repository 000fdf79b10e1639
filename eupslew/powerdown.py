# ==============================================================================
# powerdown.py  power-down current, output level and wake-up figures
# ==============================================================================

import sys

import numpy as np

from eupslew.measure import (HYSTERESIS, MeasureError, crossings, find_cycles, find_edges,
                             format_figure, measuring, microseconds, settle_time, step_levels,
                             window, window_mean)
from eupslew.raw import RawError, read_raw

USAGE = "usage: python3 -m eupslew.powerdown POWERDOWN.raw"

# A wake-up step must lie this close to the step before power-down.
STEP_MATCH = 1e-3


def pd_edges(plot, supply):
    """The one rising and the one falling edge of pd."""
    rising, falling = crossings(plot.time, plot.vector("v(pd)"), 0.5 * supply,
                                HYSTERESIS * supply)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"pd must rise once and then fall once, found {len(rising)} "
                           f"rising and {len(falling)} falling edges")
    return float(rising[0]), float(falling[0])


def held_window(plot, supply, pd_rise, pd_fall):
    """The last whole clock period before pd falls, a whole period after pd rises."""
    rises, _ = crossings(plot.time, plot.vector("v(clk)"), 0.5 * supply, HYSTERESIS * supply)
    inside = rises[(rises > pd_rise) & (rises <= pd_fall)]
    if len(inside) < 3:
        raise MeasureError(f"pd is high for {len(inside)} clock rising edges, need 3, so "
                           f"that one whole period is measured after the entry")
    return float(inside[-2]), float(inside[-1])


def wake_up(time, out, cycles, pd_rise, pd_fall):
    """The step before power-down and the first good one after it, with its settling instant."""
    before = [cycle for cycle in cycles if cycle.int_fall < pd_rise]
    if not before:
        raise MeasureError("no whole integrate phase ends before pd rises")
    level, settled = step_levels(time, out, before[-1])
    steady = level - settled

    after = [cycle for cycle in cycles if cycle.int_rise > pd_fall]
    for count, cycle in enumerate(after, start=1):
        level, settled = step_levels(time, out, cycle)
        try:
            settle = settle_time(time, out, cycle.excitation, cycle.int_fall, settled,
                                 f"integrate phase at {microseconds(cycle.int_rise)}")
        except MeasureError:
            continue
        if abs(level - settled - steady) <= STEP_MATCH:
            return steady, level - settled, count, cycle.excitation + settle - pd_fall
    raise MeasureError(f"none of the {len(after)} integrate phases after pd falls settles "
                       f"to {STEP_MATCH * 1e3:g} mV of the step before power-down")


def powerdown_figures(plot):
    """Figures of the power-down bench as a dict of name to value."""
    with measuring(plot):
        edges = find_edges(plot)
        time = plot.time
        out = plot.vector("v(out)")
        pd_rise, pd_fall = pd_edges(plot, edges.supply)
        start, stop = held_window(plot, edges.supply, pd_rise, pd_fall)

        what = "power-down window"
        supply = window_mean(time, -plot.vector("i(vsup)"), start, stop, what)
        reference = window_mean(time, -plot.vector("i(vrefsup)"), start, stop, what)
        out_level = float(np.abs(window(time, out, start, stop, what)[1]).max())
        phases = [moment for moment in np.concatenate((edges.int_rise, edges.rst_fall))
                  if start <= moment <= stop]
        if phases:
            raise MeasureError(f"phi_int rises or phi_rst falls at {microseconds(phases[0])} "
                               f"while the amplifier is powered down")

        steady, first, count, wake = wake_up(time, out, find_cycles(edges), pd_rise, pd_fall)
        return {
            "pd_supply_ua":    1e6 * supply,
            "pd_reference_ua": 1e6 * reference,
            "pd_out_mv":       1e3 * out_level,
            "wake_us":         1e6 * wake,
            "wake_cycles":     count,
            "wake_step_error_mv": 1e3 * (first - steady),
        }


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        figures = powerdown_figures(read_raw(args[0]))
    except (MeasureError, RawError) as error:
        print(f"eupslew.powerdown: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
