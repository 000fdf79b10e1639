# ==============================================================================
# test_powerdown.py  power-down figures on synthetic waveforms
# ==============================================================================

import numpy as np
import pytest

from eupslew.measure import MeasureError, main, powerdown_figures
from eupslew.raw import RawError, read_raw
from synthetic import PERIOD, VDD, Cycle, pulses, step_bench, timeline, write_raw

CYCLES     = 9
PD_RISE    = 12e-6      # middle of the third integrate phase
PD_FALL    = 26e-6      # middle of the reset phase three cycles later
HELD       = (2, 7)     # integrate phases before and after the power-down
PD_CURRENT = 0.3e-6
REFERENCE  = 1e-6

# ------------------------------------------------------------------------------
# Synthetic bench
# ------------------------------------------------------------------------------

def powerdown_bench(cycles=None, phase_inside=False, pd_edges=((PD_RISE, PD_FALL),)):
    """The step bench's waveforms with the amplifier held down between two cycles."""
    cycles = [Cycle() for _ in range(CYCLES)] if cycles is None else cycles
    vectors, edges = step_bench(cycles)
    time = vectors["time"]
    clock_falls, clock_rises = timeline(CYCLES)

    start = edges["rst_rises"][HELD[0]] + 10e-9
    stop = clock_falls[HELD[1]] - 10e-9
    held = (time > start) & (time < stop)
    vectors["v(phi_int)"][held] = 0.0
    vectors["v(phi_rst)"][held] = VDD
    vectors["v(exc)"][held] = 0.0
    vectors["v(out)"][held] = 0.0
    vectors["i(vsup)"][held] = -PD_CURRENT
    if phase_inside:
        vectors["v(phi_int)"] += pulses(time, [(22e-6, 22.5e-6)], VDD, 1e-9)

    clock = [(-1.0, clock_falls[0])] + list(zip(clock_rises, clock_falls[1:] + [1.0]))
    vectors["v(clk)"] = pulses(time, clock, VDD, 1e-9)
    vectors["v(pd)"] = pulses(time, list(pd_edges), VDD, 1e-9)
    vectors["i(vrefsup)"] = np.full_like(time, -REFERENCE)
    return vectors, edges


def figures_of(tmp_path, **options):
    vectors, edges = powerdown_bench(**options)
    path = write_raw(tmp_path / "powerdown.raw", vectors, True)
    return powerdown_figures(read_raw(path)), edges

# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------

def test_current_reference_and_output_in_power_down(tmp_path):
    figures, _ = figures_of(tmp_path)
    assert figures["pd_supply_ua"] == pytest.approx(1e6 * PD_CURRENT, rel=1e-6)
    assert figures["pd_reference_ua"] == pytest.approx(1e6 * REFERENCE, rel=1e-6)
    assert figures["pd_out_mv"] == pytest.approx(0.0, abs=1e-9)


def test_wake_up_ends_where_the_first_step_settles(tmp_path):
    figures, edges = figures_of(tmp_path)
    wake = edges["exc_rises"][HELD[1]] + Cycle().settle() - PD_FALL
    assert figures["wake_cycles"] == 1
    assert figures["wake_us"] == pytest.approx(1e6 * wake, abs=2e-3)
    assert figures["wake_step_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_a_wrong_first_step_moves_the_wake_up_a_cycle(tmp_path, error):
    cycles = [Cycle() for _ in range(CYCLES)]
    cycles[HELD[1]] = Cycle(step=0.4 + error)
    figures, edges = figures_of(tmp_path, cycles=cycles)
    wake = edges["exc_rises"][HELD[1] + 1] + Cycle().settle() - PD_FALL
    assert figures["wake_cycles"] == 2
    assert figures["wake_us"] == pytest.approx(1e6 * wake, abs=2e-3)
    assert 1e6 * PERIOD < figures["wake_us"]

# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_no_good_step_after_wake_up_fails(tmp_path):
    cycles = [Cycle() for _ in range(CYCLES)]
    cycles[HELD[1]] = Cycle(step=0.41)
    cycles[HELD[1] + 1] = Cycle(step=0.39)
    with pytest.raises(MeasureError, match="none of the 2 integrate phases"):
        figures_of(tmp_path, cycles=cycles)


def test_a_phase_while_powered_down_fails(tmp_path):
    with pytest.raises(MeasureError, match="while the amplifier is powered down"):
        figures_of(tmp_path, phase_inside=True)


@pytest.mark.parametrize("pd_edges", [((PD_RISE, 1.0),), ((PD_RISE, 14e-6), (18e-6, PD_FALL))])
def test_pd_must_rise_and_fall_once(tmp_path, pd_edges):
    with pytest.raises(MeasureError, match="pd must rise once"):
        figures_of(tmp_path, pd_edges=pd_edges)


def test_truncated_raw_file_fails(tmp_path):
    vectors, _ = powerdown_bench()
    path = write_raw(tmp_path / "powerdown.raw", vectors, True)
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2 + 3])
    with pytest.raises(RawError):
        read_raw(path)
    assert main(["powerdown", str(path)]) == 1


def test_command_prints_every_figure(tmp_path, capsys):
    vectors, _ = powerdown_bench()
    path = write_raw(tmp_path / "powerdown.raw", vectors, False)
    assert main(["powerdown", str(path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["pd_supply_ua", "pd_reference_ua", "pd_out_mv", "wake_us",
                     "wake_cycles", "wake_step_error_mv"]
