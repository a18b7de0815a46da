"""Lock bench figure tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lock_bench", ROOT / "bench" / "lock.py")
lock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lock)

VDD = 1.8
PERIOD = 1 / lock.F_REF
EDGE = 50e-12
CYCLES = 26


def square(t, falls, high):
    """Clock that falls at each time in falls and rises high seconds earlier, with 50 ps edges."""
    corners_t, corners_v = [0.0], [0.0]
    for fall in falls:
        rise = fall - high
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def signals(lag=17e-12, ppm=0.0, current=-10e-3, ref_high=0.5 * PERIOD, lags=None, first=200e-12):
    """REFCLK, CLKDIV, tank, VTUNE and supply current of a loop stepped by first and then held at a lag."""
    frequency = lock.F_TARGET * (1 + ppm * 1e-6)
    t = np.arange(0, CYCLES * PERIOD, 1 / (50 * lock.F_TARGET))
    ref_falls = 5e-9 + PERIOD * np.arange(CYCLES - 1)
    if lags is None:
        lags = np.full(CYCLES - 1, lag)
        lags[0] = first
    div_falls = ref_falls + np.asarray(lags)
    ref = square(t, ref_falls, ref_high)
    div = square(t, div_falls, 0.4 * PERIOD)
    tank = 0.5 * np.sin(2 * np.pi * frequency * t)
    tune = np.full(t.size, 0.9)
    supply = np.full(t.size, current)
    return t, ref, div, tank, tune, supply


def judged(*arrays, cycles=CYCLES - 1):
    return lock.judge(*arrays, VDD, 0.0, cycles)


# known answers


def test_locked_loop_reads_its_lag_frequency_and_power():
    errors, result, figures = judged(*signals(lag=17e-12, ppm=0.0, current=-10e-3))
    assert errors.size == CYCLES - 1
    assert figures["phase_error_ps"] == pytest.approx(17.0, abs=0.5)
    assert figures["initial_phase_error_ps"] == pytest.approx(200.0, abs=0.5)
    assert abs(figures["freq_error_ppm"]) < 5
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-6)
    assert figures["final_vtune_v"] == pytest.approx(0.9)
    assert result.settled and result.level_s == pytest.approx(17e-12, abs=0.5e-12)


def test_frequency_error_has_its_sign_and_size():
    high = judged(*signals(ppm=80.0))[2]["freq_error_ppm"]
    low = judged(*signals(ppm=-80.0))[2]["freq_error_ppm"]
    assert high == pytest.approx(80.0, abs=5)
    assert low == pytest.approx(-80.0, abs=5)


def test_leading_divider_gives_a_negative_initial_error():
    _, result, figures = judged(*signals(lag=10e-12, first=-150e-12))
    assert figures["initial_phase_error_ps"] == pytest.approx(-150.0, abs=0.5)
    assert figures["phase_error_ps"] == pytest.approx(10.0, abs=0.5)
    assert result.step_s == pytest.approx(-160e-12, abs=0.5e-12)


def test_phase_is_taken_between_falling_edges():
    # A reference high for 4 ns puts its rising edges 1 ns later than a 50 % clock's,
    # which a rising-edge measure would read as about 1 ns of error.
    figures = judged(*signals(lag=20e-12, ref_high=0.4 * PERIOD))[2]
    assert figures["phase_error_ps"] == pytest.approx(20.0, abs=0.5)


def test_double_current_doubles_power():
    single = judged(*signals(current=-10e-3))[2]["power_mw"]
    double = judged(*signals(current=-20e-3))[2]["power_mw"]
    assert double == pytest.approx(2 * single, rel=1e-9)


# worst of the judged cycles


@pytest.mark.parametrize("first, second", [(30e-12, -40e-12), (-40e-12, 30e-12)])
def test_largest_error_wins_in_either_order(first, second):
    lags = np.full(CYCLES - 1, 10e-12)
    lags[0] = 200e-12
    lags[-8] = first
    lags[-4] = second
    figures = judged(*signals(lags=lags))[2]
    assert figures["phase_error_ps"] == pytest.approx(40.0, abs=0.5)


def test_error_before_the_judged_cycles_is_left_out():
    lags = np.full(CYCLES - 1, 10e-12)
    lags[0] = 200e-12
    lags[2] = 300e-12
    figures = judged(*signals(lags=lags))[2]
    assert figures["phase_error_ps"] == pytest.approx(10.0, abs=0.5)


# settling over the judged window


def test_a_drifting_window_is_not_settled():
    # 0.1 ps a cycle is 10 ppm, well over the 2 ppm of the criterion
    lags = 10e-12 + 0.1e-12 * np.arange(CYCLES - 1)
    lags[0] = 200e-12
    _, result, _ = judged(*signals(lags=lags))
    assert not result.settled
    assert result.drift_ppm == pytest.approx(-10.0, abs=0.5)


def test_the_window_is_the_last_of_the_cycles_asked_for():
    lags = np.full(CYCLES - 1, 10e-12)
    lags[0] = 200e-12
    lags[-1] = 60e-12
    _, result, figures = judged(*signals(lags=lags), cycles=CYCLES - 2)
    assert result.settled and figures["phase_error_ps"] == pytest.approx(10.0, abs=0.5)
    _, result, figures = judged(*signals(lags=lags))
    assert not result.settled and figures["phase_error_ps"] == pytest.approx(60.0, abs=0.5)


# bad inputs


def test_short_run_fails():
    t, ref, div, tank, tune, supply = signals()
    keep = t < 15 * PERIOD
    with pytest.raises(ValueError, match="REFCLK falls"):
        judged(t[keep], ref[keep], div[keep], tank[keep], tune[keep], supply[keep])


def test_run_that_ends_at_its_last_edge_fails():
    t, ref, div, tank, tune, supply = signals()
    keep = t < 5e-9 + (CYCLES - 2) * PERIOD + 1e-9
    with pytest.raises(ValueError, match="too soon"):
        judged(t[keep], ref[keep], div[keep], tank[keep], tune[keep], supply[keep])


def test_run_without_a_step_fails():
    with pytest.raises(ValueError, match="no step"):
        judged(*signals(lag=17e-12, first=17e-12))


def test_mismatched_arrays_fail():
    t, ref, div, tank, tune, supply = signals()
    with pytest.raises(ValueError):
        judged(t, ref[:-5], div, tank, tune, supply)


def test_missing_divider_edges_fail():
    t, ref, div, tank, tune, supply = signals()
    with pytest.raises(ValueError):
        judged(t, ref, np.full(t.size, VDD), tank, tune, supply)


# model comparison


def corner_case():
    from snorel.corner import Corner

    return Corner.from_json(ROOT / "tests" / "cases" / "corner_tt.json")


def test_model_step_agrees_with_its_own_response():
    from snorel import plant

    corner = corner_case()
    errors, _ = plant.step_response(corner, 7, 0.95, 200e-12, 150, icp_code=2)
    _, error_pct = lock.model_step(corner, 7, 0.95, errors, 2)
    assert error_pct < 2.0


def test_model_step_sees_a_response_that_settles_too_slowly():
    from snorel import plant

    corner = corner_case()
    errors, _ = plant.step_response(corner, 7, 0.95, 200e-12, 150, icp_code=2)
    final = errors[-5:].mean()
    slow = final + (errors - final) * np.exp(np.arange(errors.size) / 60.0)
    _, error_pct = lock.model_step(corner, 7, 0.95, slow, 2)
    assert error_pct > 20.0


def test_run_length_holds_the_model_settled_with_room():
    from snorel import plant, settling

    corner = corner_case()
    cycles, model_cycles = lock.run_length(corner, 7, 0.95, 2)
    assert lock.JUDGED_CYCLES < model_cycles < cycles < lock.MODEL_CYCLES
    model, _ = plant.step_response(corner, 7, 0.95, lock.PHASE_ERROR, cycles, icp_code=2)
    assert settling.judge(model, lock.JUDGED_CYCLES, PERIOD).settled
    assert not settling.judge(model[:model_cycles - 1], lock.JUDGED_CYCLES, PERIOD).settled


def test_run_length_follows_the_pump_code():
    # A smaller pump current slows the tail, so its run is longer
    corner = corner_case()
    assert lock.run_length(corner, 7, 0.95, 0)[1] > lock.run_length(corner, 7, 0.95, 2)[1]


def test_corner_record_moves_the_curve_and_keeps_the_band():
    corner = corner_case()
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    curve = ([0.75, 0.9, 1.05], [2.382e9, 2.401e9, 2.422e9])
    record = lock.corner_record(env, 7, 119, curve, 0.51, corner.pump, corner.filter, 0.88, 215e-12, 767e-12,
                                shift=-1.2e6)
    assert record.band(7).freq_hz == pytest.approx([2.3808e9, 2.3998e9, 2.4208e9])
    assert record.band(7).trip_code == 119 and record.vmid == 0.88
    assert (record.tune_low, record.tune_high) == (0.4, pytest.approx(1.4))
