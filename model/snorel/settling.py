"""Settling of a phase step"""

from typing import NamedTuple

import numpy as np

from snorel.checked import number as _number, positive as _positive, series as _series

STEP_SHARE = 0.02       # every judged error within this share of the step from the settled level
DRIFT_PPM = 2.0         # and the drift fitted over the judged window below this
WIDE_BAND_S = 20e-12    # the looser band that a settling time is also printed for
LEAST_WINDOW = 3

# Below 10 ps, 2 % of the step is finer than the edge measurements resolve.
LEAST_STEP_S = 10e-12

# A run's count holds the model settled with both limits halved, because the runs settled later than the
# model: at tt the whole transistor loop after 404 cycles against the model's 359, and the behavioural
# loop after 390 against 358.
MODEL_MARGIN = 0.5


class Settling(NamedTuple):
    """What one run's phase errors show over their judged window, the last `window` cycles.

    The step is the first error less the settled level, which is the mean error over the window.
    Settling times run from the first edge to the first edge after which every error stays within
    the band of the level, or are None where the last error is outside it.
    """

    settled: bool
    window: int
    level_s: float
    step_s: float
    spread_s: float
    drift_ppm: float
    wide_s: float | None
    share_s: float | None


def drift_ppm(errors, period):
    """Frequency error (ppm) from the straight-line drift of the phase error over the cycles given.

    A fast oscillator brings each divided edge earlier, so a falling phase error is a positive error.
    """
    errors = _series(errors, "errors", LEAST_WINDOW)
    period = _positive(period, "period")
    steps = np.arange(errors.size) - 0.5 * (errors.size - 1)
    slope = np.sum(steps * (errors - errors.mean())) / np.sum(steps ** 2)
    return float(-1e6 * slope / period)


def settle_time(errors, band, level, period):
    """Time (s) from the first edge to the first edge after which every error stays within band of level.

    Returns None when the last error lies outside the band.
    """
    errors = _series(errors, "errors", 1)
    band = _positive(band, "band")
    level = _number(level, "level")
    period = _positive(period, "period")
    outside = np.flatnonzero(np.abs(errors - level) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        return None
    return float((outside[-1] + 1) * period)


def judge(errors, window, period, share=STEP_SHARE, drift_limit=DRIFT_PPM, wide=WIDE_BAND_S):
    """Settling of a phase step over the last `window` of its errors (s), one a reference edge."""
    window = _window(window)
    errors = _series(errors, "errors", window + 1)
    period = _positive(period, "period")
    share = _positive(share, "share")
    drift_limit = _positive(drift_limit, "drift_limit")

    # Take the level and the step from the run itself
    tail = errors[-window:]
    level = float(tail.mean())
    step = float(errors[0] - level)
    if abs(step) < LEAST_STEP_S:
        raise ValueError(f"the first error is {step * 1e12:.3g} ps from the settled level, so the run holds no step "
                         f"of {LEAST_STEP_S * 1e12:g} ps or more")

    spread = float(np.max(np.abs(tail - level)))
    drift = drift_ppm(tail, period)
    settled = spread <= share * abs(step) and abs(drift) < drift_limit
    return Settling(bool(settled), window, level, step, spread, drift,
                    settle_time(errors, wide, level, period), settle_time(errors, share * abs(step), level, period))


def settled_count(errors, window, period, share=STEP_SHARE, drift_limit=DRIFT_PPM):
    """Fewest cycles whose last window is settled, with every longer run of the same errors settled too.

    Raises ValueError when the whole sequence has not settled by its end.
    """
    window = _window(window)
    errors = _series(errors, "errors", window + 1)
    verdicts = [judge(errors[:count], window, period, share, drift_limit).settled
                for count in range(window + 1, errors.size + 1)]
    if not verdicts[-1]:
        raise ValueError(f"the step has not settled within {errors.size} cycles")
    unsettled = np.flatnonzero(~np.array(verdicts))
    first = 0 if unsettled.size == 0 else unsettled[-1] + 1
    return int(window + 1 + first)


def choose_cycles(model_errors, window, period, margin):
    """Cycle count of a run from the model's errors for its step: settled with the limits scaled by margin.

    A margin below 1 tightens both the share of the step and the drift, and so lengthens the run beyond
    the point where the model alone would pass, to allow for a run that settles slower than the model.
    """
    margin = _positive(margin, "margin")
    if margin > 1:
        raise ValueError(f"margin {margin} would loosen the criterion")
    return settled_count(model_errors, window, period, STEP_SHARE * margin, DRIFT_PPM * margin)


def _window(window):
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < LEAST_WINDOW:
        raise ValueError(f"window must be a whole number of at least {LEAST_WINDOW} cycles, got {window!r}")
    return int(window)


def figures(result):
    """Printable figures of a Settling, leaving out a settling time that the run never reached."""
    values = {"settled": int(result.settled), "settled_level_ps": result.level_s * 1e12,
              "settled_spread_ps": result.spread_s * 1e12, "drift_ppm": result.drift_ppm}
    for name, value in (("settle_20ps_us", result.wide_s), ("settle_2pct_us", result.share_s)):
        if value is not None:
            values[name] = value * 1e6
    return values


def describe(result, share=STEP_SHARE, drift_limit=DRIFT_PPM, wide=WIDE_BAND_S):
    """The criterion and what the run showed against it, in one line."""
    def reached(value):
        return "never" if value is None else f"after {value * 1e6:.3f} us"

    verdict = "settled" if result.settled else "not settled"
    return (f"{verdict} over the last {result.window} cycles: level {result.level_s * 1e12:+.2f} ps, spread "
            f"{result.spread_s * 1e12:.2f} ps against {share * abs(result.step_s) * 1e12:.2f} ps "
            f"({100 * share:g} % of the {result.step_s * 1e12:+.1f} ps step), drift {result.drift_ppm:+.2f} ppm "
            f"against {drift_limit:g} ppm; within {wide * 1e12:g} ps {reached(result.wide_s)}, within "
            f"{100 * share:g} % {reached(result.share_s)}")
