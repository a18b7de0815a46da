"""Reference spur tests"""

import math

import numpy as np
import pytest

from snorel import spur

F_REF = 100e6
KVCO = 130e6
POINTS = 1000


def grid(periods=4, points=POINTS):
    return np.arange(periods * points) / (points * F_REF)


def ripple(t, *tones):
    """Sum of sines, each (harmonic, peak volts, phase)."""
    return sum(amplitude * np.sin(2 * np.pi * k * F_REF * t + phase) for k, amplitude, phase in tones)


def exact_sidebands(t, v, kvco, count):
    """Line spectrum of a carrier phase-modulated by the ripple, each side, in dBc."""
    step = t[1] - t[0]
    phase = 2 * np.pi * kvco * np.cumsum(v - np.mean(v)) * step
    lines = np.fft.fft(np.exp(1j * phase)) / t.size
    periods = round(t.size * step * F_REF)
    carrier = abs(lines[0])
    upper = [abs(lines[k * periods]) for k in range(1, count + 1)]
    lower = [abs(lines[-k * periods]) for k in range(1, count + 1)]
    return 20 * np.log10(np.array(upper) / carrier), 20 * np.log10(np.array(lower) / carrier)


# Check the narrow-band sideband level

def test_tone_of_known_deviation():
    print("tone of 130 kHz peak deviation at 100 MHz")
    assert spur.tone_dbc(130e3, 100e6) == pytest.approx(20 * math.log10(130e3 / 200e6), abs=1e-9)
    assert spur.tone_dbc(130e3, 100e6) == pytest.approx(-63.7417, abs=1e-3)


def test_deviation_doubled_and_offset_doubled():
    print("doubling the deviation adds 6.02 dB, doubling the offset takes it away")
    base = spur.tone_dbc(50e3, 100e6)
    assert spur.tone_dbc(100e3, 100e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.tone_dbc(50e3, 200e6) - base == pytest.approx(-6.0206, abs=1e-3)


def test_ripple_tone_gives_known_spur():
    print("1 mV of ripple at 100 MHz through 130 MHz/V")
    t = grid()
    level, harmonic = spur.spur_dbc(t, ripple(t, (1, 1e-3, 0.3)), KVCO, F_REF, 5)
    assert harmonic == 1
    assert level == pytest.approx(20 * math.log10(130e3 / 200e6), abs=0.01)


def test_ripple_doubled_adds_six_db():
    print("ripple doubled")
    t = grid()
    single, _ = spur.spur_dbc(t, ripple(t, (1, 1e-3, 0.0)), KVCO, F_REF, 3)
    double, _ = spur.spur_dbc(t, ripple(t, (1, 2e-3, 0.0)), KVCO, F_REF, 3)
    assert double - single == pytest.approx(6.0206, abs=0.01)


def test_gain_doubled_adds_six_db():
    print("oscillator gain doubled")
    t = grid()
    v = ripple(t, (1, 1e-3, 0.0))
    assert spur.spur_dbc(t, v, 2 * KVCO, F_REF, 3)[0] - spur.spur_dbc(t, v, KVCO, F_REF, 3)[0] == \
        pytest.approx(6.0206, abs=0.01)


def test_against_the_exact_phase_modulation_spectrum():
    print("narrow-band levels against the spectrum of the modulated carrier")
    t = grid(periods=2, points=4000)
    v = ripple(t, (1, 1e-3, 0.2), (2, 1.5e-3, 1.1), (3, 0.5e-3, 2.0))
    levels = spur.sideband_levels(spur.harmonics(t, v, F_REF, 3), KVCO, F_REF)
    upper, lower = exact_sidebands(t, v, KVCO, 3)
    assert np.allclose(levels, upper, atol=0.05)
    assert np.allclose(levels, lower, atol=0.05)


# Check harmonics

def test_harmonics_make_their_own_sidebands():
    print("harmonics 1 and 3, the third three times the deviation of the first")
    t = grid()
    v = ripple(t, (1, 1e-3, 0.0), (3, 6e-3, 0.5))
    levels = spur.sideband_levels(spur.harmonics(t, v, F_REF, 4), KVCO, F_REF)
    first = 20 * math.log10(KVCO * 1e-3 / (2 * F_REF))
    assert levels[0] == pytest.approx(first, abs=0.01)
    assert levels[2] == pytest.approx(first + 6.0206, abs=0.01)
    assert levels[1] < -150 and levels[3] < -150
    assert spur.spur_dbc(t, v, KVCO, F_REF, 4) == pytest.approx((first + 6.0206, 3), abs=0.01)


def test_worst_harmonic_in_both_orders():
    print("the worse harmonic wins whichever it is")
    t = grid()
    low_first = ripple(t, (1, 4e-3, 0.0), (2, 2e-3, 0.0))
    high_first = ripple(t, (1, 1e-3, 0.0), (2, 8e-3, 0.0))
    assert spur.spur_dbc(t, low_first, KVCO, F_REF, 3)[1] == 1
    assert spur.spur_dbc(t, high_first, KVCO, F_REF, 3)[1] == 2


def test_sawtooth_harmonics():
    print("sawtooth of 10 mV peak: 2 A / (pi k)")
    t = grid(periods=3, points=4000)
    v = 10e-3 * (2 * ((t * F_REF) % 1) - 1)
    amplitudes = spur.harmonics(t, v, F_REF, 5)
    expected = 2 * 10e-3 / (np.pi * np.arange(1, 6))
    assert np.allclose(amplitudes, expected, rtol=2e-3)


def test_offset_and_phase_do_not_matter():
    print("a DC level and the tone's phase leave the amplitude alone")
    t = grid()
    a = spur.harmonics(t, 0.75 + ripple(t, (1, 1e-3, 0.0)), F_REF, 2)
    b = spur.harmonics(t, ripple(t, (1, 1e-3, 2.5)), F_REF, 2)
    assert a[0] == pytest.approx(1e-3, rel=1e-6)
    assert b[0] == pytest.approx(1e-3, rel=1e-6)


# Check the worse of two modes

def test_worst_of_modes_in_both_orders():
    print("worse of integer and fractional mode")
    assert spur.worst(-70.0, -55.0) == -55.0
    assert spur.worst(-55.0, -70.0) == -55.0
    with pytest.raises(ValueError):
        spur.worst()
    with pytest.raises(ValueError):
        spur.worst(-60.0, float("nan"))


# Check resampling and drift removal

def test_uniform_resampling_of_a_ramp():
    print("ramp on an uneven grid, resampled over two periods")
    t = np.sort(np.concatenate([[0.0, 40e-9], np.random.default_rng(7).uniform(0, 40e-9, 500)]))
    grid_t, v = spur.uniform(t, 3 * t + 0.1, 5e-9, 2, F_REF, 100)
    assert grid_t.size == 200
    assert grid_t[0] == 5e-9
    assert np.allclose(np.diff(grid_t), 1e-10, rtol=1e-9)
    assert np.allclose(v, 3 * grid_t + 0.1, rtol=0, atol=1e-12)


def test_uniform_window_outside_the_run():
    print("window beyond the run")
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        spur.uniform(t, t, 5e-9, 2, F_REF, 100)
    with pytest.raises(ValueError):
        spur.uniform(t[::-1], t, 0, 1, F_REF, 100)


def test_detrend_keeps_the_tone():
    print("a drift taken out, the tone kept exactly")
    t = grid()
    v = spur.detrend(ripple(t, (1, 1e-3, 0.0), (2, 0.4e-3, 1.0)) + 2e4 * t, 4)
    assert spur.harmonics(t, v, F_REF, 2) == pytest.approx([1e-3, 0.4e-3], rel=1e-9)
    means = v.reshape(4, -1).mean(axis=1)
    assert np.ptp(means) < 1e-15


def test_detrend_bad_split():
    print("samples that do not split into the periods given")
    with pytest.raises(ValueError):
        spur.detrend(np.zeros(10), 3)
    with pytest.raises(ValueError):
        spur.detrend(np.zeros(10), 1)


# Check the charge residual

def test_charge_residual_known_line():
    print("charge of 123 uA times the lead, with 2 fC alternating on top")
    leads = np.linspace(0.5e-9, 2.1e-9, 16)
    extra = 2e-15 * np.array([1, -1] * 8)
    slope, rms = spur.charge_residual(123e-6 * leads - 1.6e-13 + extra, leads)
    assert slope == pytest.approx(123e-6, rel=1e-2)
    assert rms == pytest.approx(2e-15, rel=5e-2)
    slope, rms = spur.charge_residual(-123e-6 * leads, leads)
    assert slope == pytest.approx(-123e-6, rel=1e-9)
    assert rms < 1e-20


def test_charge_residual_bad_inputs():
    print("charge residual inputs that must fail")
    with pytest.raises(ValueError):
        spur.charge_residual([1e-15] * 4, [1e-9] * 4)
    with pytest.raises(ValueError):
        spur.charge_residual([1e-15, 2e-15, 3e-15], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        spur.charge_residual([1e-15, float("nan"), 3e-15], [1e-9, 2e-9, 3e-9])


# Check missing or garbled inputs

def test_no_ripple_samples():
    print("empty ripple")
    with pytest.raises(ValueError):
        spur.spur_dbc([], [], KVCO, F_REF, 3)


def test_non_uniform_grid():
    print("non-uniform time grid")
    t = grid()
    uneven = t.copy()
    uneven[100] += 0.3 * (t[1] - t[0])
    with pytest.raises(ValueError, match="uniform"):
        spur.spur_dbc(uneven, ripple(t, (1, 1e-3, 0.0)), KVCO, F_REF, 3)


def test_nan_in_ripple():
    print("NaN in the ripple")
    t = grid()
    v = ripple(t, (1, 1e-3, 0.0))
    v[17] = np.nan
    with pytest.raises(ValueError):
        spur.spur_dbc(t, v, KVCO, F_REF, 3)


def test_missing_or_bad_gain():
    print("missing, zero, negative or NaN oscillator gain")
    t = grid()
    v = ripple(t, (1, 1e-3, 0.0))
    for gain in (None, 0.0, -KVCO, float("nan"), "130e6x"):
        with pytest.raises(ValueError):
            spur.spur_dbc(t, v, gain, F_REF, 3)


def test_partial_period_and_too_few_points():
    print("window of 2.5 periods, and too few points for the harmonics asked")
    t = np.arange(2500) / (POINTS * F_REF)
    with pytest.raises(ValueError, match="whole"):
        spur.spur_dbc(t, ripple(t, (1, 1e-3, 0.0)), KVCO, F_REF, 3)
    t = grid(periods=2, points=8)
    with pytest.raises(ValueError, match="resolve"):
        spur.spur_dbc(t, ripple(t, (1, 1e-3, 0.0)), KVCO, F_REF, 4)


def test_flat_ripple_and_length_mismatch():
    print("no ripple at all, and times and values of different lengths")
    t = grid()
    with pytest.raises(ValueError, match="no component"):
        spur.spur_dbc(t, np.zeros(t.size), KVCO, F_REF, 3)
    with pytest.raises(ValueError):
        spur.spur_dbc(t, ripple(t, (1, 1e-3, 0.0))[:-1], KVCO, F_REF, 3)
    with pytest.raises(ValueError):
        spur.sideband_levels([1e-3, -1e-4], KVCO, F_REF)
