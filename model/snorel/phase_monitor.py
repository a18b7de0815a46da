"""Phase monitor emulation"""

import math
import numbers

# Integrator rail in reference periods. A transistor integrator clips somewhere near there, and the
# count saturates at 0 or W for |m| >= T/2 wherever it clips.
RAIL = 2.0


class PhaseMonitor:
    """First-order delta-sigma converter of the phase detector's pulses, as the analog top's monitor.

    Each reference cycle the integrator takes the UP width less the DN width over the period, with the
    monitor's gain error and offset, and gives back half a period for each decision: less after a 1, more
    after a 0. The comparator decides on the integrator's sign at each rising edge of REFCLK. Over W
    decisions the number of ones is W (1/2 + m/T) within one, m the mean of UP less DN, until the
    integrator reaches its rail for |m| >= T/2.
    """

    def __init__(self, period_s, gain=1.0, offset_s=0.0, rail=RAIL):
        self.period = _number(period_s, "period_s")
        self.gain = _number(gain, "gain")
        self.offset = _number(offset_s, "offset_s")
        self.rail = _number(rail, "rail")
        if self.period <= 0:
            raise ValueError(f"period_s must be positive, got {period_s!r}")
        if not 0.5 <= self.gain <= 1.5:
            raise ValueError(f"gain must lie from 0.5 to 1.5, got {gain!r}")
        if abs(self.offset) >= 0.5 * self.period:
            raise ValueError(f"offset_s must stay within half a period, got {offset_s!r}")
        if self.rail < 1:
            raise ValueError(f"rail must be at least one period, got {rail!r}")
        self.state = 0.0
        self.decision = 0
        self.decisions = 0
        self.ones = 0
        self._up = self._down = None

    def decide(self, up_time, down_time):
        """Take the running UP and DN times (s) at a rising edge of REFCLK and return the decision, 0 or 1.

        The first call only sets the starting times, so that widths count from there.
        """
        up_time = _number(up_time, "up_time")
        down_time = _number(down_time, "down_time")
        if self._up is None:
            self._up, self._down = up_time, down_time
        elif up_time < self._up or down_time < self._down:
            raise ValueError("UP and DN times must never fall")

        # Integrate the cycle's widths, less the last decision's share
        width = (up_time - self._up) - (down_time - self._down)
        self._up, self._down = up_time, down_time
        self.state += (self.gain * width + self.offset) / self.period - (self.decision - 0.5)
        self.state = min(max(self.state, -self.rail), self.rail)

        # Decide on the sign
        self.decision = 1 if self.state >= 0 else 0
        self.decisions += 1
        self.ones += self.decision
        return self.decision


def expected_ones(window, mean_s, period_s):
    """Ones in a window of decisions for a mean UP less DN width, within one, clipped to 0 and the window."""
    if isinstance(window, bool) or not isinstance(window, numbers.Integral) or window < 1:
        raise ValueError(f"window must be a positive whole number, got {window!r}")
    mean_s = _number(mean_s, "mean_s")
    period_s = _number(period_s, "period_s")
    if period_s <= 0:
        raise ValueError(f"period_s must be positive, got {period_s!r}")
    return min(max(window * (0.5 + mean_s / period_s), 0.0), float(window))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)
