"""Corner record: the block measurements that the loop model and the logic bench read"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

BANDS = 16
PUMP_CODES = 4
F_REF = 100e6


class RecordError(ValueError):
    pass


@dataclass
class Band:
    """One band of the oscillator at its calibrated tail code."""

    band: int
    tune_v: list          # VTUNE points, rising
    freq_hz: list         # oscillator frequency at each point
    swing_codes: list     # tail codes at which the swing was measured, rising
    swing_v: list         # single-ended tank swing at each of those codes
    trip_code: int        # first code at which the detector and comparator decide high
    cal_swing_v: float    # swing at trip_code

    def check(self, index):
        _equal(self.band, index, f"band {index}: band number")
        _rising(self.tune_v, f"band {index}: tune_v", 2)
        _positive_list(self.freq_hz, f"band {index}: freq_hz", len(self.tune_v))
        _rising(self.swing_codes, f"band {index}: swing_codes", 1)
        _positive_list(self.swing_v, f"band {index}: swing_v", len(self.swing_codes))
        _code(self.trip_code, f"band {index}: trip_code", 255)
        _positive(self.cal_swing_v, f"band {index}: cal_swing_v")


@dataclass
class Pump:
    """Pump output currents at each ICP code, in amperes, and the offset current of OFS."""

    up_a: list
    down_a: list
    offset_a: float

    def check(self):
        _positive_list(self.up_a, "pump: up_a", PUMP_CODES)
        _positive_list(self.down_a, "pump: down_a", PUMP_CODES)
        _positive(self.offset_a, "pump: offset_a", allow_zero=True)


@dataclass
class LoopFilter:
    """Element values of the third-order filter, in ohms and farads."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def check(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            _positive(getattr(self, name), f"filter: {name}")


@dataclass
class Corner:
    """Everything the model takes from one corner's benches."""

    name: str
    vdd: float
    temp: float
    vmid: float                 # calibration voltage that FORCE holds VTUNE at
    tune_low: float             # ends of the control window
    tune_high: float
    trip_v: float               # swing at which the detector trips
    pfd_reset_s: float          # shortest UP and DN pulse of the phase detector
    divider_delay_s: float      # tank edge to the falling edge of CLKDIV
    pump: Pump
    filter: LoopFilter
    bands: list = field(default_factory=list)   # the bands measured, by rising band number
    f_ref: float = F_REF
    source: str = ""            # the run that made the record
    drift_hz: list | None = None     # band's move at fixed VTUNE at each other temperature end, if measured

    def check(self):
        if not isinstance(self.name, str) or not self.name:
            raise RecordError("name must be a non-empty string")
        _positive(self.vdd, "vdd")
        _number(self.temp, "temp")
        _positive(self.tune_low, "tune_low")
        if not self.tune_low < self.vmid < self.tune_high < self.vdd:
            raise RecordError(f"window {self.tune_low} < vmid {self.vmid} < {self.tune_high} < vdd {self.vdd} "
                              "does not hold")
        _positive(self.trip_v, "trip_v")
        _positive(self.pfd_reset_s, "pfd_reset_s", allow_zero=True)
        _positive(self.divider_delay_s, "divider_delay_s", allow_zero=True)
        _positive(self.f_ref, "f_ref")
        if self.drift_hz is not None:
            if not isinstance(self.drift_hz, list) or not self.drift_hz:
                raise RecordError("drift_hz must be a non-empty list of signed numbers")
            for value in self.drift_hz:
                _number(value, "drift_hz")
        self.pump.check()
        self.filter.check()
        if not isinstance(self.bands, list) or not self.bands:
            raise RecordError("bands must be a non-empty list")
        numbers = [band.band for band in self.bands]
        if any(isinstance(number, bool) or not isinstance(number, int) for number in numbers):
            raise RecordError("every band number must be a whole number")
        if numbers != sorted(set(numbers)) or not 0 <= numbers[0] <= numbers[-1] < BANDS:
            raise RecordError(f"band numbers {numbers} must rise strictly within 0 to {BANDS - 1}")
        for band in self.bands:
            band.check(band.band)
        return self

    def band(self, number):
        for band in self.bands:
            if band.band == number:
                return band
        raise RecordError(f"band {number} is not in the record")

    def complete(self):
        """Raise unless every band is in the record."""
        if [band.band for band in self.bands] != list(range(BANDS)):
            raise RecordError(f"{len(self.bands)} bands in the record, all {BANDS} expected")
        return self

    def to_json(self, path=None):
        text = json.dumps(asdict(self), indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise RecordError("a corner record must be a JSON object")
        try:
            values = dict(data)
            values["pump"] = _build(Pump, values["pump"], "pump")
            values["filter"] = _build(LoopFilter, values["filter"], "filter")
            if not isinstance(values["bands"], list):
                raise RecordError("bands must be a list")
            values["bands"] = [_build(Band, band, f"band {index}") for index, band in enumerate(values["bands"])]
            corner = _build(cls, values, "corner")
        except KeyError as error:
            raise RecordError(f"missing key {error}") from error
        return corner.check()

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise RecordError(f"cannot read corner record {path}: {error}") from error
        return cls.from_dict(data)


def _build(kind, values, name):
    if not isinstance(values, dict):
        raise RecordError(f"{name} must be a JSON object")
    known = set(kind.__dataclass_fields__)
    unknown = set(values) - known
    if unknown:
        raise RecordError(f"{name}: unknown keys {sorted(unknown)}")
    try:
        return kind(**values)
    except TypeError as error:
        raise RecordError(f"{name}: {error}") from error


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name, allow_zero=False):
    value = _number(value, name)
    if value < 0 or (value == 0 and not allow_zero):
        raise RecordError(f"{name} must be {'non-negative' if allow_zero else 'positive'}, got {value!r}")
    return value


def _equal(value, expected, name):
    if isinstance(value, bool) or value != expected:
        raise RecordError(f"{name} is {value!r}, {expected!r} expected")


def _code(value, name, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise RecordError(f"{name} must be a whole number from 0 to {top}, got {value!r}")


def _positive_list(values, name, length):
    if not isinstance(values, list) or len(values) != length:
        raise RecordError(f"{name} must be a list of {length} numbers")
    for value in values:
        _positive(value, name)


def _rising(values, name, minimum):
    if not isinstance(values, list) or len(values) < minimum:
        raise RecordError(f"{name} must be a list of at least {minimum} numbers")
    numbers = [_number(value, name) for value in values]
    if any(second <= first for first, second in zip(numbers, numbers[1:])):
        raise RecordError(f"{name} must rise strictly")
