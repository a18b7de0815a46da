"""Swing tracking rule tests"""

import pytest

from snorel import track

RULE = dict(period=32, low=3, trial_count=16, wait=12)


def comparator(trip):
    """A synthetic comparator: high at and above the trip code."""
    return lambda code: code >= trip


# Constants from the RTL

def test_constants_of_the_project_package():
    assert track.rtl_constants() == {"CODE_WAIT": 12, "TRACK_PERIOD": 32, "TRACK_LOW": 3, "TRACK_TRIAL": 16}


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
                                    dict(wait=32), dict(low=True)])
def test_bad_settings_fail(change):
    with pytest.raises(ValueError):
        track.Tracker(**({"code": 100} | RULE | change))
