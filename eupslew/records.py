# ==============================================================================
# records.py  samples, linearity, spectrum and speed of long records
# ==============================================================================

import math
import os
import subprocess
from dataclasses import dataclass

import numpy as np

from eupslew.measure import (HYSTERESIS, MIN_SUPPLY, MeasureError, crossings, first_between,
                             measuring, microseconds, supply_level)

# ------------------------------------------------------------------------------
# Measurement rules
# ------------------------------------------------------------------------------

SPAN          = 0.4        # V, the specified output step
RESET_GUARD   = 1e-9       # before the rise of phi_int, for the reset level
LEAST_CYCLES  = 3
LEAST_RECORD  = 8
MICROSECOND   = 1e-6


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

@dataclass
class Record:
    rises: np.ndarray          # s, phi_int rising through half the supply
    falls: np.ndarray          # s, phi_int falling through half the supply
    reset_levels: np.ndarray   # V, output RESET_GUARD before each rise
    samples: np.ndarray        # V, output at each fall

    @property
    def steps(self):
        """Sample less the reset level of its own cycle, in V (negative, as the output falls)."""
        return self.samples - self.reset_levels


def sample_record(plot, count, supply=None, phase="v(phi_int)", output="v(out)"):
    """Output at each fall of phi_int, and its reset level, over exactly count cycles.

    The cycles are found on phi_int alone, so a cycle without charge (the first
    of a ramp) is sampled like any other. The reset level of a cycle is the
    output RESET_GUARD before phi_int rises, after phi_rst has opened and before
    the edge of phi_int itself couples in. A caller that wants another reset
    level can take samples itself and pass its own steps to linearity().
    The supply is read from v(vdd) unless given, in V.
    """
    with measuring(plot):
        return read_record(plot, count, supply, phase, output)


def read_record(plot, count, supply, phase, output):
    time = plot.time
    clock = plot.vector(phase)
    out = plot.vector(output)
    if supply is None:
        supply = supply_level(plot)
    elif not supply >= MIN_SUPPLY:
        raise MeasureError(f"the supply given is only {supply:.4f} V")
    threshold = 0.5 * supply

    # Initial reset
    if clock[0] >= threshold:
        raise MeasureError(f"{phase} starts at {clock[0]:.4f} V, above half the supply, so "
                           f"the record does not start in the initial reset")

    # Pair every fall with the rise before it
    rises, falls = crossings(time, clock, threshold, HYSTERESIS * supply)
    previous = -np.inf
    paired = []
    for fall in falls:
        rise = first_between(rises, previous, fall)
        if rise is None:
            raise MeasureError(f"{phase} falls at {microseconds(fall)} without a rise "
                               f"before it")
        paired.append(rise)
        previous = fall

    # A rise that the run cuts off has no sample and is not counted.
    if len(falls) != count:
        raise MeasureError(f"{phase} falls {len(falls)} times, expected {count}")
    rises = np.array(paired)
    guarded = rises - RESET_GUARD
    if guarded[0] < time[0]:
        raise MeasureError(f"{phase} rises at {microseconds(rises[0])}, less than "
                           f"{RESET_GUARD * 1e9:g} ns into the record")

    return Record(rises, falls, np.interp(guarded, time, out), np.interp(falls, time, out))


# ------------------------------------------------------------------------------
# Integral nonlinearity and gain
# ------------------------------------------------------------------------------

@dataclass
class Linearity:
    gain: float                # V/pC, slope of the best straight line
    offset: float              # V, the line at zero charge
    inl_pct: float             # largest deviation from the line, % of the span
    deviations: np.ndarray     # V, each step less the line


def linearity(charges, steps, span=SPAN):
    """Least-squares line of the steps (V) against the charges (pC) and the deviation from it.

    The line is the least-squares one, as in the model bench's nonlinearity
    figure. Over many cycles a bow a * q**2 across a range R therefore reads
    a * R**2 / 6, against a * R**2 / 8 for the line of least largest deviation.
    """
    charges = np.asarray(charges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if charges.ndim != 1 or charges.shape != steps.shape:
        raise MeasureError(f"{charges.size} charges do not pair with {steps.size} steps")
    if charges.size < LEAST_CYCLES:
        raise MeasureError(f"found {charges.size} cycles, need {LEAST_CYCLES} for a line")
    if not (np.isfinite(charges).all() and np.isfinite(steps).all()):
        raise MeasureError("a charge or a step is not finite")
    if np.ptp(charges) == 0:
        raise MeasureError(f"every cycle carries the same charge ({charges[0]:g} pC)")
    if not span > 0:
        raise MeasureError(f"the span must be positive, not {span:g} V")

    gain, offset = np.polyfit(charges, steps, 1)
    deviations = steps - (gain * charges + offset)
    return Linearity(float(gain), float(offset),
                     100 * float(np.abs(deviations).max()) / span, deviations)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

@dataclass
class Harmonic:
    order: int
    bin: int                   # folded into 0 to N/2
    amplitude: float           # V peak
    dbc: float


@dataclass
class Spectrum:
    amplitudes: np.ndarray     # V peak, bins 0 to N/2
    signal_bin: int
    fundamental: float         # V peak
    harmonics: list            # Harmonic, orders 2 up
    spur_bin: int              # largest bin other than DC and the fundamental
    sfdr_db: float

    def harmonic(self, order):
        return self.harmonics[order - 2]

    @property
    def h2_dbc(self):
        return self.harmonic(2).dbc

    @property
    def h3_dbc(self):
        return self.harmonic(3).dbc


def folded_bin(frequency_bin, length):
    """Bin of a tone in a record of the given length, aliased into 0 to N/2."""
    folded = frequency_bin % length
    return min(folded, length - folded)


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def spectrum(samples, signal_bin, orders=9):
    """Unwindowed spectrum of a coherent record with the sine at signal_bin, harmonics 2 to orders.

    The record length N must be a power of two and signal_bin odd, so that the
    sine completes a whole number of periods prime to N and every sample falls
    on its own phase.
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if samples.ndim != 1 or length < LEAST_RECORD or length & (length - 1):
        raise MeasureError(f"the record holds {length} samples, which is not a power of two "
                           f"of at least {LEAST_RECORD}")
    if not np.isfinite(samples).all():
        raise MeasureError("a sample is not finite")
    if not (0 < signal_bin < length // 2 and math.gcd(signal_bin, length) == 1):
        raise MeasureError(f"bin {signal_bin} is not coherent in {length} samples, it must "
                           f"be prime to the length and below {length // 2}")

    # Peak amplitudes, DC and N/2 taken once
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / length
    amplitudes[0] /= 2
    amplitudes[-1] /= 2
    fundamental = float(amplitudes[signal_bin])

    others = amplitudes.copy()
    others[[0, signal_bin]] = 0.0
    spur_bin = int(np.argmax(others))
    if not fundamental > others[spur_bin]:
        raise MeasureError(f"bin {spur_bin} holds more than the signal bin {signal_bin}, so "
                           f"the record does not hold its sine there")

    # Harmonics, each on a bin of its own
    harmonics = []
    taken = {0, length // 2, signal_bin}
    for order in range(2, orders + 1):
        where = folded_bin(order * signal_bin, length)
        if where in taken:
            raise MeasureError(f"harmonic {order} folds onto bin {where}, which DC, N/2, "
                               f"the fundamental or a lower harmonic holds")
        taken.add(where)
        amplitude = float(amplitudes[where])
        harmonics.append(Harmonic(order, where, amplitude, decibels(amplitude / fundamental)))

    sfdr = -decibels(others[spur_bin] / fundamental)
    return Spectrum(amplitudes, signal_bin, fundamental, harmonics, spur_bin, sfdr)


# ------------------------------------------------------------------------------
# Speed ratio
# ------------------------------------------------------------------------------

@dataclass
class Speed:
    transistor_rate: float     # CPU s per simulated us
    fast_rate: float           # CPU s per simulated us
    ratio: float               # transistor rate over fast rate


def cpu_rate(cpu_seconds, simulated_seconds, what):
    """CPU seconds per simulated microsecond of one run."""
    if not (math.isfinite(simulated_seconds) and simulated_seconds > 0):
        raise MeasureError(f"the {what} run simulates {simulated_seconds:g} s, which is not "
                           f"a positive time")
    if not (math.isfinite(cpu_seconds) and cpu_seconds >= 0):
        raise MeasureError(f"the {what} run reads {cpu_seconds:g} CPU seconds")
    return cpu_seconds / (simulated_seconds / MICROSECOND)


def speed_ratio(transistor_cpu, transistor_simulated, fast_cpu, fast_simulated):
    """Rates of a transistor run and a fast-view run of the same deck, and their ratio."""
    transistor = cpu_rate(transistor_cpu, transistor_simulated, "transistor")
    fast = cpu_rate(fast_cpu, fast_simulated, "fast-view")
    if fast == 0:
        raise MeasureError("the fast-view run reads no CPU time, so the ratio is not defined")
    return Speed(transistor, fast, transistor / fast)


def run_side_by_side(commands, cwd=None, logs=None):
    """Run the commands at once and return the CPU seconds (user + system) of each.

    Each child is reaped with os.wait4, so its usage is its own and covers all
    of its threads and any children it waited for. Output goes to the log file
    given for a command, else to the caller's own streams. A command that exits
    non-zero fails.
    """
    results = run_together(commands, cwd, logs)
    for command, (_, returncode) in zip(commands, results):
        if returncode != 0:
            raise MeasureError(f"{' '.join(map(str, command))} exits with {returncode}")
    return [usage for usage, _ in results]


def run_together(commands, cwd=None, logs=None):
    """As run_side_by_side, but each command's CPU seconds come with its exit code, and
    none fails for its exit code alone."""
    commands = [list(map(str, command)) for command in commands]
    logs = [None] * len(commands) if logs is None else list(logs)
    if len(logs) != len(commands):
        raise MeasureError(f"{len(logs)} log files given for {len(commands)} commands")

    started = []
    try:
        for command, log in zip(commands, logs):
            started.append(launch(command, cwd, log))
    except OSError as error:
        for process in started:
            process.kill()
        reap(started)
        raise MeasureError(f"cannot start {command[0]} ({error.strerror})") from None

    usages = reap(started)
    return [(usage, process.returncode) for usage, process in zip(usages, started)]


def launch(command, cwd, log):
    if log is None:
        return subprocess.Popen(command, cwd=cwd)
    with open(log, "wb") as stream:
        return subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)


def reap(processes):
    # Popen must learn the exit code from here, because wait4 takes the child
    # away from it and a later poll() would read 0.
    usages = []
    for process in processes:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        usages.append(usage.ru_utime + usage.ru_stime)
    return usages
