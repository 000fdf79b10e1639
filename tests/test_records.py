# ==============================================================================
# test_records.py  sampler, linearity, spectrum and speed on known records
# ==============================================================================

import sys

import numpy as np
import pytest

from eupslew.measure import MeasureError
from eupslew.raw import RawError, read_raw
from eupslew.records import (RESET_GUARD, SPAN, folded_bin, linearity,
                             run_side_by_side, sample_record, spectrum, speed_ratio)
from synthetic import PHASE_EDGE, V_RESET, VDD, Cycle, plot_bytes, pulses, step_bench, write_raw

STEPS = [0.1, 0.25, 0.4]


def bench_record(tmp_path, steps=STEPS, name="record.raw", binary=True, **changes):
    vectors, edges = step_bench([Cycle(step=step) for step in steps])
    vectors.update(changes)
    return write_raw(tmp_path / name, vectors, binary), edges


def linear_record(intervals, stop, step=0.3e-9, slope=1e5, level=0.6):
    """phi_int pulses on a coarse grid over an output rising at slope (V/s) from level."""
    time = np.union1d(np.arange(0.0, stop, step), [stop])
    return {
        "time":       time,
        "v(out)":     level + slope * time,
        "v(phi_int)": pulses(time, intervals, VDD, PHASE_EDGE),
    }


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_samples_are_taken_at_the_fall(tmp_path, binary):
    path, edges = bench_record(tmp_path, binary=binary)
    record = sample_record(read_raw(path), len(STEPS))

    assert record.falls == pytest.approx(edges["int_falls"], abs=1e-12)
    assert record.samples == pytest.approx([V_RESET - step for step in STEPS], abs=1e-6)
    assert record.reset_levels == pytest.approx([V_RESET] * len(STEPS), abs=1e-12)
    assert record.steps == pytest.approx([-step for step in STEPS], abs=1e-6)


def test_sample_is_interpolated_at_the_crossing(tmp_path):
    # The output keeps rising, so it differs at every edge, and the crossings
    # fall between the 0.3 ns grid points.
    intervals = [(1.05e-6, 2.01e-6), (3.02e-6, 4.04e-6), (5.07e-6, 6.08e-6)]
    vectors = linear_record(intervals, 7e-6)
    path = write_raw(tmp_path / "linear.raw", vectors)
    record = sample_record(read_raw(path), 3, supply=VDD)

    rises, falls = np.transpose(intervals)
    assert record.rises == pytest.approx(rises, abs=1e-15)
    assert record.falls == pytest.approx(falls, abs=1e-15)
    assert record.samples == pytest.approx(0.6 + 1e5 * falls, abs=1e-12)
    assert record.reset_levels == pytest.approx(0.6 + 1e5 * (rises - RESET_GUARD), abs=1e-12)


def test_phase_cut_off_by_the_run_end_is_not_counted(tmp_path):
    intervals = [(1e-6, 2e-6), (3e-6, 4e-6), (5e-6, 9e-6)]
    path = write_raw(tmp_path / "cut.raw", linear_record(intervals, 6e-6))
    record = sample_record(read_raw(path), 2, supply=VDD)
    assert record.falls == pytest.approx([2e-6, 4e-6], abs=1e-15)


def test_swapped_phase_fails(tmp_path):
    vectors, _ = step_bench([Cycle(step=step) for step in STEPS])
    path = write_raw(tmp_path / "swapped.raw",
                     dict(vectors, **{"v(phi_int_b)": VDD - vectors["v(phi_int)"]}))
    with pytest.raises(MeasureError, match=r"v\(phi_int_b\) starts at 1.2000 V, above half"):
        sample_record(read_raw(path), len(STEPS), phase="v(phi_int_b)")


def test_fall_without_a_rise_fails(tmp_path):
    # The swapped phase starts inside the hysteresis band and leaves it upward,
    # so it passes the start check but its first fall has no rise.
    vectors, _ = step_bench([Cycle(step=step) for step in STEPS])
    swapped = VDD - vectors["v(phi_int)"]
    swapped[vectors["time"] < 1e-6] = 0.55
    path = write_raw(tmp_path / "band.raw", dict(vectors, **{"v(phi_int)": swapped}))
    with pytest.raises(MeasureError, match=r"falls at 3\.0070 us without a rise"):
        sample_record(read_raw(path), len(STEPS))


@pytest.mark.parametrize("count", [2, 4])
def test_wrong_count_fails(tmp_path, count):
    path, _ = bench_record(tmp_path)
    with pytest.raises(MeasureError, match=f"falls 3 times, expected {count}"):
        sample_record(read_raw(path), count)


def test_errors_name_the_file(tmp_path):
    path, _ = bench_record(tmp_path)
    with pytest.raises(MeasureError) as caught:
        sample_record(read_raw(path), 5)
    assert str(caught.value).startswith(str(path) + ": ")


def test_missing_supply_vector_fails(tmp_path):
    path = write_raw(tmp_path / "linear.raw", linear_record([(1e-6, 2e-6)], 3e-6))
    with pytest.raises(RawError, match=r"vector v\(vdd\) is missing"):
        sample_record(read_raw(path), 1)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_record_fails(tmp_path, binary):
    good, _ = bench_record(tmp_path, binary=binary)
    content = good.read_bytes()
    start = content.index(b"Binary:\n" if binary else b"Values:\n") + 8
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(content[:start + (len(content) - start) // 2])
    with pytest.raises(RawError, match="truncated"):
        sample_record(read_raw(cut), len(STEPS))


def test_run_that_stops_early_fails(tmp_path):
    # A whole file of the first half of the run, as an aborted run leaves it
    vectors, edges = step_bench([Cycle(step=step) for step in STEPS])
    kept = vectors["time"] < 0.5 * edges["stop"]
    short = {name: values[kept] for name, values in vectors.items()}
    path = tmp_path / "short.raw"
    path.write_bytes(plot_bytes(short))
    with pytest.raises(MeasureError, match="falls 1 times, expected 3"):
        sample_record(read_raw(path), len(STEPS))


# ------------------------------------------------------------------------------
# Integral nonlinearity and gain
# ------------------------------------------------------------------------------

def test_ramp_from_zero_charge(tmp_path):
    # The record holds no excitation, as the model's ramp carries none in its
    # zero-charge cycle, so the cycles come from phi_int alone.
    charges = np.linspace(0.0, 0.4, 5)
    vectors, _ = step_bench([Cycle(step=charge) for charge in charges])
    del vectors["v(exc)"]
    path = write_raw(tmp_path / "ramp.raw", vectors)
    record = sample_record(read_raw(path), charges.size)
    result = linearity(charges, record.steps)

    assert record.steps[0] == pytest.approx(0.0, abs=1e-6)
    assert result.gain == pytest.approx(-1.0, abs=1e-5)
    assert result.offset == pytest.approx(0.0, abs=1e-6)
    assert result.inl_pct == pytest.approx(0.0, abs=1e-3)


def test_straight_ramp_reads_zero():
    charges = np.linspace(0.0, 0.4, 11)
    result = linearity(charges, -0.998 * charges + 3e-3)
    assert result.gain == pytest.approx(-0.998, rel=1e-12)
    assert result.offset == pytest.approx(3e-3, rel=1e-9)
    assert result.inl_pct == pytest.approx(0.0, abs=1e-10)
    assert np.abs(result.deviations).max() < 1e-14


@pytest.mark.parametrize("count", [3, 5, 9, 65])
def test_bowed_ramp_reads_its_deviation(count):
    # With u the charge less the centre of the range (u = +-h at the ends), the
    # bow a * u**2 is even and the line odd about the centre, so the fit leaves
    # the gain alone and the residual is a * (u**2 - m), m the mean of u**2,
    # which is h**2 (n + 1) / (3 (n - 1)) over n odd, equally spaced charges.
    # The largest deviation lies at the ends or at the centre.
    full, bow = 0.4, 0.015
    half = full / 2
    charges = np.linspace(0.0, full, count)
    steps = -charges + bow * (charges - half) ** 2
    mean = half ** 2 * (count + 1) / (3 * (count - 1))
    expected = 100 * bow * max(half ** 2 - mean, mean) / SPAN

    result = linearity(charges, steps)
    assert result.gain == pytest.approx(-1.0, rel=1e-12)
    assert result.inl_pct == pytest.approx(expected, rel=1e-9)


def test_bow_over_many_cycles_reads_a_sixth_of_range_squared():
    charges = np.linspace(0.0, 0.4, 4097)
    result = linearity(charges, 0.015 * charges ** 2)
    assert result.inl_pct == pytest.approx(100 * 0.015 * 0.4 ** 2 / 6 / SPAN, rel=1e-3)


@pytest.mark.parametrize("charges, steps, message", [
    ([0.0, 0.2], [0.0, -0.2], "need 3 for a line"),
    ([0.0, 0.2, 0.4], [0.0, -0.2], "do not pair"),
    ([0.2, 0.2, 0.2], [-0.2, -0.2, -0.2], "same charge"),
    ([0.0, 0.2, 0.4], [0.0, np.nan, -0.4], "not finite"),
])
def test_unusable_ramp_fails(charges, steps, message):
    with pytest.raises(MeasureError, match=message):
        linearity(charges, steps)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def tone(length, signal_bin, amplitude=0.2, offset=0.7, spurs=None):
    """A coherent sine at signal_bin on a DC offset, with spurs given as bin to dBc."""
    index = np.arange(length)
    samples = offset + amplitude * np.sin(2 * np.pi * signal_bin * index / length + 0.3)
    for number, (frequency_bin, dbc) in enumerate((spurs or {}).items()):
        samples += amplitude * 10 ** (dbc / 20) * np.sin(
            2 * np.pi * frequency_bin * index / length + 1.1 * number)
    return samples


@pytest.mark.parametrize("h2, h3", [(-70.0, -60.0), (-60.0, -70.0)])
def test_sfdr_is_set_by_the_larger_harmonic(h2, h3):
    samples = tone(1024, 101, spurs={202: h2, 303: h3})
    result = spectrum(samples, 101)

    assert result.fundamental == pytest.approx(0.2, rel=1e-12)
    assert result.amplitudes[0] == pytest.approx(0.7, rel=1e-12)
    assert result.h2_dbc == pytest.approx(h2, abs=1e-6)
    assert result.h3_dbc == pytest.approx(h3, abs=1e-6)
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)
    assert result.spur_bin == (202 if h2 > h3 else 303)


def test_folded_harmonic_is_found_at_its_folded_bin():
    # 2 x 23 = 46 folds to 64 - 46 = 18 and 3 x 23 = 69 aliases to 5.
    assert folded_bin(46, 64) == 18
    assert folded_bin(69, 64) == 5
    result = spectrum(tone(64, 23, spurs={46: -70.0, 69: -80.0}), 23, orders=5)

    assert result.harmonic(2).bin == 18
    assert result.harmonic(3).bin == 5
    assert result.h2_dbc == pytest.approx(-70.0, abs=1e-6)
    assert result.h3_dbc == pytest.approx(-80.0, abs=1e-6)
    assert result.spur_bin == 18
    assert result.sfdr_db == pytest.approx(70.0, abs=1e-6)


def test_spur_off_the_harmonics_sets_the_sfdr():
    result = spectrum(tone(256, 13, spurs={26: -80.0, 100: -75.0}), 13)
    assert result.spur_bin == 100
    assert result.sfdr_db == pytest.approx(75.0, abs=1e-6)
    assert result.h2_dbc == pytest.approx(-80.0, abs=1e-6)


def test_clean_sine_reads_no_harmonics():
    result = spectrum(tone(4096, 1001), 1001)
    assert max(harmonic.dbc for harmonic in result.harmonics) < -250
    assert result.sfdr_db > 250


@pytest.mark.parametrize("length", [1000, 96, 4])
def test_length_that_is_no_power_of_two_fails(length):
    with pytest.raises(MeasureError, match="not a power of two"):
        spectrum(tone(length, 3), 3)


@pytest.mark.parametrize("signal_bin", [64, 0, 512, 600])
def test_incoherent_bin_fails(signal_bin):
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum(tone(1024, 101), signal_bin)


def test_sine_off_its_bin_fails():
    with pytest.raises(MeasureError, match="bin 11 holds more than the signal bin 13"):
        spectrum(tone(1024, 11), 13)


def test_harmonic_on_a_taken_bin_fails():
    # In 16 samples, harmonic 8 of bin 3 lands on N/2.
    with pytest.raises(MeasureError, match="harmonic 8 folds onto bin 8"):
        spectrum(tone(16, 3), 3, orders=9)


# ------------------------------------------------------------------------------
# Speed ratio
# ------------------------------------------------------------------------------

def test_known_rates():
    speed = speed_ratio(1200.0, 40e-6, 12.0, 80e-6)
    assert speed.transistor_rate == pytest.approx(30.0, rel=1e-12)
    assert speed.fast_rate == pytest.approx(0.15, rel=1e-12)
    assert speed.ratio == pytest.approx(200.0, rel=1e-12)


def test_swapped_runs_read_below_the_least_ratio():
    # The row fast_view_speed holds the ratio at 20 or more, so runs given the
    # wrong way round must read far below it.
    speed = speed_ratio(12.0, 80e-6, 1200.0, 40e-6)
    assert speed.ratio == pytest.approx(1 / 200, rel=1e-12)
    assert speed.ratio < 20


@pytest.mark.parametrize("simulated", [0.0, -40e-6, float("nan")])
@pytest.mark.parametrize("run", ["transistor", "fast-view"])
def test_simulated_time_that_is_not_positive_fails(simulated, run):
    times = {"transistor": 40e-6, "fast-view": 80e-6, run: simulated}
    with pytest.raises(MeasureError, match=f"the {run} run simulates"):
        speed_ratio(1200.0, times["transistor"], 12.0, times["fast-view"])


@pytest.mark.parametrize("transistor_cpu, fast_cpu, message", [
    (-1.0, 12.0, "reads -1 CPU seconds"),
    (1200.0, 0.0, "no CPU time"),
])
def test_unusable_cpu_time_fails(transistor_cpu, fast_cpu, message):
    with pytest.raises(MeasureError, match=message):
        speed_ratio(transistor_cpu, 40e-6, fast_cpu, 80e-6)


BUSY = """
import threading, time
def spin():
    while time.thread_time() < 0.4:
        pass
worker = threading.Thread(target=spin)
worker.start()
worker.join()
print("busy done")
"""


def test_side_by_side_takes_each_child_own_time(tmp_path):
    # The busy child spins in a second thread while its main thread waits, so
    # only a usage that covers every thread reads its 0.4 s.
    logs = [tmp_path / "busy.log", tmp_path / "idle.log"]
    commands = [[sys.executable, "-c", BUSY],
                [sys.executable, "-c", "import time; time.sleep(0.4); print('idle done')"]]
    busy, idle = run_side_by_side(commands, cwd=tmp_path, logs=logs)

    assert 0.4 <= busy < 2.0
    assert 0.0 < idle < 0.3
    assert logs[0].read_text().strip() == "busy done"
    assert logs[1].read_text().strip() == "idle done"


def test_failing_child_fails(tmp_path):
    commands = [[sys.executable, "-c", "pass"], [sys.executable, "-c", "raise SystemExit(3)"]]
    with pytest.raises(MeasureError, match="exits with 3"):
        run_side_by_side(commands, cwd=tmp_path)


def test_missing_program_fails(tmp_path):
    commands = [[sys.executable, "-c", "pass"], [tmp_path / "absent"]]
    with pytest.raises(MeasureError, match="cannot start"):
        run_side_by_side(commands, cwd=tmp_path)
