"""Logic flow bench: the start-up logic through the kit's stock OpenROAD flow, and its routed layout's figures.

Runs flow/run.sh into $SIGNOFF_DIR (or build/flow) and prints, from the flow's own reports and metrics:
the worst setup and hold slack over the slow and fast corners (5% derate), the detailed router's and the
antenna checker's violations, the modulus word's arrival window, the logic's area, cell count and power, and the run's CPU and wall time.
"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
SUBDIR = Path("sky130hd") / "snorel_ctrl" / "base"


class FlowError(RuntimeError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text!r}, not a finite number")
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


# The corner report that flow/report.tcl writes after the flow's final report
CORNER_LINE = re.compile(
    r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+) p_earliest_ns (\S+) p_latest_ns (\S+)")


def read_corners(path):
    """Each corner's worst setup and hold slack and the P arrival window, in ns; slow and fast both, once each."""
    corners = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        name = match.group(1)
        if name in corners:
            raise FlowError(f"{path}:{number}: corner {name} given twice")
        keys = ("setup", "hold", "p_earliest", "p_latest")
        corners[name] = {key: _number(value, f"{name} {key}") for key, value in zip(keys, match.groups()[1:])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowError(f"{path}: no corner {', '.join(missing)}")
    return corners


def worst(corners, key):
    """Smallest value of key over the slow and fast corners, and the corner that gives it."""
    name = min(CORNERS, key=lambda corner: corners[corner][key])
    return corners[name][key], name


def p_window(corners):
    """Earliest and latest arrival of P after the falling edge of CLKDIV over both corners."""
    earliest = min(corners[name]["p_earliest"] for name in CORNERS)
    latest = max(corners[name]["p_latest"] for name in CORNERS)
    return earliest, latest


def read_metrics(path, keys):
    """Named numbers from one of the flow's metrics files."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
        values[key] = value
    return values


def read_count(path, key):
    """A count from the flow's metrics: a whole number, never negative."""
    value = read_metrics(path, [key])[key]
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


POWER_CORNER = re.compile(r"^Corner: (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


def read_power(path):
    """Total power in W at each corner, from the report_power section of the flow's final report."""
    text = _read(path)
    start = text.find("report_power")
    if start < 0:
        raise FlowError(f"{path}: no report_power section")
    power = {}
    corner = None
    for line in text[start:].splitlines():
        match = POWER_CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = POWER_TOTAL.match(line)
        if match:
            if corner is None:
                raise FlowError(f"{path}: a power total before any corner")
            if corner in power:
                raise FlowError(f"{path}: two power totals at corner {corner}")
            power[corner] = _number(match.group(4), f"total power at {corner}")
            corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise FlowError(f"{path}: no power total at {', '.join(missing)}")
    return power


def figures(work):
    """Every figure of a finished flow run in work, by its printed name."""
    logs = Path(work) / "logs" / SUBDIR
    reports = Path(work) / "reports" / SUBDIR
    corners = read_corners(reports / "6_corners.rpt")
    setup, setup_corner = worst(corners, "setup")
    hold, hold_corner = worst(corners, "hold")
    earliest, latest = p_window(corners)
    drc = read_count(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    antenna = read_count(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    final = read_metrics(logs / "6_report.json", [
        "finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell",
        "finish__design__core__area"])
    power = read_power(reports / "6_finish.rpt")
    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": drc + antenna,
        "route_drc_errors": drc,
        "antenna_nets": antenna,
        "p_earliest_ns": earliest,
        "p_latest_ns": latest,
        "area_um2": final["finish__design__instance__area__stdcell"],
        "cells": int(final["finish__design__instance__count__stdcell"]),
        "core_area_um2": final["finish__design__core__area"],
    }
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = corners[name]["setup"]
        result[f"hold_slack_{name}_ns"] = corners[name]["hold"]
        result[f"power_{name}_mw"] = power[name] * 1e3
    result["worst_setup_corner"] = setup_corner
    result["worst_hold_corner"] = hold_corner
    return result


def progress(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    # Start from nothing: the stock flow's make would otherwise keep the stages of an earlier run
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    log = work / "flow.log"
    progress(f"flow: running flow/run.sh into {work}, log in {log}")
    started = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    seconds = cpu_seconds()
    wall = time.monotonic() - started
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with status {status}; its log is {log}")
    result = figures(work)
    # signoff names each printed figure after the bench (flow.NAME)
    for name, value in result.items():
        if isinstance(value, str):
            progress(f"flow: {name} {value}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print(f"wall_minutes = {wall / 60:.2f}")
    print(f"cpu_total_s = {seconds + time.process_time():.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
