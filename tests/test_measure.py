# ==============================================================================
# test_measure.py  step, start-up and power-down figures on synthetic waveforms
# ==============================================================================

import re

import numpy as np
import pytest

from conftest import figures, run_measure
from eupslew.measure import (MeasureError, RISE_BLANKING, checked_cycles, cycle_figures,
                             find_edges, high_windows, initial_level, peak_slope,
                             clkgen_pd_figures, startup_figure, step_figures, window_mean)
from eupslew.raw import RawError, read_raw
from synthetic import (EXC_DELAY, FEEDTHROUGH, GAP, RANGE_CEILING, RANGE_FLOOR,
                       RST_FALL_DELAY, SUPPLY_CURRENT, V_RESET, VDD, Cycle, PowerDown,
                       clock_rise, plot_bytes, power_down_bench, range_fixture, step_bench,
                       write_raw)

STEP_NAMES = ["step_mv", "step_mv", "step_mv", "settle_ns", "slope_fall_vus",
              "slope_rise_vus", "reset_error_mv", "gap_ns", "margin_ns", "power_uw",
              "out_low_v", "out_low_v", "out_low_v", "floor_v", "floor_margin_mv",
              "overshoot_mv", "ceiling_v", "headroom_mv", "undershoot_mv"]

# A fast tail is gone long before the dip, so the dip alone sets the lowest output.
DIP_SHAPE = dict(fall_slope=4.0e6, fall_tau=40e-9)


def measure(tmp_path, cycles=None, binary=True, **options):
    vectors, _ = step_bench(cycles, **options)
    path = write_raw(tmp_path / "step.raw", vectors, binary)
    return step_figures(read_raw(path))


def three(**changes):
    return [Cycle(**changes) for _ in range(3)]


# ------------------------------------------------------------------------------
# Known edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("shape", [
    dict(fall_slope=2.5e6, fall_tau=120e-9, rise_slope=1.8e6),
    dict(fall_slope=4.0e6, fall_tau=60e-9, rise_slope=3.0e6),
    dict(fall_slope=1.2e6, fall_tau=200e-9, rise_slope=2.4e6),
])
def test_known_slopes_and_settling(tmp_path, binary, shape):
    cycle = Cycle(**shape)
    result = measure(tmp_path, [cycle] * 3, binary)

    assert result["slope_fall_vus"] == pytest.approx(shape["fall_slope"] * 1e-6, rel=0.02)
    assert result["slope_rise_vus"] == pytest.approx(shape["rise_slope"] * 1e-6, rel=0.02)
    assert result["settle_ns"] == pytest.approx(cycle.settle() * 1e9, abs=3)
    assert result["step_mv"] == pytest.approx([400.0] * 3, abs=0.1)
    assert result["reset_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["gap_ns"] == pytest.approx(GAP * 1e9, abs=0.01)
    assert result["margin_ns"] == pytest.approx((EXC_DELAY - RST_FALL_DELAY) * 1e9, abs=0.01)
    assert result["power_uw"] == pytest.approx(VDD * SUPPLY_CURRENT * 1e6, rel=1e-9)


def test_settling_counts_from_the_excitation_edge(tmp_path):
    # A slower tail must lengthen the settling time by tau times ln(slope tau / 1 mV).
    fast, slow = Cycle(fall_tau=100e-9), Cycle(fall_tau=200e-9)
    short = measure(tmp_path, [fast] * 3)["settle_ns"]
    long = measure(tmp_path, [slow] * 3)["settle_ns"]
    assert long - short == pytest.approx((slow.settle() - fast.settle()) * 1e9, abs=3)


def test_feedthrough_is_upward_and_excluded(tmp_path):
    vectors, edges = step_bench()
    time, out = vectors["time"], vectors["v(out)"]
    t_exc = edges["exc_rises"][0]
    kick = out[(time > t_exc) & (time < t_exc + 3e-9)].max() - out[time < t_exc - 10e-9][-1]
    assert kick > 0.4 * FEEDTHROUGH
    assert measure(tmp_path)["slope_fall_vus"] == pytest.approx(2.5, rel=0.005)


# ------------------------------------------------------------------------------
# Worst of the cycles
# ------------------------------------------------------------------------------

WORST_CASES = {
    "slope_fall_vus": (dict(fall_slope=2.0e6), dict(fall_slope=3.0e6), 2.0),
    "slope_rise_vus": (dict(rise_slope=1.5e6), dict(rise_slope=2.2e6), 1.5),
    "settle_ns":      (dict(fall_tau=200e-9), dict(fall_tau=100e-9),
                       Cycle(fall_tau=200e-9).settle() * 1e9),
    "reset_error_mv": (dict(reset_error=-3e-3), dict(reset_error=0.5e-3), 3.0),
}


@pytest.mark.parametrize("name", list(WORST_CASES))
@pytest.mark.parametrize("worst_at", [0, 1, 2])
def test_worst_cycle_is_reported(tmp_path, name, worst_at):
    worst, other, expected = WORST_CASES[name]
    cycles = [Cycle(**(worst if index == worst_at else other)) for index in range(3)]
    result = measure(tmp_path, cycles)
    tolerance = 3 if name == "settle_ns" else 0.02 * expected
    assert result[name] == pytest.approx(expected, abs=tolerance)


def test_unequal_steps_are_each_reported(tmp_path):
    steps = [0.38, 0.40, 0.42]
    result = measure(tmp_path, [Cycle(step=step) for step in steps])
    assert result["step_mv"] == pytest.approx([1e3 * step for step in steps], abs=0.1)


# ------------------------------------------------------------------------------
# Reset recovery with charge sharing
# ------------------------------------------------------------------------------

def test_charge_sharing_jump_is_kept_out_of_the_rise_slope(tmp_path):
    cycle = Cycle(jump=0.25, jump_tau=8e-9, rise_slope=1.5e6)
    result = measure(tmp_path, [cycle] * 3)
    assert result["slope_rise_vus"] == pytest.approx(1.5, rel=0.02)

    # Without the 50 ns blanking the jump alone would read well above 2 V/us.
    vectors, edges = step_bench([cycle] * 3)
    t_rst = edges["rst_rises"][0]
    naive = peak_slope(vectors["time"], vectors["v(out)"], t_rst, t_rst + RISE_BLANKING, +1,
                       "naive")
    assert naive * 1e-6 > 2.5


def test_rise_start_follows_the_30_percent_point_when_it_is_later(tmp_path):
    # A slow ramp passes 30% about 60 ns after phi_rst rises, where the jump has died out.
    cycle = Cycle(jump=0.25, jump_tau=8e-9, rise_slope=1e6 / 3, rise_tau=20e-9)
    result = measure(tmp_path, [cycle] * 3)
    assert result["slope_rise_vus"] == pytest.approx(1 / 3, rel=0.015)

    vectors, edges = step_bench([cycle] * 3)
    t_rst = edges["rst_rises"][0]
    blanked = peak_slope(vectors["time"], vectors["v(out)"], t_rst + RISE_BLANKING,
                         t_rst + 200e-9, +1, "blanking only")
    assert blanked * 1e-6 > 1.02 / 3


# ------------------------------------------------------------------------------
# Reset error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, expected, tolerance", [
    (-3e-3, 3.0, 1e-4),
    (2e-3, 2.0, 1e-4),
    (-4e-6, 0.004, 1e-5),
    (4e-6, 0.004, 1e-5),
])
@pytest.mark.parametrize("first", [True, False])
def test_reset_error_is_absolute(tmp_path, error, expected, tolerance, first):
    errors = [error, 0.0, 0.0] if first else [0.0, 0.0, error]
    result = measure(tmp_path, [Cycle(reset_error=value) for value in errors])
    assert result["reset_error_mv"] == pytest.approx(expected, abs=tolerance)


def test_reset_phase_cut_off_by_the_run_end(tmp_path):
    # The run may stop a few ns before phi_rst falls in the last reset phase.
    cycles = [Cycle(), Cycle(), Cycle(reset_error=-2e-3)]
    result = measure(tmp_path, cycles, tail=0.0)
    assert result["reset_error_mv"] == pytest.approx(2.0, abs=1e-4)
    assert result["slope_rise_vus"] == pytest.approx(1.8, rel=0.02)


def test_run_stopping_early_in_the_last_reset_phase_fails(tmp_path):
    vectors, edges = step_bench()
    keep = vectors["time"] <= edges["rst_rises"][-1] + 1.2e-6
    short = {name: values[keep] for name, values in vectors.items()}
    with pytest.raises(MeasureError, match=r"stops 1[12]\d\d\.\d ns into the reset phase"):
        step_figures(read_raw(write_raw(tmp_path / "short.raw", short)))


# ------------------------------------------------------------------------------
# Output range, lowest output and overshoot
# ------------------------------------------------------------------------------

def test_lowest_output_of_each_phase(tmp_path):
    steps = [0.38, 0.40, 0.42]
    result = measure(tmp_path, [Cycle(step=step) for step in steps])
    assert result["out_low_v"] == pytest.approx([V_RESET - step for step in steps], abs=1e-4)
    assert result["floor_margin_mv"] == pytest.approx(
        1e3 * (V_RESET - 0.42 - RANGE_FLOOR), abs=1.5)


@pytest.mark.parametrize("floor, ceiling", [(0.25, 0.90), (0.32, 0.80), (0.20, 0.95)])
def test_known_floor_and_ceiling(tmp_path, floor, ceiling):
    result = measure(tmp_path, floor=floor, ceiling=ceiling)
    assert result["floor_v"] == pytest.approx(floor, abs=2e-3)
    assert result["ceiling_v"] == pytest.approx(ceiling, abs=2e-3)


def test_output_below_the_floor_reads_negative(tmp_path):
    result = measure(tmp_path, floor=0.36)
    assert result["floor_margin_mv"] == pytest.approx(1e3 * (V_RESET - 0.40 - 0.36), abs=1.5)
    assert result["floor_margin_mv"] < 0


@pytest.mark.parametrize("worst_at", [0, 1, 2])
def test_worst_overshoot_is_reported(tmp_path, worst_at):
    cycles = [Cycle(overshoot=0.06 if index == worst_at else 0.02) for index in range(3)]
    result = measure(tmp_path, cycles)
    assert result["overshoot_mv"] == pytest.approx(60.0, abs=0.1)
    assert result["headroom_mv"] == pytest.approx(
        1e3 * (RANGE_CEILING - V_RESET - 0.06), abs=2.0)


def test_overshoot_counts_from_the_settled_reset_level(tmp_path):
    result = measure(tmp_path, three(overshoot=0.05, reset_error=2e-3))
    assert result["overshoot_mv"] == pytest.approx(50.0, abs=0.1)


def test_recovery_without_overshoot_reads_near_zero(tmp_path):
    assert measure(tmp_path)["overshoot_mv"] == pytest.approx(0.0, abs=0.05)


def test_missing_range_fixture_fails(tmp_path):
    vectors, _ = step_bench()
    del vectors["i(vout_range)"]
    with pytest.raises(RawError, match=r"i\(vout_range\) is missing"):
        step_figures(read_raw(write_raw(tmp_path / "step.raw", vectors)))


def range_raw(path, floor=RANGE_FLOOR, ceiling=RANGE_CEILING):
    """A DC raw file of the range bench with a known floor and ceiling."""
    level = np.arange(0.02, VDD - 0.02, 0.5e-3)
    vectors = {"v(v-sweep)": level, "v(out_range)": level,
               "i(vout_range)": range_fixture(level, floor, ceiling)}
    path.write_bytes(plot_bytes(vectors, plotname="DC transfer characteristic"))
    return path


@pytest.mark.parametrize("floor, ceiling", [(0.25, 0.90), (0.30, 0.75)])
def test_cli_range_prints_floor_and_ceiling(tmp_path, floor, ceiling):
    run = run_measure("range", range_raw(tmp_path / "range.raw", floor, ceiling))
    assert run.returncode == 0, run.stderr
    printed = dict(figures(run.stdout))
    assert list(printed) == ["floor_v", "ceiling_v"]
    assert printed["floor_v"] == pytest.approx(floor, abs=2e-3)
    assert printed["ceiling_v"] == pytest.approx(ceiling, abs=2e-3)


def test_cli_range_needs_a_dc_plot(tmp_path):
    vectors, _ = step_bench()
    run = run_measure("range", write_raw(tmp_path / "step.raw", vectors))
    assert run.returncode == 1
    assert "no dc plot" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("sweep, message", [
    ((0.6, 0.6), "does not sweep"),
    ((VDD, 0.30), "stays below"),
    ((0.60, 0.0), "stays below"),
])
def test_range_sweep_that_misses_an_end_fails(tmp_path, sweep, message):
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path, sweep=sweep)


# ------------------------------------------------------------------------------
# Integrate undershoot
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("depth", [2.5e-3, 5e-3, 10e-3])
def test_known_undershoot(tmp_path, depth):
    result = measure(tmp_path, three(undershoot=depth, **DIP_SHAPE))
    assert result["undershoot_mv"] == pytest.approx(1e3 * depth, abs=0.01)


def test_cycle_undershoot_is_in_volts(tmp_path):
    vectors, _ = step_bench(three(undershoot=5e-3, **DIP_SHAPE))
    plot = read_raw(write_raw(tmp_path / "step.raw", vectors))
    edges = find_edges(plot)
    cycles = checked_cycles(edges, 3)
    out = plot.vector("v(out)")
    initial = initial_level(plot.time, out, edges, cycles)
    for cycle in cycles:
        result = cycle_figures(plot.time, out, cycle, initial)
        assert result["undershoot"] == pytest.approx(5e-3, abs=1e-5)


@pytest.mark.parametrize("shape", [{}, DIP_SHAPE])
def test_step_without_undershoot_reads_zero(tmp_path, shape):
    assert measure(tmp_path, three(**shape))["undershoot_mv"] == pytest.approx(0.0, abs=1e-3)


def test_upward_bump_in_the_integrate_phase_reads_zero(tmp_path):
    result = measure(tmp_path, three(undershoot=-5e-3, **DIP_SHAPE))
    assert result["undershoot_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("worst_at", [0, 1, 2])
def test_worst_undershoot_is_reported(tmp_path, worst_at):
    cycles = [Cycle(undershoot=6e-3 if index == worst_at else 3e-3, **DIP_SHAPE)
              for index in range(3)]
    assert measure(tmp_path, cycles)["undershoot_mv"] == pytest.approx(6.0, abs=0.01)


def test_undershoot_counts_from_the_settled_level_of_its_cycle(tmp_path):
    # The largest step holds the lowest output but only the smallest undershoot.
    cycles = [Cycle(step=0.38, undershoot=4e-3, **DIP_SHAPE),
              Cycle(step=0.40, undershoot=3e-3, **DIP_SHAPE),
              Cycle(step=0.42, undershoot=2e-3, **DIP_SHAPE)]
    assert measure(tmp_path, cycles)["undershoot_mv"] == pytest.approx(4.0, abs=0.01)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def test_constant_current_power(tmp_path):
    result = measure(tmp_path, current=30e-6)
    assert result["power_uw"] == pytest.approx(1.2 * 30, rel=1e-9)


def test_power_is_time_weighted(tmp_path):
    # Samples crowd around the edges, where the pulses flow, so a plain sample mean reads high.
    pulse = 20e-6
    result = measure(tmp_path, current=30e-6, pulse_current=pulse)
    charge = 2 * pulse * (200e-9 + 300e-9)
    expected = VDD * (30e-6 + charge / 8e-6) * 1e6
    assert result["power_uw"] == pytest.approx(expected, rel=1e-6)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    vectors, _ = step_bench()
    vectors["i(vsup)"] = -vectors["i(vsup)"]
    with pytest.raises(MeasureError, match="supply power"):
        step_figures(read_raw(write_raw(tmp_path / "step.raw", vectors)))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup(tmp_path, ramp_options, reference_options=None):
    ramp, _ = step_bench(**ramp_options)
    reference, _ = step_bench(**(reference_options or {}))
    return startup_figure(read_raw(write_raw(tmp_path / "ramp.raw", ramp)),
                          read_raw(write_raw(tmp_path / "reference.raw", reference)))


def test_stuck_ramp_run_reads_the_whole_step(tmp_path):
    error = startup(tmp_path, dict(cycles=[Cycle()], supply_ramp=2e-6, initial=5e-6,
                                   stuck=True))
    assert error == pytest.approx(400.0, abs=1.0)


def test_identical_runs_read_zero(tmp_path):
    assert startup(tmp_path, {}) == pytest.approx(0.0, abs=1e-9)


def test_good_ramp_run_reads_near_zero(tmp_path):
    error = startup(tmp_path, dict(cycles=[Cycle(), Cycle()], supply_ramp=2e-6, initial=5e-6))
    assert error == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ramp_cycle, expected", [
    (Cycle(step=0.398), 2.0),
    (Cycle(step=0.402), 2.0),
])
def test_startup_error_is_absolute(tmp_path, ramp_cycle, expected):
    error = startup(tmp_path, dict(cycles=[ramp_cycle], supply_ramp=2e-6, initial=5e-6))
    assert error == pytest.approx(expected, abs=0.01)


def test_startup_takes_the_larger_of_step_and_level(tmp_path):
    # Output 3 mV high with a step 1 mV larger: the settled level differs by 2 mV.
    error = startup(tmp_path, dict(cycles=[Cycle(step=0.401)], offset=3e-3))
    assert error == pytest.approx(2.0, abs=0.01)


def test_startup_without_excitation_fails(tmp_path):
    reference, _ = step_bench()
    flat = dict(reference, **{"v(exc)": np.zeros_like(reference["time"])})
    with pytest.raises(MeasureError, match="excitation"):
        startup_figure(read_raw(write_raw(tmp_path / "ramp.raw", flat)),
                       read_raw(write_raw(tmp_path / "reference.raw", reference)))


# ------------------------------------------------------------------------------
# Measurements that cannot be made
# ------------------------------------------------------------------------------

def test_fewer_than_three_cycles_fails(tmp_path):
    with pytest.raises(MeasureError, match="found 2 integrate phases"):
        measure(tmp_path, [Cycle(), Cycle()])


def test_flat_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not fall"):
        measure(tmp_path, stuck=True)


def test_output_still_moving_at_the_end_of_the_phase_fails(tmp_path):
    with pytest.raises(MeasureError, match="not within 1 mV"):
        measure(tmp_path, three(fall_slope=0.15e6, fall_tau=100e-9))


def test_window_without_samples_fails():
    time = np.array([0.0, 100e-9, 200e-9])
    values = np.array([0.0, 1.0, 2.0])
    assert window_mean(time, values, 100e-9, 200e-9, "full") == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no samples"):
        window_mean(time, values, 120e-9, 140e-9, "between samples")
    with pytest.raises(MeasureError, match="outside the run"):
        window_mean(time, values, -20e-9, 10e-9, "before the start")


def test_coarse_time_step_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure(tmp_path, base_step=150e-9)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_step_prints_every_figure(tmp_path):
    vectors, _ = step_bench()
    path = write_raw(tmp_path / "step.raw", vectors)
    run = run_measure("step", path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = figures(run.stdout)
    assert [name for name, _ in printed] == STEP_NAMES
    assert len(run.stdout.splitlines()) == len(STEP_NAMES)

    expected = step_figures(read_raw(path))
    for name, value in printed:
        reference = expected[name][0] if name in ("step_mv", "out_low_v") else expected[name]
        assert value == pytest.approx(reference, rel=1e-6, abs=1e-9)


def test_cli_prints_microvolts_in_plain_digits(tmp_path):
    vectors, _ = step_bench([Cycle(), Cycle(reset_error=4e-6), Cycle()])
    run = run_measure("step", write_raw(tmp_path / "step.raw", vectors, binary=False))
    assert run.returncode == 0, run.stderr
    line = next(line for line in run.stdout.splitlines() if line.startswith("reset_error_mv"))
    assert "e" not in line.split("=")[1]
    assert float(line.split("=")[1]) == pytest.approx(0.004, abs=1e-5)


def test_cli_startup(tmp_path):
    ramp, _ = step_bench([Cycle()], supply_ramp=2e-6, initial=5e-6, stuck=True)
    reference, _ = step_bench()
    run = run_measure("startup", write_raw(tmp_path / "ramp.raw", ramp),
                      write_raw(tmp_path / "reference.raw", reference))
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert [name for name, _ in printed] == ["first_step_error_mv"]
    assert printed[0][1] == pytest.approx(400.0, abs=1.0)


def broken_inputs(tmp_path, broken_raw):
    vectors, _ = step_bench()
    no_current = {name: values for name, values in vectors.items() if name != "i(vsup)"}
    flat_clock = dict(vectors, **{"v(phi_int)": np.zeros_like(vectors["time"])})
    return {
        "truncated binary": (broken_raw["binary truncated"], "truncated"),
        "truncated ascii":  (broken_raw["ascii truncated"], "truncated"),
        "garbled header":   (broken_raw["garbled header"], "not a number"),
        "missing file":     (tmp_path / "absent.raw", "cannot read"),
        "missing vector":   (write_raw(tmp_path / "no_current.raw", no_current),
                             r"i\(vsup\) is missing"),
        "no edges":         (write_raw(tmp_path / "flat_clock.raw", flat_clock),
                             "found 0 integrate phases"),
    }


@pytest.mark.parametrize("case", ["truncated binary", "truncated ascii", "garbled header",
                                  "missing file", "missing vector", "no edges"])
def test_cli_step_fails_cleanly(tmp_path, broken_raw, case):
    path, message = broken_inputs(tmp_path, broken_raw)[case]
    run = run_measure("step", path)
    assert run.returncode != 0
    assert figures(run.stdout) == []
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("eupslew.measure: error: ")
    assert str(path) in lines[0]
    assert re.search(message, lines[0])


@pytest.mark.parametrize("case", ["truncated binary", "missing file"])
def test_cli_startup_fails_cleanly(tmp_path, broken_raw, case):
    path, _ = broken_inputs(tmp_path, broken_raw)[case]
    reference, _ = step_bench()
    good = write_raw(tmp_path / "reference.raw", reference)
    for args in ((path, good), (good, path)):
        run = run_measure("startup", *args)
        assert run.returncode != 0
        assert run.stdout == ""
        assert len(run.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("args", [[], ["step"], ["startup", "one.raw"], ["slope", "x.raw"]])
def test_cli_usage_errors(args):
    run = run_measure(*args)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.strip().startswith("usage: python3 -m eupslew.measure")


# ------------------------------------------------------------------------------
# Power-down bench of the clock generator
# ------------------------------------------------------------------------------

PD_CLEAN = {"phases_cut": 0, "phases_missing": 0, "rst_glitches": 0, "held_faults": 0,
            "sleep_late": 0}


def power_down(tmp_path, run=None, binary=True, **options):
    vectors, expected = power_down_bench(run, **options)
    path = write_raw(tmp_path / "clkgen_pd.raw", vectors, binary)
    return clkgen_pd_figures(read_raw(path)), expected


@pytest.mark.parametrize("binary", [True, False])
def test_power_down_clean_run(tmp_path, binary):
    result, expected = power_down(tmp_path, binary=binary)
    assert result == dict(PD_CLEAN, phases_whole=expected["phases"],
                          sleep_windows=expected["windows"])
    assert expected == {"phases": 8, "windows": 3}


def test_power_down_rst_n_falling_in_power_down_is_clean(tmp_path):
    fall, rise = clock_rise(6) - 50e-9, clock_rise(7) + 50e-9
    result, expected = power_down(tmp_path, PowerDown(rst_low=((fall, rise),)))
    assert result == dict(PD_CLEAN, phases_whole=expected["phases"], sleep_windows=3)


@pytest.mark.parametrize("run, changed", [
    (PowerDown(cut=(2,)),            {"phases_cut": 1, "phases_whole": 7}),
    (PowerDown(late=(0, 4)),         {"phases_cut": 2, "phases_whole": 6}),
    (PowerDown(dropped=(3,)),        {"phases_missing": 1, "phases_whole": 7}),
    (PowerDown(extra=(6,)),          {"held_faults": 1, "phases_whole": 9}),
    (PowerDown(runts=(clock_rise(6) + 30e-9,)), {"rst_glitches": 2, "held_faults": 1}),
    (PowerDown(runts=(clock_rise(4) + 50e-9,)), {"rst_glitches": 2}),
    (PowerDown(sleep_lag={1: 30e-9}), {"sleep_late": 2}),
    (PowerDown(sleep_lag={2: 12e-9, 5: 40e-9}), {"sleep_late": 4}),
])
def test_power_down_faults_are_counted(tmp_path, run, changed):
    result, expected = power_down(tmp_path, run)
    clean = dict(PD_CLEAN, phases_whole=8, sleep_windows=3)
    assert result == dict(clean, **changed)


def test_power_down_glitch_at_rst_n_falling(tmp_path):
    # phi_rst dips as rst_n falls in power-down, as it would if sleep fell
    # before the request rose. The dip comes before sleep falls, so the
    # power-down counts it too.
    fall = clock_rise(6) - 50e-9
    run = PowerDown(rst_low=((fall, clock_rise(7) + 50e-9),), runts=(fall + 0.3e-9,))
    result, _ = power_down(tmp_path, run)
    assert result["rst_glitches"] == 2
    assert result["held_faults"] == 1


def test_power_down_phase_open_at_the_end_is_cut(tmp_path):
    result, _ = power_down(tmp_path, stop=clock_rise(13) + 150e-9)
    assert result["phases_cut"] == 1
    assert result["phases_whole"] == 7


def test_sleep_windows_open_at_either_end_of_the_run():
    time = np.linspace(0.0, 10.0, 11)
    windows = high_windows(time, np.array([5.0]), np.array([2.0, 8.0]))
    assert windows == [(0.0, 2.0), (5.0, 8.0)]
    assert high_windows(time, np.array([3.0]), np.array([])) == [(3.0, 10.0)]


def test_power_down_stopped_clock_fails(tmp_path):
    vectors, _ = power_down_bench()
    vectors["clk"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="the clock did not run"):
        clkgen_pd_figures(read_raw(write_raw(tmp_path / "stopped.raw", vectors)))


def test_cli_power_down_prints_every_count(tmp_path):
    vectors, _ = power_down_bench()
    run = run_measure("clkgen_pd", write_raw(tmp_path / "clkgen_pd.raw", vectors))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "phases_whole = 8", "phases_cut = 0", "phases_missing = 0", "rst_glitches = 0",
        "sleep_windows = 3", "held_faults = 0", "sleep_late = 0"]


def broken_power_down(tmp_path):
    vectors, _ = power_down_bench()
    binary = plot_bytes(vectors)
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    point = len(vectors) * 8
    (tmp_path / "truncated.raw").write_bytes(binary[:start + 40 * point + point // 3])
    ascii = plot_bytes(vectors, binary=False).decode("ascii")
    head, values = ascii.split("Values:\n", 1)
    garbled = values.replace("\t1.200000000000000e+00", "\t1.2OOOOOOOOOOOOOOe+00", 1)
    (tmp_path / "garbled.raw").write_text(head + "Values:\n" + garbled)
    no_sleep_b = {name: values for name, values in vectors.items() if name != "sleep_b"}
    return {
        "truncated binary": (tmp_path / "truncated.raw", "truncated"),
        "garbled ascii":    (tmp_path / "garbled.raw", "non-numeric value"),
        "missing vector":   (write_raw(tmp_path / "no_sleep_b.raw", no_sleep_b),
                             r"vector v\(sleep_b\) is missing"),
        "missing file":     (tmp_path / "absent.raw", "cannot read"),
    }


@pytest.mark.parametrize("case", ["truncated binary", "garbled ascii", "missing vector",
                                  "missing file"])
def test_cli_power_down_fails_cleanly(tmp_path, case):
    path, message = broken_power_down(tmp_path)[case]
    run = run_measure("clkgen_pd", path)
    assert run.returncode == 1
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("eupslew.measure: error: ")
    assert str(path) in lines[0]
    assert re.search(message, lines[0])
