"""Corner bench tests"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from snorel import tank
from snorel.corner import Corner, LoopFilter, Pump

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("corner_bench", ROOT / "bench" / "corner.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
mb = bench.mb

TUNE = [0.4, 0.65, 0.9, 1.15, 1.4]


# Check figures

def test_figures_print_each_value_under_its_name_in_order():
    figures = bench.Figures()
    figures.add("swing_v", 0.43)
    figures.add("fmin_ghz", 2.17025)
    figures.add("swing_v", np.float64(0.441))
    assert figures.lines() == ["swing_v = 0.43", "swing_v = 0.441", "fmin_ghz = 2.17025"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True, "0.4"])
def test_figures_refuse_what_is_not_a_finite_number(value):
    with pytest.raises(ValueError):
        bench.Figures().add("swing_v", value)


def test_a_failed_part_is_kept():
    figures = bench.Figures()
    figures.fail("model", "band 3 out of reach")
    assert figures.errors == ["model: band 3 out of reach"]


# Check plans

def test_other_temperature_ends():
    assert bench.other_ends(27.0) == [-40.0, 125.0]
    assert bench.other_ends(125.0) == [-40.0]
    assert bench.other_ends(-40.0) == [125.0]


def test_calibration_order_visits_every_band_once_from_band_8():
    order = bench.calibration_order()
    assert order[:3] == [8, 9, 10] and order[8:10] == [7, 6] and order[-1] == 0
    assert sorted(order) == list(range(16))


def test_expected_frequency_bounds_the_band():
    known = {8: 2.38e9}
    assert bench.expected_hz(known, 8) == pytest.approx(2.38e9 * 1.03)
    assert bench.expected_hz(known, 12) == pytest.approx(2.38e9 * 1.03)
    assert bench.expected_hz(known, 6) == pytest.approx(2.38e9 * 1.03 * 1.03)
    assert bench.expected_hz({8: 2.38e9, 5: 2.47e9}, 6) == pytest.approx(2.47e9 * 1.03)


@pytest.mark.parametrize("pairs", [[(100, 0.40), (120, 0.48)], [(120, 0.48), (100, 0.40)]])
def test_swing_line_slope_and_intercept(pairs):
    slope, intercept = bench.swing_line(pairs)
    assert slope == pytest.approx(0.004)
    assert intercept == pytest.approx(0.0, abs=1e-9)


def test_swing_line_that_falls_or_has_one_code_fails():
    with pytest.raises(tank.CalibrationError):
        bench.swing_line([(100, 0.48), (120, 0.40)])
    with pytest.raises(ValueError, match="two codes"):
        bench.swing_line([(100, 0.40), (100, 0.41)])


def test_scaled_estimate_from_a_search_state():
    # A band at 0.40 V on code 100, with the line through code 0, reaches 0.44 V at code 110
    assert bench.scaled_estimate(100, 0.40, 0.0, 0.44) == pytest.approx(110)
    assert bench.scaled_estimate(100, 0.40, 20.0, 0.44) == pytest.approx(108)
    with pytest.raises(tank.CalibrationError):
        bench.scaled_estimate(100, 0.0, 0.0, 0.44)


def test_nearest_bias_uses_the_two_nearest_bands():
    assert bench.nearest_bias({}, 5) == 0.0
    assert bench.nearest_bias({8: 1.0, 9: 2.0, 15: -5.0}, 10) == pytest.approx(1.5)
    assert bench.nearest_bias({7: -1.0, 8: 0.5, 9: 2.0}, 6) == pytest.approx(-0.25)


# Check calibration records

def calibration(band=8, trip=106, swings=None, stress=None, off=frozenset()):
    swings = swings or {105: 0.429, 106: 0.433, 107: 0.437}
    phase = mb.Phase(trip, 0.0, 1.0, 2.38e9, swings[trip], 0.9, [True], 0.0, stress or {})
    return mb.Calibration(band, trip, phase, set(off), {code: code >= trip for code in swings}, swings, [trip, trip - 1])


def test_probe_text_lists_the_runs_in_order():
    assert bench.probe_text(calibration()) == "runs 106H 105L"


def test_trip_midpoint_needs_the_code_below():
    assert bench.trip_midpoint(calibration()) == pytest.approx(0.431)
    assert bench.trip_midpoint(calibration(trip=105)) is None


def run_with_stress():
    stress = {"xvco.xcore.xmp": {"gd": 1.3, "ds": 1.7, "gs": 1.0},
              "xvco.xvar.xmp": {"gd": 1.4, "ds": 0.0, "gs": 1.4},
              "xvco.xbank.xu0.xm": {"gd": 1.8, "ds": 0.8, "gs": 1.8},
              "xvco.xbank.xu7.xm": {"gd": 1.9, "ds": 0.0, "gs": 1.9}}
    phase = mb.Phase(90, 0.0, 1.0, 2.6e9, 0.4, 0.9, [], None, stress)
    return mb.OscillatorRun(0, None, 27.0, [phase], {"xvco.xbank.xu0.xm"}, Path("none.raw"))


def test_stress_keeps_the_pair_varactor_and_off_switches_only():
    records = bench.stress_records(run_with_stress(), "band search")
    devices = {device for _, device, _ in records}
    assert devices == {"xvco.xcore.xmp", "xvco.xvar.xmp", "xvco.xbank.xu0.xm"}
    assert records[0][0] == "band search, band 0, code 90"
    worst = bench.group_worst(records)
    assert worst["switch"][:4] == (1.8, "band search, band 0, code 90", "xvco.xbank.xu0.xm", "gd")
    assert worst["pair"][0] == 1.7 and worst["varactor"][0] == 1.4


def test_band_record_takes_every_swing_and_the_search_state():
    search = mb.OscillatorRun(8, None, 27.0, [mb.Phase(100, 0, 1, 2.38e9, 0.41, 0.9, [], None, {})], set(),
                              Path("none.raw"))
    record = bench.band_record(8, calibration(), (TUNE, [2.33e9, 2.34e9, 2.38e9, 2.42e9, 2.43e9]), search)
    assert record.swing_codes == [100, 105, 106, 107]
    assert record.swing_v == pytest.approx([0.41, 0.429, 0.433, 0.437])
    assert record.trip_code == 106 and record.cal_swing_v == pytest.approx(0.433)
    record.check(8)


def made_up_oscillator(gap=False):
    oscillator = bench.OscillatorResult(0.9, 0.4, 1.4)
    for band in range(16):
        centre = 2.62e9 - 27e6 * band
        freqs = [centre + 60e6 * (point - 0.9) for point in TUNE]
        if gap and band == 9:
            freqs = [value - 60e6 for value in freqs]
        oscillator.curves[band] = (TUNE, freqs)
        oscillator.calibrations[band] = calibration(band, 100 + band, {99 + band: 0.428, 100 + band: 0.432 + 0.001 * band})
    oscillator.stress = bench.stress_records(run_with_stress(), "band search")
    oscillator.kinds = {"xvco.xcore.xmp": "sky130_fd_pr__nfet_01v8", "xvco.xvar.xmp": "sky130_fd_pr__nfet_01v8_lvt",
                        "xvco.xbank.xu0.xm": "sky130_fd_pr__nfet_01v8", "xvco.xbank.xu7.xm": "sky130_fd_pr__nfet_01v8"}
    oscillator.drift = [(2.4e9, 8, -40.0, 0.7, 300.0, 2e6), (2.3946e9, 8, 125.0, 1.2, 200.0, -3e6)]
    oscillator.trip_v = 0.43
    return oscillator


def test_oscillator_figures():
    figures = bench.Figures()
    bench.oscillator_figures(figures, made_up_oscillator())
    values = figures.values
    assert values["fmin_ghz"] == pytest.approx([(2.62e9 - 27e6 * 15 - 30e6) / 1e9])
    assert values["fmax_ghz"] == pytest.approx([(2.62e9 + 30e6) / 1e9])
    assert values["overlap_steps"] == pytest.approx([33 / 27] * 15)
    assert values["swing_v"][15] == pytest.approx(0.447)
    assert len(values["swing_v"]) == 16
    assert values["stress_v"] == [1.8]
    assert values["stress_nfet_01v8_v"] == [1.8] and values["stress_nfet_01v8_lvt_v"] == [1.4]
    assert values["drift_margin_mv"] == [200.0]


def test_stress_of_a_device_of_unknown_type_fails():
    oscillator = made_up_oscillator()
    del oscillator.kinds["xvco.xvar.xmp"]
    with pytest.raises(ValueError, match="xvco.xvar.xmp: no device type"):
        bench.oscillator_figures(bench.Figures(), oscillator)


def test_a_gap_between_bands_gives_a_negative_overlap():
    figures = bench.Figures()
    bench.oscillator_figures(figures, made_up_oscillator(gap=True))
    assert min(figures.values["overlap_steps"]) < 0


def test_record_of_every_band_passes_its_checks():
    env = mb.Env("tt", 1.8, 27.0, Path("header.spice"), Path("cells.spice"))
    pump = Pump([1e-4, 1.41e-4, 2e-4, 2.83e-4], [1e-4, 1.41e-4, 2e-4, 2.83e-4], 1.3e-5)
    values = LoopFilter(6.56e3, 165e-12, 11e-12, 13.6e3, 2e-12)
    corner = bench.build_record(env, made_up_oscillator(), pump, values, 215e-12, 0.77e-9, "test")
    assert isinstance(corner, Corner)
    assert corner.complete().band(3).trip_code == 103
    assert corner.pump.offset_a == pytest.approx(1.3e-5)

    # Band 8 sits nearest 2.4 GHz at 2.404 GHz; its count of 1025 takes code 1 from these limits
    offsets = [1.3e-5, 1.9e-5, 2.6e-5, 3.7e-5]
    corner = bench.build_record(env, made_up_oscillator(), pump, values, 215e-12, 0.77e-9, "test", offsets,
                                (1045, 1024, 1003))
    assert corner.pump.offset_a == pytest.approx(1.9e-5)


def test_main_refuses_an_unknown_bench():
    assert bench.main(["corner.py"]) == 2
    assert bench.main(["corner.py", "lock"]) == 2


def test_curve_of_sorts_points_by_vtune():
    assert bench.curve_of({1.4: 2.43e9, 0.4: 2.33e9, 0.9: 2.38e9}) == ([0.4, 0.9, 1.4], [2.33e9, 2.38e9, 2.43e9])


def test_curve_of_keeps_the_later_of_two_disagreeing_points():
    points = {0.4: 2.33e9, 0.82: 2.380e9, 1.4: 2.43e9, 0.80: 2.381e9}
    assert bench.curve_of(points) == ([0.4, 0.80, 1.4], [2.33e9, 2.381e9, 2.43e9])
    points = {0.4: 2.33e9, 0.80: 2.381e9, 1.4: 2.43e9, 0.82: 2.385e9}
    assert bench.curve_of(points) == ([0.4, 0.80, 0.82, 1.4], [2.33e9, 2.381e9, 2.385e9, 2.43e9])
    points = {0.4: 2.33e9, 0.80: 2.386e9, 1.4: 2.43e9, 0.82: 2.385e9}
    assert bench.curve_of(points) == ([0.4, 0.82, 1.4], [2.33e9, 2.385e9, 2.43e9])


class BandedTank:
    """A made-up oscillator of 16 bands: 27 MHz apart, 100 MHz/V, 4 mV a code less 1 % a band."""

    vmid = 0.9

    def __init__(self):
        self.runs = []

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        self.runs.append((band, list(codes), tune))
        phases = []
        for code in codes:
            vtune = 0.9 if tune is None else tune
            frequency = 2.62e9 - 27e6 * band + 100e6 * (vtune - 0.9)
            amplitude = 0.004 * code * (1 - 0.01 * (band - 8))
            phases.append(mb.Phase(code, 0.0, 1.0, frequency, amplitude, vtune, [amplitude >= 0.43] * 2,
                                   0.43 - amplitude, {}))
        return mb.OscillatorRun(band, tune, 27.0, phases, set(), Path("none.raw"))


def test_chosen_calibration_searches_calibrates_and_tunes_the_band_for_2g4():
    fake = BandedTank()
    band, calibration, (points, freqs), search, window = bench.chosen_calibration(fake, 1.8)
    assert band == 8
    assert calibration.trip_code == 108
    assert points == pytest.approx(TUNE) and window == (0.4, 1.4)
    assert freqs[2] == pytest.approx(2.404e9)
    searched = [entry[0] for entry in fake.runs if entry[2] is None and len(entry[1]) == 1 and entry[0] != 8]
    assert sorted(set(searched)) == [9, 10, 12]


class ClosingTank(BandedTank):
    """BandedTank in a session of its own that keeps a state a run."""

    def __init__(self, folder, env):
        super().__init__()
        self.states = [(27.0, 8, 100, None, {"vvb": 1.52})]
        self.closed = False

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        self.states.append((27.0, band, codes[-1], tune, {"vvb": 1.53}))
        return super().run(band, codes, tune, temp, swing, expect_hz, decide)

    def close(self):
        self.closed = True
        return 78.0


def test_chosen_band_gives_the_session_states_for_the_load_runs(monkeypatch):
    made = []
    monkeypatch.setattr(bench.mb, "Oscillator", lambda folder, env: made.append(ClosingTank(folder, env)) or made[-1])
    env = SimpleNamespace(vdd=1.8)
    times = {}
    band, calibration, _, _, window, states = bench.chosen_band(env, Path("oscillator"), times)
    assert band == 8 and calibration.trip_code == 108 and window == (0.4, 1.4)
    assert states == made[0].states and len(states) == len(made[0].runs) + 1
    assert made[0].closed and times["cpu_oscillator_s"] == 78.0


# Settling run length

def test_settle_length_holds_the_model_settled_by_the_tightened_criterion():
    from snorel import plant, settling

    corner = Corner.from_json(ROOT / "tests" / "cases" / "corner_tt.json")
    cycles, model_cycles = bench.settle_length(corner, 7, 0.95, 2)
    window = bench.loop_runs_module().JUDGED_CYCLES
    model, _ = plant.step_response(corner, 7, 0.95, bench.SETTLE_STEP, cycles, icp_code=2)
    assert model_cycles < cycles
    limits = (settling.STEP_SHARE * settling.MODEL_MARGIN, settling.DRIFT_PPM * settling.MODEL_MARGIN)
    assert settling.judge(model, window, 1 / bench.F_REF, *limits).settled
    assert not settling.judge(model[:-1], window, 1 / bench.F_REF, *limits).settled
