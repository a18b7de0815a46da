"""Benches blocks and loop in their pool: the same figures with one worker and with two"""

import importlib.util
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from snorel import agree
from snorel.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("corner_pool_bench", ROOT / "bench" / "corner.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ENV = SimpleNamespace(corner="tt", vdd=1.8, temp=27.0, netlist=Path("cells.spice"))
TIMES = ("cpu_total_s", "wall_s")


def figures_of(result):
    return {name: values for name, values in result.values.items() if name not in TIMES}


def slow(seconds, value):
    time.sleep(seconds)
    return value


@pytest.fixture
def blocks_parts(monkeypatch):
    """bench blocks with every measurement replaced by a fake that takes its own time."""
    calls = []

    def parts(env, folder, times):
        calls.append("parts")
        times["cpu_pump_s"] = 3.0
        return slow(0.05, ("pump", "filter", {"pump_load_f": 0.22e-12, "offsets_a": [1e-6]}, 217e-12, 767e-12))

    def oscillator(env, folder, times):
        calls.append("oscillator")
        times["cpu_oscillator_s"] = 280.0
        return slow(0.2, SimpleNamespace(drift=[(0, 0, 0, 0, 0, 1e6)]))

    def loads(env, folder, oscillator, details, figures, times):
        calls.append("loads")
        times["cpu_loads_s"] = 70.0
        figures.add("vtune_load_pf", 0.6931)
        return slow(0.2, "loads")

    def twin(env, oscillator, folder):
        calls.append("twin")
        return slow(0.1, ("time", "tank", 90.0))

    def noise(env, oscillator, folder, twin):
        calls.append("noise")
        time.sleep(0.05)
        _, _, cpu = twin()
        return slow(0.05, SimpleNamespace(cpu_s=160.0 + cpu))

    def noise_figures(figures, env, oscillator, corner, folder, times, noise):
        figures.add("pn_1mhz_dbc", -118.5)
        times["cpu_noise_s"] = noise.cpu_s

    corner = SimpleNamespace(expect=lambda name: None, to_json=lambda path: None)
    monkeypatch.setattr(bench, "measure_parts", parts)
    monkeypatch.setattr(bench, "measure_oscillator", oscillator)
    monkeypatch.setattr(bench, "oscillator_figures", lambda figures, oscillator: figures.add("fmin_ghz", 2.2))
    monkeypatch.setattr(bench, "measure_loads", loads)
    monkeypatch.setattr(bench, "measure_noise", noise)
    monkeypatch.setattr(bench, "kicked_twin", twin)
    monkeypatch.setattr(bench, "build_record", lambda *args, **kwargs: corner)
    monkeypatch.setattr(bench, "model_figures", lambda figures, *args: figures.add("bw_mhz", 1.2))
    monkeypatch.setattr(bench, "noise_figures", noise_figures)
    monkeypatch.setattr(bench, "tracking_spur_figures", lambda figures, *args: figures.add("pushing_khz", 40.0))
    monkeypatch.setattr(bench, "logic_figures", lambda figures, *args: figures.add("lock_us", 67.1))
    return calls


@pytest.mark.parametrize("count", ["1", "2"])
def test_blocks_prints_the_same_figures_in_the_same_order(tmp_path, monkeypatch, blocks_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)
    result = bench.blocks(ENV, tmp_path)
    assert result.errors == []
    assert list(figures_of(result)) == ["fmin_ghz", "vtune_load_pf", "bw_mhz", "pn_1mhz_dbc", "pushing_khz", "lock_us",
                                        "cpu_oscillator_s", "cpu_pump_s", "cpu_loads_s", "cpu_noise_s"]
    assert figures_of(result)["cpu_noise_s"] == [250.0]
    assert result.values["wall_s"][0] >= 0.65 if count == "1" else result.values["wall_s"][0] < 0.6
    assert all(value >= 0 for value in result.values["cpu_total_s"])
    assert sorted(blocks_parts) == ["loads", "noise", "oscillator", "parts", "twin"]


@pytest.mark.parametrize("count", ["1", "2"])
def test_blocks_stops_after_a_failed_part(tmp_path, monkeypatch, blocks_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)

    def broken(env, folder, times):
        raise SimulationError("pump: ngspice failed")

    monkeypatch.setattr(bench, "measure_parts", broken)
    result = bench.blocks(ENV, tmp_path)
    assert len(result.errors) == 1 and "pump: ngspice failed" in result.errors[0]
    assert not {"loads", "noise", "twin"} & set(blocks_parts)
    assert "wall_s" in result.values


@pytest.mark.parametrize("count", ["1", "2"])
def test_blocks_reports_a_failed_noise_run(tmp_path, monkeypatch, blocks_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)

    def broken(env, oscillator, folder):
        raise SimulationError("isf: ngspice failed")

    monkeypatch.setattr(bench, "kicked_twin", broken)
    result = bench.blocks(ENV, tmp_path)
    assert len(result.errors) == 1 and "oscillator noise and jitter: isf: ngspice failed" in result.errors[0]
    assert "pn_1mhz_dbc" not in result.values and "lock_us" in result.values


@pytest.fixture
def loop_parts(monkeypatch):
    """bench loop with every measurement replaced by a fake that takes its own time."""
    calibration = SimpleNamespace(trip_code=123, swing=0.49, frequency=2.39e9)
    seen = {}

    def chosen(env, folder, times):
        times["cpu_oscillator_s"] = 53.0
        return slow(0.1, (7, calibration, ([0.4, 0.6, 0.8183], [2.35e9, 2.37e9, 2.39e9]), None, (0.4, 1.4), ["state"]))

    def parts(env, folder, times):
        times["cpu_pump_s"] = 12.0
        return slow(0.05, ("pump", "filter", {"pump_load_f": 0.22e-12}, 217e-12, 767e-12))

    def loads(env, folder, states, band, calibration, vtune, pump_load_f):
        return slow(0.1, (SimpleNamespace(pump_f=pump_load_f, vtune_f=0.6931e-12), SimpleNamespace(cpu_s=74.0)))

    def corner(env, band, calibration, curve, search, parts, loads, source):
        return SimpleNamespace(loads=loads, to_json=lambda path: None)

    def ten_cycle_runs(env, folder, corner, band, code, icp_code, vtune):
        seen["ten_cycle_loads"] = corner.loads
        return slow(0.2, [{"counts": [24] * 10, "vtune0": vtune, "phase0_s": phase, "vtune_move_v": 2e-3 * phase / 200e-12,
                           "cpu_total_s": 340.0} for phase in (200e-12, -200e-12)])

    def settle_run(env, folder, corner, band, code, icp_code, vtune, cycles, phase0_s):
        return {"settling": SimpleNamespace(settled=True), "freq_error_ppm": 0.03, "phase_error_s": 7e-12,
                "errors_s": [200e-12, 100e-12], "vtune0": vtune, "phase0_s": phase0_s, "cpu_s": 90.0}

    runs = SimpleNamespace(ten_cycle_runs=ten_cycle_runs, settle_run=settle_run)
    monkeypatch.setattr(bench, "chosen_band", chosen)
    monkeypatch.setattr(bench, "measure_parts", parts)
    monkeypatch.setattr(bench, "loop_loads", loads)
    monkeypatch.setattr(bench, "loop_corner", corner)
    monkeypatch.setattr(bench, "loop_runs_module", lambda: runs)
    monkeypatch.setattr(bench, "band_record", lambda *args: "record")
    monkeypatch.setattr(bench.loop_model, "Tuning", lambda record: SimpleNamespace(voltage=lambda frequency: 0.8664))
    monkeypatch.setattr(bench.icp, "code_for_band", lambda corner, band: 1)
    monkeypatch.setattr(bench, "settle_length", lambda corner, band, vtune, code: (405, 354))
    monkeypatch.setattr(bench.settling, "figures", lambda result: {"settled": 1})
    monkeypatch.setattr(agree, "step_error_pct", lambda errors, model: 0.0)
    monkeypatch.setattr(bench.plant, "step_response", lambda *args, **kwargs: ([200e-12, 100e-12], None))
    monkeypatch.setattr(bench.plant, "vtune_move", lambda corner, band, vtune, phase, cycles, icp_code:
                        1.6e-3 * phase / 200e-12)
    return seen


@pytest.mark.parametrize("count", ["1", "2"])
def test_loop_prints_the_same_figures_in_the_same_order(tmp_path, monkeypatch, loop_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)
    result = bench.loop_bench(ENV, tmp_path)
    assert result.errors == []
    assert figures_of(result) == {
        "pump_load_pf": [pytest.approx(0.22)], "vtune_load_pf": [pytest.approx(0.6931)], "model_cycles": [354.0],
        "settle_cycles": [405.0], "settled": [1.0], "freq_error_ppm": [0.03], "phase_error_ps": [pytest.approx(7.0)],
        "step_error_pct": [0.0], "cycles": [24.0] * 20, "correction": [pytest.approx(1.25)] * 2,
        "cpu_oscillator_s": [53.0], "cpu_pump_s": [12.0], "cpu_loads_s": [74.0], "cpu_settle_s": [90.0],
        "cpu_cycles_s": [340.0]}
    assert list(figures_of(result))[:4] == ["pump_load_pf", "vtune_load_pf", "model_cycles", "settle_cycles"]
    assert loop_parts["ten_cycle_loads"] is None
    assert result.values["wall_s"][0] >= 0.45 if count == "1" else result.values["wall_s"][0] < 0.45


@pytest.mark.parametrize("count", ["1", "2"])
def test_loop_fails_without_its_loads(tmp_path, monkeypatch, loop_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)

    def broken(*args):
        raise SimulationError("tune_load: ngspice failed")

    monkeypatch.setattr(bench, "loop_loads", broken)
    result = bench.loop_bench(ENV, tmp_path)
    assert len(result.errors) == 1 and result.errors[0].startswith("blocks of the loop: tune_load")
    assert "cycles" not in result.values and "wall_s" in result.values


@pytest.mark.parametrize("count", ["1", "2"])
def test_loop_reports_failed_ten_cycle_runs(tmp_path, monkeypatch, loop_parts, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)

    def broken(**kwargs):
        raise SimulationError("cycles: ngspice failed")

    monkeypatch.setattr(bench.loop_runs_module(), "ten_cycle_runs", broken)
    result = bench.loop_bench(ENV, tmp_path)
    assert len(result.errors) == 1 and result.errors[0].startswith("loop runs: cycles")
    assert "step_error_pct" in result.values and "cycles" not in result.values
