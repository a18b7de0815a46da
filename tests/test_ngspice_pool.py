"""The worker pool of the benches, on small RC runs and on plain calls"""

import threading
import time

import numpy as np
import pytest

from snorel import ngspice
from snorel.ngspice import SimulationError
from snorel.waveform import read_raw

RC_DECK = """RC step for the pool test
V1 in 0 pulse(0 1 1n 100p 100p 20n 40n)
R1 in out {ohms}
C1 out 0 1p
.control
set num_threads=1
set filetype=binary
tran 10p 12n 0 10p
write rc.raw v(out)
quit
.endc
.end
"""


def rc_run(folder, ohms):
    """Time and v(out) of one RC step, with the run's CPU seconds."""
    _, cpu = ngspice.run(RC_DECK.replace("{ohms}", f"{ohms:g}"), folder, "rc")
    data = read_raw(folder / "rc.raw")
    return data["time"], data["v(out)"], cpu


def rc_pair(folder):
    return ngspice.pool([lambda: rc_run(folder / "slow", 3e3), lambda: rc_run(folder / "fast", 1e3)])


def test_pool_gives_the_serial_results(tmp_path, monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "1")
    serial = rc_pair(tmp_path / "serial")
    monkeypatch.setenv("SNOREL_WORKERS", "2")
    parallel = rc_pair(tmp_path / "parallel")
    for (t_one, v_one, _), (t_two, v_two, cpu) in zip(serial, parallel):
        assert np.array_equal(t_one, t_two)
        assert np.array_equal(v_one, v_two)
        assert cpu > 0

    # Known answers keep the order: 1 - exp(-1 ns / tau) one ns after the edge's middle
    for (t, v, _), tau in zip(parallel, (3e-9, 1e-9)):
        assert np.interp(2.05e-9, t, v) == pytest.approx(1 - np.exp(-1e-9 / tau), rel=0.03)


def test_pool_keeps_the_order_of_the_calls(monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "2")

    def late(value, seconds):
        def call():
            time.sleep(seconds)
            return value
        return call

    assert ngspice.pool([late("first", 0.2), late("second", 0.0)]) == ["first", "second"]
    assert ngspice.pool([late("first", 0.0), late("second", 0.2)]) == ["first", "second"]


@pytest.mark.parametrize("count", ["1", "2"])
def test_pool_raises_the_first_failure_in_order(monkeypatch, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)

    def fail(message, seconds):
        def call():
            time.sleep(seconds)
            raise SimulationError(message)
        return call

    with pytest.raises(SimulationError, match="earlier"):
        ngspice.pool([fail("earlier", 0.2), fail("later", 0.0)])


def test_pool_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "2")
    broken = "Broken deck\nR1 in out\n.control\ntran 1n 2n\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        ngspice.pool([lambda: rc_run(tmp_path / "good", 1e3), lambda: ngspice.run(broken, tmp_path / "bad", "bad")])


def test_workers_from_the_cores(monkeypatch):
    monkeypatch.delenv("SNOREL_WORKERS", raising=False)
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: 8)
    assert ngspice.workers() == 2
    assert ngspice.workers(1) == 1
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: 2)
    assert ngspice.workers(5) == 1
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: 16)
    assert ngspice.workers(3) == 3
    assert ngspice.workers(5) == 4


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "3")
    assert ngspice.workers(2) == 2
    assert ngspice.workers(6) == 3


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_workers_refuses_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("SNOREL_WORKERS", text)
    with pytest.raises(SimulationError, match="SNOREL_WORKERS"):
        ngspice.workers()


def test_beside_waits_for_its_result_when_serial(monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "1")
    calls = []
    task = ngspice.Beside(lambda: calls.append(threading.current_thread()) or "done")
    time.sleep(0.05)
    assert calls == []
    assert task.result() == "done"
    assert calls == [threading.current_thread()]


def test_beside_runs_in_a_thread_with_two_workers(monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "2")
    started = threading.Event()

    def call():
        started.set()
        return threading.current_thread()

    task = ngspice.Beside(call)
    assert started.wait(5)
    assert task.result() is not threading.current_thread()


def test_beside_passes_its_failure_on(monkeypatch):
    monkeypatch.setenv("SNOREL_WORKERS", "2")

    def call():
        raise SimulationError("loads failed")

    with pytest.raises(SimulationError, match="loads failed"):
        ngspice.Beside(call).result()


def test_clock_counts_cpu_and_wall():
    clock = ngspice.Clock()
    cpu = clock.cpu()
    end = time.process_time() + 0.05
    while time.process_time() < end:
        pass
    time.sleep(0.05)
    assert clock.cpu() - cpu >= 0.04
    assert clock.wall() >= 0.1


@pytest.mark.parametrize("count", ["1", "2"])
def test_once_runs_its_call_once_for_both_askers(monkeypatch, count):
    monkeypatch.setenv("SNOREL_WORKERS", count)
    calls = []
    twin = ngspice.Once(lambda: calls.append(1) or len(calls))

    def first():
        return twin.result()

    def second():
        time.sleep(0.05)
        return twin.result() * 10

    assert ngspice.pool([first, second]) == [1, 10]
    assert calls == [1]


def test_once_gives_its_failure_to_every_asker():
    calls = []

    def call():
        calls.append(1)
        raise SimulationError("kicked run failed")

    twin = ngspice.Once(call)
    for _ in range(2):
        with pytest.raises(SimulationError, match="kicked run failed"):
            twin.result()
    assert calls == [1]
