"""Logic flow bench"""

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
TOP = "snorel_ctrl"
SEED = 1

# The routed netlist is simulated on the kit's functional cell models. Every register's clock-to-output takes
# one picosecond (the models' time unit is 1 ns), so the zero-delay clock tree gives no race and P has
# settled well before the loop model reads it 100 ps after the falling edge of CLKDIV.
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = {"FUNCTIONAL": "", "UNIT_DELAY": "#0.001"}

# Below this share of annotated pins the bench says how far the record reached
ANNOTATED_LEAST = 0.95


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


def worst_power(power):
    """Largest power over the slow and fast corners, and the corner that gives it."""
    name = max(CORNERS, key=lambda corner: power[corner])
    return power[name], name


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


ANNOTATION_LINE = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)\s*$")


def read_annotation(path):
    """Pins that the activity record annotated and pins left without, from report_activity_annotation."""
    counts = {}
    for line in _read(path).splitlines():
        match = ANNOTATION_LINE.match(line)
        if match is None:
            continue
        if match.group(1) in counts:
            raise FlowError(f"{path}: {match.group(1)} given twice")
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError(f"{path}: no count of vcd and unannotated pins")
    if counts["vcd"] == 0:
        raise FlowError(f"{path}: the record annotated no pin")
    return counts["vcd"], counts["unannotated"]


def annotated_share(annotated, unannotated):
    """Share of the pins that the record annotated."""
    if annotated < 0 or unannotated < 0 or annotated + unannotated == 0:
        raise FlowError(f"annotation counts {annotated} and {unannotated} are not pin counts")
    return annotated / (annotated + unannotated)


def count_flip_flops(path):
    """Registers in a netlist: instances of the kit's flip-flop cells, the integrated clock gates left out."""
    text = _read(path)
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.MULTILINE)
    if not cells:
        raise FlowError(f"{path}: no cell instance")
    return sum(1 for cell in cells if re.match(r"sky130_fd_sc_hd__(df|edf|sdf)", cell))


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
    activity = read_power(reports / "6_activity.rpt")
    annotated, unannotated = read_annotation(reports / "6_activity_annotation.rpt")
    share = annotated_share(annotated, unannotated)
    flip_flops = count_flip_flops(Path(work) / "results" / SUBDIR / "6_final.v")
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
        "flip_flops": flip_flops,
        "power_mw": worst_power(activity)[0] * 1e3,
        "activity_annotated_pins": annotated,
        "activity_unannotated_pins": unannotated,
        "activity_annotated_share": share,
    }
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = corners[name]["setup"]
        result[f"hold_slack_{name}_ns"] = corners[name]["hold"]
        result[f"power_{name}_mw"] = power[name] * 1e3
        result[f"power_activity_{name}_mw"] = activity[name] * 1e3
    result["worst_power_corner"] = worst_power(activity)[1]
    result["worst_setup_corner"] = setup_corner
    result["worst_hold_corner"] = hold_corner
    return result


def activity_constants():
    """Settling time after LOCK and record span of the lock case's activity run, in seconds."""
    for path in (ROOT / "bench" / "ctrl", ROOT / "model"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import logic_cases
    return logic_cases.ACTIVITY_SETTLE, logic_cases.ACTIVITY_SPAN


def recording_runner():
    """cocotb's Icarus runner without the -none that it gives vvp, which would suppress the record."""
    from cocotb_tools.runner import Icarus

    class RecordingIcarus(Icarus):
        def _test_command(self):
            return [[part for part in command if part != "-none"] for command in super()._test_command()]

    return RecordingIcarus()


def run_activity(work):
    """Simulate the routed netlist in the lock case with spread on, and return its activity record."""

    folder = Path(work) / "activity"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    netlist = Path(work) / "results" / SUBDIR / "6_final.v"
    sources = [models / name for name in CELL_MODELS] + [netlist, ROOT / "flow" / "activity_dump.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    settle, span = activity_constants()
    record = folder / "activity.vcd"
    outcome = folder / "cases"
    outcome.mkdir()

    runner = recording_runner()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", defines=DEFINES,
                     timescale=("1ps", "1ps"), build_args=["-g2012", "-s", "snorel_activity"], always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, testcase=["activity"], seed=SEED,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(folder / "results.xml"),
                    plusargs=[f"+activity_file={record}", f"+activity_settle_ps={round(settle * 1e12)}",
                              f"+activity_span_ps={round(span * 1e12)}"],
                    extra_env={"SNOREL_LOGIC_OUT": str(outcome), "COCOTB_REWRITE_ASSERTION_FILES": ""},
                    timescale=("1ps", "1ps"), log_file=folder / "sim.log")
    except Exception as error:
        raise FlowError(f"the activity run failed: {error}; see {folder}") from error

    result = outcome / "activity.json"
    if not result.is_file():
        raise FlowError(f"the activity case left no record; see {folder / 'sim.log'}")
    verdict = json.loads(result.read_text())
    if not verdict.get("passed"):
        failed = [check["check"] for check in verdict.get("checks", []) if not check["passed"]]
        raise FlowError(f"the activity case failed ({', '.join(failed)}); see {folder / 'sim.log'}")
    if not record.is_file() or record.stat().st_size == 0:
        raise FlowError(f"the activity run wrote no record {record}")
    progress(f"flow: activity record {record} ({record.stat().st_size / 1e6:.1f} MB), "
             f"lock at {verdict['figures'].get('lock_us')} us, {span * 1e6:.2f} us recorded")
    return record


def run_power(work, record):
    """Read the record into OpenSTA on the routed design in the stock flow's environment."""
    log = Path(work) / "activity" / "power.log"
    environment = dict(os.environ, RUN_SCRIPT=str(ROOT / "flow" / "activity.tcl"),
                       SNOREL_ACTIVITY_VCD=str(record), SNOREL_ACTIVITY_SCOPE=TOP)
    with open(log, "w") as output:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work), "run"], stdout=output,
                                stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        print("\n".join(log.read_text().splitlines()[-30:]), file=sys.stderr)
        raise FlowError(f"the activity power run stopped with status {status}; its log is {log}")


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
    progress("flow: activity run of the lock case with spread on, on the routed netlist")
    record = run_activity(work)
    run_power(work, record)
    seconds = cpu_seconds()
    wall = time.monotonic() - started
    result = figures(work)
    if result["activity_annotated_share"] < ANNOTATED_LEAST:
        progress(f"flow: the record annotated {result['activity_annotated_pins']} pins and left "
                 f"{result['activity_unannotated_pins']} without, a share of "
                 f"{result['activity_annotated_share']:.3f}")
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
