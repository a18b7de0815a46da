"""Oscillator, calibration and loop-part measurements"""

import math
import numbers

import numpy as np

from snorel import measure

# Kit limits of the tank's devices: SkyWater PDK documentation, device details, 1.8V NMOS FET and 1.8V
# low-VT NMOS FET, operating voltages where the SPICE models are valid (VDS and VGS 0 to 1.95 V for both).
# VGD is held to the same oxide limit.
KIT_LIMITS_V = {"sky130_fd_pr__nfet_01v8": 1.95, "sky130_fd_pr__nfet_01v8_lvt": 1.95}
NFET_LIMIT_V = KIT_LIMITS_V["sky130_fd_pr__nfet_01v8"]

CODE_TOP = 255


class CalibrationError(ValueError):
    pass


def tank_figures(t, tp, tn, vtune, start, stop):
    """Frequency (Hz), single-ended swing (V) and mean VTUNE (V) of the tank over [start, stop].

    Frequency comes from the rising zero crossings of TP - TN. The swing is the fundamental of
    (TP - TN) / 2, which leaves out the large common-mode second harmonic of a Class-C tank, as the
    detector testbench's trip does. VTUNE is averaged over the same whole cycles, so that its ripple at
    twice the carrier cancels.
    """
    t = _series(t, "t")
    tp, tn, vtune = (_series(values, name, t.size) for values, name in ((tp, "tp"), (tn, "tn"), (vtune, "vtune")))
    edges = measure.crossings(t, tp - tn, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} tank cycles start in [{start:.4g}, {stop:.4g}] s, 3 are needed")
    frequency = measure.frequency(edges)

    # Take swing and VTUNE over whole cycles only, with the end points interpolated
    inside = (t > edges[0]) & (t < edges[-1])
    times = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    span = edges[-1] - edges[0]
    half = np.interp(times, t, 0.5 * (tp - tn))
    phase = 2 * np.pi * frequency * times
    swing = 2 * np.hypot(np.trapezoid(half * np.sin(phase), times), np.trapezoid(half * np.cos(phase), times)) / span
    mean_tune = float(np.trapezoid(np.interp(times, t, vtune), times) / span)
    return frequency, float(swing), mean_tune


def cycle_means(t, diff, waves, start, stop, cycles):
    """Mean of each waveform over the last whole carrier cycles of diff within [start, stop].

    The cycles run between rising zero crossings of diff, the ends interpolated, so that a waveform's ripple
    at the carrier and its harmonics cancels. waves maps names to waveforms on t. Returns {name: mean}.
    """
    t = _series(t, "t")
    diff = _series(diff, "diff", t.size)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < cycles + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole cycles in [{start:.4g}, {stop:.4g}] s, "
                         f"{cycles} are needed")
    first, last = edges[-cycles - 1], edges[-1]
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    means = {}
    for name, wave in waves.items():
        values = np.interp(times, t, _series(wave, name, t.size))
        means[name] = float(np.trapezoid(values, times) / (last - first))
    return means


def decisions(t, amp_hi, edges, vdd, delay):
    """AMP_HI read delay seconds after each clock edge, True where it is above VDD / 2."""
    t = _series(t, "t")
    amp_hi = _series(amp_hi, "amp_hi", t.size)
    times = np.asarray(edges, dtype=float) + delay
    if times.size == 0:
        raise ValueError("no clock edges to read AMP_HI at")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"AMP_HI is read from {times.min():.4g} to {times.max():.4g} s, "
                         f"outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    levels = np.interp(times, t, amp_hi)

    # A level near mid-rail is a comparator that has not decided
    doubtful = np.flatnonzero(np.abs(levels - vdd / 2) < 0.25 * vdd)
    if doubtful.size:
        k = doubtful[0]
        raise ValueError(f"AMP_HI reads {levels[k]:.3f} V at {times[k]:.4g} s, neither high nor low")
    return [bool(level > vdd / 2) for level in levels]


def trip_level(swings, levels):
    """Swing at which the detector's output meets its replica, along the line through two runs.

    levels are DET - REP in volts, which fall as the swing grows.
    """
    if len(swings) != 2 or len(levels) != 2:
        raise ValueError("the trip level needs exactly two runs")
    for value in (*swings, *levels):
        if value is None or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"swings and detector levels must be finite numbers, got {value!r}")
    (swing_a, swing_b), (level_a, level_b) = swings, levels
    if swing_a == swing_b:
        raise ValueError("both runs have the same swing")
    slope = (level_b - level_a) / (swing_b - swing_a)
    if slope >= 0:
        raise CalibrationError(f"the detector output does not fall as the swing grows ({level_a * 1e3:.1f} mV at "
                               f"{swing_a:.4f} V, {level_b * 1e3:.1f} mV at {swing_b:.4f} V)")
    return float(swing_a - level_a / slope)


def predict_code(codes, swings, trip_v):
    """Tail code at which the swing reaches trip_v, by the line through two (code, swing) points, rounded up."""
    if len(codes) != 2 or len(swings) != 2:
        raise ValueError("the prediction needs the swing at exactly two codes")
    (code_a, code_b), (swing_a, swing_b) = codes, swings
    _code(code_a, "first code")
    _code(code_b, "second code")
    if code_a == code_b:
        raise ValueError(f"both swings were taken at code {code_a}")
    for value in (*swings, trip_v):
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"swings and trip level must be positive numbers, got {value!r}")
    slope = (swing_b - swing_a) / (code_b - code_a)
    if slope <= 0:
        raise CalibrationError(f"the swing does not grow with the tail code ({swing_a:.4f} V at {code_a}, "
                               f"{swing_b:.4f} V at {code_b})")
    code = code_a + (trip_v - swing_a) / slope
    return int(min(max(math.ceil(code - 1e-9), 1), CODE_TOP))


def consistent(steps):
    """True when no code decides low above a code that decides high."""
    _decisions(steps)
    highs = [code for code, decision in steps.items() if decision]
    lows = [code for code, decision in steps.items() if not decision]
    return not highs or not lows or max(lows) < min(highs)


def trip_code(steps):
    """First code that trips: the code that decides high while the code below decides low.

    steps maps each code run to its decision. Returns None while no such pair has been run, and raises
    CalibrationError when a code decides low above one that decides high.
    """
    _decisions(steps)
    if not consistent(steps):
        raise CalibrationError(f"decisions are not monotonic in the code: {dict(sorted(steps.items()))}")
    highs = sorted(code for code, decision in steps.items() if decision)
    if highs and (highs[0] == 0 or steps.get(highs[0] - 1) is False):
        return highs[0]
    return None


def bracket_level(steps, swings, guess, step=0.05):
    """Swing to aim the next code at: the guess when the decisions leave room for it, otherwise a step
    beyond the decided swings that it contradicts, kept within half the bracket."""
    _decisions(steps)
    missing = [code for code in steps if code not in swings]
    if missing:
        raise ValueError(f"no swing at codes {missing}")
    lows = [swings[code] for code, decision in steps.items() if not decision]
    highs = [swings[code] for code, decision in steps.items() if decision]
    if not lows and not highs:
        raise ValueError("no decisions to bracket the trip with")
    low = max(lows) if lows else None
    high = min(highs) if highs else None
    middle = 0.5 * (low + high) if lows and highs else None
    if low is not None and guess <= low:
        target = low * (1 + step)
        return min(target, middle) if middle is not None else target
    if high is not None and guess >= high:
        target = high * (1 - step)
        return max(target, middle) if middle is not None else target
    return guess


def code_for_swing(pairs, swing):
    """First code whose swing reaches a level, along the line fitted to (code, swing) pairs."""
    if len(pairs) < 2:
        raise CalibrationError("the swing line needs two codes")
    codes = np.array(sorted(pairs), dtype=float)
    values = np.array([pairs[code] for code in sorted(pairs)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise CalibrationError("a swing is not finite")
    slope, offset = np.polyfit(codes, values, 1)
    if slope <= 0:
        raise CalibrationError("the swing does not grow with the tail code")
    return int(min(max(math.ceil((swing - offset) / slope - 1e-9), 0), CODE_TOP))


def next_probe(steps, last, previous=None, aimed=None, reach=1):
    """Next code to decide, never one decided already.

    After a code decides high, the code below it is confirmed. Otherwise the search steps one code on
    in the direction of the miss, or, once two codes in a row have missed the same way, goes to the
    aimed code when that lies more than reach codes from the step.
    """
    _decisions(steps)
    _code(last, "last code")
    if aimed is not None:
        _code(aimed, "aimed code")
    if trip_code(steps) is not None:
        raise ValueError("the trip code is already known")
    lows = [code for code, decision in steps.items() if not decision]
    highs = [code for code, decision in steps.items() if decision]
    floor = max(lows) + 1 if lows else 0
    ceiling = min(highs) - 1 if highs else CODE_TOP
    if floor > ceiling:
        raise CalibrationError(f"no code left between the decided codes {sorted(steps)}")
    if steps[last] and last - 1 not in steps and (previous is None or not steps.get(previous)):
        return last - 1
    step = ceiling if steps[last] else floor
    repeated = previous is not None and steps.get(previous) == steps[last]
    if repeated and aimed is not None and abs(aimed - step) > reach:
        step = aimed
    return min(max(step, floor), ceiling)


def search_code(cal8, band):
    """Tail code that band search uses in a band: cal8 at band 8 and above, scaled down below it."""
    _code(cal8, "cal8")
    _band(band)
    if band >= 8:
        return cal8
    return cal8 - (cal8 * (8 - band)) // 32


def band_search(frequency_of, target, bands=16):
    """Band that band search settles on: four halving steps to the highest band still at or above the
    target (band numbers rise as frequency falls), then the nearer of it and the band after it.

    frequency_of(band) gives a band's frequency at the calibration voltage; it is asked once a band.
    """
    if bands != 16:
        raise ValueError("band search halves 16 bands")
    seen = {}

    def frequency(band):
        if band not in seen:
            seen[band] = frequency_of(band)
            _positive(seen[band], f"band {band} frequency")
        return seen[band]

    band = 0
    for step in (8, 4, 2, 1):
        if frequency(band + step) >= target:
            band += step
    pair = [band] + ([band + 1] if band + 1 < bands else [])
    return min(pair, key=lambda number: (abs(frequency(number) - target), number)), seen


def to_nominal(measured_v, freqs, nominal_v, passes=3):
    """Frequencies moved from the measured mean VTUNE of each run to its nominal VTUNE.

    Each run's VTUNE sits a few mV from its source because the varactor's charge settles through R3,
    so each frequency is moved along the slope between its neighbours.
    """
    measured = _series(measured_v, "measured_v")
    freqs = _series(freqs, "freqs", measured.size)
    nominal = _series(nominal_v, "nominal_v", measured.size)
    if measured.size < 2:
        raise ValueError("a tuning curve needs at least two points")
    if np.any(np.diff(nominal) <= 0):
        raise ValueError("nominal VTUNE points must rise")
    if np.any(np.diff(measured) <= 0):
        raise ValueError("measured VTUNE points must rise")

    moved = freqs.copy()
    for _ in range(passes):
        slope = np.gradient(moved, nominal)
        moved = freqs + slope * (nominal - measured)
    return moved


def choose_band(vmid_freqs, target):
    """Band whose VMID frequency is nearest the target, the lower band number on a tie."""
    if not vmid_freqs:
        raise ValueError("no bands to choose from")
    for band, frequency in vmid_freqs.items():
        _band(band)
        _positive(frequency, f"band {band} frequency")
    return min(vmid_freqs, key=lambda band: (abs(vmid_freqs[band] - target), band))


def overlap_steps(curves, vmid):
    """Overlap of each band's range with the next band's, over the step between their VMID frequencies.

    curves maps each band to (VTUNE points, frequencies). Returns one figure a neighbouring pair, band b
    with b + 1, for b rising. A gap between the ranges gives a negative figure.
    """
    bands = sorted(curves)
    if bands != list(range(bands[0], bands[0] + len(bands))) or len(bands) < 2:
        raise ValueError(f"bands {bands} are not a run of two or more neighbours")
    figures = []
    for band in bands[:-1]:
        ranges, centres = [], []
        for number in (band, band + 1):
            tune, freq = curves[number]
            tune = _series(tune, f"band {number} VTUNE")
            freq = _series(freq, f"band {number} frequency", tune.size)
            if not tune[0] <= vmid <= tune[-1]:
                raise ValueError(f"band {number}: VMID {vmid} V is outside its points")
            ranges.append((freq.min(), freq.max()))
            centres.append(float(np.interp(vmid, tune, freq)))
        step = abs(centres[0] - centres[1])
        if step == 0:
            raise ValueError(f"bands {band} and {band + 1} have the same VMID frequency")
        overlap = min(ranges[0][1], ranges[1][1]) - max(ranges[0][0], ranges[1][0])
        figures.append(float(overlap / step))
    return figures


def tune_for(target, tune, freq):
    """VTUNE that gives the target frequency, along the measured points and straight beyond the ends."""
    tune = _series(tune, "tune")
    freq = _series(freq, "freq", tune.size)
    if tune.size < 2:
        raise ValueError("tune_for needs two points or more")
    if np.any(np.diff(tune) <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise with VTUNE")
    if target < freq[0]:
        return float(tune[0] + (target - freq[0]) * (tune[1] - tune[0]) / (freq[1] - freq[0]))
    if target > freq[-1]:
        return float(tune[-1] + (target - freq[-1]) * (tune[-1] - tune[-2]) / (freq[-1] - freq[-2]))
    return float(np.interp(target, freq, tune))


def window_margin_mv(vtune, low, high):
    """Distance in mV from VTUNE to the nearer end of the window, negative outside it."""
    if not low < high:
        raise ValueError(f"window {low} to {high} V is empty")
    return float(1e3 * min(vtune - low, high - vtune))


def device_stress(nodes, devices, start=None, stop=None):
    """Largest |VGD|, |VDS| and |VGS| of each device.

    nodes maps vector names to waveforms (time under "time"), and devices maps a device name to its
    drain, gate and source vector names, "0" for ground. Only samples within [start, stop] count.
    """
    t = _series(nodes.get("time"), "time")
    keep = np.ones(t.size, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if not keep.any():
        raise ValueError("no samples in the window")

    def wave(name):
        if name == "0":
            return np.zeros(int(keep.sum()))
        if name not in nodes:
            raise ValueError(f"no vector {name}")
        return _series(nodes[name], name, t.size)[keep]

    figures = {}
    for device, (drain, gate, source) in devices.items():
        d, g, s = wave(drain), wave(gate), wave(source)
        figures[device] = {"gd": float(np.max(np.abs(g - d))), "ds": float(np.max(np.abs(d - s))),
                           "gs": float(np.max(np.abs(g - s)))}
    if not figures:
        raise ValueError("no devices to measure")
    return figures


def worst_stress(records):
    """Largest terminal voltage over (state, device, figures) records, as (volts, state, device, pair)."""
    worst = None
    for state, device, figures in records:
        for pair, volts in figures.items():
            if not math.isfinite(volts):
                raise ValueError(f"{state}, {device}: {pair} is not finite")
            if worst is None or volts > worst[0]:
                worst = (volts, state, device, pair)
    if worst is None:
        raise ValueError("no stress figures")
    return worst


def worst_by_kind(records, kinds):
    """Worst stress of each kit device type over (state, device, figures) records, as {type: (volts, state,
    device, pair)}. kinds maps each device to its kit cell, which must have a limit in KIT_LIMITS_V."""
    groups = {}
    for record in records:
        kind = kinds.get(record[1])
        if kind is None:
            raise ValueError(f"{record[1]}: no device type")
        if kind not in KIT_LIMITS_V:
            raise ValueError(f"{record[1]}: no voltage limit for {kind}")
        groups.setdefault(kind, []).append(record)
    if not groups:
        raise ValueError("no stress figures")
    return {kind: worst_stress(group) for kind, group in sorted(groups.items())}


def chain_edges(t, stages, end):
    """Edge times along a chain of stages that ends in an output edge at time end.

    stages lists (waveform, level, edge) from the input to the last clock before the output. Walking
    back from the output, each stage's edge is its latest one before the edge of the stage after it.
    Returns the times from the input's edge to end.
    """
    t = _series(t, "t")
    times = [float(end)]
    for index, (wave, level, edge) in enumerate(reversed(stages)):
        edges = measure.crossings(t, _series(wave, f"stage {index}", t.size), level, edge)
        before = edges[edges < times[0]]
        if before.size == 0:
            raise ValueError(f"stage {len(stages) - 1 - index} has no {edge} edge before {times[0]:.6g} s")
        times.insert(0, float(before[-1]))
    return times


def pulse_widths(t, wave, level):
    """Widths of the high pulses of a waveform that start and end inside the record."""
    rises = measure.crossings(t, wave, level, "rise")
    falls = measure.crossings(t, wave, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(float(after[0] - rise))
    return widths


def filter_values(f_low, y_low, f_high, y_high, f_out, y_out):
    """R1, C1, C2, R3 and C3 of the filter from three admittances.

    y_out is seen at VTUNE with the pump side held, which leaves R3 against C3; y_low and y_high are seen
    at the pump side with VTUNE held, which is C2, the R1-C1 branch and R3 in parallel.
    """
    for name, value in (("f_low", f_low), ("f_high", f_high), ("f_out", f_out)):
        _positive(value, name)
    if not f_low < f_high:
        raise ValueError("f_low must be below f_high")
    r3 = 1 / y_out.real
    c3 = y_out.imag / (2 * math.pi * f_out)

    # The real part of the R1-C1 branch at two frequencies gives its time constant
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    g_low, g_high = y_low.real - 1 / r3, y_high.real - 1 / r3
    if g_low <= 0 or g_high <= 0:
        raise ValueError("the R1-C1 branch has no positive conductance")
    ratio = (g_low / g_high) * (w_high / w_low) ** 2
    square = (ratio - 1) / (w_high**2 - ratio * w_low**2)
    if not square > 0:
        raise ValueError("the admittances do not fit an R1-C1 branch")
    tau = math.sqrt(square)
    c1 = g_low * (1 + (w_low * tau) ** 2) / (w_low**2 * tau)
    r1 = tau / c1
    c2 = (y_low.imag - w_low * c1 / (1 + (w_low * tau) ** 2)) / w_low
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the fit gives {name} = {value!r}")
    return values


def _series(values, name, size=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array of real numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{name} holds {array.size} values, {size} expected")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite everywhere")
    return array


def _decisions(steps):
    for code, decision in steps.items():
        _code(code, "code")
        if not isinstance(decision, bool):
            raise ValueError(f"decision at code {code} must be True or False, got {decision!r}")


def check_code(value, name="code"):
    _code(value, name)
    return int(value)


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= CODE_TOP:
        raise ValueError(f"{name} must be a whole number from 0 to {CODE_TOP}, got {value!r}")


def _band(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= 15:
        raise ValueError(f"band must be a whole number from 0 to 15, got {value!r}")


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
