# ==============================================================================
# test_crossings_table.py  crossing table from hand-made run folders
# ==============================================================================

import importlib.util

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("crossings_table",
                                              ROOT / "flow" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)

CORNERS = "ss_mid,ff_mid"


def run_folder(root, bench, corner, logs):
    folder = root / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in logs.items():
        (folder / name).write_text(text)


def table(root, capsys, benches="step model"):
    assert crossings_table.main(["crossings_table.py", str(root), benches, CORNERS]) == 0
    return capsys.readouterr().out


def figure_row(text, bench, name):
    section = text.split(f"## {bench}\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith(f"| {name} |")]
    assert len(rows) == 1, section
    return [cell.strip() for cell in rows[0].strip("|").split("|")][1:]


def test_command_bench_figures_are_read(tmp_path, capsys):
    run_folder(tmp_path, "model", "ss_mid", {"command.log": "settle_error_pct = 45.20892\n"
                                                            "step_error_pct = 0.0117\n"})
    run_folder(tmp_path, "model", "ff_mid", {"command.log": "settle_error_pct = 12.5\n"})
    (tmp_path / "status").write_text("model 1\n")
    text = table(tmp_path, capsys, "model")
    assert figure_row(text, "model", "settle_error_pct") == ["45.21", "12.5"]
    assert figure_row(text, "model", "step_error_pct") == ["0.0117", "failed"]
    assert "exited with status 1" in text


def test_deck_and_post_figures_are_joined(tmp_path, capsys):
    run_folder(tmp_path, "step", "ss_mid", {"run.log": "gap_ns = 2.4\n",
                                            "post.log": "step_mv = 398.7\nstep_mv = 442.9\n"})
    run_folder(tmp_path, "step", "ff_mid", {"post.log": "step_mv = 362.5\n"})
    (tmp_path / "status").write_text("step 0\nmodel 0\n")
    text = table(tmp_path, capsys)
    assert figure_row(text, "step", "step_mv") == ["398.7 to 442.9", "362.5"]
    assert figure_row(text, "step", "gap_ns") == ["2.4", "failed"]


def test_failed_and_garbled_runs_read_failed(tmp_path, capsys):
    run_folder(tmp_path, "model", "ss_mid", {"command.log": "settle_error_pct = 45.2\n"})
    run_folder(tmp_path, "model", "ff_mid", {"command.log": "settle_error_pct = 4x.2\n"
                                                            "eupslew.model: error: no fit\n"})
    text = table(tmp_path, capsys, "model")
    assert figure_row(text, "model", "settle_error_pct") == ["45.2", "failed"]


def test_bench_without_figures_says_so(tmp_path, capsys):
    (tmp_path / "model").mkdir()
    assert "No figure was printed at any corner." in table(tmp_path, capsys, "model")


def test_wrong_arguments_fail(tmp_path, capsys):
    assert crossings_table.main(["crossings_table.py", str(tmp_path)]) == 2
    assert "usage" in capsys.readouterr().err
