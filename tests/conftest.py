# ==============================================================================
# conftest.py  import path and command-line runner for the tests
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))


def run_measure(*args):
    """Run the measurement command from the project root as signoff does."""
    return subprocess.run([sys.executable, "-m", "eupslew.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    """Lines of the form 'name = number', as (name, value) pairs."""
    pairs = []
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            pairs.append((name.strip(), float(value)))
    return pairs


@pytest.fixture(scope="session")
def rc_files(tmp_path_factory):
    """Binary and ASCII raw files written by ngspice itself for rc_charge.sp."""
    folder = tmp_path_factory.mktemp("rc_charge")
    shutil.copy(CASES / "rc_charge.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rc_charge.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "rc_charge_binary.raw", folder / "rc_charge_ascii.raw"


@pytest.fixture(scope="session")
def rc_ac_files(rc_files):
    """Binary and ASCII raw files of the low-pass analysis of rc_charge.sp."""
    folder = rc_files[0].parent
    return folder / "rc_ac_binary.raw", folder / "rc_ac_ascii.raw"


@pytest.fixture(scope="session")
def broken_raw(rc_files, tmp_path_factory):
    """Truncated and garbled raw files cut from what ngspice writes for rc_charge.sp."""
    folder = tmp_path_factory.mktemp("broken_raw")
    binary = rc_files[0].read_bytes()
    ascii = rc_files[1].read_text()

    # binary: 20 whole points of three doubles and half of the next
    start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    point = 3 * 8
    (folder / "binary_truncated.raw").write_bytes(binary[:start + 20 * point + point // 2])

    # ASCII: 21 whole points and two of the three values of the next
    head, values = ascii.split("Values:\n", 1)
    points = values.split("\n\n")
    cut = "\n\n".join(points[:21]) + "\n\n" + "\n".join(points[21].split("\n")[:2]) + "\n"
    (folder / "ascii_truncated.raw").write_text(head + "Values:\n" + cut)

    # header: five points, with the variable count written as a word
    garbled = re.sub(r"No. Variables: *3", "No. Variables: three", head)
    garbled = re.sub(r"No. Points: *\d+", "No. Points: 5", garbled)
    (folder / "garbled_header.raw").write_text(
        garbled + "Values:\n" + "\n\n".join(points[:5]) + "\n\n")

    return {"binary truncated": folder / "binary_truncated.raw",
            "ascii truncated": folder / "ascii_truncated.raw",
            "garbled header": folder / "garbled_header.raw"}
