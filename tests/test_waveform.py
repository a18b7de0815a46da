"""read_raw tests"""

import numpy as np
import pytest

from snorel.waveform import read_raw

SINE_HZ = 10e6
RAMP_SLOPE = 2 / 200e-9
RAMP_LOAD = 2e3
FILTER_TAU = 1e3 * 1e-12
FORMATS = ["binary", "ascii"]


def edited(raw_cases, tmp_path, name, old, new):
    data = (raw_cases / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


# Read good files

@pytest.mark.parametrize("kind", FORMATS)
def test_sine_and_ramp(raw_cases, kind):
    vectors = read_raw(raw_cases / f"sine_ramp_{kind}.raw")
    assert list(vectors) == ["time", "v(sine)", "v(ramp)", "i(vramp)"]
    time = vectors["time"]
    assert time[0] == 0
    assert time[-1] == pytest.approx(200e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert time.size > 100
    assert np.allclose(vectors["v(sine)"], np.sin(2 * np.pi * SINE_HZ * time), rtol=0, atol=1e-12)
    assert np.allclose(vectors["v(ramp)"], RAMP_SLOPE * time, rtol=0, atol=1e-12)
    assert np.allclose(vectors["i(vramp)"], -RAMP_SLOPE * time / RAMP_LOAD, rtol=0, atol=1e-15)


def test_binary_matches_ascii(raw_cases):
    binary = read_raw(raw_cases / "sine_ramp_binary.raw")
    text = read_raw(raw_cases / "sine_ramp_ascii.raw")
    assert list(binary) == list(text)
    for name in binary:
        assert np.allclose(binary[name], text[name], rtol=1e-14, atol=1e-20), name


@pytest.mark.parametrize("kind", FORMATS)
def test_transient_plot_of_two(raw_cases, kind):
    path = raw_cases / f"ramp_rc_{kind}.raw"
    for plot in (0, "Transient Analysis", "transient analysis"):
        vectors = read_raw(path, plot=plot)
        assert list(vectors) == ["time", "v(ramp)"]
        assert np.allclose(vectors["v(ramp)"], RAMP_SLOPE * vectors["time"], rtol=0, atol=1e-12)


@pytest.mark.parametrize("kind", FORMATS)
def test_ac_plot_of_two(raw_cases, kind):
    vectors = read_raw(raw_cases / f"ramp_rc_{kind}.raw", plot="AC Analysis")
    assert list(vectors) == ["frequency", "v(out)"]
    frequency = vectors["frequency"]
    assert np.iscomplexobj(frequency) and np.iscomplexobj(vectors["v(out)"])
    assert np.all(frequency.imag == 0)
    assert frequency.real[0] == pytest.approx(1e6, rel=1e-12)
    assert frequency.real[-1] == pytest.approx(1e9, rel=1e-12)
    expected = 1 / (1 + 2j * np.pi * frequency.real * FILTER_TAU)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-9, atol=0)


# Reject bad files

@pytest.mark.parametrize("kind", FORMATS)
def test_several_plots_need_a_choice(raw_cases, kind):
    with pytest.raises(ValueError, match=r"2 plots \(0: Transient Analysis, 1: AC Analysis\)"):
        read_raw(raw_cases / f"ramp_rc_{kind}.raw")


@pytest.mark.parametrize("plot", [2, -1, "DC transfer characteristic", 0.5, True])
def test_plot_that_is_not_there(raw_cases, plot):
    with pytest.raises(ValueError, match="ramp_rc_binary.raw"):
        read_raw(raw_cases / "ramp_rc_binary.raw", plot=plot)


def test_missing_file(raw_cases):
    with pytest.raises(ValueError, match="nothere.raw: cannot read"):
        read_raw(raw_cases / "nothere.raw")


def test_truncated_file(raw_cases):
    with pytest.raises(ValueError, match="truncated.raw: plot 0 is truncated"):
        read_raw(raw_cases / "truncated.raw")


def test_garbled_file(raw_cases):
    with pytest.raises(ValueError, match="garbled.raw: plot 0 is garbled"):
        read_raw(raw_cases / "garbled.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(ValueError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("start", [b"hello\n", "Title: x\n".encode("utf-16")])
def test_unknown_format(tmp_path, start):
    path = tmp_path / "other.raw"
    path.write_bytes(start + b"\x00" * 64)
    with pytest.raises(ValueError, match="unknown format"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_unknown_flags(raw_cases, tmp_path, kind):
    path = edited(raw_cases, tmp_path, f"sine_ramp_{kind}.raw", b"Flags: real", b"Flags: double")
    with pytest.raises(ValueError, match="unknown format, flags 'double'"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_too_many_vectors_declared(raw_cases, tmp_path, kind):
    path = edited(raw_cases, tmp_path, f"sine_ramp_{kind}.raw", b"No. Variables: 4", b"No. Variables: 5")
    with pytest.raises(ValueError, match="lists 4 vectors, but its header says 5"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_too_few_vectors_declared(raw_cases, tmp_path, kind):
    path = edited(raw_cases, tmp_path, f"sine_ramp_{kind}.raw", b"No. Variables: 4", b"No. Variables: 3")
    with pytest.raises(ValueError, match="more vectors than the 3"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_more_points_declared(raw_cases, tmp_path, kind):
    points = read_raw(raw_cases / f"sine_ramp_{kind}.raw")["time"].size
    old = f"No. Points: {points}".encode()
    path = edited(raw_cases, tmp_path, f"sine_ramp_{kind}.raw", old, f"No. Points: {points + 1}".encode())
    with pytest.raises(ValueError, match="is truncated"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_no_points(raw_cases, tmp_path, kind):
    points = read_raw(raw_cases / f"sine_ramp_{kind}.raw")["time"].size
    path = edited(raw_cases, tmp_path, f"sine_ramp_{kind}.raw", f"No. Points: {points}".encode(), b"No. Points: 0")
    with pytest.raises(ValueError, match="has no points"):
        read_raw(path)


@pytest.mark.parametrize("kind", FORMATS)
def test_bytes_after_the_data(raw_cases, tmp_path, kind):
    path = tmp_path / "tail.raw"
    path.write_bytes((raw_cases / f"sine_ramp_{kind}.raw").read_bytes() + b"\x01\x02junk")
    with pytest.raises(ValueError, match="garbled"):
        read_raw(path)


def test_ascii_cut_short(raw_cases, tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes((raw_cases / "sine_ramp_ascii.raw").read_bytes()[:-200])
    with pytest.raises(ValueError, match="is truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"\t0.000000000000000e+00\n", b"\tzero\n", "not a number"),
    (b"\n 1\t", b"\n 7\t", "point 1 is numbered '7'"),
    (b"\n\t0.000000000000000e+00\n", b"\n\tnan\n", r"v\(sine\) of plot 'Transient Analysis' is not finite at point 0"),
])
def test_ascii_bad_values(raw_cases, tmp_path, old, new, message):
    path = edited(raw_cases, tmp_path, "sine_ramp_ascii.raw", old, new)
    with pytest.raises(ValueError, match=message):
        read_raw(path)
