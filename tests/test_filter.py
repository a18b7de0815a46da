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
    loaded = loop_filter.DRAWN.with_loads(loop_filter.PUMP_LOAD, loop_filter.VTUNE_LOAD)
    loop = loop_filter.Loop(loaded, 100e-6, 144e6, N)
    assert loop.bandwidth() == pytest.approx(1.0e6, rel=0.03)
    assert loop.phase_margin() > 53
    first = loop_filter.Loop(loaded.with_output(loop_filter.FIRST_R3, loaded.c3), 100e-6, 144e6, N)
    assert first.phase_margin() < loop.phase_margin() - 3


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


# loads on the pump node and VTUNE

def test_loads_sit_beside_c2_and_c3():
    s = 2j * np.pi * np.array([1e4, 3e5, 1e6, 5e6, 3e7])
    loaded = loop_filter.Filter(6.56e3, 165e-12, 11e-12, 13.6e3, 2e-12, pump_load=0.22e-12, vtune_load=0.73e-12)
    larger = loop_filter.Filter(6.56e3, 165e-12, 11.22e-12, 13.6e3, 2.73e-12)
    swapped = loop_filter.Filter(6.56e3, 165e-12, 11.73e-12, 13.6e3, 2.22e-12)
    assert np.allclose(loaded.transimpedance(s), larger.transimpedance(s), rtol=1e-12)
    assert not np.allclose(loaded.transimpedance(s), swapped.transimpedance(s), rtol=1e-3)
    assert (loaded.pump_node, loaded.tune_node) == pytest.approx((11.22e-12, 2.73e-12), rel=1e-12)


def test_vtune_load_without_r3_joins_the_pump_node():
    values = loop_filter.Filter(6.56e3, 165e-12, 11e-12, pump_load=0.2e-12, vtune_load=0.7e-12)
    assert values.pump_node == pytest.approx(11.9e-12, rel=1e-12)
    assert values.tune_node == 0.0


def test_output_pole_with_the_load():
    values = loop_filter.Filter(6.56e3, 165e-12, 11e-12, 13.6e3, 2e-12, vtune_load=0.73e-12)
    assert values.output_pole() == pytest.approx(1 / (2 * np.pi * 13.6e3 * 2.73e-12), rel=1e-12)
    assert values.output_pole() == pytest.approx(4.2868e6, rel=1e-4)
    assert loop_filter.output_resistor(0.5e6, 10, 2e-12, 0.5e-12) == pytest.approx(12.732e3, rel=1e-4)


def test_reference_attenuation_of_a_ten_megahertz_pole():
    r3 = 1 / (2 * np.pi * 10e6 * 2.5e-12)
    values = loop_filter.Filter(6.56e3, 165e-12, 11e-12, r3, 2e-12, vtune_load=0.5e-12)
    assert loop_filter.reference_attenuation(values) == pytest.approx(-10 * np.log10(101), abs=1e-9)


def test_sizing_counts_the_loads():
    plain = loop_filter.size(0.6e6, 15, ICP, KVCO, N, 2e-12)
    loaded = loop_filter.size(0.6e6, 15, ICP, KVCO, N, 2e-12, pump_load=0.2e-12, vtune_load=0.7e-12)
    assert loaded.c2 == pytest.approx(plain.c2 - 0.2e-12, rel=1e-9)
    assert (loaded.c1, loaded.r1) == pytest.approx((plain.c1, plain.r1), rel=1e-9)
    assert loaded.r3 * 2.7e-12 == pytest.approx(plain.r3 * 2e-12, rel=1e-9)
    assert loaded.output_pole() == pytest.approx(plain.output_pole(), rel=1e-9)


def test_loads_cost_the_drawn_filter_phase_margin():
    plain = loop_filter.Loop(loop_filter.DRAWN, 100e-6, 144e6, N)
    loaded = loop_filter.Loop(loop_filter.DRAWN.with_loads(0.22e-12, 0.73e-12), 100e-6, 144e6, N)
    assert loaded.phase_margin() < plain.phase_margin() - 1.5
    assert loop_filter.DRAWN.with_output(5e3, 2e-12).r3 == 5e3


@pytest.mark.parametrize("pump_load, vtune_load", [(-1e-15, 0.0), (0.0, float("nan")), ("0.2p", 0.0)])
def test_bad_loads_fail(pump_load, vtune_load):
    with pytest.raises(ValueError):
        loop_filter.Filter(6.56e3, 165e-12, 11e-12, 13.6e3, 2e-12, pump_load, vtune_load)


def test_pump_load_larger_than_c2_fails():
    with pytest.raises(ValueError, match="no room for C2"):
        loop_filter.size(0.6e6, 15, ICP, KVCO, N, 2e-12, pump_load=20e-12)
