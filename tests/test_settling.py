"""Phase step settling tests"""

import numpy as np
import pytest

from snorel import settling

PERIOD = 10e-9


def tail(cycles=600, step=200e-12, level=-1e-12, tau=60.0, amplitude=-60e-12):
    """A step that falls to level and approaches it again from below with time constant tau cycles."""
    k = np.arange(cycles)
    errors = level + amplitude * np.exp(-k / tau) * (1 - np.exp(-k / 10.0))
    errors += (step - level) * np.exp(-k / 12.0)
    return errors


# Drift

@pytest.mark.parametrize("slope, ppm", [(-0.05e-12, 5.0), (0.02e-12, -2.0), (0.0, 0.0)])
def test_drift_has_its_size_and_sign(slope, ppm):
    errors = 30e-12 + slope * np.arange(20)
    assert settling.drift_ppm(errors, PERIOD) == pytest.approx(ppm, abs=1e-9)


def test_drift_scales_with_the_period():
    errors = -0.04e-12 * np.arange(20)
    assert settling.drift_ppm(errors, 2 * PERIOD) == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12], [1e-12, np.nan, 2e-12, 3e-12], [[1e-12, 2e-12, 3e-12]], None])
def test_drift_fails_on_short_or_garbled_input(errors):
    with pytest.raises(ValueError):
        settling.drift_ppm(errors, PERIOD)


# Settling times

def test_settle_time_counts_to_the_first_edge_that_stays_inside():
    errors = -30e-12 + 230e-12 * np.exp(-np.arange(200) / 10.0)
    # 230 exp(-k/10) > 20 up to k = 24, and > 4 up to k = 40
    assert settling.settle_time(errors, 20e-12, -30e-12, PERIOD) == pytest.approx(25 * PERIOD)
    assert settling.settle_time(errors, 4e-12, -30e-12, PERIOD) == pytest.approx(41 * PERIOD)
    assert settling.settle_time(np.full(40, 5e-12), 1e-12, 5e-12, PERIOD) == 0.0


def test_settle_time_sees_a_late_excursion_either_side():
    errors = np.zeros(100)
    errors[70] = 5e-12
    assert settling.settle_time(errors, 4e-12, 0.0, PERIOD) == pytest.approx(71 * PERIOD)
    assert settling.settle_time(-errors, 4e-12, 0.0, PERIOD) == pytest.approx(71 * PERIOD)


def test_settle_time_is_none_when_the_end_is_outside():
    errors = np.zeros(50)
    errors[-1] = 10e-12
    assert settling.settle_time(errors, 4e-12, 0.0, PERIOD) is None


@pytest.mark.parametrize("band", [0.0, -1e-12, float("nan")])
def test_settle_time_fails_on_a_bad_band(band):
    with pytest.raises(ValueError):
        settling.settle_time(np.zeros(10), band, 0.0, PERIOD)


# Judging a window

def test_a_settled_tail_passes_with_its_figures():
    errors = tail()
    result = settling.judge(errors, 20, PERIOD)
    assert result.settled
    assert result.level_s == pytest.approx(-1e-12, abs=0.01e-12)
    assert result.step_s == pytest.approx(201e-12, abs=0.01e-12)
    assert abs(result.drift_ppm) < 0.01
    assert result.wide_s is not None and result.share_s is not None
    assert result.wide_s < result.share_s


def test_the_tail_of_an_unsettled_loop_fails_on_its_drift():
    # 20 ps that decays with 55 cycles drifts by about 36 ppm at the window's centre
    k = np.arange(160)
    errors = -1e-12 - 20e-12 * np.exp(-(k - 149.5) / 55.0)
    errors[0] = 200e-12
    result = settling.judge(errors, 20, PERIOD)
    assert not result.settled
    assert result.drift_ppm == pytest.approx(-1e6 * 20e-12 / 55 / PERIOD, rel=0.1)


def test_a_slow_drift_alone_fails_and_a_smaller_one_passes():
    k = np.arange(100)
    errors = 0.025e-12 * k
    errors[0] = 200e-12
    assert not settling.judge(errors, 20, PERIOD).settled
    errors[1:] = 0.015e-12 * k[1:]
    assert settling.judge(errors, 20, PERIOD).settled


def test_a_spread_beyond_two_percent_fails_without_drift():
    errors = np.zeros(60)
    errors[0] = 200e-12
    errors[45:] = 4.5e-12 * np.array([1, -1] * 7 + [1])
    result = settling.judge(errors, 20, PERIOD)
    assert not result.settled
    assert result.spread_s > 0.02 * abs(result.step_s)
    assert abs(result.drift_ppm) < 2


def test_a_negative_step_is_judged_by_its_size():
    errors = -tail()
    result = settling.judge(errors, 20, PERIOD)
    assert result.settled and result.step_s < 0


@pytest.mark.parametrize("errors, window", [
    (np.zeros(30), 20), (np.ones(10), 20), (np.ones((30, 2)), 20), (tail(), 2), (tail(), 20.0), (tail(), True),
    (np.where(np.arange(600) == 300, np.inf, tail()), 20),
])
def test_bad_runs_fail(errors, window):
    with pytest.raises(ValueError):
        settling.judge(errors, window, PERIOD)


# Run length from a model

def test_settled_count_is_where_the_last_window_first_stays_settled():
    errors = tail()
    count = settling.settled_count(errors, 20, PERIOD)
    assert settling.judge(errors[:count], 20, PERIOD).settled
    assert not settling.judge(errors[:count - 1], 20, PERIOD).settled
    assert all(settling.judge(errors[:n], 20, PERIOD).settled for n in range(count, errors.size + 1, 7))


def test_settled_count_of_a_known_tail():
    # The drift of -60 exp(-k/60) ps over a 20-cycle window falls below 2 ppm (0.02 ps a cycle)
    # once its centre passes 60 ln(50) = 235 cycles, so the window ends near 245.
    count = settling.settled_count(tail(), 20, PERIOD)
    assert 235 <= count <= 255


def test_a_tighter_margin_runs_longer_and_a_looser_one_is_refused():
    errors = tail()
    plain = settling.choose_cycles(errors, 20, PERIOD, 1.0)
    tight = settling.choose_cycles(errors, 20, PERIOD, 0.5)
    # Half the drift takes 60 ln 2 = 42 cycles more
    assert tight - plain == pytest.approx(42, abs=3)
    with pytest.raises(ValueError, match="loosen"):
        settling.choose_cycles(errors, 20, PERIOD, 1.5)


def test_a_model_that_never_settles_fails():
    with pytest.raises(ValueError, match="not settled"):
        settling.settled_count(tail(cycles=150), 20, PERIOD)


# Printing

def test_figures_leave_out_a_time_never_reached():
    errors = np.zeros(40)
    errors[0] = 200e-12
    errors[-1] = 30e-12
    values = settling.figures(settling.judge(errors, 20, PERIOD))
    assert values["settled"] == 0
    assert "settle_20ps_us" not in values and "settle_2pct_us" not in values
    values = settling.figures(settling.judge(tail(), 20, PERIOD))
    assert values["settled"] == 1 and values["settle_2pct_us"] > values["settle_20ps_us"] > 0


def test_describe_names_the_criterion():
    text = settling.describe(settling.judge(tail(), 20, PERIOD))
    assert text.startswith("settled over the last 20 cycles")
    assert "2 % of the +201.0 ps step" in text and "against 2 ppm" in text
