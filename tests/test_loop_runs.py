"""Loop run measurement tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop_runs as runs  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import Corner  # noqa: E402
from snorel.ngspice import SimulationError  # noqa: E402

VDD = 1.8
PERIOD = runs.PERIOD
EDGE = 30e-12
STEP = 1 / (50 * runs.F_TARGET)
CYCLES = 14
FIRST = 5e-9


def clock(t, falls, high):
    """Clock that falls at each time in falls and rises high seconds earlier."""
    corners_t, corners_v = [0.0], [VDD]
    for fall in falls:
        corners_t += [fall - EDGE / 2, fall + EDGE / 2, fall + (PERIOD - high) - EDGE / 2,
                      fall + (PERIOD - high) + EDGE / 2]
        corners_v += [VDD, 0.0, 0.0, VDD]
    corners_t.append(t[-1])
    corners_v.append(VDD)
    return np.interp(t, corners_t, corners_v)


def loop_signals(lags, frequency=runs.F_TARGET, tune_slope=0.0, ripple=0.0):
    """REFCLK, CLKDIV, tank and VTUNE with CLKDIV lagging each reference fall by lags[k]."""
    t = np.arange(0, FIRST + (len(lags) + 1) * PERIOD, STEP / 3)
    ref_falls = FIRST + PERIOD * np.arange(len(lags))
    ref = clock(t, ref_falls, 0.5 * PERIOD)
    div = clock(t, ref_falls + np.asarray(lags), 0.4 * PERIOD)
    tank = 0.5 * np.sin(2 * np.pi * frequency * (t - 0.3 * STEP))
    tune = 0.9 + tune_slope * t + ripple * np.sin(4 * np.pi * runs.F_TARGET * t)
    return t, ref, div, tank, tune, ref_falls


# phase errors from edges


def test_step_errors_read_each_lag_with_its_sign():
    lags = np.linspace(200e-12, -150e-12, CYCLES)
    t, ref, div, _, _, _ = loop_signals(lags)
    errors, edges = runs.step_errors(t, ref, div, VDD, 0.0, CYCLES)
    assert errors == pytest.approx(lags, abs=0.5e-12)
    assert edges[0] == pytest.approx(FIRST, abs=1e-12)


def test_step_errors_start_at_the_first_edge_after_start():
    lags = np.full(CYCLES, 50e-12)
    lags[3] = -80e-12
    t, ref, div, _, _, falls = loop_signals(lags)
    errors, edges = runs.step_errors(t, ref, div, VDD, falls[3] - 0.5 * PERIOD, 4)
    assert edges[0] == pytest.approx(falls[3], abs=1e-12)
    assert errors[0] == pytest.approx(-80e-12, abs=0.5e-12)


def test_step_errors_fail_without_enough_reference_edges():
    t, ref, div, _, _, _ = loop_signals(np.zeros(CYCLES))
    with pytest.raises(ValueError, match="REFCLK falls"):
        runs.step_errors(t, ref, div, VDD, 0.0, CYCLES + 3)


def test_step_errors_fail_without_divided_edges():
    t, ref, _, _, _, _ = loop_signals(np.zeros(CYCLES))
    with pytest.raises(ValueError):
        runs.step_errors(t, ref, np.full(t.size, VDD), VDD, 0.0, CYCLES)


# VTUNE before the edges and its move


def test_values_before_take_out_the_carrier_ripple():
    t = np.arange(0, 20e-9, STEP / 4)
    v = 0.9 + 2e-3 * np.sin(4 * np.pi * runs.F_TARGET * t + 0.7) + 1e-3 * np.sin(2 * np.pi * runs.F_TARGET * t)
    assert runs.values_before(t, v, [10e-9, 15e-9]) == pytest.approx([0.9, 0.9], abs=2e-6)


def test_values_before_fail_on_a_window_without_samples():
    t = np.linspace(0, 10e-9, 50)
    with pytest.raises(ValueError, match="two samples"):
        runs.values_before(t, np.ones(t.size), [5e-9], window=1e-12)


@pytest.mark.parametrize("slope", [0.9e3, -0.4e3])
def test_vtune_move_over_ten_cycles_has_its_size_and_sign(slope):
    t, _, _, _, tune, falls = loop_signals(np.zeros(CYCLES), tune_slope=slope, ripple=1e-3)
    move = runs.vtune_move(t, tune, falls)
    assert move == pytest.approx(slope * 10 * PERIOD, rel=1e-3)


def test_vtune_move_fails_short_of_eleven_edges():
    t, _, _, _, tune, falls = loop_signals(np.zeros(CYCLES))
    with pytest.raises(ValueError, match="11 needed"):
        runs.vtune_move(t, tune, falls[:10])


# oscillator cycles in each divided cycle


def test_divided_counts_are_24_in_lock():
    lags = np.full(CYCLES, 120e-12)
    t, ref, div, tank, _, falls = loop_signals(lags)
    counts = runs.divided_counts(t, tank, div, VDD, falls)
    assert list(counts) == [24] * 10


def test_divided_counts_see_a_long_and_a_short_cycle():
    # One divided fall 1.5 tank periods late makes one cycle 25 or 26 and the next 23 or 22
    lags = np.full(CYCLES, 0.2 / runs.F_TARGET)
    lags[4] += 1.5 / runs.F_TARGET
    t, ref, div, tank, _, falls = loop_signals(lags)
    counts = list(runs.divided_counts(t, tank, div, VDD, falls))
    assert counts[3] > 24 and counts[4] < 24
    assert counts[3] + counts[4] == 48
    assert counts[:3] == [24] * 3 and counts[5:] == [24] * 5


# behavioural deck


def record(cases):
    return Corner.from_json(cases / "corner_tt.json")


def test_shifted_curve_puts_the_target_at_vtune0(cases):
    corner = record(cases)
    tuning = loop_model.Tuning(corner.band(7))
    volts, freqs, shift = runs.shifted_curve(tuning, 0.95, runs.F_TARGET)
    assert np.interp(0.95, volts, freqs) == pytest.approx(runs.F_TARGET, abs=1.0)
    assert shift == pytest.approx(runs.F_TARGET - tuning.frequency(0.95))
    assert np.all(np.diff(freqs) > 0)


def test_settle_deck_takes_the_corner_values():
    env = SimpleNamespace(vdd=1.71, header=Path("/h.spice"), netlist=Path("/n.spice"))
    deck = runs.settle_deck(env, ([0.5, 1.0], [2.3e9, 2.5e9]), 0.8, 3, -150e-12, 0.0, 700e-12, 3e-6)
    assert ".param n=24 fref=1e+08 icp0=1 icp1=1 vdd=1.71" in deck
    assert "phase0=-1.500000e-10" in deck and "divdelay=7.000000e-10" in deck
    assert ".func fosc(v) {pwl(v, 0.500000, 2300000000.000000, 1.000000, 2500000000.000000)}" in deck
    assert "set num_threads=1" in deck and ".options trtol=1" in deck
    assert deck.count(".control") == 1 and "meas tran" not in deck
    assert "tran 20p 3.000000e-06 0 100p" in deck


def test_settle_deck_fails_without_its_parameter_lines(tmp_path, monkeypatch):
    broken = tmp_path / "settle.spice"
    broken.write_text(runs.SETTLE_DECK.read_text().replace(".func fosc", "* fosc"))
    monkeypatch.setattr(runs, "SETTLE_DECK", broken)
    env = SimpleNamespace(vdd=1.8, header=Path("/h.spice"), netlist=Path("/n.spice"))
    with pytest.raises(SimulationError, match="fosc"):
        runs.settle_deck(env, ([0.5, 1.0], [2.3e9, 2.5e9]), 0.8, 0, 200e-12, 0.0, 0.0, 3e-6)


# whole top


def test_top_deck_sets_one_thread_and_holds_the_filter():
    env = SimpleNamespace(vdd=1.8, header=Path("/h.spice"), netlist=Path("/n.spice"))
    deck = runs.top_deck(env, 7, 119, 2, 0.9012)
    assert "set num_threads=1" in deck
    for index, (node, ohms) in enumerate(runs.HELD.items()):
        assert f"Rhold{index} hold {node} {ohms:g}" in deck
    for node in ("vtune", "xtop.cpout", "xtop.xlf.z"):
        assert f"v({node})=0.901200" in deck
    # band 7 and code 119 on the logic outputs, ICP code 2
    assert "Vb3 b3_drive 0 dc 0" in deck and "Vb2 b2_drive 0 dc 1.8" in deck
    assert "Vd3 d3_drive 0 dc 0" in deck and "Vd6 d6_drive 0 dc 1.8" in deck
    assert "Vicp0 icp0_drive 0 dc 0" in deck and "Vicp1 icp1_drive 0 dc 1.8" in deck


def test_top_deck_saves_the_vectors_asked_for():
    env = SimpleNamespace(vdd=1.8, header=Path("/h.spice"), netlist=Path("/n.spice"))
    saved = runs.SAVED + ("v(xtop.vvb)",)
    assert ".save " + " ".join(saved) + "\n" in runs.top_deck(env, 7, 119, 1, 0.87, saved=saved)
    assert ".save " + " ".join(runs.SAVED) + "\n" in runs.top_deck(env, 7, 119, 1, 0.87)


class Recorder:
    def __init__(self):
        self.commands = []

    def send(self, commands):
        self.commands += commands
        return ""


def paused_top():
    top = object.__new__(runs.Top)
    top.session = Recorder()
    top.vdd = VDD
    top.ref_lag = 0.0
    top.reference = (FIRST, 0.0)
    top.stop_time = 1e-6
    return top


def paused_data(after, moved=0.0):
    """CLKDIV falls every 10.001 ns and REFCLK 3 ps after its schedule, up to a pause after a fall.

    With moved, the first four REFCLK falls come that much later, as on a schedule since replaced.
    """
    falls = FIRST + 10.001e-9 * np.arange(8)
    t = np.arange(0, falls[-1] + after, STEP / 2)
    refs = FIRST + 3e-12 + PERIOD * np.arange(8) + np.where(np.arange(8) < 4, moved, 0.0)
    return {"time": t, "v(clkdiv)": clock(t, falls, 0.4 * PERIOD), "v(refclk)": clock(t, refs, 0.5 * PERIOD)}, falls


@pytest.mark.parametrize("phase0", [200e-12, -200e-12])
def test_step_places_the_reference_ahead_of_the_next_divided_fall(phase0):
    top = paused_top()
    data, falls = paused_data(6e-9)
    target, period = top.step(data, phase0)
    assert period == pytest.approx(10.001e-9, abs=1e-13)
    assert target == pytest.approx(falls[-1] + 10.001e-9 - phase0, abs=1e-13)
    assert top.ref_lag == pytest.approx(3e-12, abs=0.2e-12)
    delay = float(top.session.commands[0].split()[6])
    assert delay == pytest.approx((target - 3e-12 - runs.REF_EDGE / 2) % PERIOD, abs=1e-15)
    assert all(f"alter rhold{index} 1e+12" in top.session.commands for index in range(len(runs.HELD)))


def test_step_refuses_a_pause_too_close_to_the_divided_fall():
    top = paused_top()
    data, _ = paused_data(2e-9)
    with pytest.raises(SimulationError, match="no room"):
        top.step(data, 200e-12)


def test_next_pause_follows_a_predicted_divided_fall():
    top = paused_top()
    data, falls = paused_data(3e-9)
    pause = top.next_pause(data, falls[-1] + 25e-9)
    assert pause == pytest.approx(falls[-1] + 3 * 10.001e-9 + runs.AFTER_DIVIDED_EDGE, abs=1e-13)


def test_reference_lag_leaves_out_the_falls_of_a_replaced_schedule():
    top = paused_top()
    top.reference = (FIRST + 4 * PERIOD, 0.0)
    data, _ = paused_data(6e-9, moved=190e-12)
    assert top.reference_lag(data) == pytest.approx(3e-12, abs=0.2e-12)



def test_start_places_refclk_before_the_run_begins():
    top = paused_top()
    top.start(FIRST, 150e-9)
    commands = top.session.commands
    assert commands[0].startswith("alter @vref[pulse]")
    assert float(commands[0].split()[6]) == pytest.approx(FIRST - runs.REF_EDGE / 2, abs=1e-15)
    assert commands[1:] == [f"stop when time > {150e-9:.6e}", f"tran {STEP:.4e} {1e-6:.6e} 0 {STEP:.4e}"]
