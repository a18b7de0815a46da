"""Icarus runs of the cocotb cases"""

import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DEFAULT_CORNER = ROOT / "tests" / "cases" / "corner_tt.json"
TOP = "snorel_ctrl"
MODULE = "logic_cases"
SEED = 1
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in (
    "snorel_ctrl_pkg", "snorel_ctrl_gate", "snorel_ctrl_sync", "snorel_ctrl_reset", "snorel_ctrl_count", "snorel_ctrl_phase",
    "snorel_ctrl_seq", "snorel_ctrl_regs", "snorel_ctrl_div", "snorel_ctrl", "snorel_triangle", "snorel_mash",
    "snorel_modulator",
)]


class RunError(RuntimeError):
    pass


def build(folder):
    """Compile the RTL once for cocotb. Raises RunError when a source is missing or Icarus fails."""
    folder = Path(folder)
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise RunError(f"missing RTL: {', '.join(missing)}")
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=log)
    except Exception as error:
        raise RunError(f"Icarus build failed: {error}; see {log}") from error
    return runner


def run(folder, cases, corner_path=DEFAULT_CORNER):
    """Run the named cocotb tests in one simulation and return {case: result}.

    A result is the case's own JSON record with passed forced false when the simulator did not report
    the test as passed. A case that left no record raises RunError, since it did not run to the end.
    """
    folder = Path(folder).resolve()
    out = folder / "cases"
    out.mkdir(parents=True, exist_ok=True)
    for name in cases:
        (out / f"{name}.json").unlink(missing_ok=True)
    corner_path = Path(corner_path).resolve()
    if not corner_path.is_file():
        raise RunError(f"no corner record {corner_path}")

    runner = build(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # The runner hands the simulator this process's sys.path, so the cases' folders go in as absolute paths
    for path in (str(ROOT / "model"), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "SNOREL_CORNER": str(corner_path),
        "SNOREL_LOGIC_OUT": str(out),
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=list(cases), seed=SEED,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env=environment, timescale=("1ps", "1ps"), log_file=folder / "cases.log")
    except Exception as error:
        raise RunError(f"cocotb run failed: {error}; see {folder / 'cases.log'}") from error

    verdicts = simulator_verdicts(results)
    outcome = {}
    for name in cases:
        path = out / f"{name}.json"
        if name not in verdicts or not path.is_file():
            raise RunError(f"case {name} did not run to its end; see {folder / 'cases.log'}")
        record = json.loads(path.read_text())
        record["passed"] = bool(record.get("passed")) and verdicts[name]
        outcome[name] = record
    return outcome


def simulator_verdicts(path):
    """{test name: passed} from cocotb's results file."""
    if not Path(path).is_file():
        raise RunError(f"cocotb wrote no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    verdicts = {}
    for test in root.iter("testcase"):
        failed = test.find("failure") is not None or test.find("error") is not None
        verdicts[test.get("name")] = not failed and test.find("skipped") is None
    return verdicts


def run_startup(corner_path, folder):
    """Start-up from reset at one corner, spread off: lock_us (reset to 100 ppm), lock_flag_us, band, code,
    icp and status, from the logic around the loop model."""
    record = run(folder, ["startup"], corner_path)["startup"]
    figures = dict(record["figures"])
    figures["passed"] = record["passed"]
    return figures
