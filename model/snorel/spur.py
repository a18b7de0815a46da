"""Reference spur from the tuning ripple"""

import math

import numpy as np

from snorel.checked import number, positive, series

# A grid step may differ from the mean step by this share and still count as uniform
GRID_TOLERANCE = 1e-6


def uniform(times, values, start, periods, f_ref, points_per_period):
    """values resampled by linear interpolation onto whole reference periods from start.

    Returns (times, values) with periods * points_per_period samples, the last period's end left out.
    """
    times = series(times, "times", 2)
    values = series(values, "values", 2)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} samples but values has {values.size}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise strictly")
    start = number(start, "start")
    f_ref = positive(f_ref, "f_ref")
    periods = _whole(periods, "periods")
    points_per_period = _whole(points_per_period, "points_per_period")
    stop = start + periods / f_ref
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is not inside the run, "
                         f"{times[0]:.6g} to {times[-1]:.6g} s")
    grid = start + np.arange(periods * points_per_period) / (points_per_period * f_ref)
    return grid, np.interp(grid, times, values)


def detrend(values, periods):
    """values, a whole number of reference periods long, less the drift of a residual net charge.

    The drift is the change of the mean from the first period to the last, so a ripple that repeats
    every period is kept exactly, where a straight-line fit would take part of it.
    """
    values = series(values, "values", 4)
    periods = _whole(periods, "periods")
    if periods < 2 or values.size % periods:
        raise ValueError(f"{values.size} samples do not split into {periods} periods, at least 2")
    means = values.reshape(periods, -1).mean(axis=1)
    step = (means[-1] - means[0]) / ((periods - 1) * (values.size // periods))
    return values - step * np.arange(values.size)


def harmonics(times, values, f_ref, count):
    """Peak amplitudes of values at f_ref, 2 f_ref, ... count f_ref.

    times must be a uniform grid covering a whole number of reference periods, its end left out,
    with more than two samples a period for each harmonic asked for.
    """
    times = series(times, "times", 4)
    values = series(values, "values", 4)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} samples but values has {values.size}")
    f_ref = positive(f_ref, "f_ref")
    count = _whole(count, "count")

    steps = np.diff(times)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise ValueError("times is not a uniform rising grid")
    span = times.size * step * f_ref
    periods = round(span)
    if periods < 1 or abs(span - periods) > 1e-3:
        raise ValueError(f"times spans {span:.6g} reference periods, a whole number is needed")
    if times.size <= 2 * count * periods:
        raise ValueError(f"{times.size} samples over {periods} periods cannot resolve harmonic {count}")

    # Each harmonic of the reference falls on bin k * periods of the window
    spectrum = np.fft.rfft(values - np.mean(values))
    bins = periods * np.arange(1, count + 1)
    return 2 * np.abs(spectrum[bins]) / times.size


def tone_dbc(deviation_hz, offset_hz):
    """Level of each first sideband of narrow-band FM: 20 log10(df / (2 fm)) for peak deviation df at fm."""
    deviation_hz = positive(deviation_hz, "deviation_hz")
    offset_hz = positive(offset_hz, "offset_hz")
    return 20 * math.log10(deviation_hz / (2 * offset_hz))


def sideband_levels(amplitudes_v, kvco_hz_per_v, f_ref):
    """Sideband level in dBc at each harmonic k f_ref of the reference, from the tuning ripple's peak
    amplitudes there. Each harmonic makes its own pair of sidebands at its own offset."""
    amplitudes = series(amplitudes_v, "amplitudes_v", 1)
    if np.any(amplitudes < 0):
        raise ValueError("a ripple amplitude is negative")
    if kvco_hz_per_v is None:
        raise ValueError("the oscillator gain is missing")
    kvco = positive(kvco_hz_per_v, "kvco_hz_per_v")
    f_ref = positive(f_ref, "f_ref")
    levels = []
    for k, amplitude in enumerate(amplitudes, 1):
        if amplitude == 0:
            levels.append(-math.inf)
        else:
            levels.append(tone_dbc(kvco * amplitude, k * f_ref))
    return np.array(levels)


def spur_dbc(times, values, kvco_hz_per_v, f_ref, count):
    """Worst reference-harmonic sideband (dBc) and its harmonic number, from tuning ripple on a uniform
    grid of whole periods."""
    levels = sideband_levels(harmonics(times, values, f_ref, count), kvco_hz_per_v, f_ref)
    worst = int(np.argmax(levels))
    if not math.isfinite(levels[worst]):
        raise ValueError("the ripple has no component at any harmonic asked for")
    return float(levels[worst]), worst + 1


def worst(*levels):
    """The highest of several spur levels (dBc)."""
    if not levels:
        raise ValueError("no spur levels given")
    return max(number(level, "spur level") for level in levels)


def ripple_dbc(pushing_hz_per_v, ripple_v, ripple_hz, error_gain=1.0):
    """First sideband (dBc) of a supply ripple of peak ripple_v at ripple_hz on an oscillator pushed
    pushing_hz_per_v, small-angle FM, scaled by the loop's error gain at ripple_hz (1 runs free)."""
    pushing = number(pushing_hz_per_v, "pushing_hz_per_v")
    if pushing == 0:
        raise ValueError("a pushing of 0 Hz/V makes no sideband")
    ripple_v = positive(ripple_v, "ripple_v")
    ripple_hz = positive(ripple_hz, "ripple_hz")
    error_gain = positive(error_gain, "error_gain")
    return tone_dbc(abs(pushing) * ripple_v * error_gain, ripple_hz)


def error_gain(corner, band, vtune, frequency_hz, icp_code=None, limits=None):
    """Size of 1 / (1 + G) at frequency_hz, the gain from the oscillator's own phase to the output's, for a
    band locked at VTUNE on the pump code that calibration chooses (or icp_code), G the sampled open loop."""
    from snorel import icp, loop

    frequency_hz = positive(frequency_hz, "frequency_hz")
    vtune = number(vtune, "vtune")
    tuning = loop.Tuning(corner.band(band))
    code = icp.code_for_band(corner, band, limits) if icp_code is None else icp.check_code(icp_code)
    model = loop.SampledLoop(loop.loop_filter(corner), icp.pump_current(corner, code), tuning.gain(vtune),
                             tuning.frequency(vtune) / corner.f_ref, corner.f_ref, corner.divider_delay_s)
    return float(abs(1 / (1 + model.open_response(frequency_hz))))


def supply_spur(corner, band, vtune, pushing_hz_per_v, ripple_v, ripple_hz, icp_code=None, limits=None):
    """Sideband (dBc) of supply ripple through the locked loop, and the error gain it took."""
    gain = error_gain(corner, band, vtune, ripple_hz, icp_code, limits)
    return ripple_dbc(pushing_hz_per_v, ripple_v, ripple_hz, gain), gain


def charge_residual(charges_c, leads_s):
    """Slope (A) of the charge of each cycle against its up lead, and the rms of what the line leaves.

    In fractional mode the pump's charge should follow the lead of UP over DN; what remains is charge
    that depends on the modulator's word, such as charge shared from the dummy node.
    """
    charges = series(charges_c, "charges_c", 3)
    leads = series(leads_s, "leads_s", 3)
    if charges.size != leads.size:
        raise ValueError(f"{charges.size} charges against {leads.size} leads")
    if np.ptp(leads) == 0:
        raise ValueError("the leads do not vary, so no slope can be fitted")
    slope, offset = np.polyfit(leads, charges, 1)
    residual = charges - (slope * leads + offset)
    return float(slope), float(np.sqrt(np.mean(residual**2)))


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)
