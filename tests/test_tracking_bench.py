"""Benches ampcal and tracking: their plans, on a synthetic oscillator with known trip codes"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ampcal = load("ampcal")
tracking = load("tracking")
mb = tracking.mb

TRIP_V = 0.5

# Swing per code at each temperature: trip codes 125 at 125 C (0.004 V a code, 1 mV more) and 91 at -40 C
SLOPES = {125.0: 0.004, -40.0: 0.0055}
OFFSET = {125.0: 0.001}


class SyntheticOscillator:
    """Swing proportional to the tail code with a slope per temperature; the comparator trips at 0.5 V and
    the detector's level falls through zero there."""

    vmid = 0.818

    def __init__(self, slopes=SLOPES, break_at=None):
        self.slopes = slopes
        self.break_at = break_at
        self.runs = []

    def swing(self, code, temp):
        return self.slopes[temp] * code + OFFSET.get(temp, 0.0)

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        if temp not in self.slopes:
            raise AssertionError(f"run at {temp} C, which the bench never asks for")
        self.runs.append((band, list(codes), tune, temp, decide))
        if self.break_at is not None and len(self.runs) >= self.break_at:
            raise mb.SimulationError("synthetic run failed")
        phases = []
        for index, code in enumerate(codes):
            value = self.swing(code, temp)
            phases.append(mb.Phase(code, 20e-9 * index, 20e-9 * (index + 1), 2.3e9, value, tune or self.vmid,
                                   [value >= TRIP_V], TRIP_V - value, {}))
        return mb.OscillatorRun(band, tune, temp, phases, set(), None)

    def cpu(self):
        return 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_each_direction_settles_on_the_far_end_trip_code(order):
    directions = tracking.DIRECTIONS if order == 0 else tuple(reversed(tracking.DIRECTIONS))
    osc = SyntheticOscillator()
    results = {(near, far): tracking.run_direction(osc, near, far) for near, far in directions}

    cool = results[(125.0, -40.0)]
    assert cool.calibration.trip_code == 125
    assert cool.frozen.code == 125 and cool.frozen.swing == pytest.approx(0.6875)
    assert cool.settled.code == 91 and cool.settled.swing == pytest.approx(0.5005)
    # 16 high samples, 34 kept trials and the refused one, each run at the code it set
    assert [code for code, _, _ in cool.codes_run] == list(range(124, 89, -1))
    assert cool.history[-1][0] == 16 * 32 + 12 + 34 * (32 + 12)

    heat = results[(-40.0, 125.0)]
    assert heat.calibration.trip_code == 91
    assert heat.frozen.swing == pytest.approx(0.365)
    assert heat.settled.code == 125 and heat.settled.swing == pytest.approx(0.501)
    assert [code for code, _, _ in heat.codes_run] == list(range(92, 126)) + [124]
    assert heat.history[-1][0] == 34 * 3 * 32 + 16 * 32 + 12


def test_far_end_runs_hold_vtune_through_the_filter_at_the_far_temperature():
    osc = SyntheticOscillator()
    tracking.run_direction(osc, 125.0, -40.0)
    near = [run for run in osc.runs if run[3] == 125.0]
    far = [run for run in osc.runs if run[3] == -40.0]
    assert near and all(run[2] is None for run in near)
    assert far and all(run[2] == osc.vmid and run[4] for run in far)
    assert far[0][1] == [125] * tracking.FROZEN_PHASES


def test_figures_of_both_directions_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(tracking.mb, "Oscillator", lambda folder, env: SyntheticOscillatorClosing())
    figures = tracking.tracking(Env(), tmp_path)
    assert not figures.errors
    assert figures.values["tracking_swing_v"] == pytest.approx([0.5005, 0.501])
    assert figures.values["frozen_swing_v"] == pytest.approx([0.6875, 0.365])
    assert figures.values["cal_code"] == [125, 91]
    assert figures.values["track_code"] == [91, 125]


def test_a_failed_run_fails_the_bench_with_no_swing(monkeypatch, tmp_path):
    monkeypatch.setattr(tracking.mb, "Oscillator", lambda folder, env: SyntheticOscillatorClosing(break_at=12))
    figures = tracking.tracking(Env(), tmp_path)
    assert figures.errors and "tracking_swing_v" not in figures.values


class SyntheticOscillatorClosing(SyntheticOscillator):
    def close(self):
        return 0.0


class Env:
    corner, vdd, temp = "tt", 1.8, 27.0


# Bench ampcal's plan

def test_prediction_codes_start_at_band_search_code():
    assert ampcal.prediction_codes(120, 8) == (120, 144)
    assert ampcal.prediction_codes(120, 15) == (120, 144)
    assert ampcal.prediction_codes(120, 0) == (90, 114)
    assert ampcal.prediction_codes(250, 15) == (231, 255)


def test_ampcal_calibrates_band_8_first_and_prints_lowest_middle_highest():
    assert ampcal.BANDS_RUN[0] == 8 and sorted(ampcal.BANDS_RUN) == [0, 8, 15]
    assert ampcal.PRINT_ORDER == (0, 8, 15)


class BandOscillator(SyntheticOscillator):
    """Bands with their own swing slopes at the corner's temperature, 1 mV more: trip codes 100, 125 and 150."""

    SLOPE = {0: 0.005, 8: 0.004, 15: 0.5 / 150}

    def swing(self, code, temp):
        return self.band_slope * code + 0.001

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        self.band_slope = self.SLOPE[band]
        return super().run(band, codes, tune, 27.0 if temp is None else temp, swing, expect_hz, decide)

    def close(self):
        return 0.0


def test_ampcal_finds_each_band_trip_code(monkeypatch, tmp_path):
    osc = BandOscillator(slopes={27.0: None})
    monkeypatch.setattr(ampcal.mb, "Oscillator", lambda folder, env: osc)
    figures = ampcal.ampcal(Env(), tmp_path)
    assert not figures.errors
    assert osc.runs[0] == (8, [95, 125], None, 27.0, False)
    assert figures.values["trip_code"] == [100, 125, 150]
    assert figures.values["swing_v"] == pytest.approx([0.501, 0.501, 0.501])
    assert all(math.isfinite(value) for value in figures.values["cpu_total_s"])
