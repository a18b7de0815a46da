"""The ngspice runner's rule for convergence warnings, on typed-in logs and on small real runs

The logs tests/cases/ngspice_*.log are typed in after the output of ngspice-45 for small decks and for the
benches' sessions; ngspice_garbled.log and ngspice_empty.log are not ngspice output.
"""

import sys

import pytest

from snorel import ngspice
from snorel.ngspice import SimulationError

sys.path.insert(0, str(ngspice.ROOT / "bench"))
import measure_blocks as mb  # noqa: E402


def log(cases, name):
    return (cases / f"ngspice_{name}.log").read_text()


def test_clean_log_passes(cases):
    assert ngspice.check(log(cases, "clean"), "clean", "case") == 0


@pytest.mark.parametrize("name", ["recovered_op", "recovered_gmin"])
def test_recovered_operating_point_passes(cases, name):
    # One operating point, found by a fall-back
    assert ngspice.check(log(cases, name), name, "case") == 1


@pytest.mark.parametrize("name, reason", [
    ("unrecovered_op", "ngspice failed"),
    ("unrecovered_quiet", "did not recover from 'Warning: singular matrix"),
    ("truncated", "did not recover from 'Warning: singular matrix"),
    ("garbled", "does not read as an ngspice run"),
    ("empty", "does not read as an ngspice run"),
])
def test_void_log_fails(cases, name, reason):
    with pytest.raises(SimulationError, match=reason):
        ngspice.check(log(cases, name), name, "case")


def test_missing_log_fails(cases):
    with pytest.raises(OSError):
        log(cases, "absent")


def test_ladder_cut_after_its_last_failure_fails(cases):
    # The recovered log less its closing note is a ladder with no outcome
    text = log(cases, "recovered_op").replace("Note: Transient op finished successfully\n", "")
    with pytest.raises(SimulationError, match="did not recover"):
        ngspice.check(text, "cut", "case")


def test_order_of_a_recovered_and_a_failed_analysis(cases):
    good = log(cases, "recovered_gmin")
    bad = log(cases, "unrecovered_op")
    for text in (good + bad, bad + good):
        with pytest.raises(SimulationError):
            ngspice.check(text, "two", "case")
    assert ngspice.check(good + log(cases, "recovered_op"), "two", "case") == 2


def test_recovered_operating_point_of_a_session_passes(cases):
    # A command batch of a pipe-mode session shows no deck title
    text = log(cases, "recovered_source")
    assert ngspice.check(text, "source", "case", batch=False) == 1
    with pytest.raises(SimulationError, match="does not read as an ngspice run"):
        ngspice.check(text, "source", "case")


def test_session_output_needs_no_title():
    # A pipe-mode command batch such as an alter prints nothing
    assert ngspice.check("", "send", "case", batch=False) == 0
    with pytest.raises(SimulationError, match="did not recover"):
        ngspice.check("Note: Starting source stepping\n", "send", "case", batch=False)


FLOATING = """bias line with a floating node
V1 a 0 1
R1 a b 1k
R2 b 0 1k
C1 c 0 1p
.control
set num_threads=1
op
print v(b)
.endc
.end
"""

SHORTED = """two sources on one node
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
"""


def test_batch_run_of_a_recovered_operating_point(tmp_path):
    text, _ = ngspice.run(FLOATING, tmp_path, "floating")
    assert "singular matrix" in text
    assert "v(b) = 5.000000e-01" in text


def test_batch_run_of_a_failed_operating_point(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.run(SHORTED, tmp_path, "shorted")


def test_batch_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="cannot start ngspice"):
        ngspice.run(FLOATING, tmp_path, "floating")


def test_session_of_a_recovered_and_a_failed_operating_point(tmp_path):
    session = mb.Session(FLOATING.replace("op\nprint v(b)\n", ""), tmp_path, "floating")
    try:
        assert "5.000000e-01" in session.send(["op", "print v(b)"])
    finally:
        session.close()
    session = mb.Session(SHORTED.replace("op\nprint v(a)\n", ""), tmp_path, "shorted")
    try:
        with pytest.raises(SimulationError):
            session.send(["op"])
    finally:
        session.close()
