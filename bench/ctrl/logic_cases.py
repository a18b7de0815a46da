"""Cases of snorel_ctrl around the loop model"""

import functools
import json
import os
import time
from pathlib import Path

import cocotb

from checks import extremes, first_high, search_code_errors, settle_time
from closed_loop import (AMP_FAIL, BAND, BAND_FAIL, CHANGE, CODE, CONTROL, CONTROL_RESET, DEPTH, FRACTION,
                         FRACTIONAL, INTEGER, LEVEL, LIMIT_1, LIMIT_2, LIMIT_3, LOCK_BIT, LOSS, OVERRIDE, POWER_DOWN,
                         REF_LOST, REFUSED, SPREAD, STATE, STATES, STATUS, STEP, WAKE_S, WINDOW, ClosedLoop)
from snorel import icp, mash
from snorel import plant as plant_model
from snorel.corner import Corner
from snorel.loop import frequency as band_frequency
from snorel.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_CORNER = ROOT / "tests" / "cases" / "corner_tt.json"

LOCK_LIMIT = 100e-6
RUN_LIMIT = 150e-6
TRIANGLE = 2 * (mash.DEPTH // mash.STEP) / 100e6
SWING_LOW = 0.45
SWING_HIGH = 0.55

# Temperature ends of the second review's case 1: the frozen code gives 0.883 V at -40 C after a
# calibration at 125 C, and 0.258 V at 125 C after one at -40 C. Band 7 drifts 18.6 MHz over the range.
SPAN_KELVIN = 165.0
COLD_FACTOR = 0.883 / 0.5
HOT_FACTOR = 0.258 / 0.5
DRIFT_HZ_PER_KELVIN = -18.6e6 / SPAN_KELVIN
RAMP = 150e-6

# Lock detection: the spread's depth, the phase monitor at the ends of its error budget that put the locked
# count furthest below the offset current's prediction and shrink a frequency error's change, and the time
# within which the datasheet says LOCK clears on a steady error of 200 ppm or more
SPREAD_PPM = 4460.0
MONITOR_WORST = {"monitor_gain": 0.95, "monitor_offset_s": -100e-12}
CLEAR_LIMIT = 10.7e-6

# After a loss with RECALIBRATE set and both overrides on, the sequencer needs at least 32 us to assert LOCK
# again: 1 us of settling and a 1024-cycle count in the forced band, then four lock windows in a row
RELOCK_WATCH = 35e-6


def load_corner():
    return Corner.from_json(os.environ.get("SNOREL_CORNER", str(DEFAULT_CORNER)))


def derive(corner, shift_hz=0.0, swing_scale=1.0, name=None):
    """A copy of a record with every band moved in frequency and its swing scaled."""
    data = json.loads(corner.to_json())
    for band in data["bands"]:
        band["freq_hz"] = [value + shift_hz for value in band["freq_hz"]]
        band["swing_v"] = [value * swing_scale for value in band["swing_v"]]
        band["cal_swing_v"] *= swing_scale
    data["name"] = name or data["name"]
    data["source"] = f"derived in the logic bench from {corner.name}: {shift_hz / 1e6:+.3f} MHz, swing x {swing_scale}"
    return Corner.from_dict(data)


def vmid_frequency(corner, number):
    return band_frequency(corner, number, corner.vmid)


def target_frequency(corner, fraction=0.999, spread=False):
    word = mash.fraction_word(fraction) - (mash.DEPTH // 2 if spread else 0)
    return corner.f_ref * (23 + word / mash.MODULUS)


def nearest_band(corner, target):
    return min((band.band for band in corner.bands), key=lambda number: abs(vmid_frequency(corner, number) - target))


def first_trip(corner, number):
    """Code at which the plant's swing first reaches the trip, stepping up from 0."""
    plant = Plant(corner)
    plant.set_band(number)
    for code in range(256):
        plant.set_code(code)
        if plant.swing() >= corner.trip_v:
            return code
    return None


def icp_codes(corner, number):
    """ICP codes that the band's count, or one either side of it, gives through the RTL's table."""
    count = icp.band_count(corner, number)
    return {icp.code_for_count(value, icp.rtl_limits()) for value in (count - 1, count, count + 1)}


class Case:
    """Collects a case's checks and figures and writes them where bench/logic.py reads them."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = []
        self.figures = {}
        self.started = time.process_time()

    def check(self, label, condition, detail=""):
        self.checks.append({"check": label, "passed": bool(condition), "detail": detail})
        self.dut._log.info(f"{self.name}: {'pass' if condition else 'FAIL'} {label} {detail}")

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info(f"{self.name}: {name} = {value}")

    def finish(self):
        self.figures["cpu_s"] = round(time.process_time() - self.started, 2)
        folder = os.environ.get("SNOREL_LOGIC_OUT")
        passed = all(item["passed"] for item in self.checks) and bool(self.checks)
        if folder:
            path = Path(folder) / f"{self.name}.json"
            path.write_text(json.dumps({"case": self.name, "passed": passed,
                                        "checks": self.checks, "figures": self.figures}, indent=1) + "\n")
        failed = [item["check"] for item in self.checks if not item["passed"]]
        assert passed, f"{self.name}: failed {', '.join(failed) or 'no check ran'}"


def bench_case(function):
    """A cocotb test that records its checks, and counts an exception as a failed check."""

    @cocotb.test()
    @functools.wraps(function)
    async def wrapper(dut):
        case = Case(dut, function.__name__)
        try:
            await function(dut, case)
        except Exception as error:
            case.check("ran to the end", False, f"{type(error).__name__}: {error}")
        case.finish()

    return wrapper


def offset_share(corner):
    """The pump's offset current over its up current at the code that the RTL's table gives the band holding
    2.4 GHz, where a corner record takes its one offset current. The pump sinks that share at every code."""
    code = icp.code_for_band(corner, plant_model.nearest_band(corner, icp.COUNT_MODULUS * corner.f_ref))
    return corner.pump.offset_a / corner.pump.up_a[code]


async def start(dut, corner, control=None, monitor_gain=1.0, monitor_offset_s=0.0, states=True, **plant_options):
    """Reset the logic around a fresh plant, and write the control register if asked."""
    plant_options.setdefault("offset_share", offset_share(corner))
    plant = Plant(corner, **plant_options)
    loop = ClosedLoop(dut, plant, corner.f_ref, monitor_gain, monitor_offset_s, states)
    await loop.reset()
    if control is not None:
        await loop.write(CONTROL, control)
    return loop


async def wait_lock(loop, limit=RUN_LIMIT):
    return await loop.run(limit, until=lambda: loop.locked)


async def wait_unlock(loop, limit):
    return await loop.run(limit, until=lambda: not loop.locked)


async def status_of(loop):
    state = await loop.read(STATE)
    status = await loop.read(STATUS)
    return STATES.get(state & 0xF, f"unknown {state & 0xF}"), state >> 4, status


def search_visits(loop):
    """(band, code) at every change of the controls during band search, each held for at least one cycle."""
    visits = []
    for _, state, values in loop.changes:
        # The search starts at band 8 on the code that the first calibration left
        if STATES.get(state) == "amp_first":
            visits = [(values["B"], values["D"])]
        elif STATES.get(state) in ("search", "bracket"):
            visits.append((values["B"], values["D"]))
    return visits


def check_search_codes(case, loop):
    visits = search_visits(loop)
    errors = search_code_errors(visits)
    case.check("tail code scaled below band 8 during search", not errors, f"visits {visits}")


def lock_held(loop, since):
    """Whether LOCK stayed high at every sample from a time on."""
    samples = [flag for when, flag in zip(loop.record.time, loop.record.lock) if when >= since]
    return bool(samples) and all(samples)


def outputs_at_reset(dut):
    """Output values during reset, or a string naming the first unknown one."""
    values = {}
    for name in OUTPUTS:
        try:
            values[name] = int(getattr(dut, name).value)
        except ValueError:
            return f"{name} = {getattr(dut, name).value}"
    return values


OUTPUTS = ("B", "D", "ICP", "OFS", "FORCE", "P", "LOCK", "PD", "reg_read_data")
RESET_VALUES = {"B": 0, "D": 0, "ICP": 0, "OFS": 0, "FORCE": 1, "P": 0, "LOCK": 0, "PD": 1, "reg_read_data": 0}

# Analog controls while powered down
POWER_DOWN_VALUES = {"B": 0, "D": 0, "ICP": 0, "OFS": 0, "FORCE": 1, "LOCK": 0, "PD": 1}
POWER_DOWN_HOLD = 20e-6

# Activity record for the flow's power: lock with spread on, settle, then one triangle period and a margin
ACTIVITY_SETTLE = 5e-6
ACTIVITY_SPAN = TRIANGLE + 1e-6
ACTIVITY_MARGIN = 0.2e-6


async def startup_figures(case, loop, corner):
    """Lock from reset with spread off, and the figures of run_startup."""
    target = target_frequency(corner)
    locked = await wait_lock(loop)
    lock_flag = loop.since_release() if locked else None
    await loop.run(10e-6)
    state, pump_code, status = await status_of(loop)
    band = await loop.read(BAND)
    code = await loop.read(CODE)
    record = loop.record
    settled = settle_time(record.time, record.cycle_frequency(), target)
    closed = [when for when, _, values in loop.changes if when is not None and values["FORCE"] == 0]
    case.figure("loop_closed_us", round(closed[0] * 1e6, 3) if closed else None)
    case.figure("lock_us", round(settled * 1e6, 3) if settled is not None else None)
    case.figure("lock_flag_us", round(lock_flag * 1e6, 3) if lock_flag is not None else None)
    case.figure("band", band)
    case.figure("code", code)
    case.figure("icp", pump_code)
    case.figure("state", state)
    case.figure("status", status)
    for name, when in loop.entries.items():
        case.figure(f"enter_{name}_us", round(when * 1e6, 3))
    return locked, settled, lock_flag, state, status, band, code, pump_code


# Start-up for run_startup, not one of the counted cases

@bench_case
async def startup(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    locked, settled, *_ = await startup_figures(case, loop, corner)
    case.check("locks", locked)


# Cases

@bench_case
async def normal_lock(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    locked, settled, lock_flag, state, status, band, code, pump_code = await startup_figures(case, loop, corner)

    expected_band = nearest_band(corner, target_frequency(corner))
    expected_code = first_trip(corner, expected_band)
    case.check("LOCK asserted", locked)
    case.check("100 ppm within 100 us", settled is not None and settled <= LOCK_LIMIT, f"{settled}")
    case.check("LOCK held once asserted", lock_flag is not None and lock_held(loop, lock_flag))
    case.check("state locked", state == "locked", state)
    case.check("status LOCK only", status == LOCK_BIT, f"{status:#04x}")
    case.check("nearest band", band == expected_band, f"{band} against {expected_band}")
    case.check("first trip code", code == expected_code, f"{code} against {expected_code}")
    case.check("ICP from the table", pump_code in icp_codes(corner, expected_band), f"{pump_code}")


async def no_band(dut, case, shift):
    corner = derive(load_corner(), shift_hz=shift, name=f"shifted {shift / 1e6:+.0f} MHz")
    loop = await start(dut, corner)
    await loop.run(90e-6)
    state, _, status = await status_of(loop)
    band = await loop.read(BAND)
    nearest = 15 if shift > 0 else 0
    case.check("state band_fail", state == "band_fail", state)
    case.check("nearest end band read back", band == nearest, f"{band} against {nearest}")
    case.check("status band fail", status & BAND_FAIL and not status & (LOCK_BIT | AMP_FAIL), f"{status:#04x}")
    case.check("LOCK never asserted", first_high(loop.record.time, loop.record.lock) is None)
    case.check("FORCE held", int(dut.FORCE.value) == 1)


@bench_case
async def no_band_above(dut, case):
    # Every band far above the target
    await no_band(dut, case, 300e6)


@bench_case
async def no_band_below(dut, case):
    # Every band far below the target
    await no_band(dut, case, -300e6)


@bench_case
async def amp_fail(dut, case):
    corner = derive(load_corner(), swing_scale=0.3, name="weak swing")
    loop = await start(dut, corner)
    await loop.run(30e-6)
    state, _, status = await status_of(loop)
    code = await loop.read(CODE)
    case.check("state amp_fail", state == "amp_fail", state)
    case.check("status amplitude fail", status & AMP_FAIL and not status & (LOCK_BIT | BAND_FAIL), f"{status:#04x}")
    case.check("top code reached", code == 255, f"{code}")
    case.check("band 8 read back", await loop.read(BAND) == 8)
    case.check("LOCK never asserted", first_high(loop.record.time, loop.record.lock) is None)


@bench_case
async def ref_stop(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    case.check("locks first", await wait_lock(loop))
    await loop.run(5e-6)

    # Stop REFCLK for 1 us
    loop.stop_reference()
    await loop.run(0.3e-6)
    case.check("LOCK low 0.3 us into the stop", int(dut.LOCK.value) == 0)
    await loop.run(0.7e-6)
    loop.start_reference()
    resumed = loop.since_release()

    relocked = await wait_lock(loop)
    state, _, status = await status_of(loop)
    case.check("relocks", relocked)
    if relocked:
        case.figure("relock_us", round((loop.since_release() - resumed) * 1e6, 2))
    case.check("sticky loss and reference lost", status & LOSS and status & REF_LOST, f"{status:#04x}")


@bench_case
async def div_stop_reset(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    case.check("locks first", await wait_lock(loop))
    await loop.run(5e-6)

    # Stop CLKDIV, and wait for the count time-out
    loop.stop_divider()
    stopped = loop.since_release()
    cleared = await wait_unlock(loop, 15e-6)
    case.check("LOCK clears", cleared)
    if cleared:
        case.figure("clear_us", round((loop.since_release() - stopped) * 1e6, 2))
    _, _, status = await status_of(loop)
    case.check("sticky loss", status & LOSS, f"{status:#04x}")
    await loop.run(20e-6)

    # Reset with CLKDIV still stopped
    dut.rst_n.value = 0
    await loop.run(50e-9)
    values = outputs_at_reset(dut)
    case.check("outputs at reset values", values == RESET_VALUES, f"{values}")
    await loop.run(50e-9)
    dut.rst_n.value = 1
    loop.mark_release()
    await loop.run(1e-6)
    loop.start_divider()
    released = loop.since_release()

    relocked = await wait_lock(loop)
    case.check("relocks after reset", relocked and loop.since_release() <= LOCK_LIMIT)
    if relocked:
        case.figure("relock_us", round((loop.since_release() - released) * 1e6, 2))


@bench_case
async def reset_mid(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    await loop.run(20e-6)
    state, _, _ = await status_of(loop)
    case.check("in band search when reset", state == "search", state)

    # Reset for 50 ns in mid-sequence
    dut.rst_n.value = 0
    await loop.run(50e-9)
    values = outputs_at_reset(dut)
    case.check("outputs at reset values", values == RESET_VALUES, f"{values}")
    dut.rst_n.value = 1
    loop.mark_release()

    locked = await wait_lock(loop)
    expected_band = nearest_band(corner, target_frequency(corner))
    band = await loop.read(BAND)
    case.check("locks after reset", locked and loop.since_release() <= LOCK_LIMIT)
    case.check("nearest band", band == expected_band, f"{band} against {expected_band}")


@bench_case
async def write_locked(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    case.check("locks first", await wait_lock(loop))
    await loop.run(2e-6)

    # Move the fraction to 0.95 while locked
    word = mash.fraction_word(0.95)
    await loop.write_word(FRACTION, word, 3)
    written = loop.since_release()
    await loop.run(30e-6)

    target = corner.f_ref * (23 + word / mash.MODULUS)
    times = [when - written for when in loop.record.time if when >= written]
    frequencies = loop.record.cycle_frequency()[len(loop.record.time) - len(times):]
    settled = settle_time(times, frequencies, target)
    _, _, status = await status_of(loop)
    case.check("fraction read back", await loop.read_word(FRACTION, 3) == word)
    case.check("settles to 100 ppm of the new frequency", settled is not None, f"{settled}")
    if settled is not None:
        case.figure("settle_us", round(settled * 1e6, 2))
    case.check("LOCK held", lock_held(loop, written))
    case.check("no sticky bit", status == LOCK_BIT, f"{status:#04x}")


@bench_case
async def refused_write(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    case.check("locks first", await wait_lock(loop))
    since = loop.since_release()
    default = mash.fraction_word(0.999)

    # Reset values of the words that no other case reads
    values = [await loop.read_word(LIMIT_1, 2), await loop.read_word(LIMIT_2, 2), await loop.read_word(LIMIT_3, 2),
              await loop.read_word(STEP, 2), await loop.read_word(DEPTH, 3), await loop.read(WINDOW),
              await loop.read(LEVEL), await loop.read(CHANGE), await loop.read(OVERRIDE), await loop.read(INTEGER)]
    expected = list(icp.rtl_limits()) + [mash.STEP, mash.DEPTH, 1, 32, 16, 0, 23]
    case.check("reset values read back", values == expected, f"{values}")

    # Fraction below the range
    await loop.write_word(FRACTION, mash.fraction_word(0.85), 3)
    _, _, status = await status_of(loop)
    case.check("low fraction refused", status & REFUSED, f"{status:#04x}")
    case.check("fraction kept", await loop.read_word(FRACTION, 3) == default)

    # Clear the bit, then break the range with the spread's bottom
    await loop.write(STATUS, REFUSED)
    _, _, status = await status_of(loop)
    case.check("refused bit clears", not status & REFUSED, f"{status:#04x}")
    await loop.write_word(FRACTION, mash.fraction_word(0.9), 3)
    _, _, status = await status_of(loop)
    case.check("0.9 accepted with spread off", not status & REFUSED and
               await loop.read_word(FRACTION, 3) == mash.fraction_word(0.9))
    await loop.write(CONTROL, CONTROL_RESET | SPREAD)
    _, _, status = await status_of(loop)
    case.check("spread on at 0.9 refused", status & REFUSED, f"{status:#04x}")
    case.check("control kept", await loop.read(CONTROL) == CONTROL_RESET)

    # Depth too large with spread on at 0.999
    await loop.write(STATUS, REFUSED)
    await loop.write_word(FRACTION, default, 3)
    await loop.write(CONTROL, CONTROL_RESET | SPREAD)
    _, _, status = await status_of(loop)
    case.check("spread on at 0.999 accepted", not status & REFUSED and await loop.read(CONTROL) == CONTROL_RESET | SPREAD)
    await loop.write_word(DEPTH, 2_000_000, 3)
    _, _, status = await status_of(loop)
    case.check("deep spread refused", status & REFUSED, f"{status:#04x}")
    case.check("depth kept", await loop.read_word(DEPTH, 3) == mash.DEPTH)

    # Integer part other than 23
    await loop.write(STATUS, REFUSED)
    await loop.write(INTEGER, 22)
    _, _, status = await status_of(loop)
    case.check("integer 22 refused", status & REFUSED and await loop.read(INTEGER) == 23, f"{status:#04x}")

    await loop.run(10e-6)
    case.check("LOCK held", lock_held(loop, since))


@bench_case
async def integer_mode(dut, case):
    corner = load_corner()
    loop = await start(dut, corner, control=CONTROL_RESET & ~FRACTIONAL)
    locked = await wait_lock(loop)
    case.check("locks", locked and loop.since_release() <= LOCK_LIMIT)
    await loop.run(5e-6)
    target = 24 * corner.f_ref
    settled = settle_time(loop.record.time, loop.record.cycle_frequency(), target)
    case.check("2.4 GHz within 100 ppm", settled is not None, f"{settled}")
    if settled is not None:
        case.figure("lock_us", round(settled * 1e6, 2))
    case.check("P held at 8", int(dut.P.value) == 8 and loop.modulus == 24)
    case.check("no pump offset", int(dut.OFS.value) == 0)


@bench_case
async def overrides(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)

    # Force band 9 and code 120 before the calibration starts
    await loop.write(BAND, 9)
    await loop.write(CODE, 120)
    await loop.write(OVERRIDE, 3)
    locked = await wait_lock(loop)
    case.check("locks", locked and loop.since_release() <= LOCK_LIMIT)
    await loop.run(5e-6)
    band, code = await loop.read(BAND), await loop.read(CODE)
    case.check("forced band and code read back", (band, code) == (9, 120), f"{band}, {code}")
    codes = {values["D"] for when, _, values in loop.changes if when is not None and when > 0.1e-6}
    case.check("code never left 120", codes <= {120}, f"{sorted(codes)}")

    # Release the overrides and recalibrate from the enable bit
    await loop.write(OVERRIDE, 0)
    await loop.write(CONTROL, CONTROL_RESET & ~1)
    await loop.write(CONTROL, CONTROL_RESET)
    loop.mark_release()
    locked = await wait_lock(loop)
    band = await loop.read(BAND)
    expected = nearest_band(corner, target_frequency(corner))
    case.check("calibrates again after the overrides", locked and band == expected, f"band {band}")


async def tracking(dut, case, factor):
    corner = load_corner()
    direction = -1 if factor > 1 else 1
    slope = (factor - 1) / (direction * SPAN_KELVIN)
    loop = await start(dut, corner, drift_hz_per_kelvin=DRIFT_HZ_PER_KELVIN, swing_per_kelvin=slope)
    case.check("locks first", await wait_lock(loop))
    await loop.run(5e-6)
    locked_at = loop.since_release()
    first_code = await loop.read(CODE)

    # Ramp the temperature from one end to the other
    def ramp(closed_loop):
        share = min(max((closed_loop.since_release() - locked_at) / RAMP, 0.0), 1.0)
        closed_loop.plant.set_temperature_shift(direction * SPAN_KELVIN * share)

    loop.hooks.append(ramp)
    await loop.run(RAMP + 20e-6)
    last_code = await loop.read(CODE)

    low, high = extremes(loop.record.time, loop.record.swing, locked_at, loop.since_release())
    frozen = Plant(corner, drift_hz_per_kelvin=DRIFT_HZ_PER_KELVIN, swing_per_kelvin=slope)
    frozen.set_band(loop.plant.band)
    frozen.set_code(first_code)
    frozen.set_temperature_shift(direction * SPAN_KELVIN)
    case.figure("swing_min_v", round(low, 4))
    case.figure("swing_max_v", round(high, 4))
    case.figure("frozen_swing_v", round(frozen.swing(), 4))
    case.figure("codes", f"{first_code} to {last_code}")
    case.check("swing within 0.45 to 0.55 V", SWING_LOW <= low and high <= SWING_HIGH, f"{low:.4f} to {high:.4f}")
    case.check("frozen code would leave the range", not SWING_LOW <= frozen.swing() <= SWING_HIGH,
               f"{frozen.swing():.4f}")
    case.check("LOCK held", lock_held(loop, locked_at))


@bench_case
async def tracking_cool(dut, case):
    await tracking(dut, case, COLD_FACTOR)


@bench_case
async def tracking_heat(dut, case):
    await tracking(dut, case, HOT_FACTOR)


@bench_case
async def freq_jump(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    case.check("locks first", await wait_lock(loop))
    await loop.run(2e-6)
    first_band = await loop.read(BAND)

    # Move every band up 150 MHz, beyond the locked band's reach
    loop.plant.set_frequency_shift(150e6)
    jumped = loop.since_release()
    cleared = await wait_unlock(loop, 15e-6)
    case.check("LOCK clears", cleared)
    if cleared:
        case.figure("clear_us", round((loop.since_release() - jumped) * 1e6, 2))
    relocked = await wait_lock(loop)
    _, _, status = await status_of(loop)
    band = await loop.read(BAND)
    case.check("relocks after recalibration", relocked)
    if relocked:
        case.figure("relock_us", round((loop.since_release() - jumped) * 1e6, 2))
    case.check("sticky loss", status & LOSS, f"{status:#04x}")
    case.check("another band", band != first_band, f"{first_band} to {band}")


async def review_case3(dut, case, above, spread):
    """Target 0.85 of a step above or below band 8's VMID frequency, so the neighbour is nearer."""
    corner = load_corner()
    target = target_frequency(corner, spread=spread)
    middle = vmid_frequency(corner, 8)
    neighbour = vmid_frequency(corner, 7 if above else 9)
    shift = target - middle - 0.85 * (neighbour - middle)
    shifted = derive(corner, shift_hz=shift, name=f"band 8 at {'-' if above else '+'}0.85 step")
    expected = 7 if above else 9
    case.check("neighbour is the nearer band", nearest_band(shifted, target) == expected)

    loop = await start(dut, shifted, control=CONTROL_RESET | SPREAD if spread else None)
    locked = await wait_lock(loop)
    case.check("locks", locked)
    band = await loop.read(BAND)
    case.check("nearer band kept", band == expected, f"{band} against {expected}")
    check_search_codes(case, loop)
    since = loop.since_release()
    await loop.run(TRIANGLE + 1e-6)
    low, high = extremes(loop.record.time, loop.record.vtune, since, loop.since_release())
    case.figure("vtune_min_v", round(low, 4))
    case.figure("vtune_max_v", round(high, 4))
    case.check("VTUNE within the window over a triangle", corner.tune_low <= low and high <= corner.tune_high,
               f"{low:.4f} to {high:.4f}")
    case.check("LOCK held", lock_held(loop, since))


@bench_case
async def case3_above(dut, case):
    await review_case3(dut, case, True, False)


@bench_case
async def case3_below(dut, case):
    await review_case3(dut, case, False, False)


@bench_case
async def case3_above_spread(dut, case):
    await review_case3(dut, case, True, True)


@bench_case
async def case3_below_spread(dut, case):
    await review_case3(dut, case, False, True)


async def end_band(dut, case, number):
    """Target 0.4 step beyond an end band, which must still hold it."""
    corner = load_corner()
    target = target_frequency(corner)
    end = vmid_frequency(corner, number)
    inner = vmid_frequency(corner, 1 if number == 0 else 14)
    shift = target - end - 0.4 * (end - inner)
    shifted = derive(corner, shift_hz=shift, name=f"band {number} 0.4 step beyond")
    loop = await start(dut, shifted)
    locked = await wait_lock(loop)
    band = await loop.read(BAND)
    state, _, status = await status_of(loop)
    case.check("locks", locked and loop.since_release() <= LOCK_LIMIT)
    case.check("end band kept", band == number, f"{band}")
    check_search_codes(case, loop)
    case.check("no band fail", not status & BAND_FAIL, f"{status:#04x}")


@bench_case
async def end_band_top(dut, case):
    await end_band(dut, case, 0)


@bench_case
async def end_band_bottom(dut, case):
    await end_band(dut, case, 15)


# Lock detection. Each case locks with the band and the tail code forced, which skips both calibrations and
# band search and so reaches LOCK in about half the time of a start from reset. The phase monitor sits at
# MONITOR_WORST throughout.

class WindowLog:
    """Ones that the phase monitor gave in each count window, read as the window is judged."""

    def __init__(self):
        self.times = []
        self.ones = []

    def __call__(self, loop):
        if int(loop.dut.phase.judge.value):
            self.times.append(loop.since_release())
            self.ones.append(int(loop.dut.phase.ones_window.value))

    def between(self, start, end):
        return [ones for when, ones in zip(self.times, self.ones) if start <= when <= end]


def locked_target(corner, integer, spread=False):
    return icp.COUNT_MODULUS * corner.f_ref if integer else target_frequency(corner, spread=spread)


def triangle(share):
    """0 at whole numbers, 1 half-way between"""
    return 1 - abs(2 * (share % 1.0) - 1)


async def start_locked(dut, case, integer=False, spread=False):
    """Lock with the band nearest the target and its first trip code forced. Returns the loop and its window
    log, the loop None when it did not lock."""
    corner = load_corner()
    band = nearest_band(corner, locked_target(corner, integer, spread))
    control = CONTROL_RESET & ~FRACTIONAL if integer else CONTROL_RESET | SPREAD if spread else None
    loop = await start(dut, corner, control=control, **MONITOR_WORST)
    log = WindowLog()
    loop.hooks.append(log)
    await loop.write(BAND, band)
    await loop.write(CODE, first_trip(corner, band))
    await loop.write(OVERRIDE, 3)
    locked = await wait_lock(loop)
    case.check("locks first", locked)
    if not locked:
        return None, log
    closed = [when for when, _, values in loop.changes if when is not None and values["FORCE"] == 0]
    case.figure("lock_flag_us", round(loop.since_release() * 1e6, 2))
    if closed:
        case.figure("lock_after_close_us", round((loop.since_release() - closed[0]) * 1e6, 2))
    return loop, log


async def clears(case, loop, limit):
    """Wait for LOCK to clear after an error starts now; check the time and the sticky loss."""
    began = loop.since_release()
    cleared = await wait_unlock(loop, 3 * limit)
    case.check("LOCK clears", cleared)
    if not cleared:
        return False
    took = loop.since_release() - began
    case.figure("clear_us", round(took * 1e6, 2))
    case.check(f"within {limit * 1e6:g} us", took <= limit, f"{took * 1e6:.2f} us")
    _, _, status = await status_of(loop)
    case.check("sticky loss", status & LOSS, f"{status:#04x}")
    return True


async def stays_low(case, loop, span):
    since = loop.since_release()
    await loop.run(span)
    times = [when for when in loop.record.time if when >= since]
    flags = loop.record.lock[len(loop.record.lock) - len(times):]
    case.check(f"LOCK low for {span * 1e6:g} us after", first_high(times, flags) is None)


async def steady_error(dut, case, integer, ppm):
    """Hold the output ppm above the locked frequency, as an oscillator with VTUNE on a rail."""
    loop, _ = await start_locked(dut, case, integer=integer)
    if loop is None:
        return
    await loop.run(2e-6)
    loop.plant.set_frozen(locked_target(loop.plant.corner, integer) * (1 + ppm * 1e-6))
    await clears(case, loop, CLEAR_LIMIT)


@bench_case
async def loss_200ppm(dut, case):
    await steady_error(dut, case, False, 200)


@bench_case
async def loss_200ppm_integer(dut, case):
    await steady_error(dut, case, True, 200)


@bench_case
async def loss_1000ppm(dut, case):
    await steady_error(dut, case, False, 1000)


@bench_case
async def loss_1000ppm_integer(dut, case):
    await steady_error(dut, case, True, 1000)


@bench_case
async def frozen_spread(dut, case):
    # Oscillator frozen at 2.400 GHz while the divider sweeps the spread
    loop, _ = await start_locked(dut, case, spread=True)
    if loop is None:
        return
    await loop.run(2e-6)
    loop.plant.set_frozen(icp.COUNT_MODULUS * loop.plant.corner.f_ref)
    if await clears(case, loop, TRIANGLE):
        await stays_low(case, loop, RELOCK_WATCH)


@bench_case
async def frozen_sweep_integer(dut, case):
    # Integer mode has no spread, and an oscillator frozen at 2.400 GHz is in lock there. The nearest case
    # sweeps the frozen oscillator down 4,460 ppm and back at the spread's rate, which gives the phase
    # detector the same frequency error as the fractional case.
    loop, _ = await start_locked(dut, case, integer=True)
    if loop is None:
        return
    corner = loop.plant.corner
    began = loop.since_release()

    def sweep(closed_loop):
        share = triangle((closed_loop.since_release() - began) / TRIANGLE)
        closed_loop.plant.set_frozen(icp.COUNT_MODULUS * corner.f_ref * (1 - SPREAD_PPM * 1e-6 * share))

    loop.hooks.append(sweep)
    if await clears(case, loop, TRIANGLE):
        await stays_low(case, loop, RELOCK_WATCH)


async def held(case, loop, log, expected):
    """Run two triangle periods and check that LOCK holds; give the phase monitor's windows."""
    since = loop.since_release()
    await loop.run(2 * TRIANGLE + 1e-6)
    ones = log.between(since, loop.since_release())
    changes = [abs(later - earlier) for earlier, later in zip(ones, ones[1:])]
    lead = loop.record.mean_lead(since, loop.since_release())
    judged = [when for when in log.times if when >= since]
    case.figure("lead_ns", round(lead * 1e9, 4))
    case.figure("windows", len(ones))
    if len(judged) > 1:
        case.figure("window_us", round((judged[-1] - judged[0]) / (len(judged) - 1) * 1e6, 3))
    if ones:
        case.figure("ones", f"{min(ones)} to {max(ones)} against {expected}")
    if changes:
        case.figure("largest_change", max(changes))
    _, _, status = await status_of(loop)
    case.check("LOCK held over two triangle periods", lock_held(loop, since))
    case.check("no sticky bit", status == LOCK_BIT, f"{status:#04x}")


@bench_case
async def hold_spread(dut, case):
    loop, log = await start_locked(dut, case, spread=True)
    if loop is not None:
        await held(case, loop, log, 320)


@bench_case
async def hold_sweep_integer(dut, case):
    # Integer mode has no spread. The nearest case moves the oscillator's own curve by the spread's
    # 4,460 ppm triangle, centred, at its rate, which the loop must follow as it follows the spread.
    loop, log = await start_locked(dut, case, integer=True)
    if loop is None:
        return
    corner = loop.plant.corner
    began = loop.since_release()

    def sweep(closed_loop):
        share = triangle((closed_loop.since_release() - began) / TRIANGLE + 0.25)
        closed_loop.plant.set_frequency_shift(icp.COUNT_MODULUS * corner.f_ref * SPREAD_PPM * 1e-6 * (0.5 - share))

    loop.hooks.append(sweep)
    await held(case, loop, log, 256)


@bench_case
async def power_down(dut, case):
    corner = load_corner()
    loop = await start(dut, corner)
    expected_band = nearest_band(corner, target_frequency(corner))
    await loop.run(0.1e-6)
    case.check("PD released at start", int(dut.PD.value) == 0)
    case.check("locks first", await wait_lock(loop))
    await loop.run(5e-6)

    # Check every output at each falling edge of REFCLK from here on
    unknown = []

    def watch(closed_loop):
        values = outputs_at_reset(closed_loop.dut)
        if isinstance(values, str):
            unknown.append((round(closed_loop.since_release() * 1e6, 3), values))

    loop.hooks.append(watch)

    # Enter power-down while locked
    await loop.write(CONTROL, CONTROL_RESET | POWER_DOWN)
    entered = loop.since_release()
    await loop.run(0.1e-6)
    held = []

    def hold(closed_loop):
        values = outputs_at_reset(closed_loop.dut)
        if not isinstance(values, str):
            held.append({name: values[name] for name in POWER_DOWN_VALUES})

    loop.hooks.append(hold)
    await loop.run(POWER_DOWN_HOLD)
    loop.hooks.remove(hold)
    state, _, status = await status_of(loop)
    control = await loop.read(CONTROL)
    wrong = [values for values in held if values != POWER_DOWN_VALUES]
    case.check("controls at their power-down values", held and not wrong, f"{wrong[:1]}")
    case.check("state idle", state == "idle", state)
    case.check("power-down bit read back", control == CONTROL_RESET | POWER_DOWN, f"{control:#04x}")
    case.check("no CLKDIV while powered down", not loop.awake())

    # Leave it, and expect the whole sequence again
    loop.entries = {}
    await loop.write(CONTROL, CONTROL_RESET)
    left = loop.since_release()
    relocked = await wait_lock(loop)
    band = await loop.read(BAND)
    case.check("PD released", int(dut.PD.value) == 0)
    case.check("relocks within 100 us", relocked and loop.since_release() - left <= LOCK_LIMIT)
    if relocked:
        case.figure("relock_us", round((loop.since_release() - left) * 1e6, 2))
    order = [name for name in ("bias", "amp_first", "search", "bracket", "amp_final", "settle", "locked")
             if name in loop.entries]
    case.check("sequence ran from the bias wait", len(order) == 7, f"{order}")
    if "amp_first" in loop.entries:
        case.figure("amp_first_after_us", round((loop.entries["amp_first"] - left) * 1e6, 2))
        case.check("calibration starts after the wake-up", loop.entries["amp_first"] - left >= WAKE_S)
    case.check("nearest band", band == expected_band, f"{band} against {expected_band}")
    case.check("every output defined", not unknown, f"{unknown[:3]}")
    case.figure("power_down_us", round((left - entered) * 1e6, 2))


# Activity record for the flow bench, not one of the counted cases. The bench's own dump module records
# from ACTIVITY_SETTLE after LOCK rises for ACTIVITY_SPAN; this case only runs the loop that long.

@bench_case
async def activity(dut, case):
    corner = load_corner()
    loop = await start(dut, corner, control=CONTROL_RESET | SPREAD, states=False)
    locked = await wait_lock(loop)
    case.check("locks", locked)
    since = loop.since_release()
    await loop.run(ACTIVITY_SETTLE + ACTIVITY_SPAN + ACTIVITY_MARGIN)
    case.check("LOCK held over the record", lock_held(loop, since))
    case.figure("lock_us", round(since * 1e6, 3))
    case.figure("record_us", round(ACTIVITY_SPAN * 1e6, 3))
    case.figure("triangle_us", round(TRIANGLE * 1e6, 3))


CASES = [
    "normal_lock", "no_band_above", "no_band_below", "amp_fail", "ref_stop", "div_stop_reset", "reset_mid",
    "write_locked", "refused_write", "integer_mode", "overrides", "tracking_cool", "tracking_heat", "freq_jump",
    "case3_above", "case3_below", "case3_above_spread", "case3_below_spread", "end_band_top", "end_band_bottom",
    "loss_200ppm", "loss_200ppm_integer", "loss_1000ppm", "loss_1000ppm_integer", "frozen_spread",
    "frozen_sweep_integer", "hold_spread", "hold_sweep_integer", "power_down",
]
