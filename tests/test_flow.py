"""The logic flow bench's report readers"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "bench"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402


# Corner report

def test_corners_known(cases):
    corners = flow.read_corners(cases / "flow_corners_known.rpt")
    assert corners["slow"] == {"setup": 0.412, "hold": 0.305, "p_earliest": 0.91, "p_latest": 1.64}
    assert corners["fast"] == {"setup": 2.8, "hold": 0.061, "p_earliest": 0.33, "p_latest": 0.62}
    assert flow.worst(corners, "setup") == (0.412, "slow")
    assert flow.worst(corners, "hold") == (0.061, "fast")
    assert flow.p_window(corners) == (0.33, 1.64)


def test_corners_worst_listed_first_and_negative(cases):
    corners = flow.read_corners(cases / "flow_corners_swapped.rpt")
    assert flow.worst(corners, "setup") == (-0.25, "fast")
    assert flow.worst(corners, "hold") == (-0.04, "slow")
    assert flow.p_window(corners) == (0.27, 1.9)


@pytest.mark.parametrize("slow, fast, expected", [
    (-0.3, 0.2, (-0.3, "slow")),
    (0.2, -0.3, (-0.3, "fast")),
    (0.5, 0.1, (0.1, "fast")),
    (0.1, 0.5, (0.1, "slow")),
])
def test_worst_in_both_orders(slow, fast, expected):
    corners = {"slow": {"setup": slow}, "fast": {"setup": fast}}
    assert flow.worst(corners, "setup") == expected
    assert flow.worst(dict(reversed(list(corners.items()))), "setup") == expected


@pytest.mark.parametrize("name", [
    "flow_corners_no_fast.rpt", "flow_corners_garbled.rpt", "flow_corners_twice.rpt",
    "flow_corners_truncated.rpt", "no_such_report.rpt",
])
def test_corners_bad_input_fails(cases, name):
    with pytest.raises(FlowError):
        flow.read_corners(cases / name)


def test_corners_empty_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(FlowError):
        flow.read_corners(tmp_path / "empty.rpt")


# Power and metrics

def test_power_known(cases):
    power = flow.read_power(cases / "flow_finish_known.rpt")
    assert power == {"slow": pytest.approx(7.77e-3, rel=1e-9), "fast": pytest.approx(1.14e-2, rel=1e-9)}


@pytest.mark.parametrize("name", ["flow_finish_no_fast.rpt", "flow_finish_nan.rpt", "no_such_report.rpt"])
def test_power_bad_input_fails(cases, name):
    with pytest.raises(FlowError):
        flow.read_power(cases / name)


# Activity power

def test_activity_power_known(cases):
    power = flow.read_power(cases / "logic" / "activity_power_known.rpt")
    assert power == {"slow": pytest.approx(3.12e-3, rel=1e-9), "fast": pytest.approx(4.56e-3, rel=1e-9)}


def test_annotation_known(cases):
    annotated, unannotated = flow.read_annotation(cases / "logic" / "activity_annotation_known.rpt")
    assert (annotated, unannotated) == (9412, 188)
    assert flow.annotated_share(annotated, unannotated) == pytest.approx(9412 / 9600, rel=1e-12)


@pytest.mark.parametrize("slow, fast, expected", [(3.0, 4.0, (4.0, "fast")), (4.0, 3.0, (4.0, "slow"))])
def test_worst_power_in_both_orders(slow, fast, expected):
    assert flow.worst_power({"slow": slow, "fast": fast}) == expected
    assert flow.worst_power({"fast": fast, "slow": slow}) == expected


@pytest.mark.parametrize("annotated, unannotated, share", [(9, 1, 0.9), (1, 9, 0.1), (5, 0, 1.0)])
def test_annotated_share_in_both_orders(annotated, unannotated, share):
    assert flow.annotated_share(annotated, unannotated) == pytest.approx(share)


@pytest.mark.parametrize("annotated, unannotated", [(0, 0), (-1, 5), (5, -1)])
def test_annotated_share_bad_counts_fail(annotated, unannotated):
    with pytest.raises(FlowError):
        flow.annotated_share(annotated, unannotated)


@pytest.mark.parametrize("name", [
    "activity_annotation_no_unannotated.rpt", "activity_annotation_no_vcd.rpt", "activity_annotation_twice.rpt",
    "activity_annotation_zero.rpt", "no_such_report.rpt",
])
def test_annotation_bad_input_fails(cases, name):
    with pytest.raises(FlowError):
        flow.read_annotation(cases / "logic" / name)


def test_flip_flops_known(cases):
    assert flow.count_flip_flops(cases / "logic" / "netlist_known.v") == 3


def test_flip_flops_no_cells_fails(tmp_path):
    (tmp_path / "empty.v").write_text("module snorel_ctrl (REFCLK);\n  input REFCLK;\nendmodule\n")
    with pytest.raises(FlowError):
        flow.count_flip_flops(tmp_path / "empty.v")


def test_metrics_known(cases):
    path = cases / "flow_metrics_known.json"
    values = flow.read_metrics(path, ["finish__design__instance__area__stdcell", "finish__design__core__area"])
    assert values == {"finish__design__instance__area__stdcell": 61234.5, "finish__design__core__area": 140000.0}
    assert flow.read_count(path, "detailedroute__antenna__violating__nets") == 2
    assert flow.read_count(path, "detailedroute__route__drc_errors") == 0


@pytest.mark.parametrize("name, key", [
    ("flow_metrics_missing.json", "finish__design__instance__count__stdcell"),
    ("flow_metrics_garbled.json", "detailedroute__route__drc_errors"),
    ("no_such_metrics.json", "detailedroute__route__drc_errors"),
])
def test_metrics_bad_input_fails(cases, name, key):
    with pytest.raises(FlowError):
        flow.read_count(cases / name, key)


@pytest.mark.parametrize("value", ["-1", "1.5", "\"3\"", "true", "NaN"])
def test_count_must_be_a_count(tmp_path, value):
    path = tmp_path / "metrics.json"
    path.write_text(f'{{"detailedroute__route__drc_errors": {value}}}')
    with pytest.raises(FlowError):
        flow.read_count(path, "detailedroute__route__drc_errors")


# A whole run's folder

def _run_folder(cases, root, corners="flow_corners_known.rpt"):
    logs = root / "logs" / flow.SUBDIR
    reports = root / "reports" / flow.SUBDIR
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(cases / corners, reports / "6_corners.rpt")
    shutil.copy(cases / "flow_finish_known.rpt", reports / "6_finish.rpt")
    shutil.copy(cases / "flow_metrics_known.json", logs / "5_2_route.json")
    shutil.copy(cases / "flow_metrics_known.json", logs / "6_report.json")
    shutil.copy(cases / "logic" / "activity_power_known.rpt", reports / "6_activity.rpt")
    shutil.copy(cases / "logic" / "activity_annotation_known.rpt", reports / "6_activity_annotation.rpt")
    results = root / "results" / flow.SUBDIR
    results.mkdir(parents=True)
    shutil.copy(cases / "logic" / "netlist_known.v", results / "6_final.v")
    return logs, reports


def test_figures_of_a_run(cases, tmp_path):
    _run_folder(cases, tmp_path, "flow_corners_swapped.rpt")
    result = flow.figures(tmp_path)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.04
    assert result["route_violations"] == 2
    assert result["cells"] == 7342
    assert result["area_um2"] == 61234.5
    assert result["power_slow_mw"] == pytest.approx(7.77)
    assert result["power_fast_mw"] == pytest.approx(11.4)
    assert result["setup_slack_slow_ns"] == 0.1 and result["setup_slack_fast_ns"] == -0.25
    assert result["power_activity_slow_mw"] == pytest.approx(3.12)
    assert result["power_activity_fast_mw"] == pytest.approx(4.56)
    assert result["power_mw"] == pytest.approx(4.56) and result["worst_power_corner"] == "fast"
    assert result["flip_flops"] == 3
    assert result["activity_annotated_share"] == pytest.approx(9412 / 9600)


def test_figures_fail_without_the_activity_report(cases, tmp_path):
    _, reports = _run_folder(cases, tmp_path)
    (reports / "6_activity.rpt").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_figures_fail_without_the_route_metrics(cases, tmp_path):
    logs, _ = _run_folder(cases, tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_bench_fails_when_the_flow_cannot_run(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "flow.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
