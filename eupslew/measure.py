# ==============================================================================
# measure.py  step, start-up, output range and power-down figures
# ==============================================================================

import sys
from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

from eupslew.raw import RawError, read_raw

USAGE = ("usage: python3 -m eupslew.measure step STEP.raw"
         " | startup RAMP.raw REFERENCE.raw | range RANGE.raw"
         " | application APPLICATION.raw | clkgen_pd CLKGEN_PD.raw"
         " | powerdown POWERDOWN.raw")

# ------------------------------------------------------------------------------
# Measurement rules
# ------------------------------------------------------------------------------

LEVEL_WINDOW   = 50e-9
RESET_WINDOW   = 20e-9
SLOPE_WINDOW   = 20e-9
SLOPE_POINTS   = 200
SETTLE_BAND    = 1e-3
FALL_START     = 0.02
RISE_START     = 0.30
RISE_BLANKING  = 50e-9
HYSTERESIS     = 0.10
MIN_SUPPLY     = 0.1
MIN_EXCITATION = 10e-3
MIN_CUT_RESET  = 0.9
SAMPLE_GUARD   = 2e-9      # before the fall of phi_int, where an ADC switch injects charge into out

# Power-down bench of the clock generator
PD_WINDOW      = 10e-9     # after a clk or rst_n edge, in which the edges it causes must lie
PD_GUARD       = 20e-9     # after sleep rises, for the phases to settle at the entry
HIGH_BAND      = 0.9
LOW_BAND       = 0.1

# Power-down bench of the amplifier
STEP_MATCH     = 1e-3      # a wake-up step against the step before power-down
PD_SIGNALS     = ("clk", "rst_n", "phi_rst", "phi_rst_b", "phi_int", "phi_int_b",
                  "sleep", "sleep_b")

# Output range fixture of the step bench
RANGE_GRID     = 1e-3
RANGE_SPAN     = 10e-3     # half-width of the output conductance difference
RANGE_DROP     = 0.5       # open-loop gain against its peak at the ends of the range


class MeasureError(Exception):
    """A figure that cannot be measured."""


# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

def microseconds(moment):
    return f"{moment * 1e6:.4f} us"


def window(time, values, start, stop, what):
    """Samples of [start, stop] with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{what}: window {microseconds(start)} to {microseconds(stop)} "
                           f"lies outside the run")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"{what}: no samples in {microseconds(start)} to {microseconds(stop)}")
    moments = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]))
    return moments, levels


def window_mean(time, values, start, stop, what):
    """Time-weighted mean over [start, stop]."""
    moments, levels = window(time, values, start, stop, what)
    area = np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(moments))
    return float(area / (stop - start))


def crossings(time, values, threshold, hysteresis):
    """Rising and falling times through threshold, with a hysteresis band either side."""
    high = values > threshold + hysteresis
    low = values < threshold - hysteresis
    decided = np.flatnonzero(high | low)
    rising, falling = [], []
    if decided.size == 0:
        return np.array(rising), np.array(falling)

    state = high[decided]
    for change in np.flatnonzero(state[1:] != state[:-1]) + 1:
        first, last = decided[change - 1], decided[change]
        upward = bool(state[change])
        segment = values[first:last + 1]
        beyond = segment > threshold if upward else segment < threshold
        index = first + np.flatnonzero(~beyond)[-1]
        moment = interpolate_time(time, values, index, threshold)
        (rising if upward else falling).append(moment)
    return np.array(rising), np.array(falling)


def interpolate_time(time, values, index, level):
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def first_passage(time, values, level, start, stop, direction, what):
    """First time in [start, stop] at which values pass level upward (+1) or downward (-1)."""
    moments, levels = window(time, values, start, stop, what)
    beyond = direction * (levels - level) > 0
    if beyond[0]:
        return start
    if not beyond.any():
        raise MeasureError(f"{what}: the output never passes {level:.4f} V between "
                           f"{microseconds(start)} and {microseconds(stop)}")
    index = np.flatnonzero(beyond)[0] - 1
    return interpolate_time(moments, levels, index, level)


def peak_slope(time, values, start, stop, direction, what):
    """Largest SLOPE_WINDOW average of direction * dV/dt inside [start, stop], in V/s."""
    if stop - start < SLOPE_WINDOW:
        raise MeasureError(f"{what}: slope window {microseconds(start)} to "
                           f"{microseconds(stop)} is shorter than {SLOPE_WINDOW * 1e9:g} ns")
    window(time, values, start, stop, what)

    # Moving average on a uniform grid
    step = SLOPE_WINDOW / SLOPE_POINTS
    grid = start + step * np.arange(int((stop - start) / step + 1e-9) + 1)
    levels = np.interp(grid, time, values)
    slopes = direction * (levels[SLOPE_POINTS:] - levels[:-SLOPE_POINTS]) / SLOPE_WINDOW
    return float(slopes.max())


def settle_time(time, values, start, stop, level, what):
    """Time from start to the last exit from level +- SETTLE_BAND before stop."""
    moments, levels = window(time, values, start, stop, what)
    outside = np.abs(levels - level) > SETTLE_BAND
    if not outside.any():
        return 0.0
    index = np.flatnonzero(outside)[-1]
    if index == len(levels) - 1:
        raise MeasureError(f"{what}: the output is not within {SETTLE_BAND * 1e3:g} mV of "
                           f"its settled level at {microseconds(stop)}")
    edge = level + np.copysign(SETTLE_BAND, levels[index] - level)
    return interpolate_time(moments, levels, index, edge) - start


# ------------------------------------------------------------------------------
# Clock phases and cycles
# ------------------------------------------------------------------------------

@dataclass
class Edges:
    supply: float
    int_rise: np.ndarray
    int_fall: np.ndarray
    rst_rise: np.ndarray
    rst_fall: np.ndarray
    exc_rise: np.ndarray
    exc_fall: np.ndarray
    stop: float


@dataclass
class Cycle:
    int_rise: float
    int_fall: float
    excitation: float
    rst_fall_before: float | None
    rst_rise: float | None
    rst_end: float | None
    exc_fall: float | None
    rst_cut: bool


def supply_level(plot):
    """Supply of the run from v(vdd), in V."""
    # The supply may ramp at the start, so its level is taken from the second half of the run.
    time = plot.time
    late = time >= 0.5 * (time[0] + time[-1])
    supply = float(np.median(plot.vector("v(vdd)")[late]))
    if supply < MIN_SUPPLY:
        raise MeasureError(f"supply v(vdd) is only {supply:.4f} V")
    return supply


def find_edges(plot, excitation_name="v(exc)", reset_name="v(phi_rst)"):
    """Phase edges at half the supply and excitation edges at half its swing."""
    time = plot.time
    supply = supply_level(plot)

    int_rise, int_fall = crossings(time, plot.vector("v(phi_int)"), 0.5 * supply,
                                   HYSTERESIS * supply)
    rst_rise, rst_fall = crossings(time, plot.vector(reset_name), 0.5 * supply,
                                   HYSTERESIS * supply)

    excitation = plot.vector(excitation_name)
    low, high = float(excitation.min()), float(excitation.max())
    if high - low < MIN_EXCITATION:
        raise MeasureError(f"excitation {excitation_name} swings only "
                           f"{(high - low) * 1e3:.3f} mV")
    exc_rise, exc_fall = crossings(time, excitation, 0.5 * (low + high),
                                   HYSTERESIS * (high - low))

    return Edges(supply, int_rise, int_fall, rst_rise, rst_fall, exc_rise, exc_fall,
                 float(time[-1]))


def first_between(moments, start, stop):
    inside = moments[(moments > start) & (moments < stop)]
    return float(inside[0]) if inside.size else None


def last_before(moments, stop):
    before = moments[moments < stop]
    return float(before[-1]) if before.size else None


def find_cycles(edges):
    """Integrate phases with an excitation rising edge inside, and the reset phase after each."""
    cycles = []
    for int_rise in edges.int_rise:
        int_fall = first_between(edges.int_fall, int_rise, np.inf)
        if int_fall is None:
            continue
        excitation = first_between(edges.exc_rise, int_rise, int_fall)
        if excitation is None:
            continue

        # A reset phase that the run cuts off ends at the last sample.
        next_int_rise = first_between(edges.int_rise, int_fall, np.inf)
        rst_rise = first_between(edges.rst_rise, int_fall,
                                 np.inf if next_int_rise is None else next_int_rise)
        rst_end = exc_fall = None
        rst_cut = False
        if rst_rise is not None:
            rst_end = first_between(edges.rst_fall, rst_rise, np.inf)
            if rst_end is None:
                rst_end, rst_cut = edges.stop, True
            exc_fall = first_between(edges.exc_fall, rst_rise, rst_end)

        cycles.append(Cycle(float(int_rise), int_fall, excitation,
                            last_before(edges.rst_fall, int_rise), rst_rise, rst_end, exc_fall,
                            rst_cut))
    return cycles


# ------------------------------------------------------------------------------
# Output range
# ------------------------------------------------------------------------------

def output_range(plot):
    """Floor and ceiling of the OTA output, in V.

    The step and range benches sweep the output of an open-loop OTA copy
    across the supply. The range ends where the output conductance reaches 1 / RANGE_DROP
    times its least value, so that the open-loop gain has fallen to RANGE_DROP of
    its peak (the transconductance moves by a few percent at most over the range).
    """
    what = "output range fixture"
    level = plot.vector("v(out_range)")
    current = plot.vector("i(vout_range)")

    level, first = np.unique(level, return_index=True)
    if level.size < 100 or level[-1] - level[0] < 0.5:
        raise MeasureError(f"{what}: v(out_range) does not sweep the output range")
    grid = np.arange(level[0] + RANGE_SPAN, level[-1] - RANGE_SPAN, RANGE_GRID)
    current = np.interp(grid, level, current[first])

    span = int(round(RANGE_SPAN / RANGE_GRID))
    grid = grid[span:-span]
    conductance = np.abs(current[2 * span:] - current[:-2 * span]) / (2 * RANGE_SPAN)
    if not np.all(conductance > 0):
        raise MeasureError(f"{what}: the output conductance reads zero")

    least = int(np.argmin(conductance))
    limit = conductance[least] / RANGE_DROP
    low = np.flatnonzero((grid < grid[least]) & (conductance > limit))
    high = np.flatnonzero((grid > grid[least]) & (conductance > limit))
    if not low.size or not high.size:
        raise MeasureError(f"{what}: the output conductance stays below {1 / RANGE_DROP:g} "
                           f"times its least value at one end of the sweep")
    return float(grid[low[-1]]), float(grid[high[0]])


# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

def step_levels(time, out, cycle):
    """Output before the excitation edge and at the end of the integrate phase."""
    what = f"integrate phase at {microseconds(cycle.int_rise)}"
    before = window_mean(time, out, cycle.excitation - LEVEL_WINDOW, cycle.excitation, what)
    settled = window_mean(time, out, cycle.int_fall - LEVEL_WINDOW, cycle.int_fall, what)
    return before, settled


@contextmanager
def measuring(plot):
    """Name the raw file in every error raised inside."""
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(plot.source + ":"):
            raise
        raise MeasureError(f"{plot.source}: {error}") from None


def step_figures(plot):
    """Figures of the step bench as a dict of name to value (step_mv and out_low_v hold one value a cycle)."""
    with measuring(plot):
        return measure_step(plot)


def measure_step(plot):
    edges = find_edges(plot)
    cycles = checked_cycles(edges, 3)
    time = plot.time
    out = plot.vector("v(out)")
    initial = initial_level(time, out, edges, cycles)
    results = [cycle_figures(time, out, cycle, initial) for cycle in cycles]
    floor, ceiling = output_range(plot)
    lows = [result["low"] for result in results]

    return {
        "step_mv":        [1e3 * result["step"] for result in results],
        "settle_ns":      1e9 * max(result["settle"] for result in results),
        "slope_fall_vus": 1e-6 * min(result["slope_fall"] for result in results),
        "slope_rise_vus": 1e-6 * min(result["slope_rise"] for result in results),
        "reset_error_mv": 1e3 * max(result["reset_error"] for result in results),
        "gap_ns":         1e9 * min(result["gap"] for result in results),
        "margin_ns":      1e9 * min(result["margin"] for result in results),
        "power_uw":       1e6 * supply_power(plot, edges.int_fall[-3:]),
        "out_low_v":      lows,
        "floor_v":        floor,
        "floor_margin_mv": 1e3 * (min(lows) - floor),
        "overshoot_mv":   1e3 * max(result["overshoot"] for result in results),
        "ceiling_v":      ceiling,
        "headroom_mv":    1e3 * (ceiling - max(result["peak"] for result in results)),
        "undershoot_mv":  1e3 * max(result["undershoot"] for result in results),
    }


def checked_cycles(edges, least):
    """Whole integrate and reset cycles of a run, at least the given number."""
    cycles = find_cycles(edges)
    if len(cycles) < least:
        raise MeasureError(f"found {len(cycles)} integrate phases with an excitation "
                           f"rising edge inside, need {least}")
    if len(edges.int_fall) < least:
        raise MeasureError(f"found {len(edges.int_fall)} phi_int falling edges, need {least}")

    # A run that stops early, or aborts, must not pass off a short reset phase as a whole one.
    whole = [cycle.rst_end - cycle.rst_rise for cycle in cycles
             if cycle.rst_rise is not None and not cycle.rst_cut]
    for cycle in cycles:
        if cycle.rst_cut and (not whole or
                              cycle.rst_end - cycle.rst_rise < MIN_CUT_RESET * min(whole)):
            raise MeasureError(f"the run stops {(cycle.rst_end - cycle.rst_rise) * 1e9:.1f} ns "
                               f"into the reset phase at {microseconds(cycle.rst_rise)}")
    return cycles


def initial_level(time, out, edges, cycles):
    """Output at the end of the initial long reset."""
    if not edges.rst_fall.size or edges.rst_fall[0] > cycles[0].int_rise:
        raise MeasureError("no phi_rst falling edge ends the initial reset")
    end = float(edges.rst_fall[0])
    return window_mean(time, out, end - RESET_WINDOW, end, "initial reset")


def cycle_figures(time, out, cycle, initial):
    """Step, undershoot, settling, slopes, reset error and timing of one cycle, in SI units."""
    what = f"integrate phase at {microseconds(cycle.int_rise)}"

    # Integrate step
    before, settled = step_levels(time, out, cycle)
    span = before - settled
    if span <= 0:
        raise MeasureError(f"{what}: the output does not fall after the excitation "
                           f"(step {span * 1e3:.3f} mV)")
    low = float(window(time, out, cycle.excitation, cycle.int_fall, what)[1].min())
    settle = settle_time(time, out, cycle.excitation, cycle.int_fall, settled, what)
    fall_start = first_passage(time, out, before - FALL_START * span, cycle.excitation,
                               cycle.int_fall, -1, what)
    slope_fall = peak_slope(time, out, fall_start, cycle.int_fall, -1, what)

    # Reset recovery
    if cycle.rst_rise is None:
        raise MeasureError(f"{what}: no reset phase follows it")
    what = f"reset phase at {microseconds(cycle.rst_rise)}"
    recovery_end = cycle.exc_fall if cycle.exc_fall is not None else cycle.rst_end
    high = window_mean(time, out, recovery_end - LEVEL_WINDOW, recovery_end, what)
    transition = high - settled
    if transition <= 0:
        raise MeasureError(f"{what}: the output does not recover "
                           f"(transition {transition * 1e3:.3f} mV)")
    passage = first_passage(time, out, settled + RISE_START * transition, cycle.rst_rise,
                            recovery_end, +1, what)
    rise_start = max(cycle.rst_rise + RISE_BLANKING, passage)
    slope_rise = peak_slope(time, out, rise_start, recovery_end, +1, what)

    reset_level = window_mean(time, out, cycle.rst_end - RESET_WINDOW, cycle.rst_end, what)
    peak = float(window(time, out, cycle.rst_rise, cycle.rst_end, what)[1].max())

    # Timing
    if cycle.rst_fall_before is None:
        raise MeasureError(f"{what}: no phi_rst falling edge precedes the excitation")

    return {
        "step":        span,
        "low":         low,
        "undershoot":  max(settled - low, 0.0),
        "settle":      settle,
        "slope_fall":  slope_fall,
        "slope_rise":  slope_rise,
        "reset_error": abs(reset_level - initial),
        "peak":        peak,
        "overshoot":   peak - reset_level,
        "gap":         cycle.rst_rise - cycle.int_fall,
        "margin":      cycle.excitation - cycle.rst_fall_before,
    }


def supply_power(plot, falls):
    """Mean of v(vdd) * -i(vsup) from the first to the last of the given edges, in W."""
    time = plot.time
    power = plot.vector("v(vdd)") * -plot.vector("i(vsup)")
    mean = window_mean(time, power, float(falls[0]), float(falls[-1]), "supply power")
    if mean <= 0:
        raise MeasureError(f"supply power reads {mean * 1e6:.3f} uW, "
                           f"so i(vsup) does not flow out of the supply")
    return mean


# ------------------------------------------------------------------------------
# Start-up figure
# ------------------------------------------------------------------------------

def first_step(plot):
    """Step and settled output of the first integrate phase with an excitation edge, in V."""
    with measuring(plot):
        cycles = find_cycles(find_edges(plot))
        if not cycles:
            raise MeasureError("no integrate phase with an excitation rising edge inside")
        before, settled = step_levels(plot.time, plot.vector("v(out)"), cycles[0])
    return before - settled, settled


def startup_figure(ramp, reference):
    """first_step_error_mv of a supply-ramp run against a run from the operating point."""
    ramp_step, ramp_settled = first_step(ramp)
    reference_step, reference_settled = first_step(reference)
    return 1e3 * max(abs(ramp_step - reference_step), abs(ramp_settled - reference_settled))


# ------------------------------------------------------------------------------
# Application figures
# ------------------------------------------------------------------------------

def application_figures(plot):
    """Figures of the application bench, whose ADC track-and-hold kicks out when phi_int rises."""
    with measuring(plot):
        return measure_application(plot)


def measure_application(plot):
    edges = find_edges(plot)
    cycles = checked_cycles(edges, 3)
    time = plot.time
    out = plot.vector("v(out)")
    results = [application_cycle(time, out, cycle) for cycle in cycles]

    return {
        "step_mv":   [1e3 * result["step"] for result in results],
        "kick_mv":   1e3 * max(result["kick"] for result in results),
        "settle_ns": 1e9 * max(result["settle"] for result in results),
    }


def application_cycle(time, out, cycle):
    """Step from the reset level, kick depth and settling of one cycle, in SI units.

    The kick comes before the excitation edge, so the step is taken from the
    end of the reset phase rather than from the output just before the edge.
    """
    what = f"integrate phase at {microseconds(cycle.int_rise)}"
    if cycle.rst_fall_before is None:
        raise MeasureError(f"{what}: no phi_rst falling edge precedes it")
    start = cycle.rst_fall_before
    sample = cycle.int_fall - SAMPLE_GUARD
    reset_level = window_mean(time, out, start - RESET_WINDOW, start, what)
    settled = window_mean(time, out, sample - LEVEL_WINDOW, sample, what)
    span = reset_level - settled
    if span <= 0:
        raise MeasureError(f"{what}: the output does not fall after the excitation "
                           f"(step {span * 1e3:.3f} mV)")
    low = float(window(time, out, start, cycle.excitation, what)[1].min())

    return {
        "step":   span,
        "kick":   max(reset_level - low, 0.0),
        "settle": settle_time(time, out, cycle.excitation, sample, settled, what),
    }


# ------------------------------------------------------------------------------
# Clock generator power-down figures
# ------------------------------------------------------------------------------

@dataclass
class Excursion:
    start: float
    stop: float
    extreme: float
    open_start: bool
    open_stop: bool


def excursions(time, values, level, upward):
    """Intervals in which values lie above level (upward) or below it, with their extreme."""
    beyond = values > level if upward else values < level
    changes = np.flatnonzero(beyond[1:] != beyond[:-1]) + 1
    bounds = np.concatenate(([0], changes, [len(values)]))
    found = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        if not beyond[first]:
            continue
        last = stop - 1
        open_start = first == 0
        open_stop = last == len(values) - 1
        start = float(time[0]) if open_start else interpolate_time(time, values, first - 1, level)
        end = float(time[-1]) if open_stop else interpolate_time(time, values, last, level)
        segment = values[first:stop]
        extreme = float(segment.max() if upward else segment.min())
        found.append(Excursion(start, end, extreme, bool(open_start), bool(open_stop)))
    return found


def follows(moments, moment):
    """Whether moment lies within PD_WINDOW after one of moments."""
    cause = last_before(moments, moment)
    return cause is not None and moment - cause <= PD_WINDOW


def high_windows(time, rises, falls):
    """(start, stop) from each rise to the next fall, the run's ends taking missing edges."""
    windows = []
    if falls.size and (not rises.size or falls[0] < rises[0]):
        windows.append((float(time[0]), float(falls[0])))
    for rise in rises:
        fall = first_between(falls, rise, np.inf)
        windows.append((float(rise), float(time[-1]) if fall is None else fall))
    return windows


def clkgen_pd_figures(plot):
    """Figures of the clock generator's power-down bench as a dict of name to count."""
    with measuring(plot):
        return measure_clkgen_pd(plot)


def measure_clkgen_pd(plot):
    time = plot.time
    supply = supply_level(plot)
    levels = {name: plot.vector(f"v({name})") for name in PD_SIGNALS}
    high, low = HIGH_BAND * supply, LOW_BAND * supply

    def edges(name):
        return crossings(time, levels[name], 0.5 * supply, HYSTERESIS * supply)

    clk_rise, clk_fall = edges("clk")
    rst_rise, rst_fall = edges("rst_n")
    if clk_rise.size < 2 or clk_fall.size < 2:
        raise MeasureError(f"clk makes {clk_rise.size} rising and {clk_fall.size} "
                           f"falling edges, so the clock did not run")

    # Integrate phases: phi_int away from ground. A whole one leaves ground just
    # after a clk fall (or rst_n rising), reaches the high band and returns just
    # after the next clk rise (or rst_n falling).
    opening = np.sort(np.concatenate((clk_fall, rst_rise)))
    closing = np.sort(np.concatenate((clk_rise, rst_fall)))
    phases = excursions(time, levels["phi_int"], low, upward=True)
    whole = []
    for phase in phases:
        opened = last_before(opening, phase.start)
        closed = None if opened is None else first_between(closing, opened, np.inf)
        if (not phase.open_start and not phase.open_stop and phase.extreme > high
                and opened is not None and phase.start - opened <= PD_WINDOW
                and closed is not None and closed <= phase.stop <= closed + PD_WINDOW):
            whole.append(phase)

    # A clk fall with rst_n high and sleep low must start a phase before the
    # next rise, unless the run ends first.
    starts = np.array([phase.start for phase in phases])
    missing = 0
    for fall in clk_fall:
        rise = first_between(clk_rise, fall, np.inf)
        if rise is None:
            continue
        if (np.interp(fall, time, levels["rst_n"]) > 0.5 * supply
                and np.interp(fall, time, levels["sleep"]) < 0.5 * supply
                and first_between(starts, fall, rise) is None):
            missing += 1

    # phi_rst away from the high band, or phi_rst_b away from ground, is a
    # glitch unless it reaches the other rail around an integrate phase.
    glitches = 0
    for name, upward in (("phi_rst", False), ("phi_rst_b", True)):
        for drop in excursions(time, levels[name], low if upward else high, upward):
            swung = drop.extreme > high if upward else drop.extreme < low
            framed = any(drop.start <= phase.start and phase.stop <= drop.stop
                         for phase in phases if phase.extreme > high)
            if not (swung and framed):
                glitches += 1

    # Power-down: once the entry has settled, the phases sit on their rails
    # until sleep falls.
    sleep_rise, sleep_fall = edges("sleep")
    windows = high_windows(time, sleep_rise, sleep_fall)
    held_faults = 0
    for start, stop in windows:
        if stop - start <= PD_GUARD:
            held_faults += 1
            continue
        what = f"power-down from {microseconds(start)}"
        for name, rail in (("phi_rst", "high"), ("phi_rst_b", "low"), ("phi_int", "low"),
                           ("phi_int_b", "high")):
            _, stretch = window(time, levels[name], start + PD_GUARD, stop, what)
            if (stretch.min() < high) if rail == "high" else (stretch.max() > low):
                held_faults += 1
                break

    # sleep and sleep_b move only just after a clk rise or rst_n falling.
    late = 0
    for name in ("sleep", "sleep_b"):
        for moment in np.concatenate(edges(name)):
            if not (follows(clk_rise, moment) or follows(rst_fall, moment)):
                late += 1

    return {
        "phases_whole":   len(whole),
        "phases_cut":     len(phases) - len(whole),
        "phases_missing": missing,
        "rst_glitches":   glitches,
        "sleep_windows":  len(windows),
        "held_faults":    held_faults,
        "sleep_late":     late,
    }


# ------------------------------------------------------------------------------
# Amplifier power-down figures
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    text = np.format_float_positional(value, precision=7, unique=True, fractional=False,
                                      trim="0")
    return f"{name} = {text}"


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if args in (["-h"], ["--help"]):
        print(USAGE)
        return 0

    try:
        if len(args) == 2 and args[0] == "step":
            lines = []
            for name, value in step_figures(read_raw(args[1])).items():
                values = value if isinstance(value, list) else [value]
                lines.extend(format_figure(name, single) for single in values)
        elif len(args) == 2 and args[0] == "range":
            plot = read_raw(args[1], "dc")
            with measuring(plot):
                floor, ceiling = output_range(plot)
            lines = [format_figure("floor_v", floor), format_figure("ceiling_v", ceiling)]
        elif len(args) == 2 and args[0] == "application":
            lines = []
            for name, value in application_figures(read_raw(args[1])).items():
                values = value if isinstance(value, list) else [value]
                lines.extend(format_figure(name, single) for single in values)
        elif len(args) == 2 and args[0] in ("clkgen_pd", "powerdown"):
            measure = clkgen_pd_figures if args[0] == "clkgen_pd" else powerdown_figures
            lines = [format_figure(name, value)
                     for name, value in measure(read_raw(args[1])).items()]
        elif len(args) == 3 and args[0] == "startup":
            error = startup_figure(read_raw(args[1]), read_raw(args[2]))
            lines = [format_figure("first_step_error_mv", error)]
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (MeasureError, RawError) as error:
        print(f"eupslew.measure: error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
