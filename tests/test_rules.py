# ==============================================================================
# test_rules.py  tie distance and wide-metal spacing on drawn cases
# ==============================================================================

import subprocess
import sys

import pytest

from cases import rules_cases as draw
from conftest import ROOT, figures

SCRIPT = ROOT / "layout" / "rules.py"
BUILT  = ROOT / "build" / "gds"

SPACE_NAMES = ["metal1_wide_space_um", "metal2_wide_space_um", "metal3_wide_space_um",
               "metal4_wide_space_um", "metal5_wide_space_um", "metal2_wide10_space_um",
               "metal3_wide10_space_um", "metal4_wide10_space_um", "metal5_wide10_space_um",
               "topmetal2_wide_space_um"]
NAMES = ["tie_distance_um"] + SPACE_NAMES + ["wide_space_margin_um"]

REACH = {name: 20.0 if name.startswith("topmetal2") else 5.0 for name in SPACE_NAMES}


def run_rules(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def measured(*paths):
    """Figures of a run that must succeed, by name, after a format check."""
    run = run_rules(*paths)
    assert run.returncode == 0, run.stderr
    for line in run.stdout.splitlines():
        assert line.startswith("#") or " = " in line, line
    pairs = figures(run.stdout)
    assert [name for name, _ in pairs] == NAMES
    return dict(pairs)


def failed(*paths):
    run = run_rules(*paths)
    assert run.returncode != 0
    assert run.stderr.strip()
    assert figures(run.stdout) == []
    return run


# ------------------------------------------------------------------------------
# Tie distance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_tie_distance(tmp_path, distance):
    values = measured(draw.tie_case(tmp_path / "tie.gds", distance))
    assert values["tie_distance_um"] == pytest.approx(distance, abs=0.01)
    assert (values["tie_distance_um"] < 20.0) == (distance < 20.0)


def test_tie_distance_oblique(tmp_path):
    # An octagon or a square grown around the tie reads this one short.
    values = measured(draw.oblique_tie_case(tmp_path / "tie.gds", 19.9))
    assert values["tie_distance_um"] == pytest.approx(19.9, abs=0.01)


def test_tie_distance_largest_over_files(tmp_path):
    near = draw.tie_case(tmp_path / "near.gds", 12.0)
    far = draw.tie_case(tmp_path / "far.gds", 20.1)
    assert measured(near, far)["tie_distance_um"] == pytest.approx(20.1, abs=0.01)
    assert measured(near)["tie_distance_um"] == pytest.approx(12.0, abs=0.01)


# ------------------------------------------------------------------------------
# Spacing beside wide metal
# ------------------------------------------------------------------------------

# metal, rule, line width, facing run, space under and over the rule
TIERS = [
    ("metal1",    0.22,  0.5,  2.0, 0.21, 0.23),
    ("metal2",    0.24,  0.5,  2.0, 0.23, 0.25),
    ("metal3",    0.24,  0.5,  2.0, 0.23, 0.25),
    ("metal4",    0.24,  0.5,  2.0, 0.23, 0.25),
    ("metal5",    0.24,  0.5,  2.0, 0.23, 0.25),
    ("metal2",    0.60, 10.5, 12.0, 0.55, 0.65),
    ("metal3",    0.60, 10.5, 12.0, 0.55, 0.65),
    ("metal4",    0.60, 10.5, 12.0, 0.55, 0.65),
    ("metal5",    0.60, 10.5, 12.0, 0.55, 0.65),
    ("topmetal2", 5.00,  5.5, 52.0, 4.90, 5.10),
]


def spaced(metal, width):
    return f"{metal}_wide10_space_um" if width > 10 else f"{metal}_wide_space_um"


def untouched(values, names):
    """Every spacing figure not named reads its reach."""
    for name in SPACE_NAMES:
        if name not in names:
            assert values[name] == REACH[name], name


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("under", [True, False], ids=["under", "over"])
@pytest.mark.parametrize("metal, rule, width, run, below, above", TIERS,
                         ids=[f"{tier[0]}-{tier[1]}" for tier in TIERS])
def test_wide_space(tmp_path, metal, rule, width, run, below, above, under, side):
    space = below if under else above
    path = draw.spacing_case(tmp_path / "space.gds", metal, width, space, run, side)
    values = measured(path)

    name = spaced(metal, width)
    names = {name, f"{metal}_wide_space_um"}
    for each in names:
        assert values[each] == pytest.approx(space, abs=0.001)
    assert values["wide_space_margin_um"] == pytest.approx(space - rule, abs=0.001)
    assert (values["wide_space_margin_um"] < 0) == under
    untouched(values, names)


@pytest.mark.parametrize("metal, width, run", [("metal1", 0.5, 0.9), ("metal2", 0.5, 0.9),
                                               ("topmetal2", 5.5, 48.0)])
def test_short_run_does_not_count(tmp_path, metal, width, run):
    path = draw.spacing_case(tmp_path / "short.gds", metal, width, 0.1, run)
    untouched(measured(path), set())


def test_short_run_on_the_wide10_tier(tmp_path):
    # 9.5 um of run counts beside a 0.39 um line but not on the 10 um tier
    path = draw.spacing_case(tmp_path / "short.gds", "metal3", 10.5, 0.3, 9.5)
    values = measured(path)
    assert values["metal3_wide_space_um"] == pytest.approx(0.3, abs=0.001)
    assert values["wide_space_margin_um"] == pytest.approx(0.06, abs=0.001)
    untouched(values, {"metal3_wide_space_um"})


@pytest.mark.parametrize("width, counts", [(0.28, False), (0.32, True)])
def test_width_limit(tmp_path, width, counts):
    values = measured(draw.spacing_case(tmp_path / "width.gds", "metal1", width, 0.21, 2.0))
    assert values["metal1_wide_space_um"] == pytest.approx(0.21 if counts else 5.0, abs=0.001)


def test_notch_counts(tmp_path):
    values = measured(draw.notch_case(tmp_path / "notch.gds", 0.21))
    assert values["metal1_wide_space_um"] == pytest.approx(0.21, abs=0.001)
    untouched(values, {"metal1_wide_space_um"})


def test_nothing_within_reach_is_said(tmp_path):
    run = run_rules(draw.tie_case(tmp_path / "tie.gds", 5.0))
    assert run.returncode == 0
    comments = [line for line in run.stdout.splitlines() if line.startswith("#")]
    for name in SPACE_NAMES:
        assert any(name in line for line in comments), name


def test_least_space_over_files(tmp_path):
    tight = draw.spacing_case(tmp_path / "tight.gds", "metal1", 0.5, 0.21, 2.0)
    loose = draw.spacing_case(tmp_path / "loose.gds", "metal1", 0.5, 0.23, 2.0, "right")
    assert measured(loose, tight)["metal1_wide_space_um"] == pytest.approx(0.21, abs=0.001)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    failed(tmp_path / "absent.gds")


def test_missing_file_among_good_ones(tmp_path):
    failed(draw.tie_case(tmp_path / "tie.gds", 5.0), tmp_path / "absent.gds")


@pytest.mark.parametrize("case", ["empty_cell_case", "no_cell_case", "two_top_cells_case",
                                  "no_nplus_case", "no_tie_case"])
def test_unusable_layout(tmp_path, case):
    failed(getattr(draw, case)(tmp_path / "case.gds"))


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    failed(path)


def test_no_arguments():
    failed()


# ------------------------------------------------------------------------------
# Cells chosen by an extracted netlist
# ------------------------------------------------------------------------------

def netlist(path, *cells):
    path.write_text("* extracted\n" + "".join(f".subckt {cell} a b\n.ends {cell}\n"
                                                for cell in cells))
    return path


def test_netlist_chooses_the_cells(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw.tie_case(folder / "near.gds", 5.0)
    draw.tie_case(folder / "far.gds", 19.9)
    chosen = measured("--netlist", netlist(tmp_path / "near.spice", "near", "other"), folder)
    assert chosen["tie_distance_um"] == pytest.approx(5.0, abs=0.01)
    both = measured("--netlist", netlist(tmp_path / "both.spice", "near", "far"), folder)
    assert both["tie_distance_um"] == pytest.approx(19.9, abs=0.01)


def test_netlist_without_a_drawn_cell_fails(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw.tie_case(folder / "near.gds", 5.0)
    failed("--netlist", netlist(tmp_path / "other.spice", "other"), folder)
    failed("--netlist", tmp_path / "absent.spice", folder)


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def test_drawn_cells():
    assert BUILT.is_dir(), "build/gds is absent: run make gds first"
    values = measured(*sorted(BUILT.glob("*.gds")))
    assert 0.0 < values["tie_distance_um"] < 100.0
    for name in SPACE_NAMES:
        assert 0.0 < values[name] <= REACH[name]
