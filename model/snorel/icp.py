"""Pump current choice"""

import argparse
import itertools
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

from snorel import loop

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = ROOT / "rtl" / "snorel_ctrl_pkg.sv"

CODES = 4
NAMES = ("ICP_LIMIT_1", "ICP_LIMIT_2", "ICP_LIMIT_3")

# Band count of CLKDIV falling edges in 1024 REFCLK cycles (integer mode, VTUNE at VMID)
COUNT_CYCLES = 1024
COUNT_MODULUS = 24

# Spacing of limits beyond the measured counts when the records show no trend
END_MARGIN = 8

_DECLARATION = re.compile(r"\b(ICP_LIMIT_[123])\s*=(?!=)")
_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+(ICP_LIMIT_[123])\s*=\s*([^;]+?)\s*;\s*$")
_DECIMAL = re.compile(r"^\d[\d_]*$")
_BASED = re.compile(r"^(\d+)?\s*'\s*([dDhHbBoO])\s*([0-9a-fA-F_]+)$")
_BASES = {"d": 10, "h": 16, "b": 2, "o": 8}


def band_count(corner, band):
    """Count that the calibration reads in a band: floor(1024 f(VMID) / (24 f_ref))."""
    frequency = loop.frequency(corner, band, corner.vmid)
    return math.floor(COUNT_CYCLES * frequency / (COUNT_MODULUS * corner.f_ref))


def count_resolution(corner):
    """Frequency step of one count, in Hz."""
    return COUNT_MODULUS * corner.f_ref / COUNT_CYCLES


def code_for_count(count, limits):
    """ICP code for a band count: 0 at or above L1, then one code more below each limit."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise ValueError(f"count must be a non-negative whole number, got {count!r}")
    first, second, third = check_limits(limits)
    return 3 - (count >= first) - (count >= second) - (count >= third)


def code_for_band(corner, band, limits=None):
    """ICP code that the calibration chooses for a band, from the limits in the RTL package by default."""
    limits = rtl_limits() if limits is None else limits
    return code_for_count(band_count(corner, band), limits)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ValueError(f"ICP code must be a whole number from 0 to {CODES - 1}, got {code!r}")
    return int(code)


def pump_current(corner, code):
    """Mean of the up and down currents of an ICP code, in A."""
    code = check_code(code)
    return 0.5 * (corner.pump.up_a[code] + corner.pump.down_a[code])


def check_limits(limits):
    try:
        values = tuple(limits)
    except TypeError as error:
        raise ValueError(f"limits must be three whole numbers, got {limits!r}") from error
    if len(values) != 3 or any(isinstance(v, bool) or not isinstance(v, numbers.Integral) for v in values):
        raise ValueError(f"limits must be three whole numbers, got {limits!r}")
    if not values[0] > values[1] > values[2] >= 0:
        raise ValueError(f"limits {values} must fall strictly and stay non-negative")
    return tuple(int(value) for value in values)


def rtl_limits(path=PACKAGE):
    """The three ICP count limits declared in the RTL package, as (L1, L2, L3)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the ICP limits from {path}: {error}") from error

    # Drop comments so that a commented-out line never counts
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    lines = [line.split("//", 1)[0] for line in text.splitlines()]

    # Read each declaration, which must have exactly the package's form
    found = {}
    for number, line in enumerate(lines, 1):
        declared = _DECLARATION.search(line)
        if not declared:
            continue
        name = declared.group(1)
        match = _LINE.match(line)
        if not match or match.group(1) != name:
            raise ValueError(f"{path}:{number}: garbled declaration of {name}: {line.strip()!r}")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is declared twice")
        found[name] = _literal(match.group(2), f"{path}:{number}: {name}")

    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no declaration of {', '.join(missing)}")
    return check_limits([found[name] for name in NAMES])


def _literal(text, where):
    text = text.strip()
    if _DECIMAL.match(text):
        return int(text.replace("_", ""))
    based = _BASED.match(text)
    if not based:
        raise ValueError(f"{where}: {text!r} is not an integer literal")
    width, base, digits = based.groups()
    try:
        value = int(digits.replace("_", ""), _BASES[base.lower()])
    except ValueError as error:
        raise ValueError(f"{where}: {text!r} has a digit outside its base") from error
    if width is not None and value >= 1 << int(width):
        raise ValueError(f"{where}: {text!r} does not fit in {width} bits")
    return value


def size_limits(*corners, low_hz=0.7e6, high_hz=1.4e6, extremes=False, drift_hz=None):
    """Limits (L1, L2, L3) that keep every band of every record nearest the middle of the bandwidth window.

    The middle is the geometric mean of low_hz and high_hz. Each band is judged at VMID, and with
    extremes also at both ends from loop.tune_extremes, by its worst. The worst band is judged with each count
    allowed one count either way, and ties go to the smaller sum of squared distances. A limit that
    falls inside the measured counts sits in the middle of its gap. One beyond them is placed where the
    trend of bandwidth against count, fitted to the records, would switch codes.
    """
    if not corners:
        raise ValueError("size_limits needs at least one corner record")
    if not 0 < low_hz < high_hz:
        raise ValueError(f"bandwidth window {low_hz} to {high_hz} Hz is empty")
    centre = math.sqrt(low_hz * high_hz)

    # Measure every band at every code
    counts, bandwidths, distances = [], [], []
    for corner in corners:
        for band in corner.bands:
            counts.append(band_count(corner, band.band))
            vtunes = [corner.vmid]
            if extremes:
                vtunes += list(loop.tune_extremes(corner, band.band, drift_hz))
            table = np.array([[loop.band_figures(corner, band.band, vtune, code).bandwidth_hz for vtune in vtunes]
                              for code in range(CODES)])
            bandwidths.append(table[:, 0])
            distances.append(np.abs(np.log(table / centre)).max(axis=1))
    counts = np.array(counts)
    bandwidths = np.array(bandwidths)
    distances = np.array(distances)

    # Try every split of the sorted counts into four groups
    levels = np.unique(counts)
    switches = _trend_switches(counts, bandwidths, centre)
    candidates = []
    for positions in itertools.combinations_with_replacement(range(levels.size + 1), 3):
        limits = _limits_at(levels, positions[::-1], switches)
        if limits is not None:
            candidates.append(limits)
    if not candidates:
        raise ValueError("no set of limits separates the counts")
    limits = np.array(candidates)

    # Judge each set with every count allowed one either way
    worst = np.zeros(len(limits))
    squares = np.zeros(len(limits))
    for shift in (-1, 0, 1):
        shifted = counts[None, :] + shift
        codes = 3 - sum((shifted >= limits[:, [k]]).astype(int) for k in range(3))
        cost = distances[np.arange(counts.size)[None, :], codes]
        worst = np.maximum(worst, cost.max(axis=1))
        squares = np.maximum(squares, (cost**2).sum(axis=1))
    best = np.lexsort((squares, np.round(worst, 12)))[0]
    return tuple(int(value) for value in limits[best])


def _trend_switches(counts, bandwidths, centre):
    """Counts at which codes 0|1, 1|2 and 2|3 would be equally far from the middle, or None."""
    if np.unique(counts).size < 2:
        return None

    # Fit log bandwidth at code 0 against log count, and take each code's mean ratio to code 0
    slope, offset = np.polyfit(np.log(counts), np.log(bandwidths[:, 0]), 1)
    if slope <= 0:
        return None
    ratios = np.log(bandwidths / bandwidths[:, [0]]).mean(axis=0)
    return [math.exp((math.log(centre) - 0.5 * (ratios[k - 1] + ratios[k]) - offset) / slope)
            for k in range(1, CODES)]


def _limits_at(levels, positions, switches):
    """Limit values (L1, L2, L3) at positions in the sorted counts, or None if they do not fit."""
    values = [None] * 3
    top = levels.size

    # Spread the limits that share a gap evenly across it
    for position in set(positions) - {0, top}:
        members = [k for k in range(3) if positions[k] == position]
        below, above = levels[position - 1], levels[position]
        if above - below < len(members):
            return None
        step = (above - below) / (len(members) + 1)
        for rank, k in enumerate(members):
            values[k] = int(below + math.ceil(step * (len(members) - rank)))

    # Place limits above every count, rising from the highest
    floor = levels[-1] + 2
    for k in reversed([k for k in range(3) if positions[k] == top]):
        wanted = floor + END_MARGIN if switches is None else round(switches[k])
        values[k] = max(wanted, floor)
        floor = values[k] + 1

    # Place limits below every count, falling from the lowest
    ceiling = levels[0] - 1
    for k in [k for k in range(3) if positions[k] == 0]:
        wanted = ceiling - END_MARGIN if switches is None else round(switches[k])
        values[k] = min(wanted, ceiling)
        ceiling = values[k] - 1

    if not values[0] > values[1] > values[2] >= 0:
        return None
    return values


def read_records(paths, names=None):
    """Corner records of bench blocks, each refused unless it is a whole record of its configured corner
    (names[k] where given), and the set refused if it holds a corner twice."""
    from snorel.corner import Corner, RecordError

    names = [None] * len(paths) if names is None else list(names)
    if len(names) != len(paths):
        raise RecordError(f"{len(paths)} corner records but {len(names)} corner names")
    corners, seen = [], {}
    for path, name in zip(paths, names):
        corner = Corner.from_json(path, name)
        if corner.name in seen:
            raise RecordError(f"corner record {path}: name: corner {corner.name} is also the record "
                              f"{seen[corner.name]}")
        seen[corner.name] = path
        corners.append(corner)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the ICP count limits from corner records of bench blocks")
    parser.add_argument("records", nargs="+", help="corner records (corner.json), one a corner")
    parser.add_argument("--corners", nargs="+", help="the corner that each record must be, in the same order")
    args = parser.parse_args(argv)

    try:
        corners = read_records(args.records, args.corners)
    except ValueError as error:
        print(f"icp: {error}", file=sys.stderr)
        return 1
    print("records: " + ", ".join(f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C, loads "
                                  f"{corner.loads.pump_f * 1e12:.3f} and {corner.loads.vtune_f * 1e12:.3f} pF)"
                                  for corner in corners), flush=True)
    limits = size_limits(*corners, extremes=True)
    for name, value in zip(NAMES, limits):
        print(f"{name} = {value}")
    for corner in corners:
        for band in corner.bands:
            code = code_for_band(corner, band.band, limits)
            ends = loop.extreme_figures(corner, band.band, icp_code=code)
            figures = [loop.band_figures(corner, band.band, icp_code=code)] + list(ends)
            print(f"{corner.name} band {band.band:2d} count {band_count(corner, band.band)} code {code} "
                  "bandwidth " + " ".join(f"{f.bandwidth_hz / 1e6:.3f}" for f in figures) + " MHz, phase margin "
                  + " ".join(f"{f.phase_margin_deg:.1f}" for f in figures) + " deg (VMID, low, high end)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
