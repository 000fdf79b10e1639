# ==============================================================================
# test_raw.py  ngspice raw file reader
# ==============================================================================

import numpy as np
import pytest

from eupslew.raw import RawError, parse_raw, read_raw
from synthetic import plot_bytes, step_bench, write_raw

RC_TAU = 10e-9
RC_SUPPLY = 1.2
RC_RESISTOR = 10e3


@pytest.fixture(scope="module")
def bench():
    vectors, _ = step_bench()
    return vectors


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

def test_ngspice_binary_and_ascii_agree_with_rc_charge(rc_files):
    binary, ascii = (read_raw(path) for path in rc_files)
    assert binary.names == ascii.names == ["time", "v(out)", "i(vsup)"]
    assert np.allclose(binary.data, ascii.data, rtol=1e-12, atol=1e-18)

    time = binary.time
    out = binary.vector("out")
    assert np.abs(out - RC_SUPPLY * (1 - np.exp(-time / RC_TAU))).max() < 1e-3
    # ngspice counts current into the source's plus node, so a delivering supply reads negative.
    assert np.allclose(binary.vector("vsup#branch"), -(RC_SUPPLY - out) / RC_RESISTOR,
                       atol=1e-12)
    assert binary.vector("vsup#branch").max() <= 0


def test_ngspice_complex_plots_agree_with_rc_low_pass(rc_ac_files):
    binary, ascii = (read_raw(path, "ac") for path in rc_ac_files)
    assert binary.names == ascii.names == ["frequency", "v(out)"]
    assert np.allclose(binary.data, ascii.data, rtol=1e-12, atol=1e-18)

    frequency = binary.vector("frequency").real
    expected = 1 / (1 + 2j * np.pi * frequency * RC_TAU)
    assert np.abs(binary.vector("out") - expected).max() < 1e-9
    with pytest.raises(RawError, match="no transient plot"):
        read_raw(rc_ac_files[0])


@pytest.mark.parametrize("index", [0, 1])
def test_ngspice_file_cut_anywhere_in_its_data_fails(rc_files, tmp_path, index):
    content = rc_files[index].read_bytes()
    marker = b"Binary:\n" if index == 0 else b"Values:\n"
    start = content.index(marker) + len(marker)
    for cut in np.linspace(start, len(content) - 2, 7).astype(int):
        short = tmp_path / "short.raw"
        short.write_bytes(content[:cut])
        with pytest.raises(RawError, match="truncated"):
            read_raw(short)


# ------------------------------------------------------------------------------
# Formats and vector names
# ------------------------------------------------------------------------------

def test_binary_and_ascii_round_trip(tmp_path, bench):
    binary = read_raw(write_raw(tmp_path / "step_binary.raw", bench, binary=True))
    ascii = read_raw(write_raw(tmp_path / "step_ascii.raw", bench, binary=False))
    for name, values in bench.items():
        assert np.array_equal(binary.vector(name), values)
        assert np.allclose(ascii.vector(name), values, rtol=1e-14, atol=1e-20)


@pytest.mark.parametrize("stored, asked", [
    ("v(out)", "out"), ("out", "v(out)"), ("V(OUT)", "v(out)"),
    ("i(vsup)", "vsup#branch"), ("vsup#branch", "i(vsup)"), ("I(Vsup)", "i(vsup)"),
])
def test_vector_spellings(tmp_path, stored, asked):
    vectors = {"time": np.array([0.0, 1e-9]), stored: np.array([0.5, 0.25])}
    plot = read_raw(write_raw(tmp_path / "names.raw", vectors))
    assert np.array_equal(plot.vector(asked), [0.5, 0.25])


def test_missing_vector_names_what_the_plot_holds(tmp_path, bench):
    plot = read_raw(write_raw(tmp_path / "step.raw", bench))
    with pytest.raises(RawError, match=r"v\(nothing\) is missing .* v\(out\)"):
        plot.vector("v(nothing)")


def test_last_transient_plot_is_taken(tmp_path):
    first = {"time": np.array([0.0, 1e-9]), "v(out)": np.array([1.0, 1.0])}
    second = {"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.array([2.0, 2.0, 2.0])}
    operating = {"v(out)": np.array([3.0])}
    for binary in (True, False):
        content = (plot_bytes(first, binary) + plot_bytes(second, binary)
                   + plot_bytes(operating, binary, plotname="Operating Point"))
        path = tmp_path / "plots.raw"
        path.write_bytes(content)
        assert len(parse_raw(content)) == 3
        assert np.array_equal(read_raw(path).vector("out"), [2.0, 2.0, 2.0])


def test_file_without_transient_plot_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(plot_bytes({"v(out)": np.array([0.75])}, plotname="Operating Point"))
    with pytest.raises(RawError, match="no transient plot"):
        read_raw(path)


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("binary truncated", "truncated, the binary data holds 20 whole of 61"),
    ("ascii truncated", "truncated, the ASCII values hold 21 whole of 61"),
    ("garbled header", "'no. variables' is not a number"),
])
def test_broken_ngspice_files_fail(broken_raw, name, message):
    with pytest.raises(RawError, match=message):
        read_raw(broken_raw[name])


def small_ascii():
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.array([0.1, 0.2, 0.3])}
    return plot_bytes(vectors, binary=False).decode("ascii")


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 3", "No. Points: many", "not a number"),
    ("No. Points: 3", "No. Points: 4", "truncated"),
    ("No. Points: 3", "No. Points: 2", "too long"),
    ("Values:\n", "", "without a Binary: or Values: line"),
    ("Flags: real", "Flags: unknown", "neither real nor complex"),
    ("Plotname: Transient Analysis\n", "", "no 'plotname' line"),
    ("\t1\tv(out)\tvoltage\n", "", "lists 1 of 2 variables|bad variable line"),
    ("Variables:", "Variablse:", "unexpected header line"),
    ("2.000000000000000e-01", "2.0000O0000000000e-01", "non-numeric value"),
    ("2.000000000000000e-01", "nan", "not finite"),
    (" 1\t", " 7\t", "out of sequence"),
])
def test_garbled_ascii_fails(tmp_path, old, new, message):
    text = small_ascii()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_time_running_backwards_fails(tmp_path):
    vectors = {"time": np.array([0.0, 2e-9, 1e-9]), "v(out)": np.array([0.1, 0.2, 0.3])}
    with pytest.raises(RawError, match="time does not increase"):
        read_raw(write_raw(tmp_path / "backwards.raw", vectors))


def test_binary_header_in_non_text_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"Title: x\n\xff\xfe\x00garbage\nBinary:\n" + bytes(64))
    with pytest.raises(RawError, match="not text"):
        read_raw(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_complex_value_without_imaginary_part_fails(tmp_path):
    vectors = {"frequency": np.array([1e3, 1e4], dtype=complex),
               "v(out)": np.array([1 + 0.5j, 0.5 - 0.25j])}
    text = plot_bytes(vectors, binary=False, plotname="AC Analysis").decode("ascii")
    path = tmp_path / "ac.raw"
    path.write_text(text.replace("5.000000000000000e-01,-2.500000000000000e-01",
                                 "5.000000000000000e-01"))
    with pytest.raises(RawError, match="non-numeric value '5.000000000000000e-01'"):
        read_raw(path, "ac")
