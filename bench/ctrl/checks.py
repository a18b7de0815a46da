"""Measurements on the logic bench's records"""

import math


class MeasureError(ValueError):
    pass


def _series(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times but {len(values)} values")
    if len(times) == 0:
        raise MeasureError("empty record")
    for value in list(times) + list(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"record holds {value!r}, not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times must rise strictly")
    return list(times), list(values)


def settle_time(times, values, target, ppm=100.0):
    """First time from which every later value stays within ppm of target, or None if the last one is outside."""
    times, values = _series(times, values)
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0:
        raise MeasureError(f"target must be a positive number, got {target!r}")
    limit = abs(target) * ppm * 1e-6
    settled = None
    for time, value in zip(times, values):
        if abs(value - target) > limit:
            settled = None
        elif settled is None:
            settled = time
    return settled


def first_high(times, flags):
    """Time of the first sample at which a 0/1 flag is 1, or None."""
    times, flags = _series(times, flags)
    if any(flag not in (0, 1) for flag in flags):
        raise MeasureError("flags must be 0 or 1")
    for time, flag in zip(times, flags):
        if flag:
            return time
    return None


def extremes(times, values, start, end):
    """Smallest and largest value over start <= time <= end."""
    times, values = _series(times, values)
    if not start <= end:
        raise MeasureError(f"window {start} to {end} is empty")
    inside = [value for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise MeasureError(f"no sample between {start} and {end}")
    return min(inside), max(inside)


def search_code(cal8, band):
    """Tail code while band search visits a band: cal8 - floor(cal8 * (8 - band) / 32) below band 8, else cal8."""
    for value, name, top in ((cal8, "cal8", 255), (band, "band", 15)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise MeasureError(f"{name} must be a whole number from 0 to {top}, got {value!r}")
    return cal8 if band >= 8 else cal8 - cal8 * (8 - band) // 32


def search_code_errors(visits):
    """Visits (band, code) of band search, the first at band 8, that break the search_code rule."""
    visits = list(visits)
    if not visits:
        raise MeasureError("no band search visit recorded")
    first_band, cal8 = visits[0]
    if first_band != 8:
        raise MeasureError(f"band search began at band {first_band}, not band 8")
    return [(band, code) for band, code in visits if code != search_code(cal8, band)]
