# ---------------------------------------------------------------------------
# test_raw.py  raw file reader against ngspice's own files
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import made
from dhatu import MeasurementError, raw

CASES = Path(__file__).parent / "cases"
BINARY = made("lowpass_sp_binary.raw")
ASCII = made("lowpass_sp_ascii.raw")
S_NAMES = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]


def cut(source, destination, keep):
    content = source.read_bytes()
    destination.write_bytes(content[:keep])
    return destination


# ---------------------------------------------------------------------------
# Files made by ngspice
# ---------------------------------------------------------------------------

def test_binary_and_ascii_agree():
    binary = raw.read(BINARY)
    ascii = raw.read(ASCII)
    assert len(binary) == len(ascii) == 1

    for plot in (binary[0], ascii[0]):
        assert plot.name == "SP Analysis"
        assert plot.names == S_NAMES
        assert plot.is_complex
        assert len(plot) == 11
        assert np.real(plot["frequency"][[0, -1]]) == pytest.approx([1e9, 150e9])
    np.testing.assert_allclose(binary[0].data, ascii[0].data,
                               rtol=1e-13, atol=1e-15)


def test_names_ignore_case():
    plot = raw.read(BINARY)[0]
    np.testing.assert_array_equal(plot["S_2_1"], plot["s_2_1"])
    assert "FREQUENCY" in plot
    with pytest.raises(MeasurementError, match="s_3_1"):
        plot["s_3_1"]


def test_two_plots_from_ngspice_keep_their_order(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (CASES / "lowpass_sp.sp").read_text().replace(
        "set filetype=ascii",
        "ac lin 3 1e9 2e9\nwrite both.raw sp1.s_2_1 ac1.v(b)\n"
        "set filetype=ascii")
    (tmp_path / "both.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "both.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    plots = raw.read(tmp_path / "both.raw")
    assert [plot.name for plot in plots] == ["SP Analysis", "AC Analysis"]
    assert [len(plot) for plot in plots] == [11, 3]


# ---------------------------------------------------------------------------
# Files written here
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_written_plots_read_back_in_order(tmp_path, binary):
    path = tmp_path / "two.raw"
    time = np.linspace(0, 1e-9, 7)
    frequency = np.array([1e9, 2e9, 3e9])
    gain = np.array([1 + 2j, -0.5j, 3.25])
    raw.write(path, {"time": time, "v(out)": np.sin(time * 1e9)},
              plotname="Transient Analysis", binary=binary)
    raw.write(path, {"frequency": frequency, "v(out)": gain},
              plotname="AC Analysis", binary=binary, append=True)

    first, second = raw.read(path)
    assert (first.name, second.name) == ("Transient Analysis", "AC Analysis")
    assert not first.is_complex and second.is_complex
    np.testing.assert_allclose(first["v(out)"], np.sin(time * 1e9), rtol=1e-14)
    np.testing.assert_allclose(second["V(OUT)"], gain, rtol=1e-14)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("missing", [1, 8, 16, 500, 1000],
                         ids=lambda count: f"less{count}")
def test_truncated_binary_fails(tmp_path, missing):
    size = BINARY.stat().st_size
    path = cut(BINARY, tmp_path / "cut.raw", size - missing)
    with pytest.raises(raw.RawFileError, match="truncated|header"):
        raw.read(path)


@pytest.mark.parametrize("where", ["last_number", "last_point", "half"])
def test_truncated_ascii_fails(tmp_path, where):
    content = ASCII.read_bytes()
    keep = {"last_number": len(content) - 4,
            "last_point": content.rindex(b"\n 10\t") + 1,
            "half": len(content) // 2}[where]
    path = cut(ASCII, tmp_path / "cut.raw", keep)
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(path)


def test_longer_binary_fails(tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(BINARY.read_bytes() + bytes(16))
    with pytest.raises(raw.RawFileError, match="does not start a new plot"):
        raw.read(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such file"):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawFileError, match="empty"):
        raw.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 11", b"No. Points: eleven"),
    (b"Flags: complex", b"Flags: imaginary"),
    (b"\t3\ts_2_1", b"\t7\ts_2_1"),
    (b"No. Variables: 5\n", b""),
    (b"Variables:\n", b"Vectors:\n"),
    (b"\t2\ts_1_2", b"\t2\ts_1_1"),
    (b"Title:", b"\x00\x17itle:"),
], ids=["points", "flags", "index", "no_count", "no_list", "twice", "binary"])
def test_garbled_header_fails(tmp_path, old, new):
    content = BINARY.read_bytes()
    assert old in content
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(raw.RawFileError):
        raw.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    content = ASCII.read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(b",", b";", 3))
    with pytest.raises(raw.RawFileError, match="bad value"):
        raw.read(path)
