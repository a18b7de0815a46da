"""Loop filter sizing tests"""

import numpy as np
import pytest

from snorel import filter as loop_filter

ICP = 200e-6
KVCO = 55e6
N = 24


def second_order(zeta=0.707, fn=0.5e6):
    """R1-C1 filter that makes a type-II loop of the given damping and natural frequency."""
    wn = 2 * np.pi * fn
    c1 = ICP * KVCO / (N * wn**2)
    r1 = 2 * zeta / (wn * c1)
    return loop_filter.Filter(r1, c1, 0.0)


# known answers

def test_second_order_bandwidth_and_crossover():
    loop = loop_filter.Loop(second_order(), ICP, KVCO, N, delay=False)
    assert loop.bandwidth() == pytest.approx(1.03e6, rel=0.01)
    assert loop.crossover() == pytest.approx(0.777e6, rel=0.01)


def test_bandwidth_is_not_the_crossover():
    loop = loop_filter.Loop(second_order(), ICP, KVCO, N, delay=False)
    assert loop.bandwidth() > 1.25 * loop.crossover()


def test_second_order_phase_margin():
    # Without delay the margin is atan(2 zeta wc / wn), with wc = 1.554 wn at zeta 0.707
    loop = loop_filter.Loop(second_order(), ICP, KVCO, N, delay=False)
    expected = np.degrees(np.arctan(2 * 0.707 * loop.crossover() / 0.5e6))
    assert loop.phase_margin() == pytest.approx(expected, abs=0.05)


def test_delay_costs_half_a_reference_period_of_phase():
    filter_values = second_order()
    plain = loop_filter.Loop(filter_values, ICP, KVCO, N, delay=False)
    delayed = loop_filter.Loop(filter_values, ICP, KVCO, N, delay=True)
    assert delayed.crossover() == pytest.approx(plain.crossover(), rel=1e-6)
    cost = 360 * plain.crossover() * 0.5 / loop_filter.F_REF
    assert plain.phase_margin() - delayed.phase_margin() == pytest.approx(cost, abs=0.01)


def test_pump_current_scales_the_loop_gain():
    filter_values = second_order()
    doubled = loop_filter.Loop(filter_values, 2 * ICP, KVCO, N)
    gained = loop_filter.Loop(filter_values, ICP, KVCO, N, gain=2.0)
    single = loop_filter.Loop(filter_values, ICP, KVCO, N)
    assert doubled.bandwidth() == pytest.approx(gained.bandwidth(), rel=1e-6)
    assert doubled.bandwidth() > 1.5 * single.bandwidth()


# sizing

def test_size_by_hand_equations():
    values = loop_filter.size(0.6e6, 15, ICP, KVCO, N, 2e-12)
    wc = 2 * np.pi * 0.6e6
    total = ICP * KVCO * 4 / (N * wc**2)
    assert values.c2 == pytest.approx(total / 16, rel=1e-9)
    assert values.c1 == pytest.approx(15 * total / 16, rel=1e-9)
    assert values.r1 == pytest.approx(4 / (wc * values.c1), rel=1e-9)
    assert values.r3 == pytest.approx(1 / (10 * wc * 2e-12), rel=1e-9)
    assert values.c1 == pytest.approx(120.9e-12, rel=0.005)
    assert values.r1 == pytest.approx(8.77e3, rel=0.005)


def test_plan_values_meet_the_bandwidth_window():
    plan = loop_filter.Filter(8.8e3, 120e-12, 8e-12, 13e3, 2e-12)
    rows = loop_filter.spread(plan, ICP, KVCO, N, (0.7, 1.0, 1.4))
    low, high, margin = loop_filter.worst(rows)
    assert 0.7e6 <= low < 0.75e6
    assert 1.35e6 < high <= 1.4e6
    assert 48 < margin < 50


def test_drawn_values_give_one_megahertz_at_the_measured_gain():
    loop = loop_filter.Loop(loop_filter.DRAWN, 100e-6, 144e6, N)
    assert loop.bandwidth() == pytest.approx(1.0e6, rel=0.02)
    assert loop.phase_margin() > 50


def test_size_for_bandwidth_hits_its_target():
    values = loop_filter.size_for_bandwidth(1.0e6, 15, ICP, KVCO, N, 2e-12)
    loop = loop_filter.Loop(values, ICP, KVCO, N)
    assert loop.bandwidth() == pytest.approx(1.0e6, rel=1e-3)


# worst of several

def test_worst_picks_the_same_in_both_orders():
    rows = [(0.7, 0.72e6, 53.6, 0.43e6), (1.4, 1.38e6, 49.2, 0.77e6)]
    assert loop_filter.worst(rows) == loop_filter.worst(rows[::-1]) == (0.72e6, 1.38e6, 49.2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        loop_filter.worst([])


# bad input

@pytest.mark.parametrize("value", [-8.8e3, 0.0, "abc", None, float("nan")])
def test_bad_resistor_fails(value):
    with pytest.raises(ValueError):
        loop_filter.Filter(value, 120e-12, 8e-12, 13e3, 2e-12)


def test_half_an_output_pole_fails():
    with pytest.raises(ValueError):
        loop_filter.Filter(8.8e3, 120e-12, 8e-12, 13e3, 0.0)


def test_loop_that_never_rolls_off_fails():
    # A pure resistor leaves a type-I loop with far too much gain to fall below -3 dB in band
    loop = loop_filter.Loop(loop_filter.Filter(1e9, 1.0, 0.0), ICP, KVCO, N, delay=False)
    with pytest.raises(ValueError):
        loop.bandwidth()
