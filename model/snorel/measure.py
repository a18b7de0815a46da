"""Waveform measurements"""

import numpy as np

from snorel.checked import series as _series


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in one direction, interpolated linearly between samples."""
    t = _series(t, "t", 2)
    v = _series(v, "v", 2)
    _same_length(t, "t", v, "v")
    _increasing(t, "t")
    level = _scalar(level, "level")

    # Find the sample pairs that straddle the level
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges that fall within [start, stop]."""
    edges = _edges(edges, "edges", 2)
    start = edges[0] if start is None else _scalar(start, "start")
    stop = edges[-1] if stop is None else _scalar(stop, "stop")
    if start >= stop:
        raise ValueError(f"window start {start:.6g} s is not before its stop {stop:.6g} s")

    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 2:
        raise ValueError(f"frequency needs 2 edges in [{start:.6g}, {stop:.6g}] s, found {chosen.size}")
    return float((chosen.size - 1) / (chosen[-1] - chosen[0]))


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges(edges, "edges", 2))


def cycle_counts(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1)."""
    fast = _edges(fast_edges, "fast_edges", 1)
    slow = _edges(slow_edges, "slow_edges", 2)
    return np.diff(np.searchsorted(fast, slow, side="left")).astype(int)


def count_errors(counts, expected):
    """Number of cycles whose count differs from the expected one (a number or one per cycle)."""
    counts = _integers(counts, "counts")
    if np.ndim(expected) == 0:
        expected = np.full(counts.size, _scalar(expected, "expected"))
    expected = _integers(expected, "expected")
    _same_length(counts, "counts", expected, "expected")
    return int(np.count_nonzero(counts != expected))


def phase_errors(ref_edges, div_edges):
    """Nearest divided-clock edge minus each reference edge, positive when the divided clock lags."""
    ref = _edges(ref_edges, "ref_edges", 2)
    div = _edges(div_edges, "div_edges", 1)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)

    # Pair each reference edge with its nearest divided edge
    after = np.searchsorted(div, ref)
    before = np.clip(after - 1, 0, div.size - 1)
    after = np.clip(after, 0, div.size - 1)
    nearest = np.where(np.abs(div[before] - ref) <= np.abs(div[after] - ref), before, after)
    errors = div[nearest] - ref

    lonely = np.flatnonzero(np.abs(errors) >= half)
    if lonely.size:
        k = lonely[0]
        raise ValueError(f"reference edge {k} at {ref[k]:.6g} s has no divided-clock edge within "
                         f"half a reference period ({half:.4g} s)")

    # Check that no divided edge inside the span is left over or shared
    inside = np.flatnonzero((div > ref[0] - half) & (div < ref[-1] + half))
    spare = np.setdiff1d(inside, nearest)
    if spare.size:
        raise ValueError(f"divided-clock edge at {div[spare[0]]:.6g} s has no reference edge of its own")
    if np.unique(nearest).size != ref.size:
        raise ValueError("two reference edges share one divided-clock edge")
    return errors


def freq_error_ppm(measured, target):
    """Frequency error of measured against target in ppm."""
    target = _scalar(target, "target")
    if target <= 0:
        raise ValueError(f"target frequency must be positive, got {target:.6g}")
    if np.ndim(measured) == 0:
        value = _scalar(measured, "measured")
    else:
        value = _series(measured, "measured", 1)
    if np.any(value <= 0):
        raise ValueError("measured frequency must be positive")
    error = (value - target) / target * 1e6
    return float(error) if np.ndim(error) == 0 else error


def largest_magnitude(values):
    """Largest absolute value of a sequence."""
    return float(np.max(np.abs(_series(values, "values", 1))))


def supply_power(t, current, vdd, start, stop):
    """Mean power that a supply source delivers over [start, stop], from its ngspice branch current.

    vdd is the source voltage, a number or one value per sample.
    """
    t = _series(t, "t", 2)
    current = _series(current, "current", 2)
    _same_length(t, "t", current, "current")
    _increasing(t, "t")
    if np.ndim(vdd) == 0:
        vdd = np.full(t.size, _scalar(vdd, "vdd"))
    vdd = _series(vdd, "vdd", 2)
    _same_length(t, "t", vdd, "vdd")
    if np.any(vdd <= 0):
        raise ValueError("vdd must be positive")

    # Check the window
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty or outside the record "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")

    # ngspice's branch current flows into the positive terminal, so a delivering source reads negative.
    power = -vdd * current

    # Integrate with interpolated end points
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.trapezoid(samples, times) / (stop - start))


def trip_amplitude(amplitudes, decisions):
    """Lowest amplitude at which the detector decides high, from pairs in any order."""
    amplitudes = _series(amplitudes, "amplitudes", 2)
    decisions = _decisions(decisions)
    _same_length(amplitudes, "amplitudes", decisions, "decisions")

    # Sort by amplitude
    order = np.argsort(amplitudes, kind="stable")
    amplitudes = amplitudes[order]
    decisions = decisions[order]

    if not decisions.any():
        raise ValueError(f"detector never trips, up to {amplitudes[-1]:.6g}")
    if decisions.all():
        raise ValueError(f"detector trips at every amplitude, down to {amplitudes[0]:.6g}")
    first = int(np.argmax(decisions))
    low = np.flatnonzero(~decisions[first:])
    if low.size:
        raise ValueError(f"decisions are not monotonic, high at {amplitudes[first]:.6g} "
                         f"and low at {amplitudes[first + low[0]]:.6g}")
    if amplitudes[first - 1] == amplitudes[first]:
        raise ValueError(f"amplitude {amplitudes[first]:.6g} has both decisions")
    return float(amplitudes[first])


def _edges(values, name, minimum):
    edges = _series(values, name, minimum)
    _increasing(edges, name)
    return edges


def _scalar(value, name):
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a real number, got {value!r}")
    if not np.isfinite(array):
        raise ValueError(f"{name} is not finite")
    return float(array)


def _integers(values, name):
    array = _series(values, name, 1)
    if np.any(array != np.round(array)):
        raise ValueError(f"{name} must hold whole numbers")
    return array.astype(int)


def _decisions(values):
    array = np.asarray(values)
    if array.dtype.kind == "b":
        array = array.astype(int)
    array = _series(array, "decisions", 2)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("decisions must be booleans or 0 and 1")
    return array == 1


def _increasing(array, name):
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        raise ValueError(f"{name} is not strictly increasing at index {bad[0] + 1}")


def _same_length(first, first_name, second, second_name):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} values but {second_name} has {second.size}")
