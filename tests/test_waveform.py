from pathlib import Path

import numpy as np
import pytest

from ocarina.waveform import RawFileError, read_raw, write_raw

CASES = Path(__file__).resolve().parent / "cases"
BINARY = CASES / "rc_step_binary.dat"
ASCII = CASES / "rc_step_ascii.dat"


def rc_step(time):
    # tests/cases/rc_step.sp: 1.8 V through 1 kOhm into 1 pF
    return 1.8 * (1 - np.exp(-time / 1e-9))


# ngspice cases

@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_rc_step_by_hand(path):
    vectors = read_raw(path)
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    time = vectors["time"]
    assert len(time) == 111
    assert time[-1] == pytest.approx(5e-9, rel=1e-12, abs=0)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(vectors["v(in)"], 1.8, atol=1e-12)
    assert np.max(np.abs(vectors["v(out)"] - rc_step(time))) < 2e-3

    # one time constant in, 63% of the step
    assert np.interp(1e-9, time, vectors["v(out)"]) == pytest.approx(1.8 * (1 - np.exp(-1)), abs=3e-3)


def test_binary_and_ascii_agree():
    binary = read_raw(BINARY)
    ascii = read_raw(ASCII)
    assert list(binary) == list(ascii)
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=0), name


# round trip

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 10e-9, 201)
    vectors = {"time": time, "clk": 0.9 * (1 + np.sin(time / 1e-9)), "v(q)": np.where(time > 4e-9, 1.8, 0.0)}
    write_raw(tmp_path / "wave.raw", vectors, binary=binary)
    back = read_raw(tmp_path / "wave.raw")
    assert list(back) == list(vectors)
    for name, values in vectors.items():
        if binary:
            assert np.array_equal(back[name], values), name
        else:
            assert np.allclose(back[name], values, rtol=1e-14, atol=1e-300), name


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_ngspice_case_rewritten(tmp_path, binary):
    original = read_raw(BINARY)
    write_raw(tmp_path / "copy.raw", original, binary=binary)
    copy = read_raw(tmp_path / "copy.raw")
    for name in original:
        assert np.allclose(copy[name], original[name], rtol=1e-14, atol=0), name


def test_write_needs_time_first(tmp_path):
    with pytest.raises(ValueError, match="time"):
        write_raw(tmp_path / "wave.raw", {"v(out)": [0.0, 1.0], "time": [0.0, 1e-9]})


# files that must fail

def edited(tmp_path, source, old, new):
    data = source.read_bytes()
    assert old in data
    path = tmp_path / "edited.raw"
    path.write_bytes(data.replace(old, new, 1))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
@pytest.mark.parametrize("cut", [3, 8, 500])
def test_truncated_values_fail(tmp_path, source, cut):
    path = tmp_path / "cut.raw"
    path.write_bytes(source.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
def test_truncated_header_fails(tmp_path, source):
    data = source.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:data.index(b"Variables:\n") + 30])
    with pytest.raises(RawFileError, match="cut short|header ends"):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
def test_second_plot_fails(tmp_path, source):
    path = tmp_path / "two.raw"
    path.write_bytes(source.read_bytes() * 2)
    with pytest.raises(RawFileError, match="more than one plot"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real", b"Flags real", "unexpected header line"),
    (b"No. Points: 111", b"No. Points: lots", "not an integer"),
    (b"No. Variables: 3", b"No. Variables: 4", "garbled variable line 3"),
    (b"\t1\tv(in)\tvoltage", b"\t7\tv(in)\tvoltage", "garbled variable line 1"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(in)\tvoltage", "names repeat"),
    (b"\t1.800000000000000e+00", b"\t1.8000000000000e+0x", "garbled value"),
    (b"\t1.800000000000000e+00", b"\tnan", "not finite"),
    (b" 7\t", b" 8\t", "point 7 is labelled"),
    (b"4.000000000000001e-12", b"4.000000000000001e-08", "time runs backwards"),
], ids=["header", "points", "variables", "index", "repeat", "value", "nan", "label", "backwards"])
def test_garbled_ascii_fails(tmp_path, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(edited(tmp_path, ASCII, old, new))


def test_garbled_binary_fails(tmp_path):
    # a NaN written over the last v(out) sample
    data = bytearray(BINARY.read_bytes())
    data[-8:] = np.array([np.nan]).astype("<f8").tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="v\\(out\\) holds a value that is not finite"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"\t0\ttime\ttime", b"\t0\tv-sweep\tvoltage", "not time"),
    (b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency", "not time"),
    (b"Flags: real", b"Flags: complex", "not a real analysis"),
], ids=["dc", "ac-scale", "complex"])
@pytest.mark.parametrize("source", [BINARY, ASCII], ids=["binary", "ascii"])
def test_other_analyses_fail(tmp_path, source, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(edited(tmp_path, source, old, new))
