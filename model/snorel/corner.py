"""Corner record: the block measurements that the loop model and the logic bench read"""

import json
import math
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

BANDS = 16
PUMP_CODES = 4
F_REF = 100e6

# The corners that bench blocks runs at, from the sign-off configurations
ROOT = Path(__file__).resolve().parents[2]
CONFIGURATIONS = (ROOT / "signoff" / "snorel.limits.toml", ROOT / "bench" / "crossings" / "snorel.toml")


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
class Loads:
    """Capacitance that other blocks and the wiring add at the filter's two nodes, in farads."""

    pump_f: float       # idle pump output and wire, on the pump node beside C2
    vtune_f: float      # varactor with the tank running, coil and wire, on VTUNE beside C3

    def check(self):
        _positive(self.pump_f, "loads: pump_f")
        _positive(self.vtune_f, "loads: vtune_f")


@dataclass(frozen=True)
class Setting:
    """A corner's supply and temperature as a sign-off configuration gives them."""

    name: str
    vdd: float
    temp: float
    where: Path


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
    loads: Loads | None = None      # None only in the partial records that the loop and lock benches build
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
        if self.loads is not None:
            self.loads.check()
        if not isinstance(self.bands, list) or not self.bands:
            raise RecordError("bands must be a non-empty list")
        numbers = [band.band for band in self.bands]
        if any(isinstance(number, bool) or not isinstance(number, int) for number in numbers):
            raise RecordError("bands: every band number must be a whole number")
        doubled = sorted({number for number in numbers if numbers.count(number) > 1})
        if doubled:
            raise RecordError(f"bands: band {doubled[0]} is doubled")
        if numbers != sorted(numbers) or not 0 <= numbers[0] <= numbers[-1] < BANDS:
            raise RecordError(f"bands: band numbers {numbers} must rise strictly within 0 to {BANDS - 1}")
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
        numbers = [band.band for band in self.bands]
        if numbers != list(range(BANDS)):
            missing = [number for number in range(BANDS) if number not in numbers]
            raise RecordError(f"bands: {len(self.bands)} bands in the record, all {BANDS} expected"
                              + (f", band {missing[0]} is missing" if missing else ""))
        return self

    def expect(self, name=None, f_ref=F_REF, configurations=CONFIGURATIONS):
        """Raise unless the record is a whole one of a configured corner, with that corner's settings.

        name is the corner asked for; without it the record's own name must be a configured corner.
        """
        self.check()
        corners = configured_corners(configurations)
        if name is not None and self.name != name:
            raise RecordError(f"name: the record is of corner {self.name!r}, {name!r} was asked for")
        setting = corners.get(self.name)
        if setting is None:
            raise RecordError(f"name: {self.name!r} is none of the configured corners {', '.join(corners)}")
        for key, unit in (("vdd", "V"), ("temp", "C")):
            value, wanted = getattr(self, key), getattr(setting, key)
            if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
                raise RecordError(f"{key}: {value:g} {unit} in the record, corner {self.name} has {wanted:g} {unit} "
                                  f"in {_shown(setting.where)}")
        if not math.isclose(self.f_ref, f_ref, rel_tol=1e-9):
            raise RecordError(f"f_ref: {self.f_ref:g} Hz in the record, {f_ref:g} Hz expected")
        if self.loads is None:
            raise RecordError("loads: the record holds no loads on the pump node and VTUNE")
        return self.complete()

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
            if values.get("loads") is not None:
                values["loads"] = _build(Loads, values["loads"], "loads")
            if not isinstance(values["bands"], list):
                raise RecordError("bands must be a list")
            values["bands"] = [_build(Band, band, f"band {index}") for index, band in enumerate(values["bands"])]
            corner = _build(cls, values, "corner")
        except KeyError as error:
            raise RecordError(f"missing key {error}") from error
        return corner.check()

    @classmethod
    def from_json(cls, path, name=None, f_ref=F_REF, configurations=CONFIGURATIONS):
        """A corner record from its file, refused unless it passes expect(name, f_ref)."""
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise RecordError(f"cannot read corner record {path}: {error}") from error
        try:
            return cls.from_dict(data).expect(name, f_ref, configurations)
        except RecordError as error:
            raise RecordError(f"corner record {path}: {error}") from error


def configured_corners(paths=CONFIGURATIONS):
    """Setting of every [[corner]] of the configurations, by name; a name given twice must agree."""
    corners = {}
    for path in paths:
        path = Path(path)
        try:
            entries = tomllib.loads(path.read_text()).get("corner")
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read the corners of {path}: {error}") from error
        if not isinstance(entries, list) or not entries:
            raise RecordError(f"{path} has no [[corner]] table")
        for entry in entries:
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not name:
                raise RecordError(f"{path}: a [[corner]] has no name")
            try:
                setting = Setting(name, _number(entry.get("vdd"), "vdd"), _number(entry.get("temp"), "temp"), path)
            except RecordError as error:
                raise RecordError(f"{path}: corner {name}: {error}") from error
            known = corners.setdefault(name, setting)
            if (known.vdd, known.temp) != (setting.vdd, setting.temp):
                raise RecordError(f"corner {name} is {known.vdd:g} V, {known.temp:g} C in {known.where} but "
                                  f"{setting.vdd:g} V, {setting.temp:g} C in {path}")
    return corners


def _shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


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
