"""Detector trip tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from snorel import trip

ROOT = Path(__file__).resolve().parents[1]

# Lowest tripping source amplitude times the ratio of its own run
KNOWN = {
    "2g2": 0.4835250124,  # 0.489844 V x 0.9871
    "2g4": 0.5139272512,  # 0.516406 V x 0.9952
    "2g6": 0.4320889014,  # 0.442578 V x 0.9763
}


def trips_of(cases, name):
    return trip.tank_trips(trip.read_runs(cases / name))


# Check the known answer

def test_known_trips(cases):
    trips = trips_of(cases, "detector_known.txt")
    assert list(trips) == ["2g2", "2g4", "2g6"]
    for tag, value in KNOWN.items():
        assert trips[tag] == pytest.approx(value, abs=1e-9)


def test_known_trips_in_reverse_order(cases):
    forward = trips_of(cases, "detector_known.txt")
    backward = trips_of(cases, "detector_reversed.txt")
    assert backward == pytest.approx(forward, abs=1e-12)
    for tag, value in KNOWN.items():
        assert backward[tag] == pytest.approx(value, abs=1e-9)


def test_known_trips_miss_the_neighbouring_runs(cases):
    trips = trips_of(cases, "detector_known.txt")

    # Highest hold, as a swapped decision would give, and the trip above the chosen one
    assert abs(trips["2g2"] - 0.489453 * 0.9848) > 1e-3
    assert abs(trips["2g4"] - 0.517188 * 0.9983) > 1e-3
    assert abs(trips["2g6"] - 0.442188 * 0.9729) > 1e-3
    assert all(abs(trips[tag] - 2 * value) > 0.4 for tag, value in KNOWN.items())


def test_runs_are_parsed_in_their_columns(cases):
    runs = trip.read_runs(cases / "detector_known.txt")
    assert len(runs) == 27
    assert runs[1] == trip.Run("2g2", 0.45, False, False, 0.9902)
    assert runs[10] == trip.Run("2g4", 0.55, True, True, 0.9968)


def test_bench_file_at_tt(cases):
    trips = trips_of(cases, "detector_bench_tt.txt")
    assert trips["2g2"] == pytest.approx(0.497656 * 0.992568, abs=1e-9)
    assert trips["2g4"] == pytest.approx(0.498046 * 0.992147, abs=1e-9)
    assert trips["2g6"] == pytest.approx(0.498046 * 0.991702, abs=1e-9)


# Reject series that give no trip

@pytest.mark.parametrize("name, message", [
    ("detector_nonmonotonic.txt", r"^2g4: decisions are not monotonic, high at 0\.516406 and low at 0\.525"),
    ("detector_never.txt", r"^2g6: detector never trips, up to 0\.5$"),
    ("detector_always.txt", r"^2g2: detector trips at every amplitude, down to 0\.45$"),
    ("detector_unsettled.txt", r"^2g4: the decision at 0\.516406 V changed between the last two clock edges"),
    ("detector_repeated.txt", r"^2g2: amplitude 0\.489062 V was run more than once"),
])
def test_series_without_a_trip_fail(cases, name, message):
    runs = trip.read_runs(cases / name)
    with pytest.raises(ValueError, match=message):
        trip.tank_trips(runs)


def test_frequency_without_runs_fails():
    runs = [trip.Run("2g2", 0.5, True, True, 0.99), trip.Run("2g2", 0.45, False, True, 0.99)]
    with pytest.raises(ValueError, match=r"^2g4: no runs"):
        trip.tank_trips(runs)


# Reject files that cannot be read

@pytest.mark.parametrize("name, message", [
    ("detector_absent.txt", r"detector_absent\.txt does not exist"),
    ("detector_empty.txt", r"detector_empty\.txt is empty"),
    ("detector_garbled.txt", r"line 14: amplitude '0\.5l25' is not a number"),
    ("detector_truncated.txt", r"line 15: expected 5 fields .*, got 2 in '2g4 0\.518'"),
    ("detector_unknown_tag.txt", r"line 3: unknown frequency tag '2g5', expected one of 2g2, 2g4, 2g6"),
    ("detector_no_2g6.txt", r"holds no runs at 2g6$"),
    ("detector_no_header.txt", r"line 1: expected the header 'tag amplitude decision settled ratio'"),
    ("detector_header_only.txt", r"holds a header and no runs"),
    ("detector_nan.txt", r"line 2: ratio 'nan' is not a positive finite number"),
    ("detector_bad_decision.txt", r"line 2: decision must be 0 or 1, got '2'"),
])
def test_bad_files_fail(cases, name, message):
    if name == "detector_absent.txt":
        assert not (cases / name).exists()
    with pytest.raises(ValueError, match=message):
        trip.read_runs(cases / name)


def test_binary_file_fails(tmp_path):
    path = tmp_path / trip.RUNS
    path.write_bytes(b"tag amplitude decision settled ratio\n2g2 0.5 \xff\x00 1 0.99\n")
    with pytest.raises(ValueError, match=r"is not text \(byte 45 is 0xff\)"):
        trip.read_runs(path)


# Run the post script

def post(folder):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "model")}
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "detector_trip.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_the_trips(cases, tmp_path):
    shutil.copyfile(cases / "detector_known.txt", tmp_path / trip.RUNS)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["trip_2g2_v = 0.48353", "trip_2g4_v = 0.51393", "trip_2g6_v = 0.43209"]


@pytest.mark.parametrize("name", ["detector_empty.txt", "detector_garbled.txt", "detector_unsettled.txt", None])
def test_post_script_fails(cases, tmp_path, name):
    if name:
        shutil.copyfile(cases / name, tmp_path / trip.RUNS)
    done = post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "error: " in done.stderr


def test_post_script_needs_its_folder():
    done = post(None)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
