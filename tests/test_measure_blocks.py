"""Block measurement tests"""

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from snorel import tank
from snorel.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("measure_blocks", ROOT / "bench" / "measure_blocks.py")
mb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mb)

NETLIST = """* two cells
.subckt leaf A B VSS
XM A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ a comment
+ ad=0.58 as=0.58
XC A mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; another comment
.ends leaf

.subckt pair P N VSS
X1 P inner VSS leaf
X2 N inner VSS leaf
CW P VSS 5f
.ends pair
"""


# Check netlist reading

def test_logical_lines_join_continuations_and_drop_comments():
    lines = mb.logical_lines(NETLIST)
    assert lines[1] == "XM A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58"
    assert lines[2] == "XC A mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    assert not any(line.startswith("*") for line in lines)
    with pytest.raises(ValueError, match="nothing to continue"):
        mb.logical_lines("+ w=1\n")


def test_subcircuits_hold_ports_and_elements():
    cells = mb.read_subckts(NETLIST)
    assert cells["leaf"].ports == ["A", "B", "VSS"]
    first = cells["leaf"].elements[0]
    assert (first.name, first.nets, first.cell) == ("xm", ["A", "B", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert "ad=0.58" in first.params
    assert [element.cell for element in cells["pair"].elements] == ["leaf", "leaf", "c"]


@pytest.mark.parametrize("text, message", [
    (".subckt a X\n.subckt b Y\n.ends\n", "starts inside"),
    (".ends\n", "without .subckt"),
    (".subckt a X\nX1 X\n", "has no cell"),
    (".subckt a X\nR1 X 0 1k\n", "has no .ends"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        mb.read_subckts(text)


def test_connect_checks_the_port_count():
    cells = mb.read_subckts(NETLIST)
    element = cells["pair"].elements[0]
    assert mb.connect(cells, element, str.lower) == "x1 p inner vss leaf"
    short = mb.Element("x9", ["P", "N"], "leaf")
    with pytest.raises(SimulationError, match="gives leaf 2 nets, but its netlist has 3 ports"):
        mb.connect(cells, short, str.lower)


def test_flatten_names_inner_nets_by_path():
    cells = mb.read_subckts(NETLIST)
    devices = mb.flatten(cells, ["xtop p n 0 pair"])
    assert devices == {"xtop.x1.xm": ("p", "xtop.inner", "0"), "xtop.x2.xm": ("n", "xtop.inner", "0")}


LVT = """* a varactor section of each kind
.subckt sections TP VT VB VSS
XM1 VT G1 VT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 VT G2 VT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XR1 G1 VB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR2 G2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XC1 TP G1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sections
"""


def test_flatten_reads_every_kit_transistor_and_resistor_with_its_type():
    cells = mb.read_subckts(LVT)
    types = {}
    devices = mb.flatten(cells, ["xs tp vt vb 0 sections"], types=types)
    assert devices == {"xs.xm1": ("vt", "xs.g1", "vt"), "xs.xm2": ("vt", "xs.g2", "vt")}
    assert types == {"xs.xm1": "sky130_fd_pr__nfet_01v8", "xs.xm2": "sky130_fd_pr__nfet_01v8_lvt"}
    resistors = mb.flatten(cells, ["xs tp vt vb 0 sections"], mb.KIT_RESISTORS)
    assert resistors == {"xs.xr1": ("xs.g1", "vb", "0"), "xs.xr2": ("xs.g2", "vb", "0")}
    assert mb.kit_cells(cells, ["xs tp vt vb 0 sections"]) == {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_high_po",
        "sky130_fd_pr__cap_mim_m3_1"}


def test_top_nets():
    assert mb.top_net("VSS") == "0"
    assert mb.top_net("VTUNE") == "vtune"


TOP = """.subckt bias IA IB VCAL VB VDD VSS
.ends bias
.subckt loop_filter IN VTUNE FORCE VCAL VDD VSS
.ends loop_filter
.subckt snorel VTUNE FORCE VDD VSS
XBIAS ia ib vcal vb VDD VSS bias
XLF cpout VTUNE FORCE vcal VDD VSS loop_filter
CWVT VTUNE VSS 30f
CWCP cpout VSS 30f
.ends snorel
"""


def test_calibration_net_is_the_bias_output_on_the_filter():
    cells = mb.read_subckts(TOP)
    assert mb.calibration_net(cells) == "vcal"
    assert mb.bias_nets(cells) == ["ia", "ib", "vcal", "vb"]
    broken = mb.read_subckts(TOP.replace("XLF cpout VTUNE FORCE vcal", "XLF cpout VTUNE FORCE vb2"))
    with pytest.raises(SimulationError, match="takes 0 nets"):
        mb.calibration_net(broken)


def test_stand_ins_load_only_unused_currents():
    lines = mb.stand_ins({"ia"}, ["ia", "ib", "vcal"])
    assert len(lines) == 1 and lines[0].startswith("XLOAD_ib ib ib 0 0 sky130_fd_pr__nfet_01v8")


def test_wire_loads_only_on_nets_present():
    cells = mb.read_subckts(TOP)
    assert mb.wire_loads(cells, {"vtune"}) == ["cwvt vtune 0 30f $ estimated wire load, as in the top"]


def test_driver_lines_copy_the_output_stage():
    cells = mb.read_subckts(".subckt drv IN OUT VDD VSS\n"
                            "XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15\n"
                            "XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                            "XQ IN OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends drv\n")
    lines = mb.driver_lines(cells, "drv", "out", "up", "up_in", "D")
    assert lines == ["XD_p up up_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15",
                     "XD_n up up_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15"]
    with pytest.raises(SimulationError, match="no kit device driving"):
        mb.driver_lines(cells, "drv", "vdd", "x", "y", "D")


def test_real_top_builds_an_oscillator_deck(tmp_path):
    leaves = sorted(path for path in (ROOT / "spice").glob("*.spice")
                    if path.stem not in ("snorel", "vco", "divider", "coil"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in leaves))
    env = mb.Env("tt", 1.8, 27.0, tmp_path / "header.spice", netlist)
    oscillator = mb.Oscillator.__new__(mb.Oscillator)
    oscillator.env, oscillator.cells = env, env.cells()
    oscillator.det_net, oscillator.rep_net = "det", "rep"
    deck, devices, slow = oscillator.deck()
    assert deck.splitlines()[0].startswith("Oscillator")
    assert "xvco tp tn vtune b0 b1 b2 b3" in deck
    assert any(path.startswith("xvco.xcore.") for path in devices)
    assert any(path.startswith("xvco.xbank.xu") for path in devices)
    assert {"vtune", "det"} <= set(slow)
    assert "xlf cpout vtune" in deck and "Vpump cpout 0" in deck

    # Every varactor section, the lvt one too, is read for stress and has its gates and their feeds preset
    assert {path: oscillator.kinds[path] for path in ("xvco.xvar.xmhp", "xvco.xvar.xmmp")} == {
        "xvco.xvar.xmhp": "sky130_fd_pr__nfet_01v8_lvt", "xvco.xvar.xmmp": "sky130_fd_pr__nfet_01v8"}
    assert oscillator.gates == ["xvco.xvar.ghn", "xvco.xvar.ghp", "xvco.xvar.gln", "xvco.xvar.glp", "xvco.xvar.gmn",
                                "xvco.xvar.gmp"]
    assert oscillator.bias == ["vb", "vvb", "xvco.xcore.gn", "xvco.xcore.gp", "xvco.xvar.tap", "xvco.xvar.vf"]
    assert oscillator.shifted == oscillator.gates + ["vtune"]
    assert set(oscillator.gates + oscillator.bias) <= set(slow)
    assert ".ic v(xvco.xvar.vf)={start_xvco_xvar_vf}" in deck


def test_oscillator_deck_refuses_a_kit_transistor_it_cannot_read(tmp_path):
    leaves = sorted(path for path in (ROOT / "spice").glob("*.spice")
                    if path.stem not in ("snorel", "vco", "divider", "coil"))
    netlist = tmp_path / "cells.spice"
    text = "".join(path.read_text() for path in leaves)
    netlist.write_text(text.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt"))
    env = mb.Env("tt", 1.8, 27.0, tmp_path / "header.spice", netlist)
    oscillator = mb.Oscillator.__new__(mb.Oscillator)
    oscillator.env, oscillator.cells = env, env.cells()
    oscillator.det_net, oscillator.rep_net = "det", "rep"
    with pytest.raises(SimulationError, match="does not read: sky130_fd_pr__nfet_03v3_nvt"):
        oscillator.deck()


def test_oscillator_deck_with_vtune_driven(tmp_path):
    print("the load deck leaves the filter out and drives VTUNE, which is then no slow node")
    leaves = sorted(path for path in (ROOT / "spice").glob("*.spice")
                    if path.stem not in ("snorel", "vco", "divider", "coil"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in leaves))
    env = mb.Env("tt", 1.8, 27.0, tmp_path / "header.spice", netlist)
    oscillator = mb.Oscillator.__new__(mb.Oscillator)
    oscillator.env, oscillator.cells, oscillator.drive_tune = env, env.cells(), True
    oscillator.det_net, oscillator.rep_net = "det", "rep"
    deck, _, slow = oscillator.deck()
    assert "Vtune vtune 0 pwl" in deck
    assert "xlf " not in deck and "Vpump" not in deck
    assert "cwvt vtune 0 30f" in deck and "cwcp" not in deck
    assert "vtune" not in slow and "det" in slow


@pytest.mark.parametrize("path, terminals, expected", [
    ("xvco.xbank.xu3.xm", ("xvco.xbank.xu3.np", "b2", "xvco.xbank.xu3.nn"), True),
    ("xvco.xbank.x17", ("xvco.xbank.xu3_nn", "b2", "xvco.xbank.xu3_np"), True),
    ("xvco.xbank.x2", ("xvco.xbank.bi1", "b1", "0"), False),
    ("xvco.xbank.x3", ("vdd", "vdd", "xvco.xbank.bi1"), False),
    ("xvco.xcore.xmp", ("tp", "xvco.xcore.gp", "xvco.tail"), False),
])
def test_bank_switches_are_told_by_their_nets(path, terminals, expected):
    assert mb.Oscillator.bank_switch(path, terminals) is expected


# Check presets

def preset_oscillator():
    """An oscillator of one gate, one bias node, one tail and VTUNE, with its operating point kept."""
    oscillator = mb.Oscillator.__new__(mb.Oscillator)
    oscillator.env = mb.Env("tt", 1.8, 27.0, Path("header.spice"), Path("cells.spice"))
    oscillator.vmid, oscillator.det_net, oscillator.cal_net = 0.82, "det", "vcal"
    oscillator.slow = ["det", "gate", "tail", "vcal", "vf", "vtune"]
    oscillator.bias, oscillator.gates, oscillator.shifted = ["vf"], ["gate"], ["gate", "vtune"]
    oscillator.levels = {27.0: {"vf": 1.5, "gate": 1.5}}
    oscillator.states = [(27.0, 8, 100, None, {"det": 1.3, "gate": 0.0, "tail": 0.39, "vcal": 0.8203, "vf": 1.49,
                                               "vtune": 0.0, mb.REPLICA: 1.31})]
    return oscillator


def test_presets_start_the_bias_at_its_operating_point_and_the_gates_less_their_shift():
    oscillator = preset_oscillator()
    oscillator.states.append((27.0, 7, 120, 1.0, {"det": 1.2, "gate": 0.012, "tail": 0.54, "vcal": 0.8201, "vf": 1.47,
                                                  "vtune": -0.006, mb.REPLICA: 1.28}))
    presets = oscillator.presets(7, 121, 1.1, 27.0)
    assert presets == pytest.approx({"det": 1.28, "gate": 1.512, "tail": 0.54, "vcal": 0.8201, "vf": 1.5,
                                     "vtune": 1.094})
    assert oscillator.started == presets

    # The kept state holds each shifted node as its start less where the first phase left it
    means = {"det": 1.21, "gate": 1.497, "tail": 0.541, "vcal": 0.8202, "vf": 1.4995, "vtune": 1.1}
    oscillator.keep(means, means, 1.29, 7, 121, 1.1, 27.0)
    state = oscillator.states[-1][4]
    assert state["gate"] == pytest.approx(0.015) and state["vtune"] == pytest.approx(-0.006)
    assert state["tail"] == 0.541 and state[mb.REPLICA] == 1.29


def test_with_force_vtune_starts_at_the_calibration_voltage_and_learns_no_shift():
    oscillator = preset_oscillator()
    oscillator.states.append((27.0, 8, 101, None, {"det": 1.2, "gate": 0.01, "tail": 0.5, "vcal": 0.8201, "vf": 1.5,
                                                   "vtune": -0.02, mb.REPLICA: 1.3}))
    presets = oscillator.presets(8, 101, None, 27.0)
    assert presets["vtune"] == 0.8201 and presets["gate"] == pytest.approx(1.51)
    means = {"det": 1.2, "gate": 1.505, "tail": 0.5, "vcal": 0.8201, "vf": 1.5, "vtune": 0.8197}
    oscillator.keep(means, means, 1.3, 8, 101, None, 27.0)
    assert oscillator.states[-1][4]["vtune"] == 0.0 and oscillator.states[-1][4]["gate"] == pytest.approx(0.005)


def test_a_chain_of_runs_learns_the_start_up_shift():
    print("a gate that each start shifts by -13 mV and that relaxes by 0.77 in a run comes to its level")
    oscillator = preset_oscillator()
    shift, kept = -0.013, 0.77
    for _ in range(6):
        start = oscillator.presets(8, 100, None, 27.0)
        mean = {"det": 1.3, "tail": 0.39, "vcal": 0.82, "vf": 1.5, "vtune": 0.82,
                "gate": 1.5 + (start["gate"] + shift - 1.5) * kept}
        oscillator.keep(mean, mean, 1.31, 8, 100, None, 27.0)
    assert start["gate"] + shift == pytest.approx(1.5, abs=1e-4)


def test_nearest_state_prefers_the_same_hold_then_the_nearest_vtune():
    oscillator = preset_oscillator()
    for band, code, tune in ((8, 100, None), (7, 104, 0.4), (7, 104, 1.4), (6, 101, 1.1)):
        oscillator.states.append((27.0, band, code, tune, {"tag": (band, tune)}))
    assert oscillator.nearest_state(7, 104, 1.1, 27.0)["tag"] == (6, 1.1)
    assert oscillator.nearest_state(7, 104, 1.35, 27.0)["tag"] == (7, 1.4)
    assert oscillator.nearest_state(7, 104, None, 27.0)["tag"] == (8, None)


# Check run layout

def test_kick_current_for_a_swing():
    # 3 nH at 2.4 GHz resonates with 1.466 pF, and 1 V across it in 50 ps takes 29.3 mA
    assert mb.kick_current(0.5, 2.4e9) == pytest.approx(29.32e-3, rel=1e-3)
    assert mb.kick_current(0.25, 2.4e9) == pytest.approx(14.66e-3, rel=1e-3)


def test_phase_times_and_decision_edges():
    assert mb.phase_times(1) == [(0.0, mb.SETTLE + mb.WINDOW)]
    times = mb.phase_times(3)
    assert np.allclose(times, [(0, 20e-9), (20e-9, 40e-9), (40e-9, 60e-9)], rtol=0, atol=1e-15)
    assert mb.decision_edges(0, 20e-9, True) == pytest.approx([15e-9])
    assert mb.decision_edges(20e-9, 40e-9, False) == pytest.approx([35e-9])


def test_tuning_points_hold_the_calibration_voltage():
    assert mb.tuning_points(0.9, 0.4, 1.4) == pytest.approx([0.4, 0.65, 0.9, 1.15, 1.4])


def test_pwl_holds_each_level_until_its_step():
    line = mb.Oscillator._pwl("D3", [(0, 1.8), (17e-9, 0.0)])
    assert line == "alter @vd3[pwl] = [ 0 1.8 1.7e-08 1.8 1.71e-08 0 1 0 ]"


# Check the ngspice session

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_session_reads_values_and_stops_on_errors(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n"
    session = mb.Session(deck, tmp_path, "divider")
    try:
        session.send(["op"])
        assert session.value("v(b)") == pytest.approx(0.75)
        with pytest.raises(SimulationError, match="no such command"):
            session.send(["nonsense"])
        assert session.cpu() >= 0
    finally:
        session.close()
    assert (tmp_path / "divider.log").read_text()


# Check calibration against a made-up tank

class FakeTank:
    """Swing rises 4 mV a code, the detector trips at trip_v, and its level is trip_v - swing."""

    def __init__(self, trip_v=0.43, flip=None):
        self.trip_v = trip_v
        self.flip = flip or set()
        self.vmid = 0.9
        self.runs = []

    def swing(self, code):
        return 0.004 * code

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        self.runs.append(list(codes))
        phases = []
        for code in codes:
            high = (self.swing(code) >= self.trip_v) != (code in self.flip)
            vtune = 0.9 if tune is None else tune + 0.003
            frequency = 2.3e9 + 100e6 * vtune
            phases.append(mb.Phase(code, 0.0, 1.0, frequency, self.swing(code), vtune, [high, high],
                                   self.trip_v - self.swing(code), {}))
        return mb.OscillatorRun(band, tune, 27.0, phases, set(), Path("none.raw"))


@pytest.mark.parametrize("predicted, runs", [
    (108, [108, 107]), (107, [107, 108]), (109, [109, 108, 107]), (106, [106, 107, 108]),
    (112, [112, 111, 108, 107]), (90, [90, 91, 108, 107]),
])
def test_calibration_finds_the_first_code_that_trips(predicted, runs):
    fake = FakeTank()
    result = mb.calibrate(fake, 8, predicted, 0.43, 2.4e9)
    assert result.trip_code == 108
    assert result.swing == pytest.approx(0.432)
    assert [codes[0] for codes in fake.runs] == runs
    assert all(len(codes) == 1 for codes in fake.runs)


def test_calibration_that_never_trips_fails():
    with pytest.raises(tank.CalibrationError):
        mb.calibrate(FakeTank(trip_v=5.0), 8, 250, 0.43, 2.4e9)


def test_calibration_with_a_falling_decision_fails():
    fake = FakeTank(flip={109})
    prior = fake.run(8, [109], decide=True)
    with pytest.raises(tank.CalibrationError, match="not monotonic"):
        mb.calibrate(fake, 8, 108, 0.43, 2.4e9, prior=prior)


def test_first_prediction_from_two_codes():
    code, trip_v, _ = mb.predict_first(FakeTank(), 8, (95, 125), 2.4e9)
    assert trip_v == pytest.approx(0.43)
    assert code == 108


def test_first_prediction_aimed_at_a_given_swing_leaves_the_detector_out():
    code, trip_v, _ = mb.predict_first(FakeTank(trip_v=0.46), 8, (95, 125), 2.4e9, aim=0.494)
    assert trip_v == 0.494
    assert code == 124


def test_tuning_curve_moves_points_to_their_nominal_vtune():
    fake = FakeTank()
    calibration = mb.calibrate(fake, 8, 108, 0.43, 2.4e9)
    points = mb.tuning_points(0.9, 0.4, 1.4)
    freqs, runs = mb.tuning_curve(fake, calibration, points, 2.5e9)
    assert len(runs) == 4
    assert freqs == pytest.approx([2.3e9 + 100e6 * point for point in points], abs=1e3)
    with pytest.raises(ValueError, match="calibration voltage"):
        mb.tuning_curve(fake, calibration, [0.4, 1.4], 2.5e9)


def test_filter_values_match_a_made_up_filter():
    values = {"r1": 6.56e3, "c1": 165e-12, "c2": 11e-12, "r3": 13.6e3, "c3": 2e-12}

    def inside(f):
        s = 2j * math.pi * f
        return s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"])) + 1 / values["r3"]

    out = 1 / values["r3"] + 2j * math.pi * 6e6 * values["c3"]
    fitted = tank.filter_values(100e3, inside(100e3), 400e3, inside(400e3), 6e6, out)
    assert fitted["c1"] == pytest.approx(165e-12, rel=1e-6)
    assert np.isclose(fitted["r1"] * fitted["c1"], 6.56e3 * 165e-12)


class RisingDetector(FakeTank):
    """A detector that has not settled: its level still rises with the swing."""

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        result = super().run(band, codes, tune, temp, swing, expect_hz, decide)
        for phase in result.phases:
            phase.detector = 0.1 * phase.swing
        return result


def test_first_prediction_without_a_detector_trip_aims_at_the_design_trip():
    code, trip_v, _ = mb.predict_first(RisingDetector(), 8, (95, 125), 2.4e9)
    assert trip_v == mb.DESIGN_TRIP_V
    assert code == math.ceil(mb.DESIGN_TRIP_V / 0.004)


class LateDetector(FakeTank):
    """A detector whose unsettled levels cross zero well above any working trip."""

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        result = super().run(band, codes, tune, temp, swing, expect_hz, decide)
        for phase in result.phases:
            phase.detector = 0.69 - phase.swing
        return result


def test_first_prediction_from_a_trip_beyond_the_range_aims_at_the_design_trip():
    print("first band: levels that cross at 0.69 V are taken as unsettled")
    code, trip_v, _ = mb.predict_first(LateDetector(), 8, (95, 125), 2.4e9)
    assert trip_v == mb.DESIGN_TRIP_V
    assert code == math.ceil(mb.DESIGN_TRIP_V / 0.004)


def test_first_prediction_from_a_trip_inside_the_range_keeps_it():
    print("first band: levels that cross at 0.522 V give that trip")

    class Detector(FakeTank):
        def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
            result = super().run(band, codes, tune, temp, swing, expect_hz, decide)
            for phase in result.phases:
                phase.detector = 0.522 - phase.swing
            return result

    code, trip_v, _ = mb.predict_first(Detector(), 8, (95, 125), 2.4e9)
    assert trip_v == pytest.approx(0.522, abs=1e-6)
    assert code == math.ceil(0.522 / 0.004)


def test_calibration_counts_the_decisions_of_a_prior_run():
    fake = FakeTank()
    prior = fake.run(8, [95, 125])
    result = mb.calibrate(fake, 8, 110, 0.43, 2.4e9, prior=prior)
    assert result.trip_code == 108
    assert [codes[0] for codes in fake.runs[1:]] == [110, 109, 108, 107]


# Loads

@pytest.mark.parametrize("loads", [[[196e-15, 213e-15], [196e-15, 223e-15]], [[196e-15, 223e-15], [196e-15, 213e-15]],
                                   [[223e-15, 196e-15], [213e-15, 196e-15]]])
def test_largest_pump_load_in_any_order(loads):
    assert mb.largest_load(loads) == 223e-15


@pytest.mark.parametrize("loads", [[], [[196e-15, -1e-15]], [[196e-15, float("nan")]], [[196e-15, None]]])
def test_bad_pump_loads_fail(loads):
    with pytest.raises(SimulationError):
        mb.largest_load(loads)


F0 = 2.4e9
STEP_V = 0.04
AT = 20e-9


def step_runs(fast=0.6e-12, slow=0.1e-12, tau=20e-9, hold=100e-9, shift=1e-3):
    """A reference run and a stepped one, each with a carrier, a ripple at twice it, leakage and a start-up
    drift; the stepped run adds the step's charge and moves its ripple frequency by shift after the step."""
    t = np.arange(0.0, AT + hold, 2e-12)
    diff = 0.5 * np.sin(2 * np.pi * F0 * t)
    ripple = 2 * np.pi * 2 * F0 * t
    common = 20e-9 + 50e-6 * np.exp(-t / 5e-9)
    reference = common + 1.5e-3 * np.sin(ripple + 0.3)
    after = t > AT
    moved = np.where(after, ripple + 2 * np.pi * 2 * F0 * shift * (t - AT), ripple)
    ramp = (t > AT) & (t <= AT + 100e-12)
    step = np.where(ramp, fast * STEP_V / 100e-12, 0.0)
    step += np.where(after, slow * STEP_V / tau * np.exp(-(t - AT) / tau), 0.0)
    stepped = common + 1.5e-3 * np.sin(moved + 0.3) + step
    return (t, diff, reference), (t, diff, stepped)


def test_carrier_period_and_smoothed_charge():
    t = np.arange(0.0, 10e-9, 1e-12)
    assert mb.carrier_period(t, np.sin(2 * np.pi * F0 * t), 1e-9, 9e-9) == pytest.approx(1 / F0, rel=1e-6)
    grid = np.array([2e-9, 5e-9])
    period = 1 / F0
    assert mb.smoothed_charge(t, np.full(t.size, 3e-6), period, grid) == pytest.approx(3e-6 * (grid - period / 2),
                                                                                       rel=1e-9)


def test_step_capacitance_known_answer():
    print("0.6 pF at once and 0.1 pF over 20 ns, under a 1.5 mA ripple at twice the carrier")
    settled, fast, tau, misfit = mb.step_capacitance(*step_runs(), AT, STEP_V)
    assert settled == pytest.approx(0.7e-12, rel=0.005)
    assert fast == pytest.approx(0.6e-12, rel=0.01)
    assert tau == pytest.approx(20e-9, rel=0.05)
    assert misfit < 0.005e-12


def test_step_capacitance_scales_with_the_step():
    reference, stepped = step_runs(fast=1.2e-12, slow=0.0)
    settled, fast, _, _ = mb.step_capacitance(reference, stepped, AT, STEP_V)
    assert settled == pytest.approx(1.2e-12, rel=0.005)
    assert mb.step_capacitance(reference, stepped, AT, 2 * STEP_V)[0] == pytest.approx(0.6e-12, rel=0.005)


def test_swapped_runs_fail():
    reference, stepped = step_runs()
    with pytest.raises(ValueError, match="no positive load"):
        mb.step_capacitance(stepped, reference, AT, STEP_V)


def test_unsettled_load_fails():
    with pytest.raises(ValueError, match="not settled"):
        mb.step_capacitance(*step_runs(tau=60e-9), AT, STEP_V)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "late", "falling"])
def test_garbled_step_runs_fail(garble):
    (t, diff, current), stepped = step_runs()
    at = AT
    if garble == "nan":
        current = current.copy()
        current[500] = np.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "flat":
        diff = np.zeros_like(diff)
    elif garble == "late":
        at = t[-1] + 1e-9
    else:
        t = t[::-1]
    with pytest.raises(ValueError):
        mb.step_capacitance((t, diff, current), stepped, at, STEP_V)
