"""Batch ngspice runs for the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
    r"undefined parameter|no such vector|no such command|too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|unknown subckt|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def header():
    """The corner's models and parameters, as signoff gives them to a command bench."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set to a file; run the bench through signoff sim or signoff run")
    return Path(path)


def netlist():
    """The listed cells, schematic or extracted, as signoff gives them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set to a file; run the bench through signoff sim or signoff run")
    return Path(path)


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    path.mkdir(parents=True, exist_ok=True)
    return path


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime


def run(deck, folder, name, timeout_minutes=60):
    """Write a deck, run it in batch in folder, and return (log text, CPU seconds).

    Raises SimulationError on a non-zero exit or on any line that voids the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    start = cpu_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_minutes} minutes") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    used = cpu_seconds() - start
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return text, used
