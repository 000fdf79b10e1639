# ==============================================================================
# synthetic.py  analytic step bench waveforms and raw writer
# ==============================================================================

import time as clock
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Bench timeline
# ------------------------------------------------------------------------------

VDD            = 1.2
VEXC           = 0.2
V_RESET        = 0.75
PERIOD         = 4e-6
INITIAL_RESET  = 3e-6
RST_FALL_DELAY = 3e-9      # clock fall to phi_rst fall
INT_RISE_DELAY = 4e-9      # phi_rst fall to phi_int rise
INT_FALL_DELAY = 2e-9      # clock rise to phi_int fall
GAP            = 6e-9      # phi_int fall to phi_rst rise
EXC_DELAY      = 50e-9     # clock fall to excitation rise
EXC_RETURN     = 1e-6      # clock rise to excitation fall
PHASE_EDGE     = 1e-9
EXC_EDGE       = 2e-9
FEEDTHROUGH    = 5e-3      # upward kick at the excitation edge
SPIKE          = 5e-3      # part of the kick that relaxes at once
SPIKE_TAU      = 0.5e-9
SUPPLY_CURRENT = 36e-6
BASE_STEP      = 5e-9
FINE_STEP      = 0.1e-9
SETTLE_BAND    = 1e-3

# Output range fixture
RANGE_FLOOR    = 0.25
RANGE_CEILING  = 0.90
RANGE_EDGE     = 20e-3
RANGE_G0       = 0.3e-6
OVERSHOOT_AT   = 400e-9    # after phi_rst rises
OVERSHOOT_SPAN = 100e-9

# Integrate undershoot, centred after the excitation edge
UNDERSHOOT_AT   = 500e-9
UNDERSHOOT_SPAN = 60e-9


@dataclass
class Cycle:
    step: float = 0.4
    fall_slope: float = 2.5e6
    fall_tau: float = 120e-9
    rise_slope: float = 1.8e6
    rise_tau: float = 30e-9
    jump: float = 0.25
    jump_tau: float = 8e-9
    reset_error: float = 0.0
    overshoot: float = 0.0
    undershoot: float = 0.0

    def settle(self):
        """Analytic time from the excitation edge to the last exit from the 1 mV band.

        The band is centred on the mean of the last 50 ns of the phase, which still holds
        a little of the exponential tail.
        """
        distance = self.step + FEEDTHROUGH
        linear = max(distance - self.fall_slope * self.fall_tau, 0.0) / self.fall_slope
        height = min(distance, self.fall_slope * self.fall_tau)
        end = PERIOD / 2 + INT_FALL_DELAY - EXC_DELAY - linear
        residual = height * self.fall_tau / 50e-9 * (np.exp(-(end - 50e-9) / self.fall_tau)
                                                      - np.exp(-end / self.fall_tau))
        return linear + self.fall_tau * np.log(height / (SETTLE_BAND + residual))


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def pulses(time, intervals, level, edge):
    """Trapezoids with their 50% points at each (on, off) pair."""
    wave = np.zeros_like(time)
    for on, off in intervals:
        rise = np.clip((time - on) / edge + 0.5, 0.0, 1.0)
        fall = np.clip((off - time) / edge + 0.5, 0.0, 1.0)
        wave += np.minimum(rise, fall)
    return level * wave


def slew(elapsed, distance, slope, tau):
    """Slewed ramp at slope that turns into an exponential with the same slope."""
    elapsed = np.maximum(elapsed, 0.0)
    if distance <= slope * tau:
        return distance * (1.0 - np.exp(-elapsed / tau))
    corner = (distance - slope * tau) / slope
    ramp = slope * elapsed
    tail = distance - slope * tau * np.exp(-(elapsed - corner) / tau)
    return np.where(elapsed < corner, ramp, tail)


def timeline(count, initial=INITIAL_RESET):
    clock_falls = [initial + k * PERIOD for k in range(count)]
    clock_rises = [fall + PERIOD / 2 for fall in clock_falls]
    return clock_falls, clock_rises


def grid(events, stop):
    pieces = [np.arange(0.0, stop, BASE_STEP), [stop]]
    for moment in events:
        pieces.append(np.arange(moment - 5e-9, moment + 60e-9, FINE_STEP))
    moments = np.unique(np.concatenate(pieces))
    return moments[(moments >= 0.0) & (moments <= stop)]


# ------------------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------------------

def range_fixture(level, floor=RANGE_FLOOR, ceiling=RANGE_CEILING, edge=RANGE_EDGE):
    """Output current of the fixture OTA at output level.

    The output conductance is RANGE_G0 in mid range and doubles at the floor and
    at the ceiling.
    """
    return RANGE_G0 * (level - edge * np.exp((floor - level) / edge)
                       + edge * np.exp((level - ceiling) / edge))


def step_bench(cycles=None, tail=20e-9, initial=INITIAL_RESET, supply_ramp=0.0,
               stuck=False, offset=0.0, current=SUPPLY_CURRENT, pulse_current=0.0,
               base_step=None, sweep=(VDD, 0.0), **fixture):
    """Vectors of the step bench, named as ngspice saves them, and the edge times used."""
    cycles = [Cycle() for _ in range(3)] if cycles is None else list(cycles)
    clock_falls, clock_rises = timeline(len(cycles), initial)
    stop = initial + len(cycles) * PERIOD + tail

    rst_falls = [initial + RST_FALL_DELAY] + [fall + PERIOD + RST_FALL_DELAY
                                              for fall in clock_falls]
    int_rises = [fall + RST_FALL_DELAY + INT_RISE_DELAY for fall in clock_falls]
    int_falls = [rise + INT_FALL_DELAY for rise in clock_rises]
    rst_rises = [fall + GAP for fall in int_falls]
    exc_rises = [fall + EXC_DELAY for fall in clock_falls]
    exc_falls = [rise + EXC_RETURN for rise in clock_rises]

    events = rst_falls + int_rises + int_falls + rst_rises + exc_rises + exc_falls
    if base_step is None:
        moments = grid(events, stop)
        for start in exc_rises + rst_rises:
            moments = np.union1d(moments, np.arange(start, start + 400e-9, 1e-9))
        moments = moments[moments <= stop]
    else:
        moments = np.union1d(np.arange(0.0, stop, base_step), [stop])

    # Supply and phases
    supply = np.full_like(moments, VDD)
    if supply_ramp > 0:
        supply = VDD * np.clip(moments / supply_ramp, 0.0, 1.0)
    rst_intervals = [(-1.0, rst_falls[0])] + list(zip(rst_rises, rst_falls[1:]))
    phi_rst = np.minimum(pulses(moments, rst_intervals, VDD, PHASE_EDGE), supply)
    phi_int = np.minimum(pulses(moments, list(zip(int_rises, int_falls)), VDD, PHASE_EDGE),
                         supply)
    excitation = pulses(moments, list(zip(exc_rises, exc_falls)), VEXC, EXC_EDGE)

    # Output
    out = np.full_like(moments, V_RESET)
    level = V_RESET
    for cycle, t_exc, t_rst in zip(cycles, exc_rises, rst_rises):
        # The loop removes the feedthrough kick along with the step.
        elapsed = moments - t_exc
        edge = np.clip(elapsed / EXC_EDGE + 0.5, 0.0, 1.0)
        kick = edge * (FEEDTHROUGH + SPIKE * np.exp(-np.maximum(elapsed, 0.0) / SPIKE_TAU))
        fall = level + kick - slew(elapsed, cycle.step + FEEDTHROUGH, cycle.fall_slope,
                                   cycle.fall_tau)
        fall -= cycle.undershoot * np.exp(-((elapsed - UNDERSHOOT_AT) / UNDERSHOOT_SPAN) ** 2)
        segment = (moments >= t_exc - EXC_EDGE) & (moments < t_rst)
        out[segment] = fall[segment]

        low = float(level + FEEDTHROUGH - slew(np.array(t_rst - t_exc),
                                               cycle.step + FEEDTHROUGH, cycle.fall_slope,
                                               cycle.fall_tau))
        high = V_RESET + cycle.reset_error
        transition = high - low
        since = np.maximum(moments - t_rst, 0.0)
        rise = (low + cycle.jump * transition * (1 - np.exp(-since / cycle.jump_tau))
                + slew(since, (1 - cycle.jump) * transition, cycle.rise_slope, cycle.rise_tau))
        rise += cycle.overshoot * np.exp(-((since - OVERSHOOT_AT) / OVERSHOOT_SPAN) ** 2)
        out[moments >= t_rst] = rise[moments >= t_rst]
        level = high
    if stuck:
        out = np.full_like(moments, V_RESET)
    out = out + offset

    # Supply current, with optional pulses after each excitation and reset edge
    drawn = np.full_like(moments, current)
    if pulse_current:
        windows = ([(t, t + 200e-9) for t in exc_rises]
                   + [(t, t + 300e-9) for t in rst_rises])
        drawn += pulses(moments, windows, pulse_current, 1e-9)

    # Output range fixture, swept from the end of the initial reset
    fraction = np.clip((moments - initial) / (stop - initial), 0.0, 1.0)
    swept = sweep[0] + (sweep[1] - sweep[0]) * fraction
    rest = range_fixture(swept, **fixture)

    vectors = {
        "time":         moments,
        "v(out)":       out,
        "v(phi_int)":   phi_int,
        "v(phi_rst)":   phi_rst,
        "v(exc)":       excitation,
        "v(vdd)":       supply,
        "i(vsup)":      -drawn,
        "v(out_range)":  swept,
        "i(vout_range)": rest,
    }
    edges = {"int_falls": int_falls, "rst_rises": rst_rises, "exc_rises": exc_rises,
             "rst_falls": rst_falls, "stop": stop}
    return vectors, edges


# ------------------------------------------------------------------------------
# Raw writer
# ------------------------------------------------------------------------------

def kind(name):
    lowered = name.lower()
    if lowered == "time":
        return "time"
    if lowered.startswith("i(") or lowered.endswith("#branch"):
        return "current"
    return "voltage"


def header(names, points, binary, plotname="Transient Analysis", flags="real"):
    lines = [
        "Title: eupslew synthetic step bench",
        f"Date: {clock.asctime()}",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    return ("\n".join(lines) + "\n").encode("ascii")


def plot_bytes(vectors, binary=True, plotname="Transient Analysis"):
    """One plot in ngspice's raw layout, complex where any vector is."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    complex_values = any(np.iscomplexobj(column) for column in columns)
    kind_of = complex if complex_values else float
    table = np.column_stack([column.astype(kind_of) for column in columns])
    text = header(names, len(table), binary, plotname, "complex" if complex_values else "real")
    if binary:
        return text + table.astype("<c16" if complex_values else "<f8").tobytes()

    def ascii_value(value):
        if complex_values:
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{value:.15e}"

    body = []
    for point, row in enumerate(table):
        body.append(f" {point}\t{ascii_value(row[0])}")
        body.extend(f"\t{ascii_value(value)}" for value in row[1:])
        body.append("")
    return text + ("\n".join(body) + "\n").encode("ascii")


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    path.write_bytes(plot_bytes(vectors, binary, plotname))
    return path


# ------------------------------------------------------------------------------
# Power-down bench of the clock generator
# ------------------------------------------------------------------------------

PD_PERIOD      = 200e-9
PD_START       = 100e-9    # first clk rise
PD_CLK_EDGE    = 2e-9
PD_EDGE        = 0.2e-9
SLEEP_DELAY    = 0.6e-9    # clk rise or rst_n fall to the sleep edge
RST_FALL_LAG   = 1.0e-9    # clk fall to phi_rst fall
INT_RISE_LAG   = 1.5e-9    # clk fall to phi_int rise
INT_FALL_LAG   = 0.5e-9    # clk rise to phi_int fall
RST_RISE_LAG   = 3.5e-9    # clk rise to phi_rst rise


@dataclass
class PowerDown:
    """A clock generator run, its power-downs given by the clk rises that start and end them."""
    periods: int = 14
    sleeps: tuple = ((1, 3), (5, 8), (10, 11))
    rst_low: tuple = ()              # (fall, rise) moments of rst_n after the initial release
    cut: tuple = ()                  # integrate phases, by count, that end mid-phase
    late: tuple = ()                 # integrate phases that start 30 ns late
    dropped: tuple = ()              # integrate phases left out
    extra: tuple = ()                # clk-low halves, by their rise, that run a phase asleep
    runts: tuple = ()                # moments of a 1 ns phi_rst dip to half the supply
    sleep_lag: dict = None           # extra delay of sleep edges, numbered rise, fall, rise...


def clock_rise(index):
    return PD_START + index * PD_PERIOD


def power_down_bench(run=None, stop=None):
    """Vectors of the power-down bench as ngspice saves them, and the expected counts."""
    run = PowerDown() if run is None else run
    stop = clock_rise(run.periods) + PD_PERIOD / 4 if stop is None else stop
    rises = [clock_rise(index) for index in range(run.periods + 1)]
    falls = [rise + PD_PERIOD / 2 for rise in rises]
    release = PD_START + PD_PERIOD / 4
    rst_low = [(-1.0, release)] + list(run.rst_low)

    def rst_high(moment):
        return not any(down <= moment < up for down, up in rst_low)

    # sleep windows, cut short where rst_n falls inside them
    windows = []
    for entry, leave in run.sleeps:
        start = rises[entry] + SLEEP_DELAY
        end = rises[leave] + SLEEP_DELAY
        for down, _ in rst_low:
            if start < down < end:
                end = down + SLEEP_DELAY
        windows.append([start, end])
    for number, delay in (run.sleep_lag or {}).items():
        windows[number // 2][number % 2] += delay

    def asleep(moment):
        return any(start <= moment < end for start, end in windows)

    # integrate phases
    int_spans, rst_lows = [], []
    count = 0
    for index, fall in enumerate(falls[:-1]):
        closing = rises[index + 1]
        runs = rst_high(fall) and rst_high(closing - 1e-9) and not asleep(fall)
        if index in run.extra:
            runs = True
        if not runs:
            continue
        if count not in run.dropped:
            on = fall + INT_RISE_LAG + (30e-9 if count in run.late else 0.0)
            off = (fall + closing) / 2 if count in run.cut else closing + INT_FALL_LAG
            int_spans.append((on, off))
            rst_lows.append((fall + RST_FALL_LAG, closing + RST_RISE_LAG))
        count += 1

    events = ([moment for pair in rst_low[1:] for moment in pair] + rises + falls
              + [moment for span in int_spans + rst_lows for moment in span]
              + [moment for window in windows for moment in window] + list(run.runts))
    pieces = [np.arange(0.0, stop, BASE_STEP), [stop]]
    for moment in events:
        pieces.append(moment + np.arange(-3e-9, 12e-9, FINE_STEP))
    moments = np.unique(np.concatenate(pieces))
    moments = moments[(moments >= 0.0) & (moments <= stop)]

    clk = pulses(moments, [(rise, rise + PD_PERIOD / 2) for rise in rises], VDD, PD_CLK_EDGE)
    rst_spans = [(up, down) for (_, up), (down, _)
                 in zip(rst_low, rst_low[1:] + [(stop + 1.0, None)])]
    rst_n = pulses(moments, rst_spans, VDD, PD_EDGE)
    sleep = pulses(moments, windows, VDD, PD_EDGE)
    phi_int = pulses(moments, int_spans, VDD, PD_EDGE)
    phi_rst = VDD - pulses(moments, rst_lows, VDD, PD_EDGE)
    for moment in run.runts:
        phi_rst -= pulses(moments, [(moment, moment + 1e-9)], VDD / 2, PD_EDGE)

    vectors = {
        "time":      moments,
        "clk":       clk,
        "rst_n":     rst_n,
        "phi_rst":   phi_rst,
        "phi_rst_b": VDD - phi_rst,
        "phi_int":   phi_int,
        "phi_int_b": VDD - phi_int,
        "sleep":     sleep,
        "sleep_b":   VDD - sleep,
        "vdd":       np.full_like(moments, VDD),
    }
    return vectors, {"phases": count, "windows": len(windows)}
