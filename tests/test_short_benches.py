"""Tests of benches pump_gain and polarity and their corner records"""

import importlib.util
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from snorel import icp
from snorel import loop as loop_model
from snorel.corner import Corner, Pump, RecordError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


pump_gain = load("pump_gain_bench", "bench/pump_gain.py")
polarity = load("polarity_bench", "bench/polarity.py")
records = load("make_records", "bench/records/make_records.py")


@pytest.fixture
def record(cases):
    return Corner.from_json(cases / "corner_tt.json", name="tt")


def scaled(pump, factor):
    return Pump(up_a=[value * factor for value in pump.up_a], down_a=[value * factor for value in pump.down_a],
                offset_a=pump.offset_a * factor)


# Pump gain into the model

def test_unchanged_pump_gives_the_record_figures(record):
    print("the record's own pump and filter give the model's figures of the record")
    limits = icp.rtl_limits()
    corner = pump_gain.with_pump(record, record.pump, record.filter, [record.pump.offset_a] * 4,
                                 record.loads.pump_f, limits)
    rows = pump_gain.band_figures(corner, limits)
    assert len(rows) == 16
    for band, code, bandwidth, margin in rows:
        expected = loop_model.band_figures(record, band, limits=limits)
        assert code == icp.code_for_band(record, band, limits)
        assert bandwidth == pytest.approx(expected.bandwidth_hz / 1e6, rel=1e-12)
        assert margin == pytest.approx(expected.phase_margin_deg, rel=1e-12)


def test_bandwidth_near_hand_estimate(record):
    print("band 0 bandwidth within 30 % of Icp R1 Kvco / (2 pi N) times the closed-loop factor")
    limits = icp.rtl_limits()
    corner = pump_gain.with_pump(record, record.pump, record.filter, [record.pump.offset_a] * 4,
                                 record.loads.pump_f, limits)
    band, code, bandwidth, _ = pump_gain.band_figures(corner, limits)[0]
    tuning = loop_model.Tuning(record.band(band))
    current = icp.pump_current(record, code)
    output = tuning.frequency(record.vmid)
    crossover = current * record.filter.r1 * tuning.gain(record.vmid) / (2 * math.pi * output / record.f_ref)
    print(f"crossover estimate {crossover / 1e6:.3f} MHz, bandwidth {bandwidth:.3f} MHz")
    assert 1.0 * crossover / 1e6 < bandwidth < 1.7 * crossover / 1e6


def test_half_pump_current_halves_the_bandwidth(record):
    print("pump currents at half their value bring every band's bandwidth to 0.4 to 0.65 of its own")
    limits = icp.rtl_limits()
    full = pump_gain.band_figures(pump_gain.with_pump(record, record.pump, record.filter, [0.0] * 4,
                                                      record.loads.pump_f, limits), limits)
    half = pump_gain.band_figures(pump_gain.with_pump(record, scaled(record.pump, 0.5), record.filter, [0.0] * 4,
                                                      record.loads.pump_f, limits), limits)
    for (_, _, wide, _), (_, _, narrow, _) in zip(full, half):
        assert 0.4 < narrow / wide < 0.65


def test_offset_taken_at_the_code_of_the_band_holding_2g4(record):
    print("the offset current is the one at the ICP code of the band nearest 2.4 GHz")
    limits = icp.rtl_limits()
    offsets = [1e-6, 2e-6, 3e-6, 4e-6]
    corner = pump_gain.with_pump(record, record.pump, record.filter, offsets, 0.3e-12, limits)
    vmid_hz = {band.band: loop_model.frequency(record, band.band, record.vmid) for band in record.bands}
    band = min(vmid_hz, key=lambda number: abs(vmid_hz[number] - 2.4e9))
    assert corner.pump.offset_a == offsets[icp.code_for_band(record, band, limits)]
    assert corner.loads.pump_f == 0.3e-12
    assert corner.loads.vtune_f == record.loads.vtune_f
    assert "bench pump_gain" in corner.source


def test_bad_pump_is_refused(record):
    print("a pump with a missing code or a negative current is refused")
    limits = icp.rtl_limits()
    short = Pump(up_a=record.pump.up_a[:3], down_a=record.pump.down_a, offset_a=0.0)
    with pytest.raises(RecordError):
        pump_gain.with_pump(record, short, record.filter, [0.0] * 4, record.loads.pump_f, limits)
    negative = replace(record.pump, up_a=[-value for value in record.pump.up_a])
    with pytest.raises(RecordError):
        pump_gain.with_pump(record, negative, record.filter, [0.0] * 4, record.loads.pump_f, limits)


# Committed corner records

@pytest.mark.parametrize("name", records.CORNERS)
def test_committed_records_are_whole(name):
    print(f"bench/records holds a whole record of corner {name} that names its run")
    corner = Corner.from_json(pump_gain.record_path(name), name=name)
    assert corner.source.startswith(f"bench blocks at {name}, ")
    assert "make_records.py" in corner.source


def test_copy_record_names_the_run(tmp_path, cases):
    print("make_records copies a checked record and writes the run's name into it")
    (tmp_path / "run" / "tt").mkdir(parents=True)
    (tmp_path / "run" / "tt" / "corner.json").write_text((cases / "corner_tt.json").read_text())
    path = records.copy_record(tmp_path / "run", "tt", "test run", out=tmp_path)
    written = json.loads(path.read_text())
    assert written["source"] == "bench blocks at tt, test run, copied by bench/records/make_records.py"
    assert written["bands"] == json.loads((cases / "corner_tt.json").read_text())["bands"]


def test_copy_record_refuses_missing_wrong_and_garbled(tmp_path, cases):
    print("make_records refuses a missing record, one of another corner and a garbled one")
    with pytest.raises(RecordError):
        records.copy_record(tmp_path, "tt", "test run", out=tmp_path)
    (tmp_path / "ss").mkdir()
    (tmp_path / "ss" / "corner.json").write_text((cases / "corner_tt.json").read_text())
    with pytest.raises(RecordError):
        records.copy_record(tmp_path, "ss", "test run", out=tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "corner.json").write_text('{"name": "tt", "vdd": ')
    with pytest.raises(RecordError):
        records.copy_record(tmp_path, "tt", "test run", out=tmp_path)


# Polarity of the correction

def test_polarity_right_sign():
    print("VTUNE up when CLKDIV lags and down when it leads gives +1, in either order")
    assert polarity.polarity({200e-12: 5e-3, -200e-12: -5e-3}, 1) == 1
    assert polarity.polarity({-200e-12: -5e-3, 200e-12: 5e-3}, 1) == 1


def test_polarity_swapped_sign():
    print("VTUNE down when CLKDIV lags and up when it leads gives -1, in either order")
    assert polarity.polarity({200e-12: -5e-3, -200e-12: 5e-3}, 1) == -1
    assert polarity.polarity({-200e-12: 5e-3, 200e-12: -5e-3}, 1) == -1


def test_polarity_follows_the_gain_sign():
    print("a falling tuning curve turns the sign round")
    assert polarity.polarity({200e-12: -5e-3, -200e-12: 5e-3}, -1) == 1
    assert polarity.polarity({200e-12: 5e-3, -200e-12: -5e-3}, -1) == -1


def test_polarity_undecided():
    print("both moves the same way, or one of them zero, is undecided")
    assert polarity.polarity({200e-12: 5e-3, -200e-12: 1e-3}, 1) == 0
    assert polarity.polarity({200e-12: -1e-3, -200e-12: -5e-3}, 1) == 0
    assert polarity.polarity({200e-12: 5e-3, -200e-12: 0.0}, 1) == 0


@pytest.mark.parametrize("moves, gain", [
    ({}, 1),
    ({200e-12: 5e-3}, 1),
    ({200e-12: 5e-3, 100e-12: 2e-3}, 1),
    ({200e-12: float("nan"), -200e-12: -5e-3}, 1),
    ({200e-12: 5e-3, 0.0: -5e-3}, 1),
    ({200e-12: "5m", -200e-12: -5e-3}, 1),
    ({200e-12: 5e-3, -200e-12: -5e-3}, 0),
])
def test_polarity_refuses_bad_input(moves, gain):
    print(f"polarity refuses {moves!r} with gain {gain!r}")
    with pytest.raises(ValueError):
        polarity.polarity(moves, gain)


def test_polarity_preset_of_the_record(record):
    print("the preset is the band nearest 2.4 GHz at VMID, its trip code and the VTUNE that gives 2.4 GHz")
    band, code, icp_code, vtune, tuning = polarity.preset(record)
    vmid_hz = {number.band: loop_model.frequency(record, number.band, record.vmid) for number in record.bands}
    assert band == min(vmid_hz, key=lambda number: abs(vmid_hz[number] - 2.4e9))
    assert code == record.band(band).trip_code
    assert icp_code == icp.code_for_band(record, band)
    assert tuning.frequency(vtune) == pytest.approx(2.4e9, rel=1e-9)
    assert record.tune_low < vtune < record.tune_high
