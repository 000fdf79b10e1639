# ==============================================================================
# test_psrr.py  supply rejection curves on two known low-passes
# ==============================================================================

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from eupslew import psrr
from eupslew.datasheet import CORNERS, DatasheetError
from eupslew.raw import RawError


def known_gain_db(frequency, gain, pole):
    return 20 * np.log10(gain / np.sqrt(1 + (frequency / pole) ** 2))


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr_curves")
    shutil.copy(CASES / "psrr_curves.sp", folder)
    run = subprocess.run(["ngspice", "-b", "psrr_curves.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "psrr.raw"


def spec_folder(root, raw, corners=CORNERS):
    for corner in corners:
        folder = root / "psrr" / corner
        folder.mkdir(parents=True)
        shutil.copy(raw, folder / "psrr.raw")
    return root


def test_worse_level_at_each_frequency(curves):
    frequency, gain = psrr.supply_gain_db(curves)
    high = known_gain_db(frequency, 0.025, 200e3)
    low = known_gain_db(frequency, 0.02, 1e6)

    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e6)
    assert gain == pytest.approx(np.maximum(high, low), abs=0.01)
    # the 200 kHz pole is worse below the crossing near 155 kHz, the 1 MHz one above it
    assert np.interp(10e3, frequency, gain) == pytest.approx(-32.05, abs=0.01)
    assert np.interp(10e6, frequency, gain) == pytest.approx(-54.02, abs=0.01)


def test_plot_of_five_corners(curves, tmp_path):
    spec = spec_folder(tmp_path / "spec", curves)
    run = subprocess.run([sys.executable, "-m", "eupslew.psrr", str(spec),
                          str(tmp_path / "psrr.png"), "trial run"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    image = (tmp_path / "psrr.png").read_bytes()
    assert image.startswith(b"\x89PNG") and len(image) < 200_000
    assert b"the psrr bench of trial run" in image


def test_missing_corner_fails(curves, tmp_path):
    spec = spec_folder(tmp_path / "spec", curves, CORNERS[:-1])
    with pytest.raises(DatasheetError, match="did not run at ff_hot"):
        psrr.psrr_plot(spec, tmp_path / "psrr.png", "trial run")


def test_raw_without_one_level_fails(curves, tmp_path):
    text = curves.read_bytes().replace(b"supply_gain_high", b"supply_gain_other")
    (tmp_path / "psrr.raw").write_bytes(text)
    with pytest.raises(RawError, match="supply_gain_high"):
        psrr.supply_gain_db(tmp_path / "psrr.raw")


def test_cli_without_arguments_prints_usage():
    run = subprocess.run([sys.executable, "-m", "eupslew.psrr"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 2
    assert "SPEC_FOLDER PNG RUN_NAME" in run.stderr
