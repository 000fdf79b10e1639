# ==============================================================================
# test_model.py  OTA model fit and model bench figures
# ==============================================================================

import subprocess
from dataclasses import asdict, replace

import numpy as np
import pytest

from conftest import ROOT
from eupslew import model
from eupslew.model import (ModelError, Parameters, drive_current, fit_drive, fit_dynamics,
                           fit_folder, fit_level, level_current, output_drive,
                           transconductance)
from eupslew.raw import RawError
from synthetic import write_raw

VDD = 1.08
VCM = 0.75
OSDI = ROOT / "build" / "model" / "eupslew_ota.osdi"

# An OTA near the one characterised at ss_hot
KNOWN = Parameters(gm=380e-6, isource=46.5e-6, isink=39.8e-6, vboost_source=0.056,
                   vboost_sink=0.047, boost_power=3.3, sharpness=1.5, gtail=14e-6, voffset=-0.4e-3, gdrive=0.16,
                   vmid=0.54, imid=-0.1e-6, gout=0.33e-6, gout_slope=-0.2e-6, gfloor=6e-6,
                   vfloor=0.21, sfloor=0.035, gceiling=9e-6, vceiling=0.95, sceiling=0.04, cin=46e-15, cinout=0.06e-15,
                   cout=18e-15, fpole=14.6e6, fzero=870e6, vslow=0.024,
                   iquiescent=28.8e-6)

# Largest relative error of each fitted parameter against the known one
TOLERANCE = {"gm": 0.01, "isource": 0.02, "isink": 0.02, "vboost_source": 0.03,
             "vboost_sink": 0.03, "boost_power": 0.03, "sharpness": 0.03, "gdrive": 0.05,
             "imid": 0.02, "gout": 0.02, "gfloor": 0.05, "vfloor": 0.02, "sfloor": 0.05,
             "gceiling": 0.05, "vceiling": 0.02, "sceiling": 0.05, "cin": 0.01,
             "cinout": 0.01, "cout": 0.01, "fpole": 0.02, "fzero": 0.05, "vslow": 0.05,
             "iquiescent": 1e-9}


# ------------------------------------------------------------------------------
# Synthetic characterisation
# ------------------------------------------------------------------------------

def level_values(parameters):
    return [getattr(parameters, name) for name in model.LEVEL_NAMES]


def drive_values(parameters):
    return [getattr(parameters, name) for name in model.DRIVE_NAMES]


def output_sweep(parameters):
    vout = np.arange(model.RANGE_MARGIN, VDD - model.RANGE_MARGIN + 1e-9, 2e-3)
    return vout, level_current(vout, parameters.vmid, *level_values(parameters))


def transfer_sweeps(parameters):
    vinn = np.arange(VCM - model.TRANSFER_REACH, VCM + model.TRANSFER_REACH + 1e-9, 1e-3)
    traces = []
    for level in model.TRANSFER_LEVELS:
        drive = drive_current(VCM - vinn, *drive_values(parameters))
        traces.append(output_drive(drive, level, parameters.vmid, parameters.gdrive)
                      + level_current(level, parameters.vmid, *level_values(parameters)))
    return vinn, traces


def ac_sweeps(parameters):
    frequency = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequency
    gm = transconductance(frequency, parameters.gm + parameters.gtail, parameters.fpole,
                          parameters.fzero)
    gout = -parameters.gout - parameters.gout_slope * (model.AC_LEVEL - parameters.vmid)
    return {
        "frequency": frequency,
        "input_out": -gm + 1j * omega * parameters.cinout,
        "input_inn": -1j * omega * (parameters.cin + parameters.cinout),
        "output_out": -(-gout + 1j * omega * (parameters.cout + parameters.cinout)),
        "output_inn": 1j * omega * parameters.cinout,
    }


def step_run(parameters):
    points = [float(value) for value in model.input_steps(VCM).split()]
    time = np.arange(0, 2e-6, 0.2e-9)
    vinn = np.interp(time, points[0::2], points[1::2])
    response = model.step_response(time, VCM - vinn,
                                   lambda vid: drive_current(vid, *drive_values(parameters)),
                                   parameters.fpole, parameters.fzero, parameters.vslow)
    current = (output_drive(response, model.AC_LEVEL, parameters.vmid, parameters.gdrive)
               + level_current(model.AC_LEVEL, parameters.vmid, *level_values(parameters)))
    return time, vinn, current


def write_characterisation(folder, parameters, binary=True):
    write_raw(folder / "quiescent.raw", {"vsup_ota#branch": [-parameters.iquiescent]},
              binary, "Operating Point")
    vout, current = output_sweep(parameters)
    write_raw(folder / "output.raw", {"v(v-sweep)": vout, "vout#branch": current}, binary,
              "DC transfer characteristic")
    vinn, traces = transfer_sweeps(parameters)
    for index, trace in enumerate(traces):
        write_raw(folder / f"transfer_{index}.raw", {"v(v-sweep)": vinn, "vout#branch": trace},
                  binary, "DC transfer characteristic")
    ac = ac_sweeps(parameters)
    frequency = ac["frequency"].astype(complex)
    write_raw(folder / "input_ac.raw", {"frequency": frequency, "vout#branch": ac["input_out"],
                                        "vinn#branch": ac["input_inn"]}, binary, "AC Analysis")
    write_raw(folder / "output_ac.raw", {"frequency": frequency,
                                         "vout#branch": ac["output_out"],
                                         "vinn#branch": ac["output_inn"]}, binary, "AC Analysis")
    time, vinn, current = step_run(parameters)
    write_raw(folder / "steps.raw", {"time": time, "v(inn)": vinn, "vout#branch": current},
              binary, "Transient Analysis")
    return folder


def mismatches(fitted, known):
    """Parameters that miss the known answer by more than their tolerance."""
    missed = {}
    for name, tolerance in TOLERANCE.items():
        want, got = getattr(known, name), getattr(fitted, name)
        if abs(got - want) > tolerance * abs(want):
            missed[name] = (want, got)
    return missed


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_fit_recovers_known_parameters(tmp_path, binary):
    fitted = fit_folder(write_characterisation(tmp_path, KNOWN, binary), VCM)
    assert mismatches(fitted, KNOWN) == {}
    assert abs(fitted.voffset - KNOWN.voffset) < 20e-6


def test_doubled_gm_is_told_apart(tmp_path):
    doubled = replace(KNOWN, gm=2 * KNOWN.gm)
    fitted = fit_folder(write_characterisation(tmp_path, doubled), VCM)
    assert fitted.gm == pytest.approx(2 * KNOWN.gm, rel=0.01)
    assert "gm" in mismatches(fitted, KNOWN)


def test_card_with_doubled_gm_misses_the_curves():
    vinn, traces = transfer_sweeps(KNOWN)
    vid = VCM - vinn
    rest = level_current(np.array(model.TRANSFER_LEVELS), KNOWN.vmid, *level_values(KNOWN))
    wrong = replace(KNOWN, gm=2 * KNOWN.gm)
    worst = 0.0
    for level, trace, offset in zip(model.TRANSFER_LEVELS, traces, rest):
        predicted = output_drive(drive_current(vid, *drive_values(wrong)), level, KNOWN.vmid,
                                 KNOWN.gdrive) + offset
        worst = max(worst, model.residual_share(trace, predicted))
    assert worst > model.TRANSFER_RESIDUAL


def test_swapped_input_polarity_fails(tmp_path):
    vinn, traces = transfer_sweeps(KNOWN)
    vid = (VCM - vinn)[::-1]
    swapped = [-trace[::-1] for trace in traces]
    with pytest.raises(ModelError, match="polarity is swapped"):
        fit_drive(vid, swapped, model.TRANSFER_LEVELS, KNOWN.vmid)


def test_swapped_output_sweep_fails():
    vout, current = output_sweep(KNOWN)
    with pytest.raises(ModelError, match="does not fall from sourced to sunk"):
        fit_level(vout, -current, (VCM - 0.5, VCM + 0.1))


def test_swapped_ac_sign_fails():
    ac = ac_sweeps(KNOWN)
    with pytest.raises(ModelError, match="wrong sign"):
        fit_dynamics(ac["frequency"], -ac["input_out"], ac["input_inn"], ac["output_out"],
                     ac["output_inn"], KNOWN.gm + KNOWN.gtail)


def test_ac_gm_far_from_dc_slope_fails():
    ac = ac_sweeps(KNOWN)
    with pytest.raises(ModelError, match="differs from the DC slope"):
        fit_dynamics(ac["frequency"], ac["input_out"], ac["input_inn"], ac["output_out"],
                     ac["output_inn"], 2 * (KNOWN.gm + KNOWN.gtail))


def test_step_run_without_the_steps_fails():
    time, vinn, current = step_run(KNOWN)
    with pytest.raises(ModelError, match="swings only"):
        model.fit_slowing(time, np.zeros_like(time), current, lambda vid: 0 * vid,
                          lambda current: current, KNOWN.fpole, KNOWN.fzero)


def test_transfer_shape_the_model_cannot_follow_fails():
    vinn, traces = transfer_sweeps(KNOWN)
    vid = VCM - vinn
    order = np.argsort(vid)
    # a step of 10 uA at 0.1 V, which no smooth drive curve follows
    bent = [trace[order] + 10e-6 * (vid[order] > 0.1) for trace in traces]
    with pytest.raises(ModelError, match="transfer fit misses"):
        fit_drive(vid[order], bent, model.TRANSFER_LEVELS, KNOWN.vmid)


# ------------------------------------------------------------------------------
# Missing and broken simulation output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["quiescent.raw", "output.raw", "transfer_1.raw",
                                  "input_ac.raw", "output_ac.raw", "steps.raw"])
def test_missing_file_fails(tmp_path, name):
    folder = write_characterisation(tmp_path, KNOWN)
    (folder / name).unlink()
    with pytest.raises(RawError, match="cannot read"):
        fit_folder(folder, VCM)


def test_truncated_file_fails(tmp_path):
    folder = write_characterisation(tmp_path, KNOWN)
    content = (folder / "output.raw").read_bytes()
    (folder / "output.raw").write_bytes(content[:-100])
    with pytest.raises(RawError, match="truncated"):
        fit_folder(folder, VCM)


def test_missing_vector_fails(tmp_path):
    folder = write_characterisation(tmp_path, KNOWN)
    vinn, traces = transfer_sweeps(KNOWN)
    write_raw(folder / "transfer_2.raw", {"v(v-sweep)": vinn, "vinn#branch": traces[2]},
              True, "DC transfer characteristic")
    with pytest.raises(RawError, match="vout#branch is missing"):
        fit_folder(folder, VCM)


def test_transfer_without_points_near_zero_fails(tmp_path):
    vinn, traces = transfer_sweeps(KNOWN)
    vid = VCM - vinn
    keep = np.abs(vid) > 0.02
    order = np.argsort(vid[keep])
    with pytest.raises(ModelError, match="too few points"):
        fit_drive(vid[keep][order], [trace[keep][order] for trace in traces],
                  model.TRANSFER_LEVELS, KNOWN.vmid)


def test_garbled_value_fails(tmp_path):
    folder = write_characterisation(tmp_path, KNOWN, binary=False)
    text = (folder / "output_ac.raw").read_text()
    position = text.index("Values:") + 200
    (folder / "output_ac.raw").write_text(text[:position] + "x" + text[position + 1:])
    with pytest.raises(RawError):
        fit_folder(folder, VCM)


# ------------------------------------------------------------------------------
# Compiled model against the equations
# ------------------------------------------------------------------------------

MODEL_DECK = """compiled OTA model against its equations
{card}
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}
vout out 0 dc {level}
vsup vdd 0 dc {vdd}
nota vdd 0 inp inn out bias bias bias bias ota_fit
rbias bias 0 1meg
.control
set num_threads=1
pre_osdi {osdi}
dc vinn {low} {high} 5m
wrdata transfer.txt i(vout)
alter vinn dc={vcm}
dc vout 0.1 1.0 10m
wrdata output.txt i(vout)
.endc
.end
"""


def test_compiled_model_follows_the_equations(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    level = 0.45
    deck = MODEL_DECK.format(card=KNOWN.card(), vcm=VCM, level=level, vdd=VDD, osdi=OSDI,
                             low=VCM - 0.2, high=VCM + 0.2)
    (tmp_path / "model.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # ngspice gives the current into the source, which is what the model sources
    transfer = np.loadtxt(tmp_path / "transfer.txt")
    vid = VCM - transfer[:, 0]
    expected = (output_drive(drive_current(vid, *drive_values(KNOWN)), level, KNOWN.vmid,
                             KNOWN.gdrive)
                + level_current(level, KNOWN.vmid, *level_values(KNOWN)))
    assert np.abs(transfer[:, 1] - expected).max() < 1e-3 * np.abs(expected).max()

    output = np.loadtxt(tmp_path / "output.txt")
    expected = (output_drive(drive_current(0.0, *drive_values(KNOWN)), output[:, 0],
                             KNOWN.vmid, KNOWN.gdrive)
                + level_current(output[:, 0], KNOWN.vmid, *level_values(KNOWN)))
    assert np.abs(output[:, 1] - expected).max() < 1e-10 + 1e-3 * np.abs(expected).max()


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def cycle(step, settle=500e-9):
    return {"step": step, "settle": settle, "slope_fall": 3.5e6, "slope_rise": 3.6e6}


def test_straight_steps_have_no_nonlinearity():
    charges = model.coulombs(model.MODEL_CHARGES_FC)
    steps = [0.995e12 * charge + 2e-3 for charge in charges]
    assert model.nonlinearity_pct(charges, steps) == pytest.approx(0.0, abs=1e-9)


def test_bowed_steps_give_their_deviation():
    charges = np.array(model.coulombs(model.MODEL_CHARGES_FC))
    # a parabola over the range deviates from its best line by a known amount
    x = (charges - charges.mean()) / (charges.max() - charges.min()) * 2
    bow = 1e-3 * x ** 2
    steps = 1e12 * charges + bow
    slope, intercept = np.polyfit(charges, bow, 1)
    expected = 100 * np.abs(bow - slope * charges - intercept).max() / model.SPAN
    assert model.nonlinearity_pct(charges, steps) == pytest.approx(expected, rel=1e-9)
    assert 0.1 < expected < 0.25


def test_bench_figures_pair_the_charges():
    model_cycles = [cycle(1e-3 * charge, settle=400e-9 + charge * 1e-12)
                    for charge in model.MODEL_CHARGES_FC]
    transistor_cycles = [cycle(1e-3 * charge + 0.2e-3 * (charge == 200), settle=500e-9)
                         for charge in model.TRANSISTOR_CHARGES_FC]
    figures = model.bench_figures(model_cycles, transistor_cycles)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_error_pct"] == pytest.approx(100 * 0.2e-3 / model.SPAN)
    assert figures["settle_error_pct"] == pytest.approx(100 * (500e-9 - 400.4e-9) / 500e-9)
    assert figures["step_model_mv"] == pytest.approx(400.0)
    assert figures["step_transistor_200fc_mv"] == pytest.approx(200.2)


def test_excitation_levels_carry_the_charges():
    charges = model.coulombs([40, 400])
    points = [float(value) for value in model.excitation(charges, 2e-12, 250e3).split()]
    times, levels = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    assert max(levels[:5]) == pytest.approx(0.02)
    assert max(levels[5:]) == pytest.approx(0.2)
    assert times[1] == pytest.approx(model.INITIAL_RESET + model.EXCITATION_DELAY)


def test_model_view_replaces_the_ota_alone():
    top = model.top_level("eupslew_ota_model")
    assert top.count("eupslew_ota_model") == 1
    assert "eupslew_bias" in top and "eupslew_clkgen" in top and "eupslew_fb" in top
    assert ".include" not in top and "cw_out" in top
