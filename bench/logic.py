"""Logic sign-off bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench" / "ctrl"), str(ROOT / "model")]

import runner  # noqa: E402
from logic_cases import CASES  # noqa: E402

RESET_BENCH = ROOT / "tests" / "ctrl_reset_tb.sv"
RESET_PHASES = 23


class BenchError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_cases(folder):
    """Every case in one cocotb run. Returns the number that failed."""
    progress(f"logic: {len(CASES)} cases around the loop model, log in {folder / 'cases' / 'cases.log'}")
    try:
        outcome = runner.run(folder / "cases", CASES)
    except runner.RunError as error:
        raise BenchError(str(error)) from error

    failures = 0
    for name in CASES:
        record = outcome[name]
        verdict = "pass" if record["passed"] else "FAIL"
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        progress(f"logic: {name}: {verdict} ({figures})")
        for check in record["checks"]:
            if not check["passed"]:
                progress(f"logic:     failed {check['check']} {check['detail']}")
        failures += not record["passed"]

    first = outcome["normal_lock"]["figures"]
    for name in ("lock_us", "lock_flag_us"):
        if first.get(name) is not None:
            print(f"{name} = {first[name]}")
    return failures


def run_reset(folder):
    """Compile and run the Icarus reset test. Returns the number of unknown output bits."""
    progress("logic: reset test in Icarus")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    missing = [str(path) for path in [RESET_BENCH] + runner.SOURCES if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")

    image = folder / "ctrl_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "ctrl_reset_tb", "-o", str(image),
               str(RESET_BENCH)] + [str(path) for path in runner.SOURCES]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise BenchError(f"iverilog failed on the reset test:\n{built.stdout}{built.stderr}")

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "ctrl_reset_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset test ended with status {done.returncode}")
    for line in done.stdout.splitlines():
        if line.startswith("ctrl_reset_tb:"):
            progress(f"logic: {line[len('ctrl_reset_tb: '):]}")
    return reset_count(done.stdout)


def reset_count(text):
    """Unknown output bits that the reset test printed, after checking that every phase ran."""
    phases = re.findall(r"^phases = (\S+)$", text, re.MULTILINE)
    unknown = re.findall(r"^unknown_outputs = (\S+)$", text, re.MULTILINE)
    if phases != [str(RESET_PHASES)] or len(unknown) != 1 or not unknown[0].isdigit():
        raise BenchError(f"the reset test printed phases {phases} and unknown_outputs {unknown}, "
                         f"not {RESET_PHASES} phases and one count")
    return int(unknown[0])


def main():
    started = time.monotonic()
    folder = workdir()

    start = cpu_seconds()
    failures = run_cases(folder)
    cpu_cases = cpu_seconds() - start

    start = cpu_seconds()
    unknown = run_reset(folder)
    cpu_reset = cpu_seconds() - start

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_cases_s = {cpu_cases:.1f}")
    print(f"cpu_reset_s = {cpu_reset:.2f}")
    print(f"cpu_total_s = {cpu_seconds() + time.process_time():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
