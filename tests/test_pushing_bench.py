"""Supply pushing bench tests"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("pushing_bench", ROOT / "bench" / "pushing.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
mb = bench.mb


def test_pushing_known_answer_and_sign():
    assert bench.pushing_hz_per_v(2.399e9, 2.401e9) == pytest.approx(20e6, rel=1e-9)
    assert bench.pushing_hz_per_v(2.401e9, 2.399e9) == pytest.approx(-20e6, rel=1e-9)
    assert bench.pushing_hz_per_v(2.399e9, 2.401e9, step_v=0.1) == pytest.approx(10e6, rel=1e-9)


@pytest.mark.parametrize("low, high", [(None, 2.4e9), (2.4e9, math.nan), (0.0, 2.4e9), (2.4e9, -1.0),
                                       ("2.4e9", 2.4e9), (True, 2.4e9)])
def test_a_missing_or_garbled_frequency_fails(low, high):
    with pytest.raises(ValueError):
        bench.pushing_hz_per_v(low, high)


def test_a_step_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        bench.pushing_hz_per_v(2.399e9, 2.401e9, step_v=0.0)


def test_worst_pushing_by_size_in_either_order():
    assert bench.worst_pushing({0: 10e6, 1: -30e6, 2: 20e6}) == (1, -30e6)
    assert bench.worst_pushing({2: 20e6, 1: -30e6, 0: 10e6}) == (1, -30e6)
    assert bench.worst_pushing({3: -5e6, 4: 8e6}) == (4, 8e6)
    assert bench.worst_pushing({4: 8e6, 3: -5e6}) == (4, 8e6)


def test_worst_pushing_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst_pushing({})


def test_band_tune_inside_and_outside_the_window():
    points, freqs = [0.4, 0.9, 1.4], [2.35e9, 2.40e9, 2.45e9]
    assert bench.band_tune(2.425e9, points, freqs, 0.4, 1.4) == pytest.approx(1.15, abs=1e-9)
    assert bench.band_tune(2.50e9, points, freqs, 0.4, 1.4) is None
    assert bench.band_tune(2.30e9, points, freqs, 0.4, 1.4) is None


def bare_oscillator(vdd):
    """A SupplyOscillator without its ngspice session, enough for its controls."""
    osc = object.__new__(bench.SupplyOscillator)
    osc.nominal = mb.Env("tt", 1.8, 27.0, Path("header.spice"), Path("cells.spice"))
    osc.env = mb.Env("tt", vdd, 27.0, Path("header.spice"), Path("cells.spice"))
    osc.vmid = 0.82
    osc.drive_tune = False
    return osc


def test_the_supply_and_the_logic_levels_move_together():
    commands = bare_oscillator(1.85)._controls(8, [255], [(0.0, 0.0)], 0.9)
    assert commands[0] == "alter vdd dc = 1.85"
    levels = [command for command in commands if command.startswith("alter @vd0[pwl]")]
    assert levels and "1.85" in levels[0]
    assert "alter vpump dc = 0.9" in commands


def test_each_supply_keeps_its_own_states(monkeypatch):
    osc = bare_oscillator(1.8)
    osc.levels, osc.states = {27.0: {"vb": 1.2}}, [(27.0, 8, 126, None, {"tail": 0.3})]
    osc.supplies = {1.8: (osc.levels, osc.states)}
    seen = []

    def nearest(band, code, tune, temp):
        seen.append(osc.env.vdd)
        return osc.states[-1][4]

    def operating_point(band, code, tune, temp, other):
        osc.levels[temp] = {"vb": 2 / 3 * osc.env.vdd}
        osc.states.append((temp, band, code, tune, dict(other)))

    monkeypatch.setattr(osc, "nearest_state", nearest)
    monkeypatch.setattr(osc, "_temperature_state", operating_point)
    osc.supply(1.75, 8, 126, 0.9)
    assert seen == [1.8] and osc.env.vdd == 1.75
    assert osc.levels[27.0]["vb"] == pytest.approx(2 / 3 * 1.75)
    assert osc.states[0][4] == {"tail": 0.3}
    osc.supply(1.8, 8, 126, 0.9)
    assert osc.env.vdd == 1.8 and osc.levels[27.0]["vb"] == 1.2 and len(osc.states) == 1
    osc.supply(1.75, 8, 126, 0.9)
    assert osc.env.vdd == 1.75 and len(osc.states) == 1 and seen == [1.8]


# Reference input bench

RSPEC = importlib.util.spec_from_file_location("reference_bench", ROOT / "bench" / "reference.py")
reference = importlib.util.module_from_spec(RSPEC)
RSPEC.loader.exec_module(reference)


def test_reference_pulse_falls_at_its_time_with_its_duty():
    values = [float(word) for word in reference.pulse(True, 0.4, 1e-9, 2e-9, 1.8).strip("[] ").split()]
    high, low, delay, rise, fall, width, period = values
    assert (high, low) == (1.8, 0.0)
    assert delay + fall / 2 == pytest.approx(2e-9, abs=1e-15)
    # Low from the middle of its fall to the middle of the rise after
    assert width + rise == pytest.approx(0.6 * period, abs=1e-15)
    values = [float(word) for word in reference.pulse(False, 0.6, 50e-12, 3e-9, 1.8).strip("[] ").split()]
    assert values[:2] == [0.0, 1.8] and values[5] + values[3] == pytest.approx(0.6 * values[6], abs=1e-15)


def test_reference_pulse_without_a_flat_part_fails():
    with pytest.raises(ValueError):
        reference.pulse(True, 0.5, 6e-9, 2e-9, 1.8)
    with pytest.raises(ValueError):
        reference.pulse(True, 1.0, 50e-12, 2e-9, 1.8)


def test_detector_figures_known_answer():
    # Reset 60 ps, REF's path 5 ps slower than CLKDIV's, unit gain
    up = [60e-12, 60e-12, 60e-12 + 95e-12]
    dn = [60e-12 + 105e-12, 65e-12, 60e-12]
    reset, skew, gain = reference.detector_figures(up, dn)
    assert reset == pytest.approx(60e-12, abs=1e-18)
    assert skew == pytest.approx(-5e-12, abs=1e-18)
    assert gain == pytest.approx(1.0, abs=1e-9)
    # Swapped UP and DN turn the sign of the skew and the gain
    reset, skew, gain = reference.detector_figures(dn, up)
    assert skew == pytest.approx(5e-12, abs=1e-18) and gain == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("up, dn", [([1e-12, 2e-12], [1e-12, 2e-12, 3e-12]), ([1e-12, math.nan, 1e-12], [1e-12] * 3),
                                    ([1e-12, 0.0, 1e-12], [1e-12] * 3)])
def test_detector_figures_of_missing_widths_fail(up, dn):
    with pytest.raises(ValueError):
        reference.detector_figures(up, dn)


def test_a_point_is_settled_when_its_last_two_runs_agree():
    assert not bench.settled([])
    assert not bench.settled([2.4e9])
    assert bench.settled([2.4e9 + 113e3, 2.4e9 + 5e3, 2.4e9])
    assert not bench.settled([2.4e9, 2.4e9 + 11e3])
    assert not bench.settled([2.4e9 + 11e3, 2.4e9])
