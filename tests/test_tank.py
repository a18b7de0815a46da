"""Tank and calibration measurement tests"""

import math

import numpy as np
import pytest

from snorel import tank

F = 2.4e9
VDD = 1.8


def tank_signals(frequency=F, swing=0.45, second=0.1, tune=0.9, cycles=30, steps=50):
    """A Class-C-like tank: differential fundamental, common-mode second harmonic, VTUNE with 2f ripple."""
    t = np.arange(cycles * steps + 1) / (steps * frequency)
    phase = 2 * np.pi * frequency * t + 0.3
    common = VDD + second * np.cos(2 * phase)
    tp = common + swing * np.sin(phase)
    tn = common - swing * np.sin(phase)
    vtune = tune + 0.004 * np.cos(2 * phase)
    return t, tp, tn, vtune


# Check tank figures

def test_tank_figures_read_frequency_fundamental_and_vtune():
    t, tp, tn, vtune = tank_signals()
    frequency, swing, mean_tune = tank.tank_figures(t, tp, tn, vtune, 2e-9, t[-1])
    assert frequency == pytest.approx(F, rel=1e-6)
    assert swing == pytest.approx(0.45, rel=1e-3)
    assert mean_tune == pytest.approx(0.9, abs=1e-4)


def test_second_harmonic_is_left_out_of_the_swing():
    t, tp, tn, vtune = tank_signals(second=0.2)
    _, swing, _ = tank.tank_figures(t, tp, tn, vtune, 0.0, t[-1])
    assert swing == pytest.approx(0.45, rel=1e-3)


def test_only_the_window_counts():
    t, tp, tn, vtune = tank_signals(frequency=2.4e9, cycles=40)
    late = t > 8e-9
    tp = np.where(late, tp, VDD)
    tn = np.where(late, tn, VDD)
    frequency, swing, _ = tank.tank_figures(t, tp, tn, vtune, 9e-9, t[-1])
    assert frequency == pytest.approx(2.4e9, rel=1e-6)
    assert swing == pytest.approx(0.45, rel=1e-3)


# Check whole-cycle means

def gate_signals(frequency=F, cycles=30, steps=50):
    """A varactor gate: 1.5 V with 0.375 V of carrier and 30 mV of its second harmonic, in step with the tank."""
    t, tp, tn, _ = tank_signals(frequency=frequency, cycles=cycles, steps=steps)
    phase = 2 * np.pi * frequency * t + 0.3
    gate = 1.5 + 0.375 * np.sin(phase) + 0.03 * np.cos(2 * phase)
    return t, tp - tn, gate


def test_cycle_means_cancel_the_carrier():
    t, diff, gate = gate_signals()
    means = tank.cycle_means(t, diff, {"gate": gate, "ramp": 0.1 * t / t[-1]}, 0.0, 10.2e-9, 4)
    assert means["gate"] == pytest.approx(1.5, abs=2e-4)

    # The last four whole cycles before 10.2 ns run from the rising crossings 20 to 24, 8.31 to 9.98 ns
    first, last = ((k - 0.3 / (2 * np.pi)) / F for k in (20, 24))
    assert means["ramp"] == pytest.approx(0.1 * 0.5 * (first + last) / t[-1], rel=1e-6)

    # A 2 ns window, 4.8 cycles, misses by 11 mV
    window = (t > 8.2e-9) & (t <= 10.2e-9)
    assert np.mean(gate[window]) - 1.5 == pytest.approx(11.3e-3, abs=0.5e-3)


def test_cycle_means_need_whole_cycles_and_good_inputs():
    t, diff, gate = gate_signals()
    with pytest.raises(ValueError, match="whole cycles"):
        tank.cycle_means(t, diff, {"gate": gate}, 5e-9, 6e-9, 4)
    with pytest.raises(ValueError, match="cycles must be"):
        tank.cycle_means(t, diff, {"gate": gate}, 0.0, t[-1], 0)
    with pytest.raises(ValueError, match="gate holds"):
        tank.cycle_means(t, diff, {"gate": gate[:-2]}, 0.0, t[-1], 4)
    with pytest.raises(ValueError, match="diff is missing"):
        tank.cycle_means(t, None, {"gate": gate}, 0.0, t[-1], 4)


@pytest.mark.parametrize("change, message", [
    (lambda s: (s[0], None, s[2], s[3]), "tp is missing"),
    (lambda s: (s[0], s[1][:-3], s[2], s[3]), "tp holds"),
    (lambda s: (s[0], s[1], s[2], np.full(s[0].size, np.nan)), "not finite"),
    (lambda s: (s[0], np.full(s[0].size, VDD), np.full(s[0].size, VDD), s[3]), "tank cycles"),
])
def test_bad_tank_signals_fail(change, message):
    t, tp, tn, vtune = change(tank_signals())
    with pytest.raises(ValueError, match=message):
        tank.tank_figures(t, tp, tn, vtune, 0.0, 1e-8)


# Check comparator decisions

def test_decisions_follow_amp_hi_after_each_edge():
    t = np.linspace(0, 40e-9, 4001)
    amp_hi = np.where((t > 15.2e-9) & (t < 25.2e-9), VDD, 0.0)
    assert tank.decisions(t, amp_hi, [5e-9, 15e-9, 25e-9], VDD, 1.5e-9) == [False, True, False]


def test_undecided_or_late_reads_fail():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ValueError, match="neither high nor low"):
        tank.decisions(t, np.full(t.size, 0.9), [5e-9], VDD, 1.5e-9)
    with pytest.raises(ValueError, match="outside the run"):
        tank.decisions(t, np.zeros(t.size), [39e-9], VDD, 1.5e-9)
    with pytest.raises(ValueError, match="no clock edges"):
        tank.decisions(t, np.zeros(t.size), [], VDD, 1.5e-9)


# Check predictions

@pytest.mark.parametrize("swings, levels", [((0.40, 0.50), (0.02, -0.03)), ((0.50, 0.40), (-0.03, 0.02))])
def test_trip_level_is_where_the_detector_meets_its_replica(swings, levels):
    assert tank.trip_level(swings, levels) == pytest.approx(0.44)


def test_trip_level_with_a_rising_detector_fails():
    with pytest.raises(tank.CalibrationError, match="does not fall"):
        tank.trip_level((0.40, 0.50), (-0.02, 0.03))
    with pytest.raises(ValueError, match="finite"):
        tank.trip_level((0.40, 0.50), (None, 0.03))


@pytest.mark.parametrize("codes, swings", [((100, 120), (0.40, 0.50)), ((120, 100), (0.50, 0.40))])
def test_predict_code_rounds_up_to_the_first_code_over_the_level(codes, swings):
    assert tank.predict_code(codes, swings, 0.45) == 110
    assert tank.predict_code(codes, swings, 0.4501) == 111
    assert tank.predict_code(codes, swings, 0.3) == 80


@pytest.mark.parametrize("codes, swings, message", [
    ((100, 120), (0.50, 0.40), "does not grow"),
    ((100, 100), (0.40, 0.50), "both swings"),
    ((100, 120), (0.40, -0.5), "positive"),
    ((100, 256), (0.40, 0.50), "second code"),
    ((100,), (0.40,), "exactly two"),
])
def test_bad_predictions_fail(codes, swings, message):
    with pytest.raises(ValueError, match=message):
        tank.predict_code(codes, swings, 0.45)


def test_bracket_level_takes_the_guess_where_the_decisions_allow():
    swings = {100: 0.40, 101: 0.41, 104: 0.44, 105: 0.45}
    assert tank.bracket_level({101: False, 104: True}, swings, 0.43) == pytest.approx(0.43)
    assert tank.bracket_level({100: False, 101: False}, swings, 0.5) == pytest.approx(0.5)
    assert tank.bracket_level({104: True, 105: True}, swings, 0.4) == pytest.approx(0.4)


def test_bracket_level_steps_past_a_contradicted_guess_within_the_bracket():
    swings = {100: 0.40, 101: 0.41, 104: 0.44, 105: 0.45}
    assert tank.bracket_level({100: False, 101: False}, swings, 0.405, step=0.02) == pytest.approx(0.41 * 1.02)
    assert tank.bracket_level({104: True, 105: True}, swings, 0.5, step=0.02) == pytest.approx(0.44 * 0.98)
    assert tank.bracket_level({101: False, 104: True}, swings, 0.40, step=0.05) == pytest.approx(0.425)
    assert tank.bracket_level({101: False, 104: True}, swings, 0.50, step=0.05) == pytest.approx(0.425)
    assert tank.bracket_level({101: False, 105: True}, swings, 0.40, step=0.02) == pytest.approx(0.41 * 1.02)


def test_bracket_level_needs_swings_and_decisions():
    with pytest.raises(ValueError, match="no swing"):
        tank.bracket_level({102: True}, {100: 0.4}, 0.5)
    with pytest.raises(ValueError, match="no decisions"):
        tank.bracket_level({}, {100: 0.4}, 0.5)


def test_code_for_swing_along_the_fitted_line():
    pairs = {100: 0.40, 110: 0.44, 120: 0.48}
    assert tank.code_for_swing(pairs, 0.44) == 110
    assert tank.code_for_swing(pairs, 0.4401) == 111
    assert tank.code_for_swing(dict(reversed(list(pairs.items()))), 0.30) == 75
    with pytest.raises(tank.CalibrationError, match="does not grow"):
        tank.code_for_swing({100: 0.44, 110: 0.40}, 0.42)
    with pytest.raises(tank.CalibrationError, match="two codes"):
        tank.code_for_swing({100: 0.44}, 0.42)


# Check stepping

def test_trip_code_is_the_first_high_above_a_low():
    assert tank.trip_code({104: False, 105: True, 106: True}) == 105
    assert tank.trip_code({106: True, 105: True, 104: False}) == 105
    assert tank.trip_code({0: True}) == 0
    assert tank.trip_code({105: True, 106: True}) is None
    assert tank.trip_code({104: False, 105: False}) is None


def test_decisions_that_fall_with_the_code_fail():
    with pytest.raises(tank.CalibrationError, match="not monotonic"):
        tank.trip_code({104: True, 105: False})
    with pytest.raises(ValueError, match="True or False"):
        tank.trip_code({104: 1})
    with pytest.raises(ValueError, match="from 0 to 255"):
        tank.trip_code({256: True})


def test_next_probe_confirms_below_a_high_and_steps_on_from_a_miss():
    assert tank.next_probe({108: True}, 108) == 107
    assert tank.next_probe({108: True, 107: True}, 107, 108) == 106
    assert tank.next_probe({105: False}, 105) == 106
    assert tank.next_probe({105: False, 106: False}, 106, 105) == 107


def test_next_probe_jumps_after_two_misses_the_same_way():
    assert tank.next_probe({90: False}, 90, aimed=108) == 91
    assert tank.next_probe({90: False, 91: False}, 91, 90, aimed=108) == 108
    assert tank.next_probe({90: False, 91: False}, 91, 90, aimed=94) == 94
    assert tank.next_probe({90: False, 91: False}, 91, 90, aimed=93) == 92
    assert tank.next_probe({112: True, 111: True}, 111, 112, aimed=108) == 108
    assert tank.next_probe({90: False, 91: False, 120: True}, 91, 90, aimed=130) == 119
    assert tank.next_probe({90: False, 91: False, 108: True}, 108, 91, aimed=100) == 107
    assert tank.next_probe({255: True, 254: True}, 254, 255) == 253


def test_next_probe_refuses_a_known_or_closed_bracket():
    with pytest.raises(ValueError, match="already known"):
        tank.next_probe({107: False, 108: True}, 108)
    with pytest.raises(tank.CalibrationError, match="not monotonic"):
        tank.next_probe({107: True, 108: False}, 108)
    with pytest.raises(ValueError, match="aimed code"):
        tank.next_probe({107: False}, 107, aimed=300)


def test_search_code_scales_below_band_8_only():
    assert tank.search_code(120, 0) == 90
    assert tank.search_code(120, 7) == 117
    assert tank.search_code(121, 4) == 121 - 15
    assert [tank.search_code(120, band) for band in (8, 12, 15)] == [120, 120, 120]
    with pytest.raises(ValueError, match="band"):
        tank.search_code(120, 16)


# Check tuning curves and bands

def test_to_nominal_moves_each_point_along_the_curve():
    nominal = np.array([0.4, 0.65, 0.9, 1.15, 1.4])
    measured = nominal + np.array([0.002, 0.006, -0.001, 0.004, 0.001])
    freqs = 2.3e9 + 120e6 * measured
    moved = tank.to_nominal(measured, freqs, nominal)
    assert np.allclose(moved, 2.3e9 + 120e6 * nominal, rtol=0, atol=1e3)
    assert moved[1] < freqs[1]


def test_to_nominal_with_falling_points_fails():
    with pytest.raises(ValueError, match="must rise"):
        tank.to_nominal([0.4, 0.9, 0.6], [1.0, 2.0, 3.0], [0.4, 0.65, 0.9])


@pytest.mark.parametrize("freqs", [{3: 2.41e9, 4: 2.385e9}, {4: 2.385e9, 3: 2.41e9}])
def test_choose_band_takes_the_nearest_vmid_frequency(freqs):
    assert tank.choose_band(freqs, 2.40e9) == 3
    assert tank.choose_band(freqs, 2.39e9) == 4
    assert tank.choose_band({3: 2.41e9, 4: 2.39e9}, 2.40e9) == 3
    with pytest.raises(ValueError, match="no bands"):
        tank.choose_band({}, 2.40e9)
    with pytest.raises(ValueError, match="band 3 frequency"):
        tank.choose_band({3: -1.0}, 2.40e9)


def test_overlap_counts_in_steps_and_a_gap_is_negative():
    tune = [0.4, 0.9, 1.4]
    curves = {0: (tune, [2.50e9, 2.55e9, 2.60e9]), 1: (tune, [2.47e9, 2.52e9, 2.57e9])}
    assert tank.overlap_steps(curves, 0.9) == pytest.approx([0.07 / 0.03])
    reversed_curves = dict(reversed(list(curves.items())))
    assert tank.overlap_steps(reversed_curves, 0.9) == pytest.approx([0.07 / 0.03])
    gap = {0: (tune, [2.50e9, 2.55e9, 2.60e9]), 1: (tune, [2.40e9, 2.45e9, 2.49e9])}
    assert tank.overlap_steps(gap, 0.9) == pytest.approx([-0.01 / 0.10])
    with pytest.raises(ValueError, match="neighbours"):
        tank.overlap_steps({0: curves[0], 2: curves[1]}, 0.9)


def test_tune_for_interpolates_and_extends_the_ends():
    tune, freq = [0.4, 0.9, 1.4], [2.30e9, 2.36e9, 2.40e9]
    assert tank.tune_for(2.33e9, tune, freq) == pytest.approx(0.65)
    assert tank.tune_for(2.29e9, tune, freq) == pytest.approx(0.4 - 0.5 / 6)
    assert tank.tune_for(2.41e9, tune, freq) == pytest.approx(1.525)
    with pytest.raises(ValueError, match="rise"):
        tank.tune_for(2.33e9, tune, freq[::-1])


def test_window_margin_takes_the_nearer_end():
    assert tank.window_margin_mv(0.45, 0.4, 1.4) == pytest.approx(50)
    assert tank.window_margin_mv(1.37, 0.4, 1.4) == pytest.approx(30)
    assert tank.window_margin_mv(0.38, 0.4, 1.4) == pytest.approx(-20)
    with pytest.raises(ValueError, match="empty"):
        tank.window_margin_mv(0.9, 1.4, 0.4)


# Check stress

def stress_nodes():
    t = np.linspace(0, 1e-9, 1001)
    phase = 2 * np.pi * F * t
    return {"time": t, "v(d)": 1.8 + 0.5 * np.sin(phase), "v(g)": 1.2 - 0.4 * np.sin(phase), "v(s)": np.full(t.size, 0.5)}


def test_device_stress_reads_each_terminal_pair():
    figures = tank.device_stress(stress_nodes(), {"m": ("v(d)", "v(g)", "v(s)")})["m"]
    assert figures["gd"] == pytest.approx(1.5, abs=1e-3)
    assert figures["ds"] == pytest.approx(1.8, abs=1e-3)
    assert figures["gs"] == pytest.approx(1.1, abs=1e-3)


def test_device_stress_uses_ground_and_fails_on_a_missing_node():
    figures = tank.device_stress(stress_nodes(), {"m": ("v(d)", "0", "0")})["m"]
    assert figures["gd"] == pytest.approx(2.3, abs=1e-3)
    with pytest.raises(ValueError, match="no vector v\\(x\\)"):
        tank.device_stress(stress_nodes(), {"m": ("v(x)", "v(g)", "v(s)")})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stress_in_either_order(order):
    records = [("search", "a", {"gd": 1.6, "ds": 1.2}), ("locked", "b", {"gd": 1.4, "ds": 1.85})][::order]
    assert tank.worst_stress(records) == (1.85, "locked", "b", "ds")
    with pytest.raises(ValueError, match="no stress"):
        tank.worst_stress([])


KINDS = {"xvco.xcore.xmp": "sky130_fd_pr__nfet_01v8", "xvco.xvar.xmmp": "sky130_fd_pr__nfet_01v8",
         "xvco.xvar.xmhp": "sky130_fd_pr__nfet_01v8_lvt"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stress_of_each_device_type_in_either_order(order):
    records = [("search", "xvco.xcore.xmp", {"gd": 1.1, "ds": 1.75}),
               ("locked at 0.4 V", "xvco.xvar.xmmp", {"gd": 1.38, "ds": 0.0}),
               ("locked at 0.4 V", "xvco.xvar.xmhp", {"gd": 1.31, "ds": 0.0}),
               ("locked at 1.4 V", "xvco.xvar.xmhp", {"gd": 0.96, "gs": 1.42})][::order]
    worst = tank.worst_by_kind(records, KINDS)
    assert list(worst) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"]
    assert worst["sky130_fd_pr__nfet_01v8"] == (1.75, "search", "xvco.xcore.xmp", "ds")
    assert worst["sky130_fd_pr__nfet_01v8_lvt"] == (1.42, "locked at 1.4 V", "xvco.xvar.xmhp", "gs")


def test_stress_of_a_device_without_type_or_limit_fails():
    records = [("search", "xvco.xvar.xmhp", {"gd": 1.3})]
    with pytest.raises(ValueError, match="no device type"):
        tank.worst_by_kind(records, {})
    with pytest.raises(ValueError, match="no voltage limit for sky130_fd_pr__nfet_03v3_nvt"):
        tank.worst_by_kind(records, {"xvco.xvar.xmhp": "sky130_fd_pr__nfet_03v3_nvt"})
    with pytest.raises(ValueError, match="no stress"):
        tank.worst_by_kind([], KINDS)


# Check delays, pulses and the filter fit

def square(t, edges, high_first=False):
    """Square wave that toggles at each edge, 0 to 1."""
    level = np.full(t.size, 1.0 if high_first else 0.0)
    for edge in edges:
        level = np.where(t >= edge, 1.0 - level, level)
    return level


def test_chain_edges_walk_back_through_each_stage():
    t = np.linspace(0, 10e-9, 100001)
    clock = square(t, np.arange(0.2e-9, 10e-9, 0.5e-9))
    middle = square(t, np.arange(0.2e-9, 10e-9, 1e-9) + 0.08e-9)
    edges = tank.chain_edges(t, [(clock, 0.5, "rise"), (middle, 0.5, "rise")], 6.55e-9)
    assert edges[0] == pytest.approx(6.2e-9, abs=2e-13)
    assert edges[1] == pytest.approx(6.28e-9, abs=2e-13)
    assert edges[-1] - edges[0] == pytest.approx(0.35e-9, abs=2e-13)
    with pytest.raises(ValueError, match="no rise edge"):
        tank.chain_edges(t, [(clock, 0.5, "rise")], 0.1e-9)


def test_pulse_widths_of_whole_pulses_only():
    t = np.linspace(0, 10e-9, 10001)
    wave = square(t, [1e-9, 1.25e-9, 5e-9, 5.2e-9, 9e-9])
    assert tank.pulse_widths(t, wave, 0.5) == pytest.approx([0.25e-9, 0.2e-9], abs=2e-12)
    with pytest.raises(ValueError, match="t has"):
        tank.pulse_widths(t, wave[:-1], 0.5)


def admittance(values, f, side):
    s = 2j * math.pi * f
    r1, c1, c2, r3, c3 = (values[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    if side == "out":
        return 1 / r3 + s * c3
    return s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3


def test_filter_values_from_admittances():
    values = {"r1": 6.56e3, "c1": 165e-12, "c2": 11e-12, "r3": 13.6e3, "c3": 2e-12}
    fitted = tank.filter_values(100e3, admittance(values, 100e3, "in"), 400e3, admittance(values, 400e3, "in"),
                                6e6, admittance(values, 6e6, "out"))
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_filter_fit_with_swapped_sides_fails():
    values = {"r1": 6.56e3, "c1": 165e-12, "c2": 11e-12, "r3": 13.6e3, "c3": 2e-12}
    with pytest.raises(ValueError):
        tank.filter_values(100e3, admittance(values, 100e3, "out"), 400e3, admittance(values, 400e3, "out"),
                           6e6, admittance(values, 6e6, "in"))
    with pytest.raises(ValueError, match="f_low must be below"):
        tank.filter_values(400e3, admittance(values, 100e3, "in"), 100e3, admittance(values, 400e3, "in"),
                           6e6, admittance(values, 6e6, "out"))


# Check band search

def made_up_bands(top=2.62e9, step=27e6):
    return {band: top - step * band for band in range(16)}


@pytest.mark.parametrize("target, expected", [(2.40e9, 8), (2.41e9, 8), (2.388e9, 9), (2.70e9, 0), (2.0e9, 15)])
def test_band_search_keeps_the_nearer_bracketing_band(target, expected):
    bands = made_up_bands()
    asked = []

    def frequency_of(band):
        asked.append(band)
        return bands[band]

    chosen, seen = tank.band_search(frequency_of, target)
    assert chosen == expected
    assert len(asked) == len(set(asked)) <= 5
    assert set(seen) == set(asked)


def test_band_search_with_a_bad_frequency_fails():
    with pytest.raises(ValueError, match="band 8 frequency"):
        tank.band_search(lambda band: float("nan"), 2.4e9)
