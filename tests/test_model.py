# ==============================================================================
# test_model.py  OTA model fit, compiled model and model bench figures
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import fields, replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from eupslew import model
from eupslew.model import MODEL_CELL, characterise, check_model
from eupslew.model_fit import (GATE_NAMES, LEVEL_GIVEN, LEVEL_NAMES, PARAMETER_BOUNDS, ModelError, Parameters,
                               checked_bounds, channel, fit_folder,
                               capacitance_step, gate_levels, level_current, nmirror_current,
                               pair_current, rest_levels, sweep, thermal_voltage)
from eupslew.raw import RawError, read_raw
from synthetic import write_raw

VDD         = 1.2
VCM         = 0.75
TEMPERATURE = 27
OSDI        = ROOT / "build" / "model" / "eupslew_ota.osdi"
HEADER      = CASES / "model_header.spice"
BIAS        = CASES / "ideal_bias.spice"

# A fit of the extracted OTA at tt, with round values for the couplings of the
# mirror gates, the folding nodes and the cascodes
KNOWN = Parameters(
    is_pair=9.486904e-06,     vt_pair=0.2776708,       n_pair=1.10496,
    voffset=0.0001452421,     dibl_pair=0.05727002,
    itail=1.5622e-05,         gtail=4.265629e-06,      vtail_rest=0.4569144,
    is_input=2.592313e-06,    vt_input=0.3405292,      n_input=1.106565,
    is_stackcas=2.944815e-07, vt_stackcas=0.3103829,   n_stackcas=1.253892,
    is_mirror=8.641485e-06,   vt_mirror=0.3411689,     n_mirror=1.180546,
    is_cascode=2.75809e-06,   vt_cascode=0.3287331,    n_cascode=1.247593,
    is_nmirror=1.311234e-05,  vt_nmirror=0.2678549,    n_nmirror=1.24699,
    ilimit_nmirror=6.820443e-05, sharp_nmirror=1,
    gdrive_source=0.09605817, gdrive_sink=0.2324973,
    vmid=0.6,                 vout_low=0.25,           vout_high=0.85,
    imid=-2.659751e-07,       gout_low=3.735793e-07,   gout_high=2.725522e-07,
    gfloor=2.995079e-05,      vfloor=0.09760792,       sfloor=0.03115935,
    gceiling=1.564345e-05,    vceiling=1.037471,       sceiling=0.03939643,
    cgate=3.2e-13,            cgate_on=2.9e-13,        vgate_on=0.38,     sgate_on=0.03,
    cstack=1.05e-14,          crep_source=4.8e-14,     crep_drain=3e-15,
    ccascode=5e-15,           ccascode_on=3e-14,       vcascode_on=0.41,  scascode_on=0.05,
    cgate_fold=2e-14,         cgate_triode=3e-13,      vgate_triode=0.41, sgate_triode=0.05,
    cgate_stack=0.0,
    cfold=3e-14,              cnmirror=1.005151e-13,   ctail=7.030989e-14,
    cin=4.588963e-14,         cinout=4.114884e-17,     cout=1.652853e-14,
    iother=-7.641431e-07)

# Largest relative error of each fitted parameter against the known one
TOLERANCE = {
    "is_pair":     0.02,   "vt_pair":     0.005,  "n_pair":      0.005,
    "dibl_pair":   0.01,
    "itail":       0.005,  "gtail":       0.01,
    "is_input":    0.01,   "vt_input":    0.005,  "n_input":     0.01,
    "is_stackcas": 0.01,   "vt_stackcas": 0.005,  "n_stackcas":  0.01,
    "is_mirror":   0.03,   "vt_mirror":   0.01,   "n_mirror":    0.04,
    "is_cascode":  0.1,    "vt_cascode":  0.03,   "n_cascode":   0.03,
    "is_nmirror":  0.1,    "vt_nmirror":  0.01,   "n_nmirror":   0.02,
    "ilimit_nmirror": 0.1, "sharp_nmirror": 0.02,
    "gdrive_source": 0.01, "gdrive_sink": 0.02,
    "gfloor":      0.01,   "vfloor":      0.005,  "sfloor":      0.005,
    "gceiling":    0.005,  "vceiling":    0.001,  "sceiling":    0.005,
    "cgate":       0.05,   "cgate_on":    0.05,   "vgate_on":    0.01,  "sgate_on":   0.1,
    "cstack":      1e-3,   "crep_source": 1e-3,   "crep_drain":  1e-3,
    "cgate_fold":  0.01,   "cgate_triode": 0.01,  "vgate_triode": 0.01, "sgate_triode": 0.01,
    "ccascode":    0.15,   "ccascode_on": 0.05,   "vcascode_on": 0.01,  "scascode_on": 0.01,
    "cfold":       0.05,   "cnmirror":    1e-3,   "ctail":       1e-3,
    "cin":         1e-3,   "cinout":      1e-3,   "cout":        1e-3,
}

# Parameters near zero, compared in their own unit
ABSOLUTE = {"cgate_stack": 1e-18, "voffset": 20e-6}

# Parameters that the fit derives from the rest levels (test_fit_derives_the_rest_values)
DERIVED = {"vmid", "vout_low", "vout_high", "vtail_rest", "gout_low", "gout_high", "imid",
           "iother"}


def mismatches(fitted, known):
    """Parameters that miss the known answer by more than their tolerance."""
    missed = {}
    for name, tolerance in TOLERANCE.items():
        want, got = getattr(known, name), getattr(fitted, name)
        if not abs(got - want) <= tolerance * abs(want):
            missed[name] = (want, got)
    for name, tolerance in ABSOLUTE.items():
        want, got = getattr(known, name), getattr(fitted, name)
        if not abs(got - want) <= tolerance:
            missed[name] = (want, got)
    return missed


# ------------------------------------------------------------------------------
# Characterisations of the compiled model
# ------------------------------------------------------------------------------

def characterised(folder, parameters):
    """The bench's own decks run on the compiled model with an ideal bias."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"osdi {OSDI}\n")
    characterise(folder, HEADER, BIAS, VDD, VCM, parameters)
    return folder


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    return characterised(tmp_path_factory.mktemp("model") / "known", KNOWN)


@pytest.fixture(scope="module")
def known_fit(known_run):
    return fit_folder(known_run, VDD, VCM, TEMPERATURE)


@pytest.fixture(scope="module")
def halved_run(tmp_path_factory):
    halved = replace(KNOWN, cgate=0.5 * KNOWN.cgate, cgate_on=0.5 * KNOWN.cgate_on)
    return characterised(tmp_path_factory.mktemp("model") / "halved", halved)


@pytest.fixture(scope="module")
def doubled_run(tmp_path_factory):
    doubled = replace(KNOWN, is_pair=2 * KNOWN.is_pair)
    return characterised(tmp_path_factory.mktemp("model") / "doubled", doubled)


@pytest.fixture(scope="module")
def refit_run(tmp_path_factory, known_fit):
    return characterised(tmp_path_factory.mktemp("model") / "refit", known_fit)


@pytest.fixture
def copy(known_run, tmp_path):
    return shutil.copytree(known_run, tmp_path / "run")


def rest_drive(parameters, rest):
    """Current of M6 less that of M10 at the rest levels, as the model computes it."""
    ut = thermal_voltage(TEMPERATURE)
    source = channel(parameters.is_cascode, parameters.vt_cascode, parameters.n_cascode,
                     VDD - rest["vcp"], VDD - rest["x2"], 10.0, ut)
    sink = nmirror_current(rest["y1"], parameters.is_nmirror, parameters.vt_nmirror,
                           parameters.n_nmirror, parameters.ilimit_nmirror,
                           parameters.sharp_nmirror, ut)
    return float(source), float(sink)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fit_recovers_known_parameters(known_fit):
    compared = set(TOLERANCE) | set(ABSOLUTE) | DERIVED
    assert compared == {field.name for field in fields(Parameters)}
    assert mismatches(known_fit, KNOWN) == {}


def test_fit_derives_the_rest_values(known_run, known_fit):
    rest = rest_levels(known_run)
    source, sink = rest_drive(KNOWN, rest)

    # vmid is the middle of the output sweep, vtail_rest the tail at rest
    assert known_fit.vmid == pytest.approx(0.5 * VDD, abs=1e-9)
    assert known_fit.vtail_rest == pytest.approx(rest["tail"], abs=1e-9)

    # The output sweep runs with the rest drive on; the fit takes the drive
    # conductance of that drive out of gout again.
    assert known_fit.gout_low == pytest.approx(KNOWN.gout_low, rel=0.01, abs=0)
    assert known_fit.gout_high == pytest.approx(KNOWN.gout_high, rel=0.01, abs=0)
    assert (known_fit.vout_low, known_fit.vout_high) == pytest.approx((0.25, 0.85))

    # imid and iother are small remainders of branch currents that the fitted
    # device laws give to a few percent only.
    assert abs(known_fit.imid - KNOWN.imid) < 0.03 * source
    assert abs(known_fit.iother - KNOWN.iother) < 0.03 * rest["supply"]


def test_nmirror_curve_is_recovered(known_run, known_fit):
    _, y1 = sweep(known_run / "sink_1.raw", "v(xota.y1)")
    ut = thermal_voltage(TEMPERATURE)
    levels = np.linspace(0.25, y1.max(), 50)
    names = ["is_nmirror", "vt_nmirror", "n_nmirror", "ilimit_nmirror", "sharp_nmirror"]
    want = nmirror_current(levels, *[getattr(KNOWN, name) for name in names], ut)
    got = nmirror_current(levels, *[getattr(known_fit, name) for name in names], ut)
    assert np.abs(got - want).max() < 0.02 * want.max()


def test_gate_capacitance_within_five_percent(known_run, known_fit):
    vsg = VDD - gate_levels(rest_levels(known_run))
    want = capacitance_step(vsg, *[getattr(KNOWN, name) for name in GATE_NAMES])
    got = capacitance_step(vsg, *[getattr(known_fit, name) for name in GATE_NAMES])
    assert np.abs(got / want - 1).max() < 0.05


# ------------------------------------------------------------------------------
# Changed models told apart
# ------------------------------------------------------------------------------

def test_doubled_pair_current_is_told_apart(doubled_run):
    fitted = fit_folder(doubled_run, VDD, VCM, TEMPERATURE)
    assert fitted.is_pair == pytest.approx(2 * KNOWN.is_pair, rel=TOLERANCE["is_pair"], abs=0)
    assert "is_pair" in mismatches(fitted, KNOWN)


def test_halved_gate_capacitance_is_told_apart(halved_run):
    fitted = fit_folder(halved_run, VDD, VCM, TEMPERATURE)
    assert fitted.cgate == pytest.approx(0.5 * KNOWN.cgate, rel=0.1, abs=0)
    assert fitted.cgate_on == pytest.approx(0.5 * KNOWN.cgate_on, rel=0.1, abs=0)
    missed = mismatches(fitted, KNOWN)
    assert "cgate" in missed and "cgate_on" in missed


def test_check_tells_the_halved_gate_apart(known_run, halved_run, refit_run, monkeypatch):
    # The refitted model passes the check, the halved gate does not
    refit = check_model(known_run, refit_run)
    with pytest.raises(ModelError, match="misses the transistors"):
        check_model(known_run, halved_run)

    # Lift the limits to read the residuals of the halved gate
    for limit in ("TRANSFER_RESIDUAL", "AC_RESIDUAL", "STEP_RESIDUAL"):
        monkeypatch.setattr(model, limit, np.inf)
    itself = check_model(known_run, known_run)
    halved = check_model(known_run, halved_run)
    assert itself["check_steps_pct"] == 0.0
    assert halved["check_steps_pct"] > 5 * refit["check_steps_pct"]


# ------------------------------------------------------------------------------
# Compiled model against the equations
# ------------------------------------------------------------------------------

FORCED_NETS = ["vdd", "inp", "inn", "out", "vcp", "vrep", "g3", "g4", "n3", "n4", "x1",
               "x2", "y1", "tail"]

# Levels of each run. The first is near rest. In the next two every branch is
# off but the tail (and M6 above the ceiling), so that the small terms of the
# output and the tail count. Then the OTA sinks hard and sources hard, and the
# last reverses channels (n3 under g3, g4 under the tail) with the output on
# its floor and M9 near its limit.
LEVEL_SETS = [
    dict(vdd=1.2, inp=0.75, inn=0.75, out=0.55, vcp=0.5574, vrep=0.5723, g3=0.811,
         g4=0.812, n3=1.119, n4=1.118, x1=1.018, x2=1.020, y1=0.276, tail=0.457),
    dict(vdd=1.2, inp=0.20, inn=0.20, out=0.15, vcp=0.5574, vrep=0.5723, g3=1.15,
         g4=1.15, n3=1.15, n4=1.15, x1=0.60, x2=0.60, y1=0.10, tail=0.25),
    dict(vdd=1.2, inp=0.20, inn=0.20, out=1.12, vcp=0.5574, vrep=0.5723, g3=1.15,
         g4=1.15, n3=1.15, n4=1.15, x1=0.60, x2=1.05, y1=0.10, tail=0.25),
    dict(vdd=1.2, inp=0.75, inn=0.95, out=0.35, vcp=0.55, vrep=0.57, g3=0.95, g4=0.55,
         n3=1.15, n4=0.95, x1=1.10, x2=0.60, y1=0.45, tail=0.50),
    dict(vdd=1.3, inp=0.75, inn=0.55, out=0.95, vcp=0.60, vrep=0.62, g3=0.55, g4=0.95,
         n3=0.90, n4=1.15, x1=0.50, x2=1.10, y1=0.05, tail=0.42),
    dict(vdd=1.1, inp=0.60, inn=0.90, out=0.08, vcp=0.60, vrep=0.60, g3=1.00, g4=0.30,
         n3=0.80, n4=0.70, x1=0.90, x2=0.30, y1=0.70, tail=0.45),
]

FORCED_DECK = """compiled OTA model with every net forced
.include {header}
{card}
{cell}
xota  vdd 0 inp inn out vbn vcn vcp vrep {sleep} eupslew_ota_model
rbn   vbn 0 1meg
rcn   vcn 0 1meg
{sources}
.control
{runs}
.endc
.end
"""


def forced_net(net):
    return net if net in ("vdd", "inp", "inn", "out", "vcp", "vrep") else f"xota.{net}"


def forced_deck(sleep="0 vdd"):
    sources = "\n".join(f"vforce_{net} {forced_net(net)} 0 dc {LEVEL_SETS[0][net]}"
                        for net in FORCED_NETS)
    currents = " ".join(f"i(vforce_{net})" for net in FORCED_NETS)
    runs = []
    for index, levels in enumerate(LEVEL_SETS):
        runs += [f"alter vforce_{net} dc={levels[net]}" for net in FORCED_NETS]
        runs += ["op", f"write levels_{index}.raw {currents}"]
    return FORCED_DECK.format(header=HEADER, card=KNOWN.card(), cell=MODEL_CELL,
                              sources=sources, runs="\n".join(runs), sleep=sleep)


def node_currents(p, v):
    """Current that the model drives into each net, from the equations of the fit."""
    ut = thermal_voltage(TEMPERATURE)

    def sg(net):
        return v["vdd"] - v[net]

    # input pair and tail
    pair = (p.is_pair, p.vt_pair, p.n_pair, p.dibl_pair)
    m1a = pair_current(*pair, v["inp"] + p.voffset, v["tail"], v["g3"], ut)
    m1b = pair_current(*pair, v["inp"] + p.voffset, v["tail"], v["x1"], ut)
    m2a = pair_current(*pair, v["inn"], v["tail"], v["g4"], ut)
    m2b = pair_current(*pair, v["inn"], v["tail"], v["x2"], ut)
    mt = p.itail + p.gtail * (v["tail"] - p.vtail_rest)

    # mirror stacks and outputs, PMOS levels from vdd
    stack = (p.is_input, p.vt_input, p.n_input)
    cascode = (p.is_stackcas, p.vt_stackcas, p.n_stackcas)
    mirror = (p.is_mirror, p.vt_mirror, p.n_mirror)
    m3b = channel(*stack, sg("g3"), 0.0, sg("n3"), ut)
    m4b = channel(*stack, sg("g4"), 0.0, sg("n4"), ut)
    m3c = channel(*cascode, sg("vrep"), sg("n3"), sg("g3"), ut)
    m4c = channel(*cascode, sg("vrep"), sg("n4"), sg("g4"), ut)
    m3a = channel(*mirror, sg("g3"), 0.0, sg("x2"), ut)
    m4a = channel(*mirror, sg("g4"), 0.0, sg("x1"), ut)

    # cascodes and NMOS mirror; M6 is modelled in saturation
    folded = (p.is_cascode, p.vt_cascode, p.n_cascode)
    m5 = channel(*folded, sg("vcp"), sg("x1"), sg("y1"), ut)
    m6 = channel(*folded, sg("vcp"), sg("x2"), 10.0, ut)
    m10 = nmirror_current(v["y1"], p.is_nmirror, p.vt_nmirror, p.n_nmirror,
                          p.ilimit_nmirror, p.sharp_nmirror, ut)

    # output level and drive
    drive = m6 - m10
    surplus = np.sqrt(drive ** 2 + 1e-18)
    load = (level_current(v["out"], *[getattr(p, name) for name in LEVEL_GIVEN + LEVEL_NAMES])
            - (p.gdrive_source * 0.5 * (surplus + drive)
               + p.gdrive_sink * 0.5 * (surplus - drive)) * (v["out"] - p.vmid))

    return {"vdd": -(m3b + m4b + m3a + m4a + p.iother),
            "inp": 0.0, "inn": 0.0, "vcp": 0.0, "vrep": 0.0,
            "n3": m3b - m3c, "g3": m3c - m1a, "n4": m4b - m4c, "g4": m4c - m2a,
            "x1": m4a - m1b - m5, "y1": m5 - m10, "x2": m3a - m2b - m6,
            "tail": m1a + m1b + m2a + m2b - mt, "out": m6 - m10 + load}


def test_compiled_model_follows_the_equations(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (tmp_path / "forced.sp").write_text(forced_deck())
    run = subprocess.run(["ngspice", "-b", "forced.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # A source's current is what the model drives into its net
    for index, levels in enumerate(LEVEL_SETS):
        plot = read_raw(tmp_path / f"levels_{index}.raw", "op")
        expected = node_currents(KNOWN, levels)
        largest = max(abs(float(current)) for current in expected.values())
        for net in FORCED_NETS:
            simulated = float(plot.vector(f"vforce_{net}#branch")[0])
            assert abs(simulated - expected[net]) < 1e-3 * largest, (index, net)


# The module's defaults for a closed power-down switch
GSWITCH = 20e-6

# Terms that power-down turns off with the tail
AWAKE_ONLY = dict(itail=0.0, gtail=0.0, iother=0.0, imid=0.0, gout_low=0.0, gout_high=0.0,
                  gfloor=0.0, gceiling=0.0, gdrive_source=0.0, gdrive_sink=0.0)


def test_compiled_model_powers_down(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\n")
    (tmp_path / "forced.sp").write_text(forced_deck(sleep="vdd 0"))
    run = subprocess.run(["ngspice", "-b", "forced.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # The tail and the output terms are off, and the switches pull g3 and g4 up
    # and y1 and out down.
    asleep = replace(KNOWN, **AWAKE_ONLY)
    for index, levels in enumerate(LEVEL_SETS):
        plot = read_raw(tmp_path / f"levels_{index}.raw", "op")
        expected = node_currents(asleep, levels)
        for net in ("g3", "g4"):
            expected[net] += GSWITCH * (levels["vdd"] - levels[net])
            expected["vdd"] -= GSWITCH * (levels["vdd"] - levels[net])
        for net in ("y1", "out"):
            expected[net] -= GSWITCH * levels[net]
        largest = max(abs(float(current)) for current in expected.values())
        for net in FORCED_NETS:
            simulated = float(plot.vector(f"vforce_{net}#branch")[0])
            assert abs(simulated - expected[net]) < 1e-3 * largest, (index, net)


# ------------------------------------------------------------------------------
# Missing and broken simulation output
# ------------------------------------------------------------------------------

def rewrite(path, analysis="dc", binary=True, change=None):
    """A raw file written again from what it holds, its vectors changed by change."""
    plot = read_raw(path, analysis)
    vectors = {name: plot.data[:, column] for column, name in enumerate(plot.names)}
    if change is not None:
        vectors = change(vectors)
    write_raw(path, vectors, binary, plot.plotname)


@pytest.mark.parametrize("name", ["rest.raw", "output.raw", "transfer_1.raw", "input_ac.raw",
                                  "sink_1.raw", "pair.raw", "drain.raw", "gate_3.raw",
                                  "node_x1.raw"])
def test_missing_file_fails(copy, name):
    (copy / name).unlink()
    with pytest.raises(RawError, match="cannot read"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


def test_truncated_file_fails(copy):
    content = (copy / "sink_1.raw").read_bytes()
    (copy / "sink_1.raw").write_bytes(content[:-100])
    with pytest.raises(RawError, match="truncated"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


def test_missing_vector_fails(copy):
    def drop(vectors):
        del vectors["v(xota.tail)"]
        return vectors

    rewrite(copy / "pair.raw", change=drop)
    with pytest.raises(RawError, match=r"v\(xota.tail\) is missing"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


def test_garbled_ascii_value_fails(copy, known_fit):
    rewrite(copy / "pair.raw", binary=False)
    fitted = fit_folder(copy, VDD, VCM, TEMPERATURE)
    for field in fields(Parameters):
        assert getattr(fitted, field.name) == pytest.approx(getattr(known_fit, field.name),
                                                            rel=1e-6, abs=1e-21), field.name

    lines = (copy / "pair.raw").read_text().split("\n")
    value = lines.index("Values:") + 3
    lines[value] = lines[value].replace("e", "x", 1)
    (copy / "pair.raw").write_text("\n".join(lines))
    with pytest.raises(RawError, match="non-numeric"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


def test_swapped_input_polarity_fails(copy):
    def exchange(vectors):
        vectors["i(vg3)"], vectors["i(vg4)"] = vectors["i(vg4)"], vectors["i(vg3)"]
        return vectors

    rewrite(copy / "pair.raw", change=exchange)
    with pytest.raises(ModelError, match="polarity is swapped"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


def test_flipped_output_sweep_fails(copy):
    def flip(vectors):
        vectors["i(vout)"] = -vectors["i(vout)"]
        return vectors

    rewrite(copy / "output.raw", change=flip)
    with pytest.raises(ModelError, match="does not fall from sourced to sunk"):
        fit_folder(copy, VDD, VCM, TEMPERATURE)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def cycle(step, settle=500e-9, undershoot=0.0):
    return {"step": step, "settle": settle, "slope_fall": 3.5e6, "slope_rise": 3.6e6,
            "undershoot": undershoot}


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
    model_cycles = [cycle(1e-3 * charge, settle=400e-9 + charge * 1e-12,
                          undershoot=2e-6 * charge)
                    for charge in model.MODEL_CHARGES_FC]
    transistor_cycles = [cycle(1e-3 * charge + 0.2e-3 * (charge == 200), settle=500e-9,
                               undershoot=3e-6 * charge)
                         for charge in model.TRANSISTOR_CHARGES_FC]
    figures = model.bench_figures(model_cycles, transistor_cycles)
    assert figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_error_pct"] == pytest.approx(100 * 0.2e-3 / model.SPAN)
    assert figures["settle_error_pct"] == pytest.approx(100 * (500e-9 - 400.4e-9) / 500e-9)
    assert figures["step_model_mv"] == pytest.approx(400.0)
    assert figures["step_transistor_200fc_mv"] == pytest.approx(200.2)
    assert figures["undershoot_model_mv"] == pytest.approx(0.8)
    assert figures["undershoot_transistor_mv"] == pytest.approx(1.2)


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
    assert ".include" not in top and "cw_" not in top


def test_amplifier_deck_takes_the_generated_wire_loads():
    # The macro's wire loads come from build/wires through the benches' own
    # include, so the model bench loads the same wires as the step bench.
    deck = model.amplifier_deck("transistors", "* header", "* netlist", [400e-15], 2e-12, 250e3)
    wires = model.ROOT / "benches" / "amplifier_wires.sp"
    assert f".include {wires}" in deck
    assert "eupslew_wires.spice" in wires.read_text()


# ------------------------------------------------------------------------------
# Parameter ranges
# ------------------------------------------------------------------------------

def module_ranges():
    """The from range of each parameter of the Verilog-A module."""
    text = (ROOT / "model" / "eupslew_ota.va").read_text()
    ranges = {}
    for name, low, high in re.findall(r"parameter real (\w+)\s*=\s*\S+\s+from \[([^:\]]+):([^\]]+)\]",
                                      text):
        ranges[name] = (float(low), float(high))
    return ranges


def test_module_ranges_are_the_fit_bounds():
    ranges = module_ranges()
    for field in fields(Parameters):
        assert ranges.get(field.name) == pytest.approx(PARAMETER_BOUNDS[field.name], rel=1e-6), \
            field.name


def test_known_parameters_lie_inside_their_ranges():
    assert checked_bounds(KNOWN) == ["sharp_nmirror", "cgate_stack"]


def test_fit_outside_its_range_fails():
    with pytest.raises(ModelError, match="gdrive_source = -2.2 lies outside"):
        checked_bounds(replace(KNOWN, gdrive_source=-2.2))
    assert "gdrive_sink" in checked_bounds(replace(KNOWN, gdrive_sink=0.0))
    assert "sharp_nmirror" not in checked_bounds(replace(KNOWN, sharp_nmirror=1.5))


@pytest.mark.parametrize("ends", [(0.0, 0.0), (3e-7, 0.0), (0.0, 5e-7), (2e-7, 6e-7)])
def test_output_conductance_stays_positive(ends):
    # with both ends at zero or above, the conductance at rest, knees left out,
    # is never negative anywhere in the supply
    p = replace(KNOWN, gout_low=ends[0], gout_high=ends[1], gfloor=0.0, gceiling=0.0)
    v = np.linspace(0.0, 1.4, 1401)
    current = level_current(v, *[getattr(p, name) for name in LEVEL_GIVEN + LEVEL_NAMES])
    assert np.all(np.diff(current) <= 1e-18)
    conductance = -np.gradient(current, v)
    assert conductance[np.argmin(np.abs(v - 0.25))] == pytest.approx(ends[0], abs=2e-9)
    assert conductance[np.argmin(np.abs(v - 0.85))] == pytest.approx(ends[1], abs=2e-9)


def test_parameter_out_of_range_fails_the_run(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: run make model"
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\n")
    card = KNOWN.card().replace("n_pair=1.10496", "n_pair=0.5")
    deck = FORCED_DECK.format(header=HEADER, card=card, cell=MODEL_CELL, sleep="0 vdd",
                              sources="\n".join(f"vforce_{net} {forced_net(net)} 0 dc "
                                                f"{LEVEL_SETS[0][net]}" for net in FORCED_NETS),
                              runs="op")
    with pytest.raises(ModelError, match="out of its range"):
        model.simulate(tmp_path, "range.sp", deck)
