"""Sampled loop model tests"""

import math

import numpy as np
import pytest

from snorel import filter as loop_filter
from snorel import icp, loop
from snorel.corner import Band, Corner, Loads, LoopFilter, Pump

ICP = 200e-6
KVCO = 55e6
N = 24
F_REF = 100e6
FAST_REF = 1e10
VMID = 0.9


def second_order(zeta=0.707, fn=0.5e6, icp_a=ICP):
    """R1-C1 filter that makes a type-II loop of the given damping and natural frequency."""
    wn = 2 * np.pi * fn
    c1 = icp_a * KVCO / (N * wn**2)
    r1 = 2 * zeta / (wn * c1)
    return loop_filter.Filter(r1, c1, 0.0)


def type_two_bandwidth(zeta, fn):
    """Closed-form -3 dB point of the continuous type-II loop."""
    b = 1 + 2 * zeta**2
    return fn * math.sqrt(b + math.sqrt(b**2 + 1))


def linear_band(number, centre, gain, tune=(0.4, 0.65, 0.9, 1.15, 1.4)):
    return Band(band=number, tune_v=list(tune), freq_hz=[centre + gain * (v - VMID) for v in tune],
                swing_codes=[100], swing_v=[0.5], trip_code=100, cal_swing_v=0.5)


def corner_of(bands, up=(100e-6, 141e-6, 200e-6, 283e-6), down=None, drift_hz=None, loads=None):
    down = up if down is None else down
    return Corner(name="test", vdd=1.8, temp=27.0, vmid=VMID, tune_low=0.4, tune_high=1.4, trip_v=0.494,
                  pfd_reset_s=225e-12, divider_delay_s=0.6e-9,
                  pump=Pump(up_a=list(up), down_a=list(down), offset_a=10e-6),
                  filter=LoopFilter(r1=6.56e3, c1=165.4e-12, c2=11.0e-12, r3=13.6e3, c3=2.0e-12),
                  loads=loads, bands=bands, drift_hz=drift_hz).check()


# Oscillator from the record

def test_curve_passes_through_its_points(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    band = corner.band(4)
    for vtune, expected in zip(band.tune_v, band.freq_hz):
        assert loop.frequency(corner, 4, vtune) == pytest.approx(expected, rel=1e-12)


def test_straight_curve_gives_its_own_slope():
    corner = corner_of([linear_band(0, 2.4e9, 130e6)])
    assert loop.frequency(corner, 0, 1.0) == pytest.approx(2.4e9 + 13e6, rel=1e-12)
    assert loop.kvco(corner, 0, 0.52) == pytest.approx(130e6, rel=1e-9)
    assert loop.Tuning(corner.band(0)).voltage(2.4e9 - 26e6) == pytest.approx(0.7, abs=1e-9)


def test_curve_stays_monotone_between_points(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    tuning = loop.Tuning(corner.band(15))
    volts = np.linspace(0.4, 1.4, 1001)
    assert np.all(np.diff(tuning.frequency(volts)) > 0)
    assert np.all(tuning.gain(volts) > 0)
    assert np.allclose(tuning.fast_frequency(volts), tuning.frequency(volts), rtol=1e-14)


@pytest.mark.parametrize("vtune", [0.399, 1.401, float("nan")])
def test_vtune_beyond_the_points_fails(cases, vtune):
    corner = Corner.from_json(cases / "corner_tt.json")
    with pytest.raises(ValueError):
        loop.frequency(corner, 3, vtune)
    with pytest.raises(ValueError):
        loop.kvco(corner, 3, vtune)


def test_frequency_beyond_the_reach_fails():
    tuning = loop.Tuning(linear_band(0, 2.4e9, 100e6))
    with pytest.raises(loop.OutOfRange):
        tuning.voltage(2.4e9 + 51e6)


def test_falling_curve_fails():
    band = linear_band(0, 2.4e9, 100e6)
    band.freq_hz = band.freq_hz[::-1]
    with pytest.raises(ValueError, match="must rise"):
        loop.Tuning(band)


# Sampled loop against known answers

def test_review_case_at_a_fast_reference():
    # Review case: zeta 0.707 and fn 0.5 MHz give -3 dB at 1.03 MHz and a crossover of 0.78 MHz
    model = loop.SampledLoop(second_order(), ICP, KVCO, N, FAST_REF)
    assert model.bandwidth() == pytest.approx(1.03e6, rel=0.01)
    assert model.crossover() == pytest.approx(0.777e6, rel=0.01)
    assert model.bandwidth() == pytest.approx(type_two_bandwidth(0.707, 0.5e6), rel=0.002)


def test_review_case_at_the_real_reference():
    model = loop.SampledLoop(second_order(), ICP, KVCO, N, F_REF)
    assert model.bandwidth() == pytest.approx(1.03e6, rel=0.04)
    assert model.crossover() == pytest.approx(0.777e6, rel=0.02)


def test_bandwidth_is_not_the_crossover():
    model = loop.SampledLoop(second_order(), ICP, KVCO, N, FAST_REF)
    assert model.bandwidth() > 1.25 * model.crossover()


def test_sampled_gain_matches_the_closed_form_of_an_r1_c1_loop():
    # A charge q at edge 0 moves the divided phase by K q (R1 + t / C1) after it, so
    # L(z) = Icp T K (R1 / (z - 1) + (T / C1) z / (z - 1)^2) with K = Kvco / N.
    values = second_order()
    model = loop.SampledLoop(values, ICP, KVCO, N, F_REF)
    f = np.array([1e4, 3e5, 1e6, 1e7, 4.9e7])
    z = np.exp(2j * np.pi * f / F_REF)
    period = 1 / F_REF
    expected = ICP * period * KVCO / N * (values.r1 / (z - 1) + period / values.c1 * z / (z - 1)**2)
    assert np.allclose(model.open_response(f), expected, rtol=1e-9)


def test_pump_current_doubles_the_loop_gain():
    base = loop.SampledLoop(second_order(), ICP, KVCO, N, FAST_REF)
    doubled = loop.SampledLoop(second_order(), 2 * ICP, KVCO, N, FAST_REF)
    gained = loop.SampledLoop(second_order(), ICP, 2 * KVCO, N, FAST_REF)

    # Twice the gain is zeta 1.0 at fn 0.707 MHz
    assert doubled.bandwidth() == pytest.approx(gained.bandwidth(), rel=1e-9)
    assert doubled.bandwidth() == pytest.approx(type_two_bandwidth(1.0, 0.5e6 * math.sqrt(2)), rel=0.002)
    assert doubled.bandwidth() > 1.6 * base.bandwidth()


def test_peaking_of_the_review_case():
    model = loop.SampledLoop(second_order(), ICP, KVCO, N, FAST_REF)
    x = np.linspace(0.01, 5, 200_000)
    peak = np.max((1 + 4 * 0.707**2 * x**2) / ((1 - x**2)**2 + 4 * 0.707**2 * x**2))
    assert model.peaking() == pytest.approx(10 * np.log10(peak), abs=0.01)


def test_second_order_margin_without_sampling():
    model = loop.SampledLoop(second_order(), ICP, KVCO, N, FAST_REF)
    expected = np.degrees(np.arctan(2 * 0.707 * model.crossover() / 0.5e6))
    assert model.phase_margin() == pytest.approx(expected, abs=0.05)


def test_sampling_costs_an_r1_c1_loop_margin():
    # The proportional path waits half a period, so the margin falls below the continuous one
    sampled = loop.SampledLoop(second_order(), ICP, KVCO, N, F_REF)
    plain = loop_filter.Loop(second_order(), ICP, KVCO, N, F_REF, delay=False)
    half_period = 360 * plain.crossover() * 0.5 / F_REF
    assert 0.5 * half_period < plain.phase_margin() - sampled.phase_margin() < 1.0 * half_period


def test_drawn_filter_matches_the_continuous_model():
    # C2 lets the pump charge reach VTUNE smoothly, so sampling adds almost no phase
    sampled = loop.SampledLoop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF)
    plain = loop_filter.Loop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF, delay=False)
    assert sampled.bandwidth() == pytest.approx(plain.bandwidth(), rel=1e-3)
    assert sampled.crossover() == pytest.approx(plain.crossover(), rel=1e-3)
    assert sampled.phase_margin() == pytest.approx(plain.phase_margin(), abs=0.05)


def test_divider_delay_costs_its_own_phase():
    plain = loop.SampledLoop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF)
    delayed = loop.SampledLoop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF, divider_delay=0.6e-9)
    cost = 360 * plain.crossover() * 0.6e-9
    assert plain.phase_margin() - delayed.phase_margin() == pytest.approx(cost, abs=0.01)


def test_continuous_open_loop_matches_the_filter_model():
    sampled = loop.SampledLoop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF)
    plain = loop_filter.Loop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF, delay=False)
    f = np.array([1e4, 1e6, 2e7])
    gain = np.array([sampled.continuous(2j * np.pi * point) for point in f]) * 100e-6
    assert np.allclose(gain, plain.open_loop(f), rtol=1e-9)


def test_states_match_the_filter_impedance():
    s = 2j * np.pi * np.array([1e3, 1e5, 1e6, 3e7])
    for values in (loop_filter.DRAWN, loop_filter.Filter(8.8e3, 120e-12, 8e-12), second_order(),
                   loop_filter.Filter(8.8e3, 120e-12, 0.0, 13e3, 2e-12),
                   loop_filter.DRAWN.with_loads(0.22e-12, 0.73e-12),
                   loop_filter.Filter(8.8e3, 120e-12, 0.0, 13e3, 2e-12, 0.0, 0.7e-12),
                   loop_filter.Filter(8.8e3, 120e-12, 0.0, pump_load=0.2e-12, vtune_load=0.7e-12)):
        a, b, c, d = values.state_space()
        response = [(c @ np.linalg.solve(point * np.eye(a.shape[0]) - a, b) + d)[0, 0] for point in s]
        assert np.allclose(response, values.transimpedance(s), rtol=1e-9)


def test_step_errors_start_at_one_and_settle_to_zero():
    model = loop.SampledLoop(loop_filter.DRAWN, 100e-6, 144e6, N, F_REF)
    errors = model.step_errors(600)
    assert errors[0] == pytest.approx(1.0, abs=1e-12)
    assert abs(errors[-1]) < 1e-3
    assert errors.min() < 0


def test_unstable_loop_fails():
    with pytest.raises(ValueError, match="unstable"):
        loop.SampledLoop(loop_filter.DRAWN, 100e-3, 144e6, N, F_REF)


@pytest.mark.parametrize("icp_a, delay", [(-1e-4, 0.0), (0.0, 0.0), ("abc", 0.0), (1e-4, 1e-8), (1e-4, -1e-12)])
def test_bad_loop_inputs_fail(icp_a, delay):
    with pytest.raises(ValueError):
        loop.SampledLoop(loop_filter.DRAWN, icp_a, 144e6, N, F_REF, delay)


# Figures of a band

def test_band_figures_use_the_band_gain_ratio_and_current():
    corner = corner_of([linear_band(0, 2.5e9, 150e6), linear_band(1, 2.4e9, 130e6)],
                       up=(100e-6, 141e-6, 200e-6, 283e-6), down=(98e-6, 139e-6, 196e-6, 279e-6))
    figures = loop.band_figures(corner, 1, vtune=1.0, icp_code=2)
    assert figures.kvco == pytest.approx(130e6, rel=1e-9)
    assert figures.icp == pytest.approx(198e-6, rel=1e-12)
    assert figures.n == pytest.approx((2.4e9 + 13e6) / 100e6, rel=1e-12)

    # Same numbers straight into the sampled loop
    model = loop.SampledLoop(loop.loop_filter(corner), 198e-6, 130e6, figures.n, 100e6, 0.6e-9)
    assert figures.bandwidth_hz == pytest.approx(model.bandwidth(), rel=1e-9)
    assert figures.phase_margin_deg == pytest.approx(model.phase_margin(), rel=1e-9)
    bandwidth, margin, crossover, peaking, kvco, current, n = figures
    assert (bandwidth, margin, kvco, current, n) == (figures.bandwidth_hz, figures.phase_margin_deg, figures.kvco,
                                                     figures.icp, figures.n)
    assert crossover < bandwidth and peaking > 0


def test_band_figures_take_the_calibration_code():
    corner = corner_of([linear_band(0, 2.5e9, 150e6), linear_band(1, 2.3e9, 120e6)])
    limits = (1050, 1000, 960)
    assert icp.band_count(corner, 1) == 981
    chosen = loop.band_figures(corner, 1, limits=limits)
    assert chosen == loop.band_figures(corner, 1, icp_code=2)


def test_double_pump_current_widens_the_band():
    corner = corner_of([linear_band(0, 2.4e9, 130e6)], up=(100e-6, 141e-6, 200e-6, 283e-6))
    single = loop.band_figures(corner, 0, icp_code=0)
    double = loop.band_figures(corner, 0, icp_code=2)
    assert double.bandwidth_hz > 1.5 * single.bandwidth_hz
    model = loop.SampledLoop(loop.loop_filter(corner), 100e-6, 260e6, 24, 100e6, 0.6e-9)
    assert double.bandwidth_hz == pytest.approx(model.bandwidth(), rel=1e-9)


def test_band_figures_carry_the_loads():
    print("loads of 0.2 pF on the pump node and 0.7 pF on VTUNE act as a larger C2 and C3")
    loads = Loads(pump_f=0.2e-12, vtune_f=0.7e-12)
    loaded = corner_of([linear_band(0, 2.4e9, 130e6)], loads=loads)
    bare = corner_of([linear_band(0, 2.4e9, 130e6)])
    figures = loop.band_figures(loaded, 0, icp_code=0)
    larger = loop_filter.Filter(6.56e3, 165.4e-12, 11.2e-12, 13.6e3, 2.7e-12)
    model = loop.SampledLoop(larger, 100e-6, 130e6, 24, 100e6, 0.6e-9)
    assert figures.phase_margin_deg == pytest.approx(model.phase_margin(), rel=1e-9)
    assert figures.bandwidth_hz == pytest.approx(model.bandwidth(), rel=1e-9)
    assert figures.phase_margin_deg < loop.band_figures(bare, 0, icp_code=0).phase_margin_deg - 1.5
    assert loop.loop_filter(bare).pump_load == loop.loop_filter(bare).vtune_load == 0.0


def test_made_up_record_meets_the_window_at_vmid(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    for band in (0, 15):
        figures = loop.band_figures(corner, band, icp_code=0)
        assert 0.7e6 < figures.bandwidth_hz < 1.4e6
        assert figures.phase_margin_deg > 45


# Extremes of VTUNE

def three_bands(step_up=30e6, step_down=30e6, drift_hz=None):
    return corner_of([linear_band(0, 2.4e9 + step_up, 100e6), linear_band(1, 2.4e9, 100e6),
                      linear_band(2, 2.4e9 - step_down, 100e6)], drift_hz=drift_hz)


def expected_ends(step_down, step_up, drift, spread_ppm, centre=2.4e9):
    margin = 2.34375e6 + 0.5 * spread_ppm * 1e-6 * centre + drift
    return VMID - (0.5 * step_down + margin) / 100e6, VMID + (0.5 * step_up + margin) / 100e6


def test_extremes_by_hand():
    low, high = loop.tune_extremes(three_bands(), 1, drift_hz=10e6, spread_ppm=4000)
    assert (low, high) == pytest.approx(expected_ends(30e6, 30e6, 10e6, 4000), abs=1e-9)


@pytest.mark.parametrize("step_up, step_down", [(30e6, 20e6), (20e6, 30e6)])
def test_extremes_take_the_step_on_their_own_side(step_up, step_down):
    corner = three_bands(step_up, step_down)
    low, high = loop.tune_extremes(corner, 1, drift_hz=0.0, spread_ppm=0.0)
    assert (low, high) == pytest.approx(expected_ends(step_down, step_up, 0.0, 0.0), abs=1e-9)


def test_end_band_borrows_its_one_step():
    corner = three_bands(30e6, 20e6)
    low, high = loop.tune_extremes(corner, 0, drift_hz=0.0, spread_ppm=0.0)
    assert high - VMID == pytest.approx(VMID - low, abs=1e-9)
    assert VMID - low == pytest.approx((15e6 + 2.34375e6) / 100e6, abs=1e-9)


def test_drift_comes_from_the_record_when_not_given():
    corner = three_bands(drift_hz=[10e6, -4e6])
    assert loop.tune_extremes(corner, 1, spread_ppm=4000) == loop.tune_extremes(corner, 1, [10e6, -4e6], 4000)
    with pytest.raises(ValueError, match="no drift"):
        loop.tune_extremes(three_bands(), 1)


@pytest.mark.parametrize("drifts, low_shift, high_shift", [
    ([10e6], 10e6, 0.0),
    ([-10e6], 0.0, 10e6),
    ([6e6, -3e6], 6e6, 3e6),
    ([-3e6, 6e6], 6e6, 3e6),
])
def test_signed_drift_moves_only_its_own_end(drifts, low_shift, high_shift):
    # A band that moves up at a temperature end needs a lower VTUNE there, and one that moves down a higher one
    base_low, base_high = expected_ends(30e6, 30e6, 0.0, 4000)
    low, high = loop.tune_extremes(three_bands(), 1, drift_hz=drifts, spread_ppm=4000)
    assert low == pytest.approx(base_low - low_shift / 100e6, abs=1e-9)
    assert high == pytest.approx(base_high + high_shift / 100e6, abs=1e-9)


@pytest.mark.parametrize("drifts", [[], [float("nan")], ["fast"], -1e6])
def test_bad_drift_fails(drifts):
    with pytest.raises(ValueError):
        loop.tune_extremes(three_bands(), 1, drift_hz=drifts, spread_ppm=4000)


def test_spread_defaults_to_the_modulator_depth():
    corner = three_bands()
    low, _ = loop.tune_extremes(corner, 1, drift_hz=0.0)
    assert VMID - low == pytest.approx((15e6 + 2.34375e6 + 0.5 * 4457.86e-6 * 2.4e9) / 100e6, abs=1e-6)


def test_extremes_outside_the_window_fail():
    # A band that reaches 30 MHz a side cannot hold 40 MHz of drift
    corner = corner_of([linear_band(0, 2.43e9, 60e6), linear_band(1, 2.4e9, 60e6),
                        linear_band(2, 2.37e9, 60e6)])
    with pytest.raises(loop.OutOfRange):
        loop.tune_extremes(corner, 1, drift_hz=40e6)


def test_extreme_figures_use_the_gain_at_each_end(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    low, high = loop.tune_extremes(corner, 15, drift_hz=18.6e6)
    at_low, at_high = loop.extreme_figures(corner, 15, drift_hz=18.6e6, icp_code=0)
    assert at_low.kvco == pytest.approx(loop.kvco(corner, 15, low), rel=1e-12)
    assert at_high.kvco == pytest.approx(loop.kvco(corner, 15, high), rel=1e-12)
    assert at_low.bandwidth_hz < loop.band_figures(corner, 15, icp_code=0).bandwidth_hz
