"""The sequencer's swing tracking rule while locked

In state LOCKED the sequencer (rtl/snorel_ctrl_seq.sv) samples AMP_HI every TRACK_PERIOD REFCLK cycles:

- a low sample counts towards TRACK_LOW low samples in a row, after which the tail code steps up by one;
- a high sample counts towards a number of high samples in a row, after which the code steps down by one
  on trial, and AMP_HI is sampled again CODE_WAIT cycles later: low puts the code back up, high keeps
  it and lets the next high sample, a period later, try the next code down.

The number of high samples before a trial is TRACK_TRIAL at first and after a kept trial. Each refused
trial doubles it, up to TRACK_TRIAL << TRACK_BACKOFF, and there a pseudo-random count from a 7-bit
LFSR (x^7 + x^6 + 1, started at TRACK_SEED and stepped at every trial) is added. A loop locked at a
steady temperature therefore tries the code below at intervals of at least CODE_WAIT + TRACK_PERIOD x
(TRACK_TRIAL << TRACK_BACKOFF) cycles, never at a fixed rate.

Tracker applies that rule sample by sample, with the RTL's counters, so that a bench can feed it the
comparator's decisions from transistor runs. The constants are read from the RTL package.
pushing_spur gives the sideband that the remaining trials make.
"""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from snorel import icp, loop

PACKAGE = icp.PACKAGE
NAMES = ("CODE_WAIT", "TRACK_PERIOD", "TRACK_LOW", "TRACK_TRIAL", "TRACK_BACKOFF", "TRACK_SEED")
CODE_TOP = 255
SCATTER_BITS = 7

_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+([A-Z_]+)\s*=\s*([^;]+?)\s*;\s*$")


def rtl_constants(path=PACKAGE):
    """CODE_WAIT, TRACK_PERIOD, TRACK_LOW, TRACK_TRIAL, TRACK_BACKOFF and TRACK_SEED as declared in the RTL
    package."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the tracking constants from {path}: {error}") from error
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0]
        for name in NAMES:
            if not re.search(rf"\b{name}\s*=(?!=)", line):
                continue
            match = _LINE.match(line)
            if not match or match.group(1) != name:
                raise ValueError(f"{path}:{number}: garbled declaration of {name}: {line.strip()!r}")
            if name in found:
                raise ValueError(f"{path}:{number}: {name} is declared twice")
            found[name] = icp._literal(match.group(2), f"{path}:{number}: {name}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"{path}: no declaration of {', '.join(missing)}")
    return found


def next_scatter(value):
    """The 7-bit LFSR's next state: shifted up, with bit 6 XOR bit 5 coming in at the bottom."""
    return ((value << 1) & 0x7F) | (((value >> 6) ^ (value >> 5)) & 1)


@dataclass
class Tracker:
    """The tracking rule's state: tail code, counters, and the REFCLK cycles since LOCK."""

    code: int
    period: int
    low: int
    trial_count: int
    wait: int
    backoff_top: int
    scatter: int
    low_samples: int = 0
    trial_periods: int = 0
    backoff: int = 0
    trial: bool = False
    cycles: int = 0
    samples: int = 0

    @classmethod
    def from_rtl(cls, code, path=PACKAGE):
        constants = rtl_constants(path)
        return cls(code=code, period=constants["TRACK_PERIOD"], low=constants["TRACK_LOW"],
                   trial_count=constants["TRACK_TRIAL"], wait=constants["CODE_WAIT"],
                   backoff_top=constants["TRACK_BACKOFF"], scatter=constants["TRACK_SEED"])

    def __post_init__(self):
        if isinstance(self.code, bool) or not isinstance(self.code, numbers.Integral) or not 0 <= self.code <= CODE_TOP:
            raise ValueError(f"tail code must be a whole number from 0 to {CODE_TOP}, got {self.code!r}")
        for name in ("period", "low", "trial_count", "wait"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise ValueError(f"{name} must be a positive whole number, got {value!r}")
        if self.wait >= self.period:
            raise ValueError(f"the trial wait ({self.wait}) must be shorter than the period ({self.period})")
        if isinstance(self.backoff_top, bool) or not isinstance(self.backoff_top, numbers.Integral) \
                or not 0 <= self.backoff_top <= 7:
            raise ValueError(f"backoff_top must be a whole number from 0 to 7, got {self.backoff_top!r}")
        if isinstance(self.scatter, bool) or not isinstance(self.scatter, numbers.Integral) \
                or not 0 < self.scatter < 1 << SCATTER_BITS:
            top = (1 << SCATTER_BITS) - 1
            raise ValueError(f"scatter must be a whole number from 1 to {top}, got {self.scatter!r}")

    def next_wait(self):
        """REFCLK cycles from the last sample (or from LOCK) to the next one."""
        return self.wait if self.trial else self.period

    def trial_samples(self):
        """High samples in a row that the next trial waits for."""
        extra = self.scatter if self.backoff == self.backoff_top else 0
        return (self.trial_count << self.backoff) + extra

    def sample(self, amp_hi):
        """Apply one sample of AMP_HI, taken next_wait() cycles after the last, and return the tail code."""
        if not isinstance(amp_hi, bool):
            raise ValueError(f"AMP_HI must be True or False, got {amp_hi!r}")
        self.cycles += self.next_wait()
        self.samples += 1
        if self.trial:
            # The trial code's sample: go back up and wait longer if it is low, else try the next code a
            # period later
            self.trial = False
            if not amp_hi:
                self.code += 1
                self.backoff = min(self.backoff + 1, self.backoff_top)
            else:
                self.trial_periods = self.trial_count - 1
                self.backoff = 0
        elif not amp_hi:
            self.trial_periods = 0
            self.low_samples += 1
            if self.low_samples == self.low:
                self.low_samples = 0
                if self.code != CODE_TOP:
                    self.code += 1
        else:
            self.low_samples = 0
            self.trial_periods += 1
            if self.trial_periods == self.trial_samples():
                self.trial_periods = 0
                self.scatter = next_scatter(self.scatter)
                if self.code != 0:
                    self.code -= 1
                    self.trial = True
        return self.code


def settle(tracker, decide, limit=4000):
    """Apply the rule until a trial step down has been refused, asking decide(code) for AMP_HI at each sample.

    decide is asked only when the code has changed since it was last asked (a held code gives the same
    decision). Returns the list of (cycles since LOCK, code, AMP_HI, code after the sample), one entry
    a sample. A limit on the number of samples, not on time, stops a rule that never settles.
    """
    history = []
    decision, decided_code = None, None
    for _ in range(limit):
        if decided_code != tracker.code:
            decision, decided_code = decide(tracker.code), tracker.code
            if not isinstance(decision, bool):
                raise ValueError(f"the decision at code {tracker.code} is {decision!r}, not True or False")
        was_trial, code = tracker.trial, tracker.code
        after = tracker.sample(decision)
        history.append((tracker.cycles, code, decision, after))
        if was_trial and not decision:
            return history
    raise RuntimeError(f"the tracking rule did not settle in {limit} samples; code {tracker.code}")


# Sideband of the remaining trials

def trial_spacing(constants=None):
    """Fewest REFCLK cycles from one trial's step to the next at a steady temperature, where every trial is
    refused and the wait has reached TRACK_TRIAL << TRACK_BACKOFF high samples."""
    constants = rtl_constants() if constants is None else constants
    return constants["CODE_WAIT"] + constants["TRACK_PERIOD"] * (constants["TRACK_TRIAL"] << constants["TRACK_BACKOFF"])


def pulse_sidebands(pushing_hz, duration_s, interval_s, highest_hz, error_gain=None):
    """Offsets (Hz) and levels (dBc) of the sidebands of a periodic train of frequency pulses.

    Each pulse moves the oscillator by pushing_hz for duration_s, once every interval_s, and the lines run
    up to highest_hz. error_gain(f) is the loop's gain from the oscillator's own phase to the output's at
    offset f; without it the oscillator runs free. Each level is the line's phase amplitude, small-angle.
    """
    pushing_hz = _real(pushing_hz, "pushing_hz")
    duration_s = _real(duration_s, "duration_s")
    interval_s = _real(interval_s, "interval_s")
    highest_hz = _real(highest_hz, "highest_hz")
    if not 0 < duration_s < interval_s:
        raise ValueError(f"a pulse of {duration_s!r} s must be positive and shorter than its interval {interval_s!r} s")
    if highest_hz * interval_s < 1:
        raise ValueError(f"no line of a {interval_s!r} s train lies below {highest_hz!r} Hz")
    if pushing_hz == 0:
        raise ValueError("a pushing of 0 Hz makes no sideband")

    # Line k of the frequency is pushing tau / T sinc(k tau / T), and of the phase that over k / T
    harmonics = np.arange(1, math.floor(highest_hz * interval_s) + 1)
    offsets = harmonics / interval_s
    share = duration_s / interval_s
    phase = abs(pushing_hz) * share * np.abs(np.sinc(harmonics * share)) / offsets
    if error_gain is not None:
        phase = phase * np.abs(error_gain(offsets))
    with np.errstate(divide="ignore"):
        return offsets, 20 * np.log10(phase)


def error_gain(corner, band, limits=None):
    """Gain 1 / (1 + G) from the oscillator's own phase to the output's, for the band locked at VMID on the
    pump code that the calibration chooses, G the sampled open loop of loop.band_figures."""
    tuning = loop.Tuning(corner.band(band))
    output = tuning.frequency(corner.vmid)
    current = icp.pump_current(corner, icp.code_for_band(corner, band, limits))
    model = loop.SampledLoop(loop.loop_filter(corner), current, tuning.gain(corner.vmid), output / corner.f_ref,
                             corner.f_ref, corner.divider_delay_s)
    return lambda f: 1 / (1 + model.open_response(f))


def pushing_spur(corner, band, pushing_hz, constants=None, limits=None):
    """Largest sideband (dBc) and its offset (Hz) from the trials that the tracking rule makes at a steady
    temperature in a band, the oscillator moving pushing_hz a code.

    Each trial holds the code one below for CODE_WAIT cycles. The trials come at pseudo-random intervals,
    which are bounded here as a periodic train at the shortest of them, trial_spacing. Lines run up to half
    the reference.
    """
    constants = rtl_constants() if constants is None else constants
    period = 1 / corner.f_ref
    offsets, levels = pulse_sidebands(pushing_hz, constants["CODE_WAIT"] * period, trial_spacing(constants) * period,
                                      0.5 * corner.f_ref, error_gain(corner, band, limits))
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(offsets[worst])


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)
