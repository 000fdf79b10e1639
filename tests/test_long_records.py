# ==============================================================================
# test_long_records.py  fast view, long-record plans and the grid table
# ==============================================================================

import importlib.util
import json

import numpy as np
import pytest

from conftest import ROOT
from eupslew import long_records, model
from eupslew.model_fit import ModelError
from eupslew.records import spectrum

SPEC = importlib.util.spec_from_file_location("model_grid_table",
                                              ROOT / "flow" / "model_grid_table.py")
model_grid_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_grid_table)


# ------------------------------------------------------------------------------
# Fast view
# ------------------------------------------------------------------------------

def test_fast_view_places_the_logic_clock_generator():
    top = model.top_level("eupslew_ota_model", logic=True)
    assert "eupslew_clkgen_logic supply={vdd}" in top
    assert top.count("eupslew_ota_model") == 1
    assert " eupslew_clkgen\n" not in top


def test_fast_view_without_its_logic_view_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(ModelError, match="logic view .* is missing"):
        model.logic_view("tt")


def test_built_logic_views_are_found():
    for process in ("tt", "ss", "ff"):
        path = model.logic_view(process)
        assert "eupslew_clkgen_logic" in path.read_text()


def test_fast_deck_includes_the_logic_view():
    text = model.amplifier_deck("fast", "header.spice", "cells.spice", [40e-15], 2e-12, 250e3,
                                logic=model.logic_view("ss"))
    assert f".include {model.logic_view('ss')}" in text
    assert "eupslew_clkgen_logic supply={vdd}" in text
    assert "phi_rst_b_inverted" in text


# ------------------------------------------------------------------------------
# Record plans
# ------------------------------------------------------------------------------

def test_ramp_starts_at_zero_and_ends_at_full_scale():
    charges = long_records.ramp_charges()
    assert len(charges) == 256
    assert charges[0] == 0.0
    assert charges[-1] == pytest.approx(0.4e-12)
    assert np.all(np.diff(charges) > 0)


def test_sine_is_coherent_and_inside_the_span():
    charges = np.array(long_records.sine_charges())
    assert charges.size == 1024
    assert 0 < charges.min() and charges.max() < 0.4e-12
    found = spectrum(charges, long_records.SINE_BIN)
    assert found.fundamental == pytest.approx(0.19e-12, rel=1e-9)
    assert found.sfdr_db > 200


def test_segments_carry_the_phase_of_the_cycle_index():
    charges = long_records.sine_charges()
    segment = long_records.SEGMENT_CYCLES
    third = charges[3 * segment:4 * segment]
    phase = 2 * np.pi * long_records.SINE_BIN * (3 * segment) / 1024
    assert third[0] == pytest.approx(0.2e-12 + 0.19e-12 * np.sin(phase))


def test_long_record_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert long_records.main(["linearity"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert long_records.main(["nonsense"]) == 2


# ------------------------------------------------------------------------------
# Grid table
# ------------------------------------------------------------------------------

def grid_record(root, corner, **record):
    folder = root / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(json.dumps(record))


def test_grid_table_lists_misses_and_bounds(tmp_path):
    figures = {"check_transfer_pct": 3.5, "check_ac_pct": 4.8, "check_steps_pct": 1.9,
               "settle_error_pct": 13.5}
    grid_record(tmp_path, "tt", vdd=1.2, temperature=27, fitted=True, check_passed=True,
                message="", at_bound=["sharp_nmirror", "cgate_stack"], figures=figures)
    grid_record(tmp_path, "tt_1v14_50c", vdd=1.14, temperature=50, fitted=True,
                check_passed=False, at_bound=["gdrive_source"],
                message="the fitted model misses the transistors' transfer curves by 62.0%",
                figures=dict(figures, check_transfer_pct=62.0))
    grid_record(tmp_path, "ff_cold", vdd=1.32, temperature=-20, fitted=False,
                check_passed=False, at_bound=[], figures={},
                message="the PMOS cascode fit misses by 5.1% of its largest current")
    text, misses = model_grid_table.table(tmp_path, ["tt", "tt_1v14_50c", "ff_cold", "ss_hot"],
                                          "a test run")
    assert misses == ["tt_1v14_50c", "ff_cold", "ss_hot"]
    assert "1 of 4 points pass." in text
    assert "| tt | 1.20 | 27 | pass | 3.50 | 4.80 | 1.90 | 13.5 | sharp_nmirror, cgate_stack |" in text
    assert "| tt_1v14_50c | 1.14 | 50 | miss |" in text and "62.0%" in text
    assert "| ff_cold | 1.32 | -20 | no fit |" in text and "5.1%" in text
    assert "| ss_hot | | | no record |" in text
