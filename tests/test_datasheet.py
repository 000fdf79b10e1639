# ==============================================================================
# test_datasheet.py  table of characteristics from a run's values
# ==============================================================================

import pytest

from eupslew import datasheet


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"]
    lines += [",".join(map(str, record)) for record in records]
    path.write_text("\n".join(lines) + "\n")
    return path


def table_rows(text):
    """Cells of each row of the generated list table, by row name."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def test_least_typical_and_greatest_over_the_corners(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        ("settle", "tt", 277.6, "ns", "schematic"),
        ("settle", "ss_hot", 551.3, "ns", "schematic"),
        ("settle", "ff_cold", 303.5, "ns", "schematic"),
    ])
    rows = table_rows(datasheet.characteristics(values, "run A"))
    assert rows["settle"] == ["settle", "specification", "<= 1500", "277.6", "277.6",
                              "551.3", "ns", "schematic"]


def test_rows_without_values_say_so(tmp_path):
    values = write_values(tmp_path / "values.csv", [("power", "tt", 40.6, "uW", "schematic")])
    text = datasheet.characteristics(values, "run A")
    rows = table_rows(text)
    assert rows["model_settle"][3:6] == ["not measured"] * 3
    assert rows["power"][3:6] == ["40.6", "40.6", "40.6"]
    assert "run A" in text.splitlines()[0]


def test_own_rows_follow_the_specification(tmp_path):
    values = write_values(tmp_path / "values.csv", [])
    names = list(table_rows(datasheet.characteristics(values, "run A")))
    assert names.index("flow_route") < names.index("boost_mirror")
    assert table_rows(datasheet.characteristics(values, "run A"))["model_step"][1] == "own"


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), str(tmp_path / "doc"), "run A"]) == 1
    assert "values.csv is missing" in capsys.readouterr().err
