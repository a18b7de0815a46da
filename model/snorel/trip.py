"""Detector trip"""

import math
from dataclasses import dataclass
from pathlib import Path

from snorel import measure

RUNS = "detector_runs.txt"
HEADER = ("tag", "amplitude", "decision", "settled", "ratio")
TAGS = ("2g2", "2g4", "2g6")


@dataclass(frozen=True)
class Run:
    """One transient of the detector testbench."""

    tag: str
    amplitude: float
    decision: bool
    settled: bool
    ratio: float


def read_runs(path, tags=TAGS):
    """Runs that the detector testbench wrote, one a line after the header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist; the detector testbench writes it in its run folder")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path} is not text (byte {error.start} is {error.object[error.start]:#04x})") from None
    lines = text.splitlines()
    if not text.strip():
        raise ValueError(f"{path} is empty")

    # Check the header
    if tuple(lines[0].split()) != HEADER:
        raise ValueError(f"{path}, line 1: expected the header '{' '.join(HEADER)}', got {lines[0][:60]!r}")

    # Parse each run
    runs = []
    for number, line in enumerate(lines[1:], start=2):
        if line.strip():
            runs.append(_run(line, tags, f"{path}, line {number}"))
    if not runs:
        raise ValueError(f"{path} holds a header and no runs")

    # Check that every frequency was run
    missing = [tag for tag in tags if not any(run.tag == tag for run in runs)]
    if missing:
        raise ValueError(f"{path} holds no runs at {', '.join(missing)}")
    return runs


def tank_trips(runs, tags=TAGS):
    """Trip amplitude at the tank for each tag, from the lowest source amplitude that trips."""
    trips = {}
    for tag in tags:
        chosen = [run for run in runs if run.tag == tag]
        if not chosen:
            raise ValueError(f"{tag}: no runs")

        # Reject a repeated amplitude
        amplitudes = [run.amplitude for run in chosen]
        repeated = sorted({value for value in amplitudes if amplitudes.count(value) > 1})
        if repeated:
            raise ValueError(f"{tag}: amplitude {repeated[0]:.6g} V was run more than once")

        # Find the lowest amplitude that trips
        try:
            amplitude = measure.trip_amplitude(amplitudes, [run.decision for run in chosen])
        except ValueError as error:
            raise ValueError(f"{tag}: {error}") from None
        run = chosen[amplitudes.index(amplitude)]
        if not run.settled:
            raise ValueError(f"{tag}: the decision at {amplitude:.6g} V changed between the last two clock edges")

        trips[tag] = amplitude * run.ratio
    return trips


def _run(line, tags, place):
    fields = line.split()
    if len(fields) != len(HEADER):
        raise ValueError(f"{place}: expected {len(HEADER)} fields ({' '.join(HEADER)}), got {len(fields)} in {line[:60]!r}")
    tag, amplitude, decision, settled, ratio = fields

    if tag not in tags:
        raise ValueError(f"{place}: unknown frequency tag {tag!r}, expected one of {', '.join(tags)}")
    return Run(tag, _positive(amplitude, "amplitude", place), _flag(decision, "decision", place),
               _flag(settled, "settled", place), _positive(ratio, "ratio", place))


def _positive(word, name, place):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{place}: {name} {word!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{place}: {name} {word!r} is not a positive finite number")
    return value


def _flag(word, name, place):
    if word not in ("0", "1"):
        raise ValueError(f"{place}: {name} must be 0 or 1, got {word!r}")
    return word == "1"
