"""Crossing summary tests"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossing_summary", ROOT / "bench" / "crossings" / "summary.py")
summary = importlib.util.module_from_spec(SPEC)
sys.modules["crossing_summary"] = summary
SPEC.loader.exec_module(summary)


@pytest.fixture
def runs(cases):
    return cases / "crossings"


# Known answers

def test_pfd_known_answer_passes(runs):
    print("PFD at ss_cold: reset 217.3 ps, UP wider when leading, DN wider when lagging")
    run = summary.read_run(runs, "pfd", "ss_cold")
    assert run.passed, run.failures
    assert run.cpu_s == pytest.approx(13.0)
    assert run.figures["up_ps_lead1000"] == [1296.7]
    assert run.figures["lead_up_minus_dn_ps"] == [pytest.approx(1005.32)]
    assert run.figures["lag_dn_minus_up_ps"] == [pytest.approx(996.21)]


def test_pfd_swapped_up_and_down_fails(runs):
    print("PFD with UP and DN swapped fails both sign checks")
    run = summary.read_run(runs, "pfd", "ff_hot")
    assert not run.passed
    assert any("lead_up_minus_dn_ps" in failure for failure in run.failures)
    assert any("lag_dn_minus_up_ps" in failure for failure in run.failures)


def test_pfd_reset_twice_as_long_fails(runs):
    print("PFD reset of 434.6 ps, twice the known answer, fails")
    run = summary.read_run(runs, "pfd", "ss_passives_low")
    assert [failure for failure in run.failures if failure.startswith("reset_ps")]


def test_detector_trip_known_answer_and_factor_of_two(runs):
    print("Detector trips near 0.5 V pass; a trip of 0.998 V fails")
    assert summary.read_run(runs, "detector", "ss_cold").passed
    run = summary.read_run(runs, "detector", "ff_hot")
    assert len(run.failures) == 1 and run.failures[0].startswith("trip_2g4_v")


def test_worst_mismatch_caught_in_either_order(runs):
    print("Pump mismatch over 2 % fails whether it comes first or last")
    for crossing, name in (("ss_cold", "mismatch_pct_code0_low"), ("ff_hot", "mismatch_pct_code3_high")):
        run = summary.read_run(runs, "charge_pump", crossing)
        assert len(run.failures) == 1 and run.failures[0].startswith(name), run.failures
    assert summary.span([0.5, 2.5]) == summary.span([2.5, 0.5]) == "0.5 to 2.5"


# Rows judged by signoff

def test_rows_met_pass_and_a_missed_row_fails(runs):
    print("Met rows pass, and a stretch row passes met or missed; a missed row fails")
    run = summary.read_run(runs, "blocks", "ss_cold")
    assert run.passed, run.failures
    assert [row[0] for row in run.rows] == ["range_low", "fom_stretch", "fom_stretch"]
    assert run.figures["swing_v"] == [0.48, 0.46]
    missed = summary.read_run(runs, "blocks", "ff_hot")
    assert missed.failures == ["row range_low, missed on the schematic: 2.352 GHz (at most 2.34) at ff_hot"]


def test_row_bench_without_rows_fails(runs, tmp_path):
    print("A row bench whose log holds no row fails")
    (tmp_path / "divider.ss_cold.time").write_text("cpu_s 1.0 0.0\nstatus 0\n")
    (tmp_path / "divider.ss_cold.log").write_text("divider ss_cold: errors=0\n")
    folder = tmp_path / "divider.ss_cold" / "spec" / "divider" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("errors = 0\n")
    run = summary.read_run(tmp_path, "divider", "ss_cold")
    assert run.failures == ["no row was judged"]


# Missing or garbled inputs

def test_garbled_time_fails(runs):
    print("A .time file with an unreadable line fails")
    run = summary.read_run(runs, "bias", "ss_cold")
    assert not run.passed and "unreadable line" in run.failures[0]


def test_figure_not_a_number_fails(runs):
    print("icp_ua = nan fails")
    run = summary.read_run(runs, "bias", "ff_hot")
    assert [failure for failure in run.failures if failure.startswith("icp_ua")]
    assert math.isnan(run.figures["icp_ua"][0])


def test_missing_time_fails(runs):
    print("A run with no .time file did not finish and fails")
    run = summary.read_run(runs, "bias", "ss_passives_low")
    assert not run.passed and "missing" in run.failures[0]
    assert math.isnan(run.cpu_s)


def test_missing_figure_fails(runs):
    print("A bench that does not print an expected figure fails")
    run = summary.read_run(runs, "bias", "ff_passives_high")
    assert run.failures == ["no figure icp_ua"]


def test_missing_run_fails(runs):
    print("A run never made fails")
    run = summary.read_run(runs, "outbuf", "ss_cold")
    assert not run.passed


def test_error_status_fails(runs):
    print("A run that signoff sim ended with status 1 fails although its figure passes")
    run = summary.read_run(runs, "settle", "ss_cold")
    assert run.failures == ["signoff sim ended with status 1"]


def test_summary_exits_non_zero_on_a_failure(runs, tmp_path):
    print("The summary writes its table and exits 1 when a run fails, 0 when all pass")
    out = tmp_path / "summary.rst"
    assert summary.main([str(runs), "--out", str(out), "--benches", "pfd", "--crossings", "ss_cold", "ff_hot"]) == 1
    text = out.read_text()
    assert "FAIL" in text and "pass" in text
    assert summary.main([str(runs), "--out", str(out), "--benches", "pfd", "--crossings", "ss_cold"]) == 0
