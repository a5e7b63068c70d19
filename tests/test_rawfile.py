import math
import pathlib
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

from hoyladder import rawfile
from hoyladder.rawfile import RawFileError

CASES = pathlib.Path(__file__).parent / "cases"


def simulate_cases():
    """Raw files of tests/cases/rc_lowpass.sp, written by ngspice for this session; none is committed."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="rc_lowpass_"))
    shutil.copy(CASES / "rc_lowpass.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "rc_lowpass_binary.raw", folder / "rc_lowpass_ascii.raw"


BINARY, ASCII = simulate_cases()
TAU = 1e3 * 1e-9


def check_rc(plots):
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    ac, tran = plots
    assert ac.complex and not tran.complex
    assert list(ac.variables) == ["frequency", "v(in)", "v(out)", "i(v1)"]

    freq = ac["frequency"]
    assert freq.dtype == float
    np.testing.assert_allclose(freq, np.logspace(3, 7, 21), rtol=1e-9)
    expected = 1 / (1 + 2j * math.pi * freq * TAU)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-9)
    np.testing.assert_allclose(ac["I(V1)"], -(1 - expected) / 1e3, rtol=1e-9)

    time = tran["time"]
    assert len(time) == 70
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6, rel=1e-12)
    np.testing.assert_allclose(tran["v(in)"], np.sin(2 * math.pi * 1e6 * time), atol=1e-9)


def test_binary_round_trip():
    check_rc(rawfile.read(BINARY))


def test_ascii_round_trip():
    check_rc(rawfile.read(ASCII))


def test_binary_and_ascii_agree():
    for binary, ascii in zip(rawfile.read(BINARY), rawfile.read(ASCII)):
        for name, values in binary.variables.items():
            np.testing.assert_allclose(ascii[name], values, rtol=1e-14, atol=1e-300)


def test_find_plot():
    plots = rawfile.read(BINARY)
    assert rawfile.find(plots, "transient analysis") is plots[1]
    with pytest.raises(RawFileError):
        rawfile.find(plots, "Noise Spectral Density Curves")
    with pytest.raises(KeyError):
        plots[0]["v(nothing)"]


# damaged copies

def write_copy(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("keep", [0.5, 0.9, -1])
def test_truncated_binary(tmp_path, keep):
    data = BINARY.read_bytes()
    size = len(data) - 1 if keep == -1 else int(len(data) * keep)
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(write_copy(tmp_path, "cut.raw", data[:size]))


@pytest.mark.parametrize("cut", [3, 2000, 6000])
def test_truncated_ascii(tmp_path, cut):
    data = ASCII.read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(write_copy(tmp_path, "cut.raw", data[:-cut]))


def test_more_points_claimed_than_written(tmp_path):
    for source, old, new in [(ASCII, b"No. Points: 70", b"No. Points: 71"), (BINARY, b"No. Points: 70", b"No. Points: 71")]:
        data = source.read_bytes()
        assert old in data
        with pytest.raises(RawFileError):
            rawfile.read(write_copy(tmp_path, "long.raw", data.replace(old, new)))


def test_empty_and_missing(tmp_path):
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(write_copy(tmp_path, "empty.raw", b""))
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"Flags: complex", b"Flags complex"),
    (b"Plotname: AC Analysis", b"Plot: AC Analysis"),
    (b"\t2\tv(out)", b"\t5\tv(out)"),
])
def test_garbled_header(tmp_path, old, new):
    for source in (BINARY, ASCII):
        data = source.read_bytes()
        assert old in data
        with pytest.raises(RawFileError):
            rawfile.read(write_copy(tmp_path, "garbled.raw", data.replace(old, new, 1)))


def test_zero_points(tmp_path):
    data = ASCII.read_bytes().replace(b"No. Points: 21", b"No. Points: 0", 1)
    with pytest.raises(RawFileError, match="no points"):
        rawfile.read(write_copy(tmp_path, "zero.raw", data))


def test_nan_in_data(tmp_path):
    data = ASCII.read_bytes()
    header, values = data.split(b"Values:\n", 1)
    first, rest = values.split(b"\n", 1)
    index, number = first.split(b"\t")
    damaged = header + b"Values:\n" + index + b"\tnan,0.0\n" + rest
    with pytest.raises(RawFileError, match="not finite"):
        rawfile.read(write_copy(tmp_path, "nan.raw", damaged))

    data = BINARY.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n") + 16
    damaged = data[:start] + np.array([math.nan]).tobytes() + data[start + 8:]
    with pytest.raises(RawFileError, match="not finite"):
        rawfile.read(write_copy(tmp_path, "nan.raw", damaged))


def test_repeated_names_kept_apart_only_when_asked(tmp_path):
    text = (BINARY.read_bytes().replace(b"\tv(in)\t", b"\tv(out)\t", 1))
    path = tmp_path / "repeated.raw"
    path.write_bytes(text)
    with pytest.raises(RawFileError):
        rawfile.read(path)
    ac = rawfile.read(path, repeated=True)[0]
    assert list(ac.variables) == ["frequency", "v(out)", "v(out)#2", "i(v1)"]
    np.testing.assert_allclose(ac["v(out)#2"], 1 / (1 + 2j * math.pi * ac["frequency"] * TAU), rtol=1e-9)
