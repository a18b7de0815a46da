"""CI time table"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ci_times", ROOT / ".ci" / "times.py")
times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(times)


def write_run(folder, text, started, ended, name="command.log"):
    folder.mkdir(parents=True)
    (folder / (name + ".cmd")).write_text("bench\n")
    (folder / name).write_text(text)
    os.utime(folder / (name + ".cmd"), (started, started))
    os.utime(folder / name, (ended, ended))


def test_run_takes_the_last_printed_total(tmp_path):
    write_run(tmp_path / "tt", "cpu_noise_s = 5\ncpu_total_s = 12.5\ncpu_total_s = 40.25\n", 1000, 1090)
    assert times.run_time(tmp_path / "tt") == (40.25, 90, "printed")


def test_run_reads_minutes_and_deck_elapsed(tmp_path):
    write_run(tmp_path / "flow", "cpu_minutes = 2.5\n", 0, 300)
    write_run(tmp_path / "deck", "Total elapsed time (seconds) = 184.764 \n", 0, 200, "run.log")
    assert times.run_time(tmp_path / "flow") == (150.0, 300, "printed")
    assert times.run_time(tmp_path / "deck") == (184.764, 200, "deck elapsed")


def test_run_without_a_figure_is_counted_as_missing(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "logic" / "tt", "failures = 0\n", 0, 10)
    write_run(spec / "loop" / "ss", "cpu_total_s = 30\n", 0, 50)
    write_run(spec / "loop" / "tt", "cpu_total_s = 20\n", 0, 70)
    rows = times.bench_rows(spec)
    assert rows[0][0] == "logic" and rows[0][5] == 1 and rows[0][2] == 0
    assert rows[1] == ("loop", 2, 50.0, 70, "printed", 0)


def test_garbled_step_line_fails(tmp_path):
    path = tmp_path / "times.tsv"
    path.write_text("make test\t12.0\n")
    with pytest.raises(SystemExit):
        times.phases(path)
