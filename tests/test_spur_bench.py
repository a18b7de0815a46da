"""Reference spur bench tests"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from snorel.corner import LoopFilter

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("spur_bench", ROOT / "bench" / "spur.py")
bench = importlib.util.module_from_spec(SPEC)
sys.modules["spur_bench"] = bench
SPEC.loader.exec_module(bench)

VDD = 1.71
PERIOD = bench.PERIOD
FIRST = bench.FIRST_FALL


def crossings(points, level, rising):
    """Times where a PWL given as [t0, v0, t1, v1, ...] passes level in one direction."""
    values = np.array([float(value) for value in points]).reshape(-1, 2)
    times = []
    for (t0, v0), (t1, v1) in zip(values[:-1], values[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


# Check the CLKDIV pattern

def test_divider_edges_fall_at_each_shift():
    print("CLKDIV driver input rises at each REFCLK fall plus its shift, and falls half a period later")
    shifts = [0.0, 100e-12, -50e-12, 1.3e-9]
    points = bench.divider_edges(shifts, VDD)
    times = np.array([float(value) for value in points[0::2]])
    assert np.all(np.diff(times) > 0)
    rises = crossings(points, VDD / 2, True)
    falls = crossings(points, VDD / 2, False)
    expected = FIRST + PERIOD * np.arange(4) + np.array(shifts)
    assert np.allclose(rises, expected, rtol=0, atol=1e-15)
    assert np.allclose(falls, expected + bench.DIV_LOW, rtol=0, atol=1e-15)


# Check the lock search

class LinearPump:
    """Net charge a cycle of a pump whose up and down currents differ, zero at a known phase."""

    def __init__(self, zero, up, down):
        self.zero, self.up, self.down, self.phases = zero, up, down, []

    def run(self, phase, pattern, start_tune):
        self.phases.append(phase)
        return phase

    def cycle_charges(self, phase, cycles):
        lead = phase - self.zero
        charge = (self.up if lead > 0 else self.down) * lead
        return np.full(cycles - bench.WARM_CYCLES, charge), 0.0


@pytest.mark.parametrize("zero", [1.31e-9, -44e-12])
def test_lock_search_finds_the_zero(zero):
    print(f"lock search towards a zero at {zero * 1e12:.0f} ps, unequal currents either side")
    pump = LinearPump(zero, 123e-6, 118e-6)
    phase, _, charges, _ = bench.find_lock(pump, [0.0] * 7, 0.0, 0.8, 120e-6)
    assert abs(phase - zero) * 118e-6 < bench.CHARGE_TOLERANCE
    assert abs(np.mean(charges)) < bench.CHARGE_TOLERANCE
    assert len(pump.phases) <= 4


def test_lock_search_fails_on_a_flat_charge():
    print("a charge that the phase does not move")

    class Flat(LinearPump):
        def cycle_charges(self, phase, cycles):
            return np.full(cycles - bench.WARM_CYCLES, 2e-15), 0.0

    with pytest.raises(bench.SimulationError):
        bench.find_lock(Flat(0.0, 1e-4, 1e-4), [0.0] * 7, 0.0, 0.8, 1e-4)


def test_lock_search_gives_up_after_its_runs():
    print("a charge that keeps its sign, so the search never ends")

    class Stuck(LinearPump):
        def cycle_charges(self, phase, cycles):
            return np.full(cycles - bench.WARM_CYCLES, 1e-15 + 1e-9 * abs(phase)), 0.0

    with pytest.raises(bench.SimulationError, match="no lock"):
        bench.find_lock(Stuck(0.0, 1e-4, 1e-4), [0.0] * 7, 0.0, 0.8, 1e-4)


# Check the filter's charge

def test_cycle_charges_from_the_filter_nodes():
    print("filter nodes that step by a known charge each cycle")
    values = LoopFilter(r1=7.8e3, c1=180e-12, c2=12e-12, r3=16e3, c3=2e-12)
    edges = object.__new__(bench.EdgeBench)
    edges.filter = values
    cycles = bench.WARM_CYCLES + 4
    t = np.linspace(0, FIRST + cycles * PERIOD, 20001)
    step = 3e-15 / (values.c1 + values.c2 + values.c3)
    level = 0.8 + step * np.floor((t - FIRST + 0.5 * PERIOD) / PERIOD)

    # Charge moving from C2 to C1 within a cycle must not count
    moved = 1e-15 * np.sin(np.pi * ((t - FIRST) / PERIOD % 1))
    data = {"time": t, "v(xlf.z)": level + moved / values.c1, "v(cpout)": level - moved / values.c2,
            "v(vtune)": level}
    charges, start = edges.cycle_charges(data, cycles)
    assert charges.size == 4
    assert np.allclose(charges, 3e-15, rtol=1e-3)
    assert start == pytest.approx(FIRST + (bench.WARM_CYCLES - 0.5) * PERIOD)


# Check the ripple figures

def square(t, falls, low):
    """A clock at VDD that falls at each time in falls for low seconds, with 20 ps edges."""
    wave = np.full(t.size, VDD)
    for fall in falls:
        wave = np.minimum(wave, VDD * np.clip(np.maximum((fall - t), (t - fall - low)) / 20e-12 + 0.5, 0, 1))
    return wave


def synthetic(cycles, lead, dummy_offset):
    t = np.linspace(0, FIRST + (cycles + 1) * PERIOD, 40001)
    ref_falls = FIRST + PERIOD * np.arange(cycles + 1)
    tune = 0.8 + 1e-3 * np.sin(2 * np.pi * (t - FIRST) / PERIOD)
    up = VDD - square(t, ref_falls, max(lead, 0.0) + 300e-12)
    dn = VDD - square(t, ref_falls + lead, max(-lead, 0.0) + 300e-12)
    cpout = np.full(t.size, 0.8)
    dum = cpout + dummy_offset * (up > VDD / 2)
    return {"time": t, "v(refclk)": square(t, ref_falls, 0.5 * PERIOD),
            "v(clkdiv)": square(t, ref_falls + lead, 0.5 * PERIOD), "v(up)": up, "v(dn)": dn,
            "v(vtune)": tune, "v(cpout)": cpout, "v(xcp.dum)": dum}


def test_ripple_figures_known_answer():
    print("1 mV of VTUNE ripple at 100 MHz, UP leading by 1.3 ns, DUM 40 mV low while UP is on")
    data = synthetic(4, 1.3e-9, -40e-3)
    result = bench.ripple_figures(data, FIRST + 0.5 * PERIOD, 4, 130e6, VDD)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(130e3 / 200e6), abs=0.02)
    assert result["harmonic"] == 1
    assert result["ripple_uv"] == pytest.approx(1000, rel=2e-3)
    assert np.allclose(result["leads"], 1.3e-9, rtol=0, atol=2e-12)
    assert result["dummy_mv"] == pytest.approx(40, rel=1e-6)


def test_ripple_figures_lead_of_dn():
    print("DN leading, so the lead is negative")
    data = synthetic(4, -0.4e-9, 10e-3)
    result = bench.ripple_figures(data, FIRST + 0.5 * PERIOD, 4, 130e6, VDD)
    assert np.allclose(result["leads"], -0.4e-9, rtol=0, atol=2e-12)


def test_ripple_figures_without_pulses_fail():
    print("no UP or DN pulse in the window")
    data = synthetic(4, 1.3e-9, 0.0)
    data["v(up)"] = np.zeros_like(data["v(up)"])
    data["v(dn)"] = np.zeros_like(data["v(dn)"])
    with pytest.raises(bench.SimulationError, match="never"):
        bench.ripple_figures(data, FIRST + 0.5 * PERIOD, 4, 130e6, VDD)


def test_ripple_figures_missing_clock_edge_fail():
    print("a CLKDIV edge missing from the window")
    data = synthetic(4, 1.3e-9, 0.0)
    data["v(clkdiv)"] = np.full(data["time"].size, VDD)
    with pytest.raises(bench.SimulationError):
        bench.ripple_figures(data, FIRST + 0.5 * PERIOD, 4, 130e6, VDD)


# Check when the edge session reloads

def test_edge_session_reloads_only_when_the_start_moves():
    print("the filter's start is set by a reset on the first run and when it moves, never when it stays")
    edges = object.__new__(bench.EdgeBench)
    edges.start_tune = None
    edges.settings = ["alter vicp0 dc = 0"]
    first = edges.start_commands(0.9033)
    assert first == ["alterparam start_tune=0.9033", "reset", "alter vicp0 dc = 0"]
    assert edges.start_commands(0.9033) == ["alter vicp0 dc = 0"]
    moved = edges.start_commands(0.9023)
    assert moved[:2] == ["alterparam start_tune=0.9023", "reset"]
    assert edges.start_commands(0.9023) == ["alter vicp0 dc = 0"]
