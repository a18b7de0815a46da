"""Start-up logic RTL and the logic bench's measurements"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from rtl_tools import synthesise, tool

ROOT = Path(__file__).resolve().parents[1]
sys.path += [str(ROOT / "bench" / "ctrl"), str(ROOT / "bench")]

import checks  # noqa: E402
import runner  # noqa: E402
from logic import BenchError, reset_count  # noqa: E402

PACKAGE = ROOT / "rtl" / "snorel_ctrl_pkg.sv"


# RTL

def test_rtl_compiles_without_warnings(tmp_path):
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "snorel_ctrl", "-o",
               str(tmp_path / "ctrl.vvp")] + [str(path) for path in runner.SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr


def test_design_synthesises_without_latches(tmp_path):
    for path in runner.SOURCES:
        assert not re.search(r"\binitial\b", path.read_text()), f"{path.name} holds an initial block"

    cells = synthesise(runner.SOURCES, "snorel_ctrl", tmp_path)
    print(f"snorel_ctrl: {cells} cells")


def test_icp_limits_are_three_plain_lines():
    lines = re.findall(r"^\s*localparam int unsigned (ICP_LIMIT_[123]) = (\d+);$", PACKAGE.read_text(), re.MULTILINE)
    assert [name for name, _ in lines] == ["ICP_LIMIT_1", "ICP_LIMIT_2", "ICP_LIMIT_3"]
    values = [int(value) for _, value in lines]
    assert values[0] > values[1] > values[2] > 0


# settle_time

TIMES = [0.0, 1.0, 2.5, 3.0, 4.0, 6.0]


def test_settle_time_known_answer():
    values = [0.0, 1.0002, 1.00005, 0.99995, 1.00009, 0.99991]
    assert checks.settle_time(TIMES, values, 1.0, ppm=100) == 2.5
    assert checks.settle_time(TIMES, values, 1.0, ppm=300) == 1.0


def test_settle_time_restarts_after_an_excursion():
    values = [1.0, 1.0, 1.0, 1.0002, 1.0, 1.0]
    assert checks.settle_time(TIMES, values, 1.0) == 4.0


def test_settle_time_tight_enough_for_a_factor_of_2():
    values = [1.0 + 150e-6] * len(TIMES)
    assert checks.settle_time(TIMES, values, 1.0, ppm=100) is None
    assert checks.settle_time(TIMES, values, 1.0, ppm=200) == 0.0
    assert checks.settle_time(TIMES, [1.0 - 150e-6] * len(TIMES), 1.0, ppm=100) is None


def test_settle_time_none_when_the_last_value_is_out():
    assert checks.settle_time(TIMES, [1.0] * 5 + [1.01], 1.0) is None


# Mean frequency over each reference cycle

def cycle_record(times, frequencies, cycles):
    import closed_loop

    record = closed_loop.Record()
    record.time, record.frequency, record.cycles = list(times), list(frequencies), list(cycles)
    return record


def test_cycle_frequency_known_answer():
    # 24 cycles in 10 ns is 2.4 GHz, then 48.0024 in the next 20 ns is 2.40012 GHz
    record = cycle_record([0.0, 10e-9, 30e-9], [2.5e9, 2.6e9, 2.7e9], [0.0, 24.0, 72.0024])
    means = record.cycle_frequency()
    assert means[0] == 2.5e9
    assert means[1] == pytest.approx(2.4e9, rel=1e-12)
    assert means[2] == pytest.approx(2.40012e9, rel=1e-12)


def test_cycle_frequency_ignores_the_instantaneous_frequency():
    # An excursion of the sampled frequency that the cycle count does not show is not a frequency error
    cycles = [24.0 * k for k in range(6)]
    times = [10e-9 * k for k in range(6)]
    record = cycle_record(times, [2.4e9, 2.4e9, 2.4e9 * 1.0002, 2.4e9, 2.4e9, 2.4e9], cycles)
    assert checks.settle_time(times, record.cycle_frequency(), 2.4e9) == 0.0
    assert checks.settle_time(times, record.frequency, 2.4e9) == times[3]


def test_mean_lead_over_a_span():
    # UP less DN runs 1.25 ns a cycle for three cycles, then -0.5 ns for two
    import closed_loop

    record = closed_loop.Record()
    record.time = [10e-9 * k for k in range(6)]
    record.lead = [0.0, 1.25e-9, 2.5e-9, 3.75e-9, 3.25e-9, 2.75e-9]
    assert record.mean_lead(0.0, 30e-9) == pytest.approx(1.25e-9)
    assert record.mean_lead(30e-9, 50e-9) == pytest.approx(-0.5e-9)
    assert record.mean_lead(0.0, 50e-9) == pytest.approx(0.55e-9)
    with pytest.raises(ValueError, match="fewer than two samples"):
        record.mean_lead(41e-9, 49e-9)


def test_triangle_of_the_sweeps():
    import logic_cases

    assert [logic_cases.triangle(share) for share in (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)] == \
        pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0, 0.5])


def test_offset_share_at_the_code_of_the_band_holding_2g4():
    # The test record locks band 8 on code 1 (144.8 uA) and holds 13.2 uA
    import logic_cases

    corner = logic_cases.load_corner()
    assert logic_cases.offset_share(corner) == pytest.approx(13.2 / 144.8)


def test_cycle_frequency_sees_a_factor_of_2():
    times = [10e-9 * k for k in range(4)]
    record = cycle_record(times, [2.4e9] * 4, [0.0, 24.0, 72.0, 96.0])
    assert record.cycle_frequency()[1:] == pytest.approx([2.4e9, 4.8e9, 2.4e9])


@pytest.mark.parametrize("times, values, target, message", [
    ([], [], 1.0, "empty"),
    ([0.0, 1.0], [1.0], 1.0, "times but"),
    ([0.0, 0.0], [1.0, 1.0], 1.0, "rise strictly"),
    ([1.0, 0.0], [1.0, 1.0], 1.0, "rise strictly"),
    ([0.0, 1.0], [1.0, math.nan], 1.0, "finite"),
    ([0.0, 1.0], [1.0, "1.0"], 1.0, "finite"),
    ([0.0, 1.0], [1.0, 1.0], 0.0, "positive"),
    ([0.0, 1.0], [1.0, 1.0], None, "positive"),
])
def test_settle_time_rejects_bad_input(times, values, target, message):
    with pytest.raises(checks.MeasureError, match=message):
        checks.settle_time(times, values, target)


# first_high and extremes

def test_first_high():
    assert checks.first_high([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 0]) == 2.0
    assert checks.first_high([0.0, 1.0, 2.0, 3.0], [1, 0, 0, 1]) == 0.0
    assert checks.first_high([0.0, 1.0], [0, 0]) is None
    with pytest.raises(checks.MeasureError, match="0 or 1"):
        checks.first_high([0.0, 1.0], [0, 2])
    with pytest.raises(checks.MeasureError, match="empty"):
        checks.first_high([], [])


def test_extremes_both_orders_and_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert checks.extremes(times, [5.0, 0.3, 0.7, 0.5, 9.0], 1.0, 3.0) == (0.3, 0.7)
    assert checks.extremes(times, [5.0, 0.7, 0.3, 0.5, 9.0], 1.0, 3.0) == (0.3, 0.7)
    assert checks.extremes(times, [5.0, 0.7, 0.3, 0.5, 9.0], 0.0, 4.0) == (0.3, 9.0)
    with pytest.raises(checks.MeasureError, match="no sample"):
        checks.extremes(times, [1.0] * 5, 1.5, 1.7)
    with pytest.raises(checks.MeasureError, match="empty"):
        checks.extremes(times, [1.0] * 5, 3.0, 1.0)


# Readers of the simulator's output

def write(path, text):
    path.write_text(text)
    return path


def test_simulator_verdicts(tmp_path):
    path = write(tmp_path / "results.xml", """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="failed"/></testcase>
<testcase name="third" classname="logic_cases"><error message="crashed"/></testcase>
<testcase name="fourth" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>""")
    assert runner.simulator_verdicts(path) == {"first": True, "second": False, "third": False, "fourth": False}


def test_simulator_verdicts_reject_missing_and_garbled_files(tmp_path):
    with pytest.raises(runner.RunError, match="no results file"):
        runner.simulator_verdicts(tmp_path / "absent.xml")
    with pytest.raises(runner.RunError, match="cannot read"):
        runner.simulator_verdicts(write(tmp_path / "bad.xml", "<testsuites><testcase"))


def test_reset_count():
    text = "ctrl_reset_tb: reset: 0 unknown\nphases = 23\nunknown_outputs = 3\n"
    assert reset_count(text) == 3
    assert reset_count(text.replace("= 3", "= 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    "phases = 23\n",
    "unknown_outputs = 0\n",
    "phases = 22\nunknown_outputs = 0\n",
    "phases = 23\nunknown_outputs = x\n",
    "phases = 23\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_reset_count_rejects_incomplete_output(text):
    with pytest.raises(BenchError):
        reset_count(text)


# Band search tail code

@pytest.mark.parametrize("band, code", [(0, 87), (4, 102), (7, 113), (8, 116), (12, 116), (15, 116)])
def test_search_code_known_answers(band, code):
    assert checks.search_code(116, band) == code


def test_search_code_floors():
    assert checks.search_code(255, 0) == 255 - 63
    assert checks.search_code(31, 7) == 31
    assert checks.search_code(32, 7) == 31


def test_search_code_errors():
    good = [(8, 116), (4, 102), (6, 109), (7, 113), (7, 113), (8, 116)]
    assert checks.search_code_errors(good) == []
    assert checks.search_code_errors([(8, 116), (4, 116), (12, 116)]) == [(4, 116)]
    assert checks.search_code_errors([(8, 116), (12, 102)]) == [(12, 102)]
    with pytest.raises(checks.MeasureError, match="no band search"):
        checks.search_code_errors([])
    with pytest.raises(checks.MeasureError, match="began at band 4"):
        checks.search_code_errors([(4, 102), (8, 116)])
    with pytest.raises(checks.MeasureError, match="whole number"):
        checks.search_code(116, 16)
