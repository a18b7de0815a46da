"""Loop run figure tests"""

import numpy as np
import pytest

from snorel import agree

PERIOD = 10e-9


def decaying_step(cycles=120, step=200e-12, final=-3e-12, tau=25.0):
    k = np.arange(cycles)
    return final + (step - final) * np.exp(-k / tau) * np.cos(k / 40)


# Step agreement

def test_same_response_agrees_exactly():
    run = decaying_step()
    assert agree.step_error_pct(run, run.copy()) == 0.0


def test_twice_the_response_both_ways_round():
    run = decaying_step(final=0.0)
    assert agree.step_error_pct(run, 2 * run) == pytest.approx(100.0, rel=1e-9)
    assert agree.step_error_pct(2 * run, run) == pytest.approx(50.0, rel=1e-9)


def test_an_offset_alone_costs_nothing():
    run = decaying_step()
    assert agree.step_error_pct(run, run + 7e-12) == pytest.approx(0.0, abs=1e-9)


def test_opposite_sign_is_two_steps_apart():
    run = decaying_step(final=0.0)
    assert agree.step_error_pct(run, -run) == pytest.approx(200.0, rel=1e-9)


def test_known_gap_at_one_cycle():
    run = decaying_step(final=0.0, tau=10.0)
    model = run.copy()
    model[3] += 0.15 * run[0]
    assert agree.step_error_pct(run, model) == pytest.approx(15.0, rel=1e-4)


def test_unequal_lengths_compare_the_shorter_span():
    # Less their finals these are 9 5 2 1 0... and 6 3 1 0..., so the gaps are 3 2 1 1 0...
    run = [10, 6, 3, 2] + [1] * 8
    model = [5, 2, 0, -1] + [-1] * 4
    assert agree.step_error_pct(run, model) == pytest.approx(100 * 3 / 9, rel=1e-12)
    assert agree.step_error_pct(model, run) == pytest.approx(100 * 3 / 6, rel=1e-12)


@pytest.mark.parametrize("run, model", [
    ([], [1.0] * 10), ([1.0] * 10, []), ([1.0, 0.5], [1.0, 0.5]), (["a"] * 10, [1.0] * 10),
    ([1.0] * 9 + [float("nan")], [1.0] * 10), (np.ones((10, 2)), np.ones(10)), (None, [1.0] * 10),
    ([1.0] * 10, [1.0] * 10),
])
def test_bad_step_responses_fail(run, model):
    with pytest.raises(ValueError):
        agree.step_error_pct(run, model)


# Settling time

def approach(sign=1.0, tau=0.5e-6, start=1000.0, count=4001, stop=4e-6):
    times = np.linspace(0, stop, count)
    target = 2.4e9
    return target * (1 + sign * start * 1e-6 * np.exp(-times / tau)), times, target


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settles_at_tau_ln_ten(sign):
    values, times, target = approach(sign)
    assert agree.settle_time(values, times, target) == pytest.approx(0.5e-6 * np.log(10), abs=2e-10)


def test_tighter_window_takes_longer():
    values, times, target = approach()
    assert agree.settle_time(values, times, target, ppm=10) == pytest.approx(0.5e-6 * np.log(100), abs=2e-10)


def test_last_excursion_sets_the_time():
    values, times, target = approach()
    values[3000] = target * (1 + 150e-6)
    following = 1000 * np.exp(-times[3001] / 0.5e-6)
    expected = times[3000] + (times[3001] - times[3000]) * 50 / (150 - following)
    assert agree.settle_time(values, times, target) == pytest.approx(expected, rel=1e-9)


def test_record_inside_from_the_start():
    values, times, target = approach(start=50.0)
    assert agree.settle_time(values, times, target) == times[0]


def test_record_that_never_settles_fails():
    values, times, target = approach(tau=10e-6)
    with pytest.raises(ValueError, match="end of the record"):
        agree.settle_time(values, times, target)


@pytest.mark.parametrize("change", [
    lambda v, t, f: (v[:-1], t, f), lambda v, t, f: (v, t[::-1], f), lambda v, t, f: (v, t, -f),
    lambda v, t, f: (np.where(t > 1e-6, np.nan, v), t, f), lambda v, t, f: (v.astype(str), t, f),
    lambda v, t, f: ([], [], f),
])
def test_bad_settling_records_fail(change):
    with pytest.raises(ValueError):
        agree.settle_time(*change(*approach()))


# Spread

def triangle_record(depth_ppm=4460.0, rate=31.5e3, periods=2.3, noise_ppm=30.0, phase=0.37, spacing=40e-9,
                    jitter=False):
    generator = np.random.default_rng(7)
    times = 5e-6 + np.arange(0, periods / rate, spacing)
    if jitter:
        times = times + generator.uniform(0, 0.4 * spacing, times.size)
    top = 2.3999e9
    cycles = rate * times + phase
    sweep = 0.5 * (1 + (4 * np.abs(cycles - np.floor(cycles + 0.5)) - 1))
    values = top * (1 - depth_ppm * 1e-6 * sweep) * (1 + noise_ppm * 1e-6 * generator.standard_normal(times.size))
    return values, times


def test_triangle_with_noise():
    depth, rate = agree.spread_fit(*triangle_record())
    assert depth == pytest.approx(4460.0, rel=0.005)
    assert rate == pytest.approx(31.5e3, rel=0.001)


def test_twice_the_depth_and_twice_the_rate():
    depth, rate = agree.spread_fit(*triangle_record(depth_ppm=8920.0, rate=63e3, periods=4.6))
    assert depth == pytest.approx(8920.0, rel=0.005)
    assert rate == pytest.approx(63e3, rel=0.001)
    assert agree.spread_depth_ppm(*triangle_record(depth_ppm=2230.0)) == pytest.approx(2230.0, rel=0.01)
    assert agree.spread_rate_hz(*triangle_record(rate=15.75e3, periods=2.0)) == pytest.approx(15.75e3, rel=0.001)


def test_uneven_sampling_and_any_phase():
    depth, rate = agree.spread_fit(*triangle_record(phase=0.81, jitter=True))
    assert depth == pytest.approx(4460.0, rel=0.005)
    assert rate == pytest.approx(31.5e3, rel=0.001)


def test_record_of_one_period_fails():
    with pytest.raises(ValueError, match="sweep periods"):
        agree.spread_fit(*triangle_record(periods=1.0))


@pytest.mark.parametrize("change", [
    lambda v, t: (v[:-1], t), lambda v, t: (v, t[::-1]), lambda v, t: (-v, t), lambda v, t: (v[:20], t[:20]),
    lambda v, t: (np.where(t > 2e-5, np.inf, v), t), lambda v, t: (v.astype(str), t), lambda v, t: (None, t),
])
def test_bad_spread_records_fail(change):
    with pytest.raises(ValueError):
        agree.spread_fit(*change(*triangle_record()))
