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


def calibration(band=7, trip=119, swing=0.51, below=0.47, frequency=2.3966e9):
    phase = lock.mb.Phase(trip, 0.0, 1.0, frequency, swing, 0.818, [True], 0.0, {})
    return lock.mb.Calibration(band, trip, phase, set(), {trip - 1: False, trip: True},
                               {trip - 1: below, trip: swing}, [trip, trip - 1])


def test_corner_record_moves_the_curve_and_carries_the_loads():
    from snorel.corner import Loads

    corner = corner_case()
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    curve = ([0.75, 0.9, 1.05], [2.382e9, 2.401e9, 2.422e9])
    loads = Loads(pump_f=0.22e-12, vtune_f=0.69e-12)
    record = lock.corner_record(env, 7, calibration(), curve, None, corner.pump, corner.filter, loads, 0.818,
                                215e-12, 767e-12, shift=-1.2e6)
    assert record.band(7).freq_hz == pytest.approx([2.3808e9, 2.3998e9, 2.4208e9])
    assert record.band(7).trip_code == 119 and record.vmid == 0.818
    assert (record.tune_low, record.tune_high) == (0.4, pytest.approx(1.4))
    assert record.trip_v == pytest.approx(0.49)
    assert (record.loads.pump_f, record.loads.vtune_f) == (0.22e-12, 0.69e-12)


# presets


def test_merged_curve_adds_the_local_points_and_drops_a_near_one():
    curve = ([0.4, 0.6, 0.8, 1.1, 1.4], [2.36e9, 2.38e9, 2.396e9, 2.426e9, 2.448e9])
    volts, freqs = lock.merged_curve(curve, {0.82: 2.3985e9, 0.92: 2.4087e9})
    assert volts == [0.4, 0.6, 0.82, 0.92, 1.1, 1.4]
    assert freqs == [2.36e9, 2.38e9, 2.3985e9, 2.4087e9, 2.426e9, 2.448e9]


def test_merged_curve_keeps_a_point_half_the_span_away():
    curve = ([0.4, 0.8, 1.4], [2.36e9, 2.396e9, 2.448e9])
    volts, _ = lock.merged_curve(curve, {0.8 + 0.5 * lock.LOCAL_SPAN + 1e-6: 2.3985e9})
    assert len(volts) == 4


def test_merged_curve_that_falls_fails():
    curve = ([0.4, 0.6, 1.1, 1.4], [2.36e9, 2.38e9, 2.426e9, 2.448e9])
    with pytest.raises(lock.ngspice.SimulationError, match="does not rise"):
        lock.merged_curve(curve, {0.82: 2.3985e9, 0.92: 2.3975e9})


@pytest.mark.parametrize("curve, local", [
    (([0.4, 0.8, 1.4], [2.36e9, 2.396e9]), {0.9: 2.405e9}),
    (([0.4, 0.8, 1.4], [2.36e9, float("nan"), 2.448e9]), {0.9: 2.405e9}),
    (([0.4, 0.8, 1.4], [2.36e9, 2.396e9, 2.448e9]), {0.9: float("inf")}),
])
def test_merged_curve_refuses_a_garbled_curve(curve, local):
    with pytest.raises(lock.ngspice.SimulationError, match="not a finite series"):
        lock.merged_curve(curve, local)


class BandedOscillator:
    """A made-up oscillator of 16 bands: 27 MHz apart, 100 MHz/V, 4 mV a code less 1 % a band."""

    vmid = 0.9

    def __init__(self, folder, env):
        self.runs = []
        self.states = [(27.0, 8, 100, None, {"vvb": 1.52})]
        self.closed = False

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        self.runs.append((band, list(codes), tune))
        phases = []
        for code in codes:
            vtune = 0.9 if tune is None else tune
            frequency = 2.62e9 - 27e6 * band + 100e6 * (vtune - 0.9)
            amplitude = 0.004 * code * (1 - 0.01 * (band - 8))
            phases.append(lock.mb.Phase(code, 0.0, 1.0, frequency, amplitude, vtune, [amplitude >= 0.43] * 2,
                                        0.43 - amplitude, {}))
        self.states.append((27.0, band, codes[-1], tune, {"vvb": 1.53}))
        return lock.mb.OscillatorRun(band, tune, 27.0, phases, set(), Path("none.raw"))

    def close(self):
        self.closed = True
        return 42.0


def test_presets_calibrate_then_add_two_runs_about_the_target(monkeypatch):
    made = []

    def oscillator(folder, env):
        made.append(BandedOscillator(folder, env))
        return made[-1]

    monkeypatch.setattr(lock.mb, "Oscillator", oscillator)
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    band, found, (volts, freqs), _, vmid, states, cpu = lock.presets(env, Path("presets"))
    fake = made[0]
    assert band == 8 and found.trip_code == 108 and vmid == 0.9 and cpu == 42.0 and fake.closed

    # 2.404 GHz at VMID and 100 MHz/V put the target at 0.86 V, and the run at 0.91 V replaces VMID's point
    assert volts == pytest.approx([0.4, 0.65, 0.81, 0.91, 1.15, 1.4])
    assert np.interp(0.86, volts, freqs) == pytest.approx(2.4e9, abs=1e3)
    assert fake.runs[-2:] == [(8, [108], pytest.approx(0.81)), (8, [108], pytest.approx(0.91))]
    assert states == fake.states and len(states) == len(fake.runs) + 1


# loads


def test_loop_loads_step_the_band_at_its_trip_code(monkeypatch):
    seen = {}

    def tune_load(folder, env, states, band, code, vtune, swing, expect_hz, hold):
        seen.update(band=band, code=code, vtune=vtune, swing=swing, expect_hz=expect_hz, states=states, hold=hold)
        return lock.mb.TuneLoad(0.69e-12, 0.64e-12, 75e-9, 2e-15, band, vtune, 110.0)

    monkeypatch.setattr(lock.mb, "tune_load", tune_load)
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    loads, load = lock.corner_bench.loop_loads(env, Path("loads"), ["state"], 7, calibration(), 0.8712, 0.223e-12,
                                               hold=lock.LOAD_HOLD)
    assert (loads.pump_f, loads.vtune_f) == (0.223e-12, 0.69e-12)
    assert load.cpu_s == 110.0
    assert seen == {"band": 7, "code": 119, "vtune": 0.8712, "swing": 0.51, "hold": 100e-9,
                    "expect_hz": pytest.approx(2.3966e9 * 1.03), "states": ["state"]}

    # bench loop keeps bench blocks' hold
    lock.corner_bench.loop_loads(env, Path("loads"), ["state"], 7, calibration(), 0.8712, 0.223e-12)
    assert seen["hold"] == lock.mb.LOAD_HOLD == 150e-9


def test_loop_loads_refuse_a_pump_load_that_is_not_a_number(monkeypatch):
    monkeypatch.setattr(lock.mb, "tune_load", lambda *args, hold: lock.mb.TuneLoad(0.69e-12, 0.64e-12, 75e-9, 2e-15,
                                                                                   7, 0.87, 1.0))
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    with pytest.raises(ValueError, match="pump_f"):
        lock.corner_bench.loop_loads(env, Path("loads"), [], 7, calibration(), 0.87, float("nan"))


def test_loop_loads_refuse_a_load_that_is_not_positive(monkeypatch):
    monkeypatch.setattr(lock.mb, "tune_load", lambda *args, hold: lock.mb.TuneLoad(-0.1e-12, 0.1e-12, 75e-9, 2e-15,
                                                                                   7, 0.87, 1.0))
    env = lock.mb.Env("tt", 1.8, 27.0, Path("h.spice"), Path("n.spice"))
    with pytest.raises(ValueError, match="vtune_f"):
        lock.corner_bench.loop_loads(env, Path("loads"), [], 7, calibration(), 0.87, 0.22e-12)


# run length and the parts beside the presets


def test_run_stop_of_the_ci_count():
    # 20 + 300 + 50 ns before the step, then ceil(1.3 * 405) + 4 = 531 reference cycles
    assert lock.run_stop(405) == pytest.approx(5.68e-6, rel=1e-12)
    assert lock.run_stop(10) == pytest.approx(370e-9 + 17 * 10e-9, rel=1e-12)


def test_run_stop_of_the_model_count_bounds_every_count():
    bound = lock.run_stop(lock.MODEL_CYCLES)
    assert all(lock.run_stop(cycles) <= bound for cycles in range(21, lock.MODEL_CYCLES + 1))
    assert lock.run_stop(lock.MODEL_CYCLES + 1) > bound


def test_parts_return_the_model_inputs_in_order_with_their_cpu(monkeypatch):
    calls = []

    def pump_and_filter(folder, env):
        calls.append(("pump", folder))
        return "pump", "filter", {"pump_load_f": 0.22e-12}, 1.0

    def pfd_reset(folder, env):
        calls.append(("pfd", folder))
        return 217e-12, {}, 2.0

    def divider_delay(folder, env):
        calls.append(("divider", folder))
        return 767e-12, [], 4.0

    monkeypatch.setattr(lock.mb, "pump_and_filter", pump_and_filter)
    monkeypatch.setattr(lock.mb, "pfd_reset", pfd_reset)
    monkeypatch.setattr(lock.mb, "divider_delay", divider_delay)
    result = lock.parts(None, Path("parts"))
    assert result == ("pump", "filter", {"pump_load_f": 0.22e-12}, 217e-12, 767e-12, 7.0)
    assert calls == [("pump", Path("parts")), ("pfd", Path("parts")), ("divider", Path("parts"))]


def test_parts_fail_with_a_failed_run(monkeypatch):
    def broken(folder, env):
        raise lock.ngspice.SimulationError("pump: ngspice failed")

    monkeypatch.setattr(lock.mb, "pump_and_filter", broken)
    with pytest.raises(lock.ngspice.SimulationError, match="pump"):
        lock.parts(None, Path("parts"))
