"""Phase monitor bench tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("phase_monitor_bench", ROOT / "bench" / "phase_monitor.py")
bench = importlib.util.module_from_spec(SPEC)
sys.modules["phase_monitor_bench"] = bench
SPEC.loader.exec_module(bench)

VDD = 1.8
PERIOD = 10e-9
EDGE = 50e-12


def ideal_states(difference, cycles, step=0.13, gain=1.0, start=0.02):
    """States and decisions of an ideal first-order loop, decision 1 when the state is above zero."""
    states, decisions = [start], []
    for _ in range(cycles):
        decision = int(states[-1] > 0)
        decisions.append(decision)
        states.append(states[-1] + gain * step * difference / PERIOD - step * (decision - 0.5))
    return np.array(states), np.array(decisions)


def waveform(pieces, stop, step=5e-12):
    """Samples of a signal that is 0 or VDD, with EDGE-long ramps, given as [(rise, fall), ...]."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in pieces:
        up = np.clip((t - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((t - fall) / EDGE + 0.5, 0.0, 1.0)
        v += VDD * (up - down)
    return t, v


def synthetic_run(difference, cycles):
    """Waveforms of a run as the bench writes them, from the ideal loop, with REF rising at each k * PERIOD."""
    stop = (cycles + 0.5) * PERIOD
    reference = [(k * PERIOD, k * PERIOD + PERIOD / 2) for k in range(1, cycles + 1)]

    # UP starts 0.2 ns after REF falls and DN 0.2 ns after DIV, and both end 0.2 ns after the later one
    end = 5.4e-9 + max(difference, 0.0)
    up = [(k * PERIOD + 5.2e-9, k * PERIOD + end) for k in range(1, cycles)]
    dn = [(k * PERIOD + 5.2e-9 + difference, k * PERIOD + end) for k in range(1, cycles)]
    t, ref = waveform(reference, stop)
    _, up_v = waveform(up, stop)
    _, dn_v = waveform(dn, stop)
    states, decisions = ideal_states(difference, cycles)

    # Decision k is shown from 1 ns after edge k, and the state moves in the low half of cycle k
    phs = np.zeros_like(t)
    state = np.full_like(t, states[0])
    for k in range(1, cycles):
        phs[t >= k * PERIOD + 1e-9] = VDD * decisions[k]
        state[t >= k * PERIOD + 7e-9] = states[k + 1]
    return {"time": t, "v(ref)": ref, "v(up)": up_v, "v(dn)": dn_v, "v(phs)": phs,
            "v(xmon.a)": 0.8 + state / 2, "v(xmon.b)": 0.8 - state / 2}


# Check the density with the residue

def test_density_of_the_ideal_loop_is_exact():
    print("An ideal loop at 1.25 ns gives 0.625 exactly with the residue, and its count within one")
    states, decisions = ideal_states(1.25e-9, 40)
    count, share, corrected, step = bench.density(states, decisions)
    assert corrected == pytest.approx(0.625, abs=1e-12)
    assert step == pytest.approx(0.13, rel=1e-12)
    assert abs(count - 40 * 0.625) <= 1
    assert share == count / 40


@pytest.mark.parametrize("difference", [-3e-9, -1e-9, 0.0, 1.25e-9, 3e-9])
def test_density_follows_the_difference_with_its_sign(difference):
    print(f"An ideal loop at {difference * 1e9:.2f} ns gives 1/2 + m/T")
    states, decisions = ideal_states(difference, 64)
    assert bench.density(states, decisions)[2] == pytest.approx(0.5 + difference / PERIOD, abs=1e-12)


def test_density_sees_a_gain_of_two():
    print("A loop with twice the gain reports twice the difference")
    states, decisions = ideal_states(1e-9, 64, gain=2.0)
    assert bench.density(states, decisions)[2] == pytest.approx(0.7, abs=1e-12)


def test_density_refuses_a_feedback_of_the_wrong_sign():
    print("States that move up after a 1 are refused")
    states = np.array([0.0, 0.1, 0.05, 0.2, 0.15])
    with pytest.raises(ValueError, match="wrong sign"):
        bench.density(states, [1, 0, 1, 0])


def test_density_needs_both_decisions():
    print("A window of ones only gives no step")
    with pytest.raises(ValueError, match="all 3 decisions are 1"):
        bench.density([0.1, 0.2, 0.3, 0.4], [1, 1, 1])


def test_density_refuses_garbled_input():
    print("A missing state, a decision of 2 and a non-number are refused")
    with pytest.raises(ValueError, match="need 3 decisions"):
        bench.density([0.1, 0.0, 0.1, 0.0], [1, 0])
    with pytest.raises(ValueError, match="0 or 1"):
        bench.density([0.1, 0.0, 0.1], [1, 2])
    with pytest.raises(ValueError):
        bench.density([0.1, float("nan"), 0.1], [1, 0])


# Check the transfer figures

def test_errors_of_a_known_gain_and_offset():
    print("A gain of 1.1 and 20 ps of offset give their errors, slope and intercept")
    differences = np.array([-3e-9, -1e-9, 0.0, 1.25e-9, 3e-9])
    densities = 0.5 + (1.1 * differences + 20e-12) / PERIOD
    assert bench.errors(differences, densities, PERIOD) == pytest.approx(0.1 * differences + 20e-12, abs=1e-18)
    slope, intercept = bench.gain_and_offset(differences, densities, PERIOD)
    assert slope == pytest.approx(1.1, abs=1e-9)
    assert intercept == pytest.approx(20e-12, abs=1e-18)


def test_errors_see_a_swapped_sign():
    print("A monitor that reports -m has a slope of -1")
    differences = np.array([-1e-9, 1e-9])
    slope, _ = bench.gain_and_offset(differences, 0.5 - differences / PERIOD, PERIOD)
    assert slope == pytest.approx(-1.0)


def test_transfer_figures_refuse_garbled_input():
    print("Unequal lengths and a single difference are refused")
    with pytest.raises(ValueError, match="2 differences and 1 densities"):
        bench.errors([0.0, 1e-9], [0.5], PERIOD)
    with pytest.raises(ValueError, match="two different"):
        bench.gain_and_offset([1e-9, 1e-9], [0.6, 0.6], PERIOD)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                              ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_largest_keeps_its_sign_in_either_order(values, expected):
    print(f"The largest of {values} is {expected}")
    assert bench.largest(values) == expected


def test_ideal_count_saturates():
    print("The ideal count of a 512-cycle window is 320 at 1.25 ns, and saturates at 0 and 512")
    assert bench.ideal_count(1.25e-9, PERIOD, 512) == pytest.approx(320.0)
    assert bench.ideal_count(6e-9, PERIOD, 512) == 512
    assert bench.ideal_count(-6e-9, PERIOD, 512) == 0


# Check the waveform readers

def test_pulse_widths_of_known_pulses():
    print("Pulses of 1.5, 0.2 and 3 ns in three cycles")
    t, v = waveform([(2e-9, 3.5e-9), (12e-9, 12.2e-9), (25e-9, 28e-9)], 40e-9)
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    assert bench.pulse_widths(t, v, VDD, edges) == pytest.approx([1.5e-9, 0.2e-9, 3e-9], abs=1e-15)


def test_pulse_widths_refuse_a_missing_or_extra_pulse():
    print("A cycle without a pulse, one with two and a pulse that never ends are refused")
    edges = np.array([0.0, 10e-9, 20e-9])
    t, v = waveform([(2e-9, 3e-9)], 30e-9)
    with pytest.raises(ValueError, match="cycle 1 holds 0 pulses"):
        bench.pulse_widths(t, v, VDD, edges)
    t, v = waveform([(2e-9, 3e-9), (5e-9, 6e-9), (12e-9, 13e-9)], 30e-9)
    with pytest.raises(ValueError, match="cycle 0 holds 2 pulses"):
        bench.pulse_widths(t, v, VDD, edges)
    t, v = waveform([(2e-9, 3e-9), (12e-9, 40e-9)], 30e-9)
    with pytest.raises(ValueError, match="does not end"):
        bench.pulse_widths(t, v, VDD, edges)


def test_decisions_are_read_before_the_next_edge():
    print("PHS set 1 ns after each edge is read as that edge's decision")
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    t, phs = waveform([(1e-9, 21e-9)], 40e-9)
    assert list(bench.decisions(t, phs, VDD, edges)) == [1, 1, 0]


def test_decisions_refuse_a_level_between_the_rails():
    print("PHS at mid-rail before an edge is refused")
    edges = np.array([0.0, 10e-9, 20e-9])
    t = np.linspace(0.0, 30e-9, 301)
    with pytest.raises(ValueError, match="not at a logic level"):
        bench.decisions(t, np.full_like(t, VDD / 2), VDD, edges)


def test_decision_delays_of_known_changes():
    print("PHS changes 0.4 ns after one edge and 1.2 ns after another, and not in the cycle between")
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    t, phs = waveform([(0.4e-9, 21.2e-9)], 40e-9)
    assert bench.decision_delays(t, phs, VDD, edges) == pytest.approx([0.4e-9, 1.2e-9], abs=1e-15)
    t, phs = waveform([(21.2e-9, 40e-9), (0.4e-9, 10.3e-9)], 40e-9)
    assert bench.decision_delays(t, phs, VDD, edges) == pytest.approx([0.4e-9, 0.3e-9, 1.2e-9], abs=1e-15)


def test_decision_delays_refuse_two_changes_or_none():
    print("Two changes in a cycle and none at all are refused")
    edges = np.array([0.0, 10e-9, 20e-9])
    t, phs = waveform([(1e-9, 3e-9)], 20e-9)
    with pytest.raises(ValueError, match="changes 2 times"):
        bench.decision_delays(t, phs, VDD, edges)
    t = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(ValueError, match="never changes"):
        bench.decision_delays(t, np.zeros_like(t), VDD, edges)


def test_transfer_run_of_the_ideal_loop():
    print("A synthetic run of the ideal loop at 1.25 ns gives its difference and exact density")
    point = bench.transfer_run(synthetic_run(1.25e-9, 60), VDD)
    assert point["cycles"] == 60 - bench.SETTLE_CYCLES - 2
    assert point["difference"] == pytest.approx(1.25e-9, abs=1e-15)
    assert point["corrected"] == pytest.approx(0.625, abs=1e-9)
    assert point["period"] == pytest.approx(PERIOD, rel=1e-9)
    assert point["delays"] == pytest.approx(1e-9, abs=5e-12)


def test_transfer_run_sees_a_negative_difference():
    print("A synthetic run at -1 ns gives 0.4")
    point = bench.transfer_run(synthetic_run(-1e-9, 60), VDD)
    assert point["corrected"] == pytest.approx(0.4, abs=1e-9)


def test_transfer_run_refuses_a_short_run():
    print("A run shorter than the settling cycles is refused")
    with pytest.raises(ValueError, match="too few"):
        bench.transfer_run(synthetic_run(0.0, 12), VDD)


# Check the load figures

@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_edge_shift_of_a_known_delay(shift):
    print(f"Edges moved by {shift * 1e12:.0f} ps")
    pieces = [(2e-9, 3e-9), (12e-9, 14e-9)]
    t, first = waveform([(rise + shift, fall + shift) for rise, fall in pieces], 20e-9, step=1e-12)
    _, second = waveform(pieces, 20e-9, step=1e-12)
    for edge in ("rise", "fall"):
        assert bench.edge_shift(t, first, t, second, VDD, edge, 0.0) == pytest.approx(shift, abs=1e-15)


def test_edge_shift_refuses_unequal_edges():
    print("Two edges against one are refused")
    t, first = waveform([(2e-9, 3e-9), (12e-9, 14e-9)], 20e-9)
    _, second = waveform([(2e-9, 3e-9)], 20e-9)
    with pytest.raises(ValueError, match="2 rise edges with the load and 1"):
        bench.edge_shift(t, first, t, second, VDD, "rise", 0.0)


def test_charge_per_cycle_of_a_known_current():
    print("1 uA for 10 ns cycles gives 10 fC, and 2 uA gives 20 fC")
    t = np.linspace(0.0, 30e-9, 3001)
    current = np.where(t < 20e-9, 1e-6, 2e-6)
    charges = bench.charge_per_cycle(t, current, np.array([0.0, 10e-9, 20e-9, 30e-9]))
    assert charges == pytest.approx([10e-15, 10e-15, 20e-15], rel=1e-3)


def test_input_capacitance_of_a_known_load():
    print("A 1 fF load charged over its rising edges gives 1 fF")
    t, v = waveform([(2e-9, 3e-9), (12e-9, 13e-9)], 20e-9, step=1e-12)
    current = 1e-15 * np.gradient(v, t)
    assert bench.input_capacitance(t, current, v, VDD, 0.0) == pytest.approx(1e-15, rel=1e-3)


def test_input_capacitance_needs_an_edge():
    print("An input that never rises is refused")
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="no rising edge"):
        bench.input_capacitance(t, np.zeros_like(t), np.zeros_like(t), VDD, 0.0)


# Check the runs

def test_main_needs_the_signoff_folder(monkeypatch):
    print("Without SIGNOFF_DIR the script fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


def test_main_fails_on_a_missing_run(monkeypatch, tmp_path):
    print("An empty run folder fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main() == 1
