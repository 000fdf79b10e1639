# ==============================================================================
# test_coupling.py  extracted capacitance between two nets
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from eupslew.coupling import CouplingError, coupling, spice_number

CASE = CASES / "coupling.spice"


def run(*args):
    return subprocess.run([sys.executable, "-m", "eupslew.coupling", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("250a", 250e-18), ("0.3e-15", 0.3e-15), ("2p", 2e-12),
    ("3meg", 3e6), ("4m", 4e-3), ("1.2e-16F", 1.2e-31), (".5f", 0.5e-15),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["f", "1.2.3f", "abc", ""])
def test_garbled_numbers_fail(text):
    with pytest.raises(CouplingError):
        spice_number(text)


@pytest.mark.parametrize("first, second", [("inn", "out"), ("out", "inn"), ("INN", "Out")])
def test_known_coupling_in_both_orders(first, second):
    assert coupling(CASE.read_text(), "eupslew_ota", first, second) == pytest.approx(
        2.05e-15, rel=1e-9, abs=0)


def test_other_pairs_are_kept_apart():
    text = CASE.read_text()
    assert coupling(text, "eupslew_ota", "inp", "out") == pytest.approx(9e-15, rel=1e-9, abs=0)
    assert coupling(text, "other", "inn", "out") == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_nets_without_capacitor_read_zero():
    assert coupling(CASE.read_text(), "eupslew_ota", "inp", "inn") == 0.0


def test_cli_prints_femtofarads():
    result = run(CASE, "eupslew_ota", "inn", "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "inn_out_ff = 2.05\n"


@pytest.mark.parametrize("cell, first, second, message", [
    ("eupslew_bias", "inn", "out", "no subcircuit"),
    ("eupslew_ota", "inn", "outx", "net outx is not in"),
])
def test_missing_cell_or_net_fails(cell, first, second, message):
    with pytest.raises(CouplingError, match=message):
        coupling(CASE.read_text(), cell, first, second)


def test_garbled_capacitor_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("250a", "2x5a"))
    result = run(broken, "eupslew_ota", "inn", "out")
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_missing_and_empty_netlists_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    for path in (tmp_path / "missing.spice", empty):
        result = run(path, "eupslew_ota", "inn", "out")
        assert result.returncode == 1
        assert result.stdout == ""


def test_usage_error():
    assert run(CASE, "eupslew_ota").returncode == 2
