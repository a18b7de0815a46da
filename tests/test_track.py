"""Swing tracking rule tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from snorel import track
from snorel.corner import Corner

RULE = dict(period=32, low=3, trial_count=16, wait=12, backoff_top=5, scatter=90)
ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "corner_tt.json"


def comparator(trip):
    """A synthetic comparator: high at and above the trip code."""
    return lambda code: code >= trip


# Constants from the RTL

def test_constants_of_the_project_package():
    assert track.rtl_constants() == {"CODE_WAIT": 12, "TRACK_PERIOD": 32, "TRACK_LOW": 3, "TRACK_TRIAL": 16,
                                     "TRACK_BACKOFF": 5, "TRACK_SEED": 90}


def test_constants_skip_comments_and_read_sized_literals(cases):
    assert track.rtl_constants(cases / "track_pkg_good.sv")["TRACK_PERIOD"] == 32


@pytest.mark.parametrize("name, message", [
    ("track_pkg_missing.sv", "no declaration of TRACK_LOW"),
    ("track_pkg_garbled.sv", "garbled declaration of TRACK_TRIAL"),
    ("track_pkg_twice.sv", "TRACK_PERIOD is declared twice"),
    ("no_such_package.sv", "cannot read"),
])
def test_a_missing_or_garbled_package_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        track.rtl_constants(cases / name)


# The rule, sample by sample

def test_cooling_steps_down_by_kept_trials_until_one_is_refused():
    # Trip at 90, start at 100: 16 high samples (512 cycles), then ten kept trials, the first confirmed
    # 12 cycles after its step and each later one a period plus 12 cycles after the last, then the
    # trial at 89 refused and the code put back
    tracker = track.Tracker(code=100, **RULE)
    history = track.settle(tracker, comparator(90))
    assert tracker.code == 90
    assert tracker.cycles == 16 * 32 + 12 + 10 * (32 + 12)
    assert len(history) == 16 + 1 + 10 * 2
    assert history[15] == (512, 100, True, 99)
    assert history[-1] == (tracker.cycles, 89, False, 90)
    assert [code for _, code, _, _ in history].count(100) == 16


def test_heating_steps_up_after_three_lows_and_refuses_the_trial_below():
    # Trip at 110, start at 100: ten steps of three low samples, then 16 high samples at 110 and a
    # refused trial at 109
    tracker = track.Tracker(code=100, **RULE)
    history = track.settle(tracker, comparator(110))
    assert tracker.code == 110
    assert tracker.cycles == 10 * 3 * 32 + 16 * 32 + 12
    assert len(history) == 10 * 3 + 16 + 1
    assert history[2] == (96, 100, False, 101)
    assert history[-1][1:] == (109, False, 110)


def test_settled_code_is_the_first_that_trips_from_either_side():
    for start in (60, 140):
        tracker = track.Tracker(code=start, **RULE)
        track.settle(tracker, comparator(97))
        assert tracker.code == 97


def test_a_high_sample_restarts_the_low_count_and_a_low_one_the_high_count():
    tracker = track.Tracker(code=100, **RULE)
    codes = [tracker.sample(high) for high in (False, False, True, False, False)]
    assert codes == [100] * 5
    assert tracker.sample(False) == 101
    for _ in range(15):
        assert tracker.sample(True) == 101
    assert tracker.sample(False) == 101
    for _ in range(15):
        tracker.sample(True)
    assert not tracker.trial
    assert tracker.sample(True) == 100 and tracker.trial
    assert tracker.next_wait() == 12


def test_a_kept_trial_tries_the_next_code_one_period_later():
    tracker = track.Tracker(code=50, **RULE)
    for _ in range(16):
        tracker.sample(True)
    assert tracker.code == 49
    assert tracker.sample(True) == 49 and tracker.next_wait() == 32
    assert tracker.sample(True) == 48 and tracker.trial


def test_the_code_stays_within_the_dac():
    top = track.Tracker(code=255, **RULE)
    for _ in range(9):
        assert top.sample(False) == 255
    bottom = track.Tracker(code=0, **RULE)
    for _ in range(40):
        assert bottom.sample(True) == 0
    assert not bottom.trial


def test_the_rule_from_the_rtl_package():
    tracker = track.Tracker.from_rtl(120)
    assert (tracker.period, tracker.low, tracker.trial_count, tracker.wait) == (32, 3, 16, 12)
    assert (tracker.backoff_top, tracker.scatter) == (5, 90)


def test_a_comparator_that_never_settles_fails_by_sample_count():
    # An inverted comparator (high below the trip) walks the code away and never refuses a trial
    with pytest.raises(RuntimeError, match="did not settle in 500 samples"):
        track.settle(track.Tracker(code=100, **RULE), lambda code: code < 90, limit=500)


def test_settle_asks_once_a_code():
    asked = []

    def decide(code):
        asked.append(code)
        return code >= 98

    track.settle(track.Tracker(code=100, **RULE), decide)
    assert asked == [100, 99, 98, 97]


@pytest.mark.parametrize("value", [1, 0, None, "high"])
def test_a_decision_that_is_not_true_or_false_fails(value):
    with pytest.raises(ValueError):
        track.Tracker(code=100, **RULE).sample(value)
    with pytest.raises(ValueError):
        track.settle(track.Tracker(code=100, **RULE), lambda code: value)


@pytest.mark.parametrize("change", [dict(code=256), dict(code=-1), dict(code=1.5), dict(period=0),
                                    dict(wait=32), dict(low=True), dict(backoff_top=8), dict(scatter=0),
                                    dict(scatter=128)])
def test_bad_settings_fail(change):
    with pytest.raises(ValueError):
        track.Tracker(**({"code": 100} | RULE | change))


# Trials at a steady temperature

def trial_starts(tracker, decide, trials):
    """REFCLK cycles at which each of a number of trials stepped the code down."""
    starts = []
    while len(starts) < trials:
        before = tracker.trial
        tracker.sample(decide(tracker.code))
        if tracker.trial and not before:
            starts.append(tracker.cycles)
    return starts


def test_the_lfsr_runs_through_all_127_states():
    value, seen = 90, []
    for _ in range(127):
        seen.append(value)
        value = track.next_scatter(value)
    assert value == 90 and len(set(seen)) == 127 and 0 not in seen
    assert track.next_scatter(90) == 53
    assert track.next_scatter(0x40) == 1


def test_each_refused_trial_doubles_the_wait_up_to_the_top():
    # Settled at its trip: every trial is refused, and the gaps grow 16, 32, 64, 128, 256 periods, then
    # 512 periods and the LFSR's count
    tracker = track.Tracker(code=90, **RULE)
    starts = trial_starts(tracker, lambda code: code >= 90, 9)
    gaps = [later - earlier for earlier, later in zip(starts, starts[1:])]
    assert starts[0] == 16 * 32
    assert gaps[:4] == [12 + 32 * 32, 12 + 64 * 32, 12 + 128 * 32, 12 + 256 * 32]
    for gap in gaps[4:]:
        assert 12 + 512 * 32 < gap <= 12 + (512 + 127) * 32
    assert min(gaps[4:]) >= track.trial_spacing(track.rtl_constants())
    assert tracker.code == 89 and tracker.trial and tracker.backoff == 5


def test_steady_trials_come_at_no_fixed_rate():
    tracker = track.Tracker(code=90, **RULE)
    starts = trial_starts(tracker, lambda code: code >= 90, 40)
    gaps = [later - earlier for earlier, later in zip(starts, starts[1:])][5:]
    assert len(set(gaps)) > 20
    assert all(gap % 32 == 12 for gap in gaps)


def test_gaps_follow_the_lfsr():
    tracker = track.Tracker(code=90, **RULE)
    starts = trial_starts(tracker, lambda code: code >= 90, 9)
    gaps = [later - earlier for earlier, later in zip(starts, starts[1:])]

    # The LFSR steps at each trial, and the wait after the fifth refusal takes its fifth state
    value = 90
    for _ in range(5):
        value = track.next_scatter(value)
    expected = []
    for _ in range(4):
        expected.append(12 + (512 + value) * 32)
        value = track.next_scatter(value)
    assert gaps[4:] == expected


def test_a_kept_trial_brings_the_short_wait_back():
    tracker = track.Tracker(code=90, **RULE)
    trial_starts(tracker, lambda code: code >= 90, 7)
    assert tracker.backoff == 5

    # Cooled: the code below now trips, so the next trial is kept and the one after comes a period later
    starts = trial_starts(tracker, lambda code: code >= 85, 3)
    assert tracker.backoff == 0
    assert starts[2] - starts[1] == 12 + 32


def test_heating_steps_up_without_a_trial_and_keeps_the_long_wait():
    tracker = track.Tracker(code=90, **RULE)
    trial_starts(tracker, lambda code: code >= 90, 7)
    assert tracker.sample(False) == 90
    for _ in range(3):
        tracker.sample(False)
    assert tracker.code == 91 and tracker.backoff == 5


# Sideband of the trials

def test_square_wave_first_line_known_answer():
    # 1 kHz for half of each 10 us: the first line is 1 kHz x 0.5 x sinc(0.5) / 100 kHz, the second none
    offsets, levels = track.pulse_sidebands(1e3, 5e-6, 10e-6, 350e3)
    assert offsets[:3] == pytest.approx([100e3, 200e3, 300e3])
    assert levels[0] == pytest.approx(20 * math.log10(1e3 * 0.5 * (2 / math.pi) / 100e3), abs=1e-9)
    assert levels[0] == pytest.approx(-49.94, abs=0.01)
    assert levels[1] < -200
    assert levels[2] == pytest.approx(levels[0] - 20 * math.log10(9), abs=1e-9)


def test_lines_match_the_phase_waveform():
    # The phase of a 120 ns, 100 kHz pulse train every 16.4 us, sampled and transformed
    interval, duration, pushing = 16.4e-6, 120e-9, 100e3
    points = 16400
    step = interval / points
    frequency = np.where(np.arange(points) * step < duration, pushing, 0.0)

    # The mean frequency only moves the carrier, so it is left out of the phase
    phase = 2 * np.pi * np.cumsum(frequency - np.mean(frequency)) * step
    phase -= np.mean(phase)
    spectrum = np.abs(np.fft.rfft(phase)) / points
    _, levels = track.pulse_sidebands(pushing, duration, interval, 3e6)
    for k in (1, 2, 5, 30):
        assert 20 * np.log10(spectrum[k]) == pytest.approx(levels[k - 1], abs=0.05)


def test_lines_scale_with_pushing_and_interval():
    _, base = track.pulse_sidebands(100e3, 120e-9, 20e-6, 1e6)
    _, double = track.pulse_sidebands(200e3, 120e-9, 20e-6, 1e6)
    _, sparse = track.pulse_sidebands(-100e3, 120e-9, 40e-6, 1e6)
    assert double[0] - base[0] == pytest.approx(6.0206, abs=1e-3)
    assert sparse[1] - base[0] == pytest.approx(-6.0206, abs=0.01)


def test_the_loop_takes_out_the_low_lines():
    corner = Corner.from_json(RECORD)
    gain = track.error_gain(corner, 8)
    assert abs(gain(1e3)) < 1e-3
    assert abs(gain(30e6)) == pytest.approx(1, abs=0.05)
    offsets, free = track.pulse_sidebands(100e3, 120e-9, 164e-6, 50e6)
    _, locked = track.pulse_sidebands(100e3, 120e-9, 164e-6, 50e6, gain)
    assert np.all(locked[offsets < 100e3] < free[offsets < 100e3] - 20)


def test_steady_trials_spur_far_below_the_old_rule():
    # The old rule tried the code below every 16 periods, 195 kHz
    corner = Corner.from_json(RECORD)
    constants = track.rtl_constants()
    level, offset = track.pushing_spur(corner, 8, 100e3)
    old, old_offset = track.pushing_spur(corner, 8, 100e3, constants | {"TRACK_BACKOFF": 0})
    assert level == pytest.approx(-78.1, abs=0.5) and 0.2e6 < offset < 2e6
    assert old == pytest.approx(-48.2, abs=0.5) and old_offset == pytest.approx(3 / (5.12e-6 + 120e-9), rel=1e-6)
    assert track.pushing_spur(corner, 8, -100e3)[0] == level


@pytest.mark.parametrize("arguments, message", [
    ((100e3, 120e-9, 120e-9, 1e6), "shorter than"),
    ((100e3, 0.0, 1e-6, 1e6), "shorter than"),
    ((0.0, 120e-9, 1e-6, 1e6), "no sideband"),
    ((100e3, 120e-9, 1e-6, 0.5e6), "no line"),
    ((math.nan, 120e-9, 1e-6, 1e6), "finite"),
    ((100e3, None, 1e-6, 1e6), "finite"),
])
def test_bad_trains_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        track.pulse_sidebands(*arguments)


# Bench blocks' pushing and tracking spur

def corner_bench():
    spec = importlib.util.spec_from_file_location("corner_bench", ROOT / "bench" / "corner.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def calibration(bench, band, trip, frequencies):
    phase = bench.mb.Phase(trip, 0.0, 1.0, frequencies[trip], 0.5, 0.9, [True], 0.0, {})
    steps = {code: code >= trip for code in frequencies}
    return bench.mb.Calibration(band, trip, phase, set(), steps, {code: 0.5 for code in frequencies}, [trip, trip - 1],
                                dict(frequencies))


def test_pushing_is_the_trip_code_less_the_one_below():
    bench = corner_bench()
    assert bench.pushing(calibration(bench, 8, 120, {119: 2.4001e9, 120: 2.4e9, 125: 2.3995e9})) == \
        pytest.approx(-100e3)
    assert bench.pushing(calibration(bench, 8, 120, {119: 2.3999e9, 120: 2.4e9})) == pytest.approx(100e3)
    with pytest.raises(ValueError, match="no runs at codes 119 and 120"):
        bench.pushing(calibration(bench, 8, 120, {118: 2.4002e9, 120: 2.4e9}))


def test_tracking_spur_figures_of_every_band():
    bench = corner_bench()
    corner = Corner.from_json(RECORD)
    oscillator = bench.OscillatorResult(0.9, 0.4, 1.4)
    for band in range(16):
        step = 100e3 if band == 3 else 50e3
        oscillator.calibrations[band] = calibration(bench, band, 120, {119: 2.4e9 - step, 120: 2.4e9})
    figures = bench.Figures()
    bench.tracking_spur_figures(figures, oscillator, corner)
    assert figures.values["pushing_khz"] == pytest.approx([100.0 if band == 3 else 50.0 for band in range(16)])
    levels = figures.values["tracking_spur_dbc"]
    assert len(levels) == 16
    assert levels[3] == pytest.approx(track.pushing_spur(corner, 3, 100e3)[0])
    assert levels[3] - levels[2] == pytest.approx(6.0, abs=1.0)
