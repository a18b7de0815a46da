"""The sequencer's swing tracking rule while locked

In state LOCKED the sequencer (rtl/snorel_ctrl_seq.sv) samples AMP_HI every TRACK_PERIOD REFCLK cycles:

- a low sample counts towards TRACK_LOW low samples in a row, after which the tail code steps up by one;
- a high sample counts towards TRACK_TRIAL high samples in a row, after which the code steps down by one
  on trial, and AMP_HI is sampled again CODE_WAIT cycles later: low puts the code back up, high keeps
  it and lets the next high sample, a period later, try the next code down.

Tracker applies that rule sample by sample, with the RTL's counters, so that a bench can feed it the
comparator's decisions from transistor runs. The constants are read from the RTL package.
"""

import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from snorel import icp

PACKAGE = icp.PACKAGE
NAMES = ("CODE_WAIT", "TRACK_PERIOD", "TRACK_LOW", "TRACK_TRIAL")
CODE_TOP = 255

_LINE = re.compile(r"^\s*localparam\s+int\s+unsigned\s+([A-Z_]+)\s*=\s*([^;]+?)\s*;\s*$")


def rtl_constants(path=PACKAGE):
    """CODE_WAIT, TRACK_PERIOD, TRACK_LOW and TRACK_TRIAL as declared in the RTL package."""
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


@dataclass
class Tracker:
    """The tracking rule's state: tail code, counters, and the REFCLK cycles since LOCK."""

    code: int
    period: int
    low: int
    trial_count: int
    wait: int
    low_samples: int = 0
    trial_periods: int = 0
    trial: bool = False
    cycles: int = 0
    samples: int = 0

    @classmethod
    def from_rtl(cls, code, path=PACKAGE):
        constants = rtl_constants(path)
        return cls(code=code, period=constants["TRACK_PERIOD"], low=constants["TRACK_LOW"],
                   trial_count=constants["TRACK_TRIAL"], wait=constants["CODE_WAIT"])

    def __post_init__(self):
        if isinstance(self.code, bool) or not isinstance(self.code, numbers.Integral) or not 0 <= self.code <= CODE_TOP:
            raise ValueError(f"tail code must be a whole number from 0 to {CODE_TOP}, got {self.code!r}")
        for name in ("period", "low", "trial_count", "wait"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise ValueError(f"{name} must be a positive whole number, got {value!r}")
        if self.wait >= self.period:
            raise ValueError(f"the trial wait ({self.wait}) must be shorter than the period ({self.period})")

    def next_wait(self):
        """REFCLK cycles from the last sample (or from LOCK) to the next one."""
        return self.wait if self.trial else self.period

    def sample(self, amp_hi):
        """Apply one sample of AMP_HI, taken next_wait() cycles after the last, and return the tail code."""
        if not isinstance(amp_hi, bool):
            raise ValueError(f"AMP_HI must be True or False, got {amp_hi!r}")
        self.cycles += self.next_wait()
        self.samples += 1
        if self.trial:
            # The trial code's sample: go back up if it is low, else try the next code a period later
            self.trial = False
            if not amp_hi:
                self.code += 1
            else:
                self.trial_periods = self.trial_count - 1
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
            if self.trial_periods == self.trial_count:
                self.trial_periods = 0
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
