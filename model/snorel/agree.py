"""Figures of loop runs"""

import numpy as np
from scipy.optimize import minimize

from snorel.checked import number as _finite, series as _series

TAIL = 5            # cycles whose mean is a step response's final value
SPREAD_GRID = 4096  # uniform points of the coarse rate search
LEAST_PERIODS = 1.5


def step_error_pct(run_errors, model_errors, tail=TAIL):
    """Largest gap (%) between two phase-step responses, each less its own final value, over the run's step.

    Both sequences hold the phase error at each reference edge from the same first edge. The final
    value is the mean of the last `tail` cycles, and the responses are compared over the shorter one.
    """
    tail = int(tail)
    if tail < 1:
        raise ValueError(f"tail must be at least one cycle, got {tail}")
    run = _series(run_errors, "run_errors", tail + 1)
    model = _series(model_errors, "model_errors", tail + 1)

    # Take out each one's own final value
    run = run - run[-tail:].mean()
    model = model - model[-tail:].mean()
    step = abs(run[0])
    if step <= 1e-9 * np.max(np.abs(run)) or step == 0:
        raise ValueError("the run's first cycle holds no phase step to normalise by")

    count = min(run.size, model.size)
    return float(100 * np.max(np.abs(run[:count] - model[:count])) / step)


def settle_time(frequencies, times, target, ppm=100):
    """Time (s) after which the frequency stays within ppm of target, interpolated to the last crossing."""
    values = _series(frequencies, "frequencies", 1)
    times = _series(times, "times", 1)
    _matching(values, times)
    target = _finite(target, "target")
    ppm = _finite(ppm, "ppm")
    if target <= 0 or ppm <= 0:
        raise ValueError(f"target {target} and ppm {ppm} must be positive")

    error = np.abs(values / target - 1) * 1e6
    outside = np.flatnonzero(error > ppm)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == values.size - 1:
        raise ValueError(f"the frequency is {error[-1]:.4g} ppm from the target at the end of the record")

    # Interpolate the error through the limit between the last sample outside and the next
    share = (error[last] - ppm) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def spread_fit(frequencies, times):
    """Depth (ppm, top to bottom against the top) and rate (Hz) of a triangle fitted to a swept frequency."""
    values = _series(frequencies, "frequencies", 32)
    times = _series(times, "times", 32)
    _matching(values, times)
    if np.any(values <= 0):
        raise ValueError("frequencies must be positive")
    mean = values.mean()
    sweep = values / mean - 1
    elapsed = times - times[0]
    span = elapsed[-1]

    # Estimate the rate from the spectrum of a uniform copy
    uniform = np.interp(np.linspace(0, span, SPREAD_GRID), elapsed, sweep)
    padded = 16 * SPREAD_GRID
    spectrum = np.abs(np.fft.rfft((uniform - uniform.mean()) * np.hanning(SPREAD_GRID), padded))
    rate = np.argmax(spectrum[1:]) + 1
    rate = rate * (SPREAD_GRID - 1) / (padded * span)
    if rate * span < LEAST_PERIODS:
        raise ValueError(f"the record holds {rate * span:.2f} sweep periods, at least {LEAST_PERIODS} needed")

    # Fit the phase on a grid, then rate and phase together
    def residual(parameters):
        return _triangle_fit(sweep, elapsed, *parameters)[0]

    phases = np.linspace(0, 1, 64, endpoint=False)
    phase = phases[np.argmin([residual((rate, phase)) for phase in phases])]
    scale = np.array([rate, 1.0])
    result = minimize(lambda x: residual(x * scale), np.array([1.0, phase]), method="Nelder-Mead",
                      options={"xatol": 1e-9, "fatol": 1e-18, "maxiter": 4000})
    rate, phase = result.x * scale
    _, offset, amplitude = _triangle_fit(sweep, elapsed, rate, phase)
    if rate * span < LEAST_PERIODS:
        raise ValueError(f"the record holds {rate * span:.2f} sweep periods, at least {LEAST_PERIODS} needed")

    amplitude = abs(amplitude)
    depth = 2 * amplitude / (1 + offset + amplitude) * 1e6
    return float(depth), float(rate)


def spread_depth_ppm(frequencies, times):
    return spread_fit(frequencies, times)[0]


def spread_rate_hz(frequencies, times):
    return spread_fit(frequencies, times)[1]


def _triangle(cycles):
    """Unit triangle, -1 at whole cycles and +1 halfway."""
    return 4 * np.abs(cycles - np.floor(cycles + 0.5)) - 1


def _triangle_fit(values, times, rate, phase):
    """Squared residual, offset and amplitude of the best triangle at a rate and phase."""
    basis = np.column_stack([np.ones_like(times), _triangle(rate * times + phase)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return float(residual @ residual), float(coefficients[0]), float(coefficients[1])


def _matching(values, times):
    if values.size != times.size:
        raise ValueError(f"{values.size} frequencies against {times.size} times")
    if times.size > 1 and np.any(np.diff(times) <= 0):
        raise ValueError("times must rise strictly")

