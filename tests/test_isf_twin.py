"""The ISF's kicked run starts from its twin's presets, in the twin's session or in its own"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import oscillator_noise  # noqa: E402


class FakeSession:
    def __init__(self):
        self.batches = []

    def send(self, commands):
        self.batches.append(list(commands))
        return ""


class FakeOscillator:
    """Presets that follow the count of kept states, as the nearest state does."""

    def __init__(self):
        self.session = FakeSession()
        self.states = ["op"]
        self.slow = []
        self.rep_net = "rep"


@pytest.fixture
def isf_fakes(monkeypatch, tmp_path):
    tank = (np.linspace(0, 30e-9, 31), np.zeros(31))
    monkeypatch.setattr(oscillator_noise, "start_commands",
                        lambda osc, *args: [f"alterparam start_vvb={len(osc.states)}", "reset"])
    monkeypatch.setattr(oscillator_noise, "read_raw", lambda raw: {"time": tank[0]})
    monkeypatch.setattr(oscillator_noise, "differential", lambda data, name: tank)
    monkeypatch.setattr(oscillator_noise, "keep_state", lambda osc, *args: osc.states.append("twin"))
    for name in ("isf_reference.raw", "isf_kicked.raw"):
        (tmp_path / name).write_text("")
    monkeypatch.setattr(Path, "unlink", lambda self, missing_ok=False: None)
    monkeypatch.setattr(oscillator_noise, "isf", SimpleNamespace(
        phase_at=lambda *args: np.zeros(3), phase_difference=lambda *args: (np.zeros(3), np.zeros(3)),
        phase_steps=lambda *args: np.zeros(3), isf_samples=lambda *args: np.zeros(3),
        fit_isf=lambda *args: np.zeros(3), isf_value=lambda *args: np.zeros(3), isf_rms=lambda *args: 0.75))
    return tmp_path


def starts(osc):
    return [batch[0] for batch in osc.session.batches if batch and batch[0].startswith("alterparam")]


def test_kicked_run_in_the_twins_session_takes_the_twins_presets(isf_fakes):
    osc = FakeOscillator()
    result = oscillator_noise.measure_isf(osc, isf_fakes, 7, 123, 0.8664, 2.4e9, 0.49)
    assert result[-1] == 0.0

    # The twin keeps a state between the runs, which must not move the kicked run's presets
    assert osc.states == ["op", "twin"]
    assert starts(osc) == ["alterparam start_vvb=1", "alterparam start_vvb=1"]
    kicks = [command for batch in osc.session.batches for command in batch if command.startswith("alter @iisf")]
    levels = [{float(value) for value in kick.split("[ ")[1].split(" ]")[0].split()[1::2]} for kick in kicks]
    assert len(kicks) == 2 and levels[0] == {0.0} and max(levels[1]) > 0


def test_kicked_run_from_its_own_session(isf_fakes):
    osc = FakeOscillator()
    seen = []

    def twin():
        seen.append(len(osc.states))
        return np.arange(3.0), np.ones(3), 93.0

    result = oscillator_noise.measure_isf(osc, isf_fakes, 7, 123, 0.8664, 2.4e9, 0.49, twin)
    assert result[-1] == 93.0 and seen == [2]
    assert starts(osc) == ["alterparam start_vvb=1"]


def test_kicked_run_fails_with_its_twin(isf_fakes):
    def twin():
        raise oscillator_noise.SimulationError("isf_kicked: ngspice failed")

    with pytest.raises(oscillator_noise.SimulationError, match="isf_kicked"):
        oscillator_noise.measure_isf(FakeOscillator(), isf_fakes, 7, 123, 0.8664, 2.4e9, 0.49, twin)


def test_kicked_run_alone_takes_its_sessions_presets(isf_fakes):
    osc = FakeOscillator()
    oscillator_noise.kicked_run(osc, isf_fakes, 7, 123, 0.8664, 2.4e9, 0.49)
    oscillator_noise.kicked_run(osc, isf_fakes, 7, 123, 0.8664, 2.4e9, 0.49, ["alterparam start_vvb=9", "reset"])
    assert starts(osc) == ["alterparam start_vvb=1", "alterparam start_vvb=9"]
