"""Batch ngspice runs for the command benches"""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
    r"undefined parameter|no such vector|no such command|too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|unknown subckt|is not a valid .* line",
    re.IGNORECASE | re.MULTILINE,
)

# Convergence. ngspice looks for an operating point by Newton iteration and, when that fails, by a ladder
# of fall-backs (dynamic gmin, true gmin and source stepping, then a pseudo-transient). Each rung it climbs
# prints a note of CLIMB, a rung that fails prints a warning of TROUBLE, and the rung that converges prints
# a note of SETTLED; when none does, ngspice prints an error and aborts the analysis, which FATAL catches.
# A ladder that ends in SETTLED is a recovered operating point and the run is sound: in every command bench
# at tt most operating points come from dynamic gmin stepping, and a few from true gmin or source stepping.
# A TROUBLE line or CLIMB note that no later SETTLED note answers is an operating point that ngspice gave
# up on, a warning from a transient's steps, or a log cut short, and voids the run. A SETTLED note also
# answers an open line of an earlier analysis in the same log, which is sound only because ngspice aborts
# an analysis whose operating point it gives up on. Warnings and notes all go to stderr, so their order
# holds in a batch run too, whose log is stdout, then stderr.
TROUBLE = re.compile(r"singular matrix|no convergence|gmin stepping failed|source stepping failed|"
                     r"iteration limit|trouble with|timestep too small", re.IGNORECASE)
CLIMB = re.compile(r"starting (dynamic gmin|true gmin|gmin|source) stepping|transient op started", re.IGNORECASE)
SETTLED = re.compile(r"gmin stepping completed|source stepping completed|transient op finished successfully",
                     re.IGNORECASE)

# Every batch run prints its deck's title on this line
BATCH_START = re.compile(r"^Circuit: ", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def unrecovered(text):
    """The first convergence line of text that no later SETTLED note answers, or None."""
    pending = None
    for line in text.splitlines():
        if SETTLED.search(line):
            pending = None
        elif pending is None and (TROUBLE.search(line) or CLIMB.search(line)):
            pending = line.strip()
    return pending


def recovered(text):
    """How many operating points of text ngspice found by a fall-back."""
    return sum(1 for line in text.splitlines() if SETTLED.search(line))


def check(text, name, where, batch=True):
    """Raise SimulationError if the log text of a run voids it, else return the count of recovered operating points.

    batch: text is the whole log of a batch run, which must show its deck's title.
    """
    if batch and not BATCH_START.search(text):
        raise SimulationError(f"{name}: the log does not read as an ngspice run; see {where}")
    bad = FATAL.search(text)
    if bad:
        raise SimulationError(f"{name}: ngspice failed ({bad.group(0).strip()}); see {where}")
    open_line = unrecovered(text)
    if open_line:
        raise SimulationError(f"{name}: ngspice did not recover from '{open_line}'; see {where}")
    return recovered(text)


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


def run(deck, folder, name):
    """Write a deck, run it in batch in folder, and return (log text, CPU seconds).

    Raises SimulationError on a non-zero exit or on a log that voids the run (see check). The run has no
    clock limit: ngspice's own iteration limits end a point that does not converge, the deck's stop time
    and least step bound a transient, and signoff's bench minutes stop a bench that runs on, which fails it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"

    # Wait for the process by its own id, so that its CPU stays its own when runs share the bench
    try:
        with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise SimulationError(f"{name}: cannot start ngspice: {error}") from error
    text = (folder / f"{name}.out").read_text(errors="replace") + (folder / f"{name}.err").read_text(errors="replace")
    for part in ("out", "err"):
        (folder / f"{name}.{part}").unlink()
    log.write_text(text)
    used = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        bad = FATAL.search(text)
        reason = bad.group(0).strip() if bad else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    count = check(text, name, log)
    if count:
        progress(f"{name}: ngspice found {count} operating points by a fall-back; see {log}")
    return text, used


# Worker pool

def workers(tasks=None):
    """ngspice runs a bench may hold at once: SNOREL_WORKERS, or a quarter of the cores, at least one and
    at most the number of tasks given."""
    text = os.environ.get("SNOREL_WORKERS", "").strip()
    if text:
        try:
            count = int(text)
        except ValueError:
            raise SimulationError(f"SNOREL_WORKERS must be a whole number, got {text!r}") from None
        if count < 1:
            raise SimulationError(f"SNOREL_WORKERS must be at least 1, got {count}")
    else:
        count = max(1, (os.cpu_count() or 1) // 4)
    if tasks is not None:
        count = min(count, max(1, tasks))
    return count


def pool(calls):
    """Results of independent calls, each without arguments, in the order given.

    Each call must own its run folder and its ngspice sessions. With one worker the calls run one after
    another in this thread; otherwise they run in threads, each waiting on its own ngspice processes. The
    first failure in the given order is raised once every started call has ended, and calls not yet
    started are dropped.
    """
    calls = list(calls)
    count = workers(len(calls))
    if count == 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=count) as executor:
        futures = [executor.submit(call) for call in calls]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


class Beside:
    """One call that runs beside the caller's own ngspice run, in a thread when a second worker is free.

    With one worker the call waits until result() asks for it, so that a serial bench never holds two
    ngspice runs at once.
    """

    def __init__(self, call):
        self.call = call
        self.executor = None
        self.future = None
        if workers(2) > 1:
            self.executor = ThreadPoolExecutor(max_workers=1)
            self.future = self.executor.submit(call)

    def result(self):
        if self.future is None:
            return self.call()
        try:
            return self.future.result()
        finally:
            self.executor.shutdown()

    def close(self):
        """Wait for a started call, so that no ngspice outlives the bench; its failure is dropped."""
        if self.future is not None:
            self.executor.shutdown(wait=True)


# Bench time

class Clock:
    """CPU seconds of this process and its children, and wall seconds, since the bench started."""

    def __init__(self):
        self.wall_start = time.monotonic()

    @staticmethod
    def cpu():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def wall(self):
        return time.monotonic() - self.wall_start


class Once:
    """A call that runs once, in whichever thread asks for its result first; later askers wait for it and
    get the same result or failure."""

    def __init__(self, call):
        self.call = call
        self.lock = threading.Lock()
        self.done = False
        self.value = None
        self.error = None

    def result(self):
        with self.lock:
            if not self.done:
                try:
                    self.value = self.call()
                except BaseException as error:  # noqa: BLE001 - kept for every asker
                    self.error = error
                self.done = True
        if self.error is not None:
            raise self.error
        return self.value
