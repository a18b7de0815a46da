"""Measurement tests"""

import numpy as np
import pytest

from snorel import measure

F_OSC = 2.4e9
F_REF = 100e6
STEPS = 50


def sine(frequency, cycles, delay, level_offset=0.0):
    """A unit sine sampled 50 times a cycle, rising through level_offset at delay."""
    t = np.arange(cycles * STEPS + 1) / (STEPS * frequency)
    return t, level_offset + np.sin(2 * np.pi * frequency * (t - delay))


def reference_edges(count=10, start=0.0):
    return start + np.arange(count) / F_REF


# Check crossings

def test_zero_crossings_of_a_sine():
    period = 1 / F_OSC
    delay = 0.37 * period / STEPS
    t, v = sine(F_OSC, 20, delay)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise.size == 20 and fall.size == 20
    assert np.allclose(rise, delay + np.arange(20) * period, rtol=0, atol=1e-4 * period)
    assert np.allclose(fall, delay + (np.arange(20) + 0.5) * period, rtol=0, atol=1e-4 * period)


def test_crossings_of_a_level_above_zero():
    period = 1 / F_OSC
    delay = 0.37 * period / STEPS
    t, v = sine(F_OSC, 10, delay)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert np.allclose(rise, delay + (np.arange(10) + 1 / 12) * period, rtol=0, atol=1e-3 * period)
    assert np.allclose(fall, delay + (np.arange(10) + 5 / 12) * period, rtol=0, atol=1e-3 * period)


def test_crossings_interpolate_exactly_on_straight_segments():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 4.0, 0.0])
    assert np.array_equal(measure.crossings(t, v, 1.0), [0.5, 2.25])
    assert np.array_equal(measure.crossings(t, v, 1.0, "fall"), [1.5, 3.75])


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.array_equal(measure.crossings(t, v, 1.0, "rise"), [1.0])
    assert np.array_equal(measure.crossings(t, v, 1.0, "fall"), [3.0])


def test_touch_of_the_level_is_a_rise_and_a_fall():
    t = np.arange(3.0)
    v = np.array([0.0, 1.0, 0.0])
    assert np.array_equal(measure.crossings(t, v, 1.0, "rise"), [1.0])
    assert np.array_equal(measure.crossings(t, v, 1.0, "fall"), [1.0])


def test_no_crossing_gives_no_edges():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 0.1], 0.5).size == 0


@pytest.mark.parametrize("t, v, level, edge, message", [
    ([], [], 0.0, "rise", "t needs at least 2"),
    ([0.0], [1.0], 0.0, "rise", "t needs at least 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise", "t has 3 values but v has 2"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", "t is not strictly increasing at index 2"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", "t is not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "rise", "v is not finite at index 1"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.inf, "rise", "level is not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up", "edge must be 'rise' or 'fall'"),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], 0.5, "rise", "v must hold real numbers"),
    (None, [0.0, 1.0], 0.5, "rise", "t must hold real numbers"),
])
def test_crossings_rejects(t, v, level, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, level, edge)


# Check frequency and periods

def test_frequency_of_sine_edges():
    t, v = sine(F_OSC, 40, 0.2 / (STEPS * F_OSC))
    edges = measure.crossings(t, v, 0.0)
    assert measure.frequency(edges) == pytest.approx(F_OSC, rel=1e-6)


def test_frequency_in_a_window():
    edges = np.concatenate((np.arange(10) * 1e-9, 9e-9 + np.arange(1, 11) * 0.5e-9))
    assert measure.frequency(edges, stop=9e-9) == pytest.approx(1e9, rel=1e-12)
    assert measure.frequency(edges, start=9e-9) == pytest.approx(2e9, rel=1e-12)
    assert measure.frequency(edges, start=8.5e-9, stop=11.2e-9) == pytest.approx(4 / 2e-9, rel=1e-12)


def test_periods():
    assert np.allclose(measure.periods([0.0, 1e-9, 3e-9, 4.5e-9]), [1e-9, 2e-9, 1.5e-9], rtol=1e-12, atol=0)


@pytest.mark.parametrize("edges, start, stop, message", [
    ([], None, None, "edges needs at least 2"),
    ([1e-9], None, None, "edges needs at least 2"),
    ([0.0, 2e-9, 1e-9], None, None, "not strictly increasing"),
    ([0.0, np.inf], None, None, "not finite"),
    ([0.0, 1e-9, 2e-9], 2e-9, 1e-9, "is not before its stop"),
    ([0.0, 1e-9, 2e-9], 1.5e-9, None, "found 1"),
    ([0.0, 1e-9, 2e-9], 5e-9, 6e-9, "found 0"),
    ([0.0, 1e-9, 2e-9], np.nan, None, "start is not finite"),
])
def test_frequency_rejects(edges, start, stop, message):
    with pytest.raises(ValueError, match=message):
        measure.frequency(edges, start, stop)


@pytest.mark.parametrize("edges", [[], [1.0], [0.0, 0.0], [0.0, np.nan]])
def test_periods_rejects(edges):
    with pytest.raises(ValueError, match="edges"):
        measure.periods(edges)


# Check cycle counts

def test_cycle_counts_of_integer_division():
    fast = np.arange(1, 2400) / F_OSC
    slow = 0.13e-9 + np.arange(9) / F_REF
    counts = measure.cycle_counts(fast, slow)
    assert counts.dtype.kind == "i"
    assert np.array_equal(counts, [24] * 8)


def test_cycle_counts_of_unequal_intervals():
    fast = np.arange(100.0)
    assert np.array_equal(measure.cycle_counts(fast, [0.5, 24.5, 49.5, 72.5]), [24, 25, 23])


def test_cycle_counts_take_an_edge_on_the_slow_edge_into_the_later_interval():
    fast = np.arange(100.0)
    assert np.array_equal(measure.cycle_counts(fast, [0.0, 24.0, 48.5]), [24, 25])
    assert np.array_equal(measure.cycle_counts(fast, [0.5, 24.5, 48.0]), [24, 23])


def test_cycle_counts_of_a_stopped_fast_clock():
    assert np.array_equal(measure.cycle_counts([0.5, 1.5], [0.0, 1.0, 2.0, 3.0]), [1, 1, 0])


@pytest.mark.parametrize("fast, slow, message", [
    ([], [0.0, 1.0], "fast_edges needs at least 1"),
    ([0.5], [0.0], "slow_edges needs at least 2"),
    ([0.5, 0.2], [0.0, 1.0], "fast_edges is not strictly increasing"),
    ([0.5], [1.0, 0.0], "slow_edges is not strictly increasing"),
    ([0.5, np.nan], [0.0, 1.0], "fast_edges is not finite"),
])
def test_cycle_counts_rejects(fast, slow, message):
    with pytest.raises(ValueError, match=message):
        measure.cycle_counts(fast, slow)


def test_count_errors():
    assert measure.count_errors([24, 23, 24, 25], 24) == 2
    assert measure.count_errors([24, 24, 24], 24) == 0
    assert measure.count_errors(np.array([24, 23, 24, 25]), [24, 23, 24, 24]) == 1
    assert measure.count_errors([24, 23, 24, 25], [25, 24, 23, 24]) == 4


@pytest.mark.parametrize("counts, expected, message", [
    ([], 24, "counts needs at least 1"),
    ([24, 24], [24, 24, 24], "counts has 2 values but expected has 3"),
    ([24, 24, 24], [24, 24], "counts has 3 values but expected has 2"),
    ([24, 23.5], 24, "counts must hold whole numbers"),
    ([24, 24], 23.5, "expected must hold whole numbers"),
    ([24, np.nan], 24, "counts is not finite"),
    ([24, 24], None, "expected must be a real number"),
])
def test_count_errors_rejects(counts, expected, message):
    with pytest.raises(ValueError, match=message):
        measure.count_errors(counts, expected)


# Check phase errors

@pytest.mark.parametrize("offset", [200e-12, -200e-12])
def test_phase_error_sign(offset):
    ref = reference_edges()
    errors = measure.phase_errors(ref, ref + offset)
    assert errors.size == ref.size
    assert np.allclose(errors, offset, rtol=1e-9, atol=1e-18)


def test_phase_errors_of_varying_offsets():
    ref = reference_edges(5)
    offsets = np.array([100e-12, -50e-12, 0.0, 4.9e-9, -4.9e-9])
    assert np.allclose(measure.phase_errors(ref, ref + offsets), offsets, rtol=0, atol=1e-18)


def test_phase_errors_ignore_divided_edges_outside_the_span():
    ref = reference_edges(10, start=1e-6)
    div = 1e-6 + np.arange(-3, 13) / F_REF + 150e-12
    assert np.allclose(measure.phase_errors(ref, div), 150e-12, rtol=1e-9, atol=0)


@pytest.mark.parametrize("div, message", [
    (np.delete(reference_edges() + 1e-10, 4), "reference edge 4 at 4e-08 s has no divided-clock edge"),
    (reference_edges() + 5e-9, "reference edge 0 at 0 s has no divided-clock edge"),
    (np.sort(np.append(reference_edges() + 1e-10, 45e-9)), "divided-clock edge at 4.5e-08 s has no reference edge"),
    ([], "div_edges needs at least 1"),
    ([1e-9, 0.5e-9], "div_edges is not strictly increasing"),
])
def test_phase_errors_rejects(div, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_errors(reference_edges(), div)


@pytest.mark.parametrize("ref, message", [
    ([0.0], "ref_edges needs at least 2"),
    ([0.0, 2e-8, 1e-8], "ref_edges is not strictly increasing"),
    ([0.0, np.nan], "ref_edges is not finite"),
])
def test_phase_errors_rejects_reference(ref, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_errors(ref, [0.0, 1e-8])


@pytest.mark.parametrize("values, largest", [
    ([200e-12, -300e-12], 300e-12),
    ([-300e-12, 200e-12], 300e-12),
    ([300e-12, -200e-12], 300e-12),
    ([-200e-12, 300e-12], 300e-12),
    ([-5.0], 5.0),
    ([1.0, -3.0, 2.0], 3.0),
])
def test_largest_magnitude(values, largest):
    assert measure.largest_magnitude(values) == largest


@pytest.mark.parametrize("values, message", [
    ([], "needs at least 1"),
    ([1.0, np.nan], "not finite"),
    ([[1.0, 2.0]], "one-dimensional"),
    (None, "real numbers"),
])
def test_largest_magnitude_rejects(values, message):
    with pytest.raises(ValueError, match=message):
        measure.largest_magnitude(values)


# Check ppm

def test_freq_error_ppm():
    assert measure.freq_error_ppm(F_OSC * (1 + 250e-6), F_OSC) == pytest.approx(250, rel=1e-6)
    assert measure.freq_error_ppm(F_OSC * (1 - 4460e-6), F_OSC) == pytest.approx(-4460, rel=1e-9)
    assert measure.freq_error_ppm(2.4e9, 2.3892e9) == pytest.approx(4520.3415, rel=1e-6)
    errors = measure.freq_error_ppm(np.array([2.4e9, 2.4024e9]), 2.4e9)
    assert np.allclose(errors, [0.0, 1000.0], rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("measured, target, message", [
    (2.4e9, 0.0, "target frequency must be positive"),
    (2.4e9, -2.4e9, "target frequency must be positive"),
    (-2.4e9, 2.4e9, "measured frequency must be positive"),
    (np.nan, 2.4e9, "measured is not finite"),
    (2.4e9, np.inf, "target is not finite"),
    ([], 2.4e9, "measured needs at least 1"),
    (2.4e9, [2.4e9, 2.4e9], "target must be a real number"),
])
def test_freq_error_ppm_rejects(measured, target, message):
    with pytest.raises(ValueError, match=message):
        measure.freq_error_ppm(measured, target)


# Check supply power

def ramp_current(count=200, seed=3):
    """Irregular samples of a sinking current that ramps from -1 mA to -3 mA over 100 ns."""
    inner = np.sort(np.random.default_rng(seed).uniform(0, 100e-9, count - 2))
    t = np.concatenate(([0.0], inner, [100e-9]))
    return t, -(1e-3 + 2e-3 * t / 100e-9)


def test_supply_power_of_a_constant_current():
    t = np.linspace(0, 10e-9, 11)
    assert measure.supply_power(t, np.full(11, -2e-3), 1.8, 0.0, 10e-9) == pytest.approx(3.6e-3, rel=1e-12)


def test_supply_power_of_a_ramp_over_an_unaligned_window():
    t, current = ramp_current()
    start, stop = 12.5e-9, 77.3e-9
    expected = 1.8 * (1e-3 + 2e-3 * (start + stop) / 2 / 100e-9)
    assert measure.supply_power(t, current, 1.8, start, stop) == pytest.approx(expected, rel=1e-12)
    assert measure.supply_power(t, current, np.full(t.size, 1.8), start, stop) == pytest.approx(expected, rel=1e-12)


def test_supply_power_of_a_window_between_two_samples():
    t, current = ramp_current(count=3)
    start, stop = 0.2 * t[1], 0.7 * t[1]
    expected = 1.8 * (1e-3 + 2e-3 * (start + stop) / 2 / 100e-9)
    assert measure.supply_power(t, current, 1.8, start, stop) == pytest.approx(expected, rel=1e-12)


def test_supply_power_of_an_absorbing_source_is_negative():
    t, current = ramp_current()
    assert measure.supply_power(t, -current, 1.8, 0.0, 100e-9) == pytest.approx(-1.8 * 2e-3, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ({"t": []}, "t needs at least 2"),
    ({"current": [-1e-3] * 3}, "t has 4 values but current has 3"),
    ({"t": [0.0, 2e-9, 1e-9, 3e-9]}, "t is not strictly increasing"),
    ({"current": [-1e-3, np.nan, -1e-3, -1e-3]}, "current is not finite at index 1"),
    ({"vdd": 0.0}, "vdd must be positive"),
    ({"vdd": -1.8}, "vdd must be positive"),
    ({"vdd": [1.8, 1.8]}, "t has 4 values but vdd has 2"),
    ({"vdd": np.inf}, "vdd is not finite"),
    ({"start": 2e-9, "stop": 1e-9}, "is empty or outside the record"),
    ({"start": 1e-9, "stop": 1e-9}, "is empty or outside the record"),
    ({"start": -1e-9}, "is empty or outside the record"),
    ({"stop": 4e-9}, "is empty or outside the record"),
    ({"stop": np.nan}, "stop is not finite"),
])
def test_supply_power_rejects(change, message):
    arguments = {"t": [0.0, 1e-9, 2e-9, 3e-9], "current": [-1e-3] * 4, "vdd": 1.8, "start": 0.0, "stop": 3e-9}
    arguments.update(change)
    with pytest.raises(ValueError, match=message):
        measure.supply_power(**arguments)


# Check detector trip

def amplitude_sweep():
    amplitudes = np.round(np.arange(0.40, 0.6001, 0.01), 2)
    return amplitudes, amplitudes >= 0.495


def test_trip_amplitude_of_a_sweep():
    amplitudes, decisions = amplitude_sweep()
    assert measure.trip_amplitude(amplitudes, decisions) == 0.50
    assert measure.trip_amplitude(amplitudes[::-1], decisions[::-1]) == 0.50
    order = np.random.default_rng(11).permutation(amplitudes.size)
    assert measure.trip_amplitude(amplitudes[order], decisions[order].astype(int)) == 0.50


@pytest.mark.parametrize("amplitudes, decisions, trip", [
    ([0.45, 0.55], [False, True], 0.55),
    ([0.55, 0.45], [True, False], 0.55),
    ([0.55, 0.45, 0.50], [1, 0, 1], 0.50),
    ([0.50, 0.45, 0.55], [1, 0, 1], 0.50),
    ([0.45, 0.45, 0.50], [0, 0, 1], 0.50),
])
def test_trip_amplitude_in_any_order(amplitudes, decisions, trip):
    assert measure.trip_amplitude(amplitudes, decisions) == trip


@pytest.mark.parametrize("amplitudes, decisions, message", [
    ([0.40, 0.45, 0.50, 0.55], [0, 1, 0, 1], "not monotonic, high at 0.45 and low at 0.5"),
    ([0.55, 0.40, 0.50, 0.45], [1, 0, 0, 1], "not monotonic"),
    ([0.40, 0.50, 0.60], [0, 0, 0], "never trips, up to 0.6"),
    ([0.40, 0.50, 0.60], [True, True, True], "trips at every amplitude, down to 0.4"),
    ([0.40, 0.50, 0.50], [0, 0, 1], "amplitude 0.5 has both decisions"),
    ([0.40, 0.50, 0.50], [0, 1, 0], "not monotonic"),
    ([0.40, 0.50], [0, 2], "decisions must be booleans or 0 and 1"),
    ([0.40, 0.50], [0.0, 0.5], "decisions must be booleans or 0 and 1"),
    ([0.40, 0.50, 0.60], [0, 1], "amplitudes has 3 values but decisions has 2"),
    ([0.50], [1], "amplitudes needs at least 2"),
    ([0.40, np.nan], [0, 1], "amplitudes is not finite"),
    ([0.40, 0.50], [0, np.nan], "decisions is not finite"),
    ([], [], "amplitudes needs at least 2"),
])
def test_trip_amplitude_rejects(amplitudes, decisions, message):
    with pytest.raises(ValueError, match=message):
        measure.trip_amplitude(amplitudes, decisions)
