"""Impulse sensitivity and phase noise"""

import math

import numpy as np

from snorel.checked import number, positive, series
from snorel.measure import crossings

HARMONICS = 6


def _pair(t, v, name):
    t = series(t, f"{name} time", 8)
    v = series(v, f"{name} voltage", 8)
    if t.size != v.size:
        raise ValueError(f"{name}: {t.size} times against {v.size} values")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not rise")
    return t, v


def zero_crossings(t, v, name="wave"):
    """Rising and falling zero crossings of a differential wave, merged in time order."""
    t, v = _pair(t, v, name)
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    if rises.size < 2 or falls.size < 2:
        raise ValueError(f"{name}: fewer than two rising and two falling zero crossings")
    return rises, np.sort(np.concatenate([rises, falls]))


def phase_at(t, v, times, name="wave"):
    """Phase of v = A cos(theta) at each time, in [0, 2 pi), from the rising zero crossings around it.

    A rising zero crossing is at theta = 3 pi / 2.
    """
    rises, _ = zero_crossings(t, v, name)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise ValueError(f"{name}: a time lies outside the rising crossings {rises[0]:.4g} to {rises[-1]:.4g} s")
    fraction = (times - rises[index]) / (rises[index + 1] - rises[index])
    return np.mod(1.5 * math.pi + 2 * math.pi * fraction, 2 * math.pi)


def phase_difference(t_ref, v_ref, t_run, v_run):
    """Phase of a disturbed run against its undisturbed twin at each zero crossing, in radians.

    Returns (crossing times of the twin, phase lead of the run). A lead means earlier crossings.
    """
    _, ref = zero_crossings(t_ref, v_ref, "reference")
    _, run = zero_crossings(t_run, v_run, "kicked run")
    count = min(ref.size, run.size)
    if abs(ref.size - run.size) > 1:
        raise ValueError(f"the runs cross zero {ref.size} and {run.size} times")
    ref, run = ref[:count], run[:count]
    half = np.gradient(ref)
    shift = run - ref
    if np.any(np.abs(shift) > 0.25 * half):
        raise ValueError("a crossing moved by more than a quarter cycle; the kicks are too large")
    return ref, -math.pi * shift / half


def phase_steps(times, lead, kicks, window):
    """Phase step that each kick leaves: the mean lead over a window just before the next kick (or the
    end of the run) less the mean over the window just before the kick itself."""
    times = series(times, "crossing times", 4)
    lead = series(lead, "phase lead", 4)
    kicks = series(kicks, "kick times", 1)
    positive(window, "window")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    ends = np.append(kicks[1:], times[-1] + 1e-18)

    def mean_before(stop):
        chosen = (times < stop) & (times >= stop - window)
        if chosen.sum() < 2:
            raise ValueError(f"fewer than two crossings in the window before {stop:.4g} s")
        return float(np.mean(lead[chosen]))

    return np.array([mean_before(end) - mean_before(kick) for kick, end in zip(kicks, ends)])


def isf_samples(steps, charge, q_max):
    """Impulse sensitivity q_max * dphi / dq of each kick."""
    steps = series(steps, "phase steps", 1)
    positive(charge, "kick charge")
    positive(q_max, "q_max")
    if charge > 0.01 * q_max:
        raise ValueError(f"a kick of {charge:.3g} C is not small against q_max {q_max:.3g} C")
    return steps * q_max / charge


def fit_isf(theta, gamma, harmonics=HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of gamma(theta) by least squares."""
    theta = series(theta, "kick phases", 1)
    gamma = series(gamma, "isf samples", 1)
    if theta.size != gamma.size:
        raise ValueError(f"{theta.size} phases against {gamma.size} samples")
    if theta.size < 2 * harmonics + 3:
        raise ValueError(f"{theta.size} kicks cannot fit {harmonics} harmonics")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    return coefficients


def isf_value(coefficients, theta):
    coefficients = series(coefficients, "isf coefficients", 1)
    theta = np.asarray(theta, dtype=float)
    value = np.full(theta.shape, coefficients[0])
    for n in range(1, (coefficients.size - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return value


def isf_rms(coefficients):
    coefficients = series(coefficients, "isf coefficients", 1)
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2)))


def _densities(values, name, points):
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != points:
        raise ValueError(f"{name}: {values.shape} does not hold one row for each of {points} phases")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name}: a density is negative or not finite")
    return values


def phase_noise(gamma, white, flicker, q_max, offsets, flicker_hz=1e6, exponent=1.0):
    """Single-sideband phase noise L(offset), as a power ratio, of one noise source.

    gamma holds the impulse sensitivity at K phases spread evenly over a cycle. white[k, n] is the source's
    white current density into the tank (A^2/Hz, single-sided) at phase k near harmonic n of the carrier
    (n = 0 near DC); a single column serves every harmonic. flicker[k] is its flicker density at flicker_hz,
    falling as offset^-exponent, which only the ISF's mean converts.
    """
    gamma = series(gamma, "isf at the noise phases", 4)
    points = gamma.size
    white = _densities(white, "white density", points)
    flicker = _densities(flicker, "flicker density", points)[:, 0]
    positive(q_max, "q_max")
    positive(flicker_hz, "flicker frequency")
    number(exponent, "flicker exponent")
    offsets = series(offsets, "offsets", 1)
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")

    # Fold the white noise near each harmonic through the matching ISF coefficient
    theta = 2 * math.pi * np.arange(points) / points
    harmonics = min(points // 2 - 1, HARMONICS)
    folded = 0.0
    for n in range(-harmonics, harmonics + 1):
        column = white[:, min(abs(n), white.shape[1] - 1)]
        coefficient = np.mean(gamma * np.sqrt(column) * np.exp(-1j * n * theta))
        folded += abs(coefficient) ** 2
    upconverted = float(np.mean(gamma * np.sqrt(flicker))) ** 2
    omega = 2 * math.pi * offsets
    return (folded + upconverted * (flicker_hz / offsets) ** exponent) / (2 * q_max ** 2 * omega ** 2)


def dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(~np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ValueError("a phase-noise ratio is not positive")
    return 10 * np.log10(ratio)


def figure_of_merit(l_dbc, f0, power_w, offset=1e6):
    """FoM = L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    number(l_dbc, "phase noise")
    positive(f0, "carrier")
    positive(power_w, "DC power")
    positive(offset, "offset")
    return l_dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(power_w / 1e-3)


def frequency_sensitivity(f_base, f_moved, v_base, v_moved):
    """Frequency change per volt (Hz/V) of a node moved from v_base to v_moved, from two runs."""
    f_base = positive(f_base, "base frequency")
    f_moved = positive(f_moved, "moved frequency")
    v_base = number(v_base, "base node voltage")
    v_moved = number(v_moved, "moved node voltage")
    if v_moved == v_base:
        raise ValueError("the node did not move between the runs")
    return (f_moved - f_base) / (v_moved - v_base)


def baseband_phase_noise(frequency_density, offsets):
    """L(offset), as a power ratio, of a single-sided frequency noise density in Hz^2/Hz at each offset.

    A node with voltage density Sv and sensitivity K gives K^2 Sv, and S_phi = K^2 Sv / f^2 = 2 L.
    """
    offsets = series(offsets, "offsets", 1)
    density = series(frequency_density, "frequency noise density", 1)
    if density.size != offsets.size:
        raise ValueError(f"{density.size} densities against {offsets.size} offsets")
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    if np.any(density < 0):
        raise ValueError("a frequency noise density is negative")
    return density / (2 * offsets ** 2)
