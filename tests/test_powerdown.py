"""Power-down wiring: every instance of the project's blocks gives each port a net, and PD reaches the blocks."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = sorted((ROOT / "spice").glob("*.spice"))
DECKS = sorted((ROOT / "bench").glob("*.spice"))
STOPPED = ("bias", "cml_buf", "cml2cmos", "divider", "outbuf", "charge_pump", "tspc_div23", "pfd")


def logical_lines(text):
    """Lines with SPICE continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """{name: [ports]} of every .subckt in the texts."""
    cells = {}
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise ValueError(f"unnamed subcircuit: {line!r}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                cells[words[1].lower()] = ports
    return cells


def instances(text):
    """(name, nets, cell) of every X line, parameters left out."""
    found = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            if len(words) < 3:
                raise ValueError(f"instance without nets: {line!r}")
            found.append((words[0], words[1:-1], words[-1].lower()))
    return found


def mismatches(text, cells):
    """Instances of the given cells whose net count differs from the cell's port count."""
    return [(name, len(nets), len(cells[cell])) for name, nets, cell in instances(text)
            if cell in cells and len(nets) != len(cells[cell])]


def pd_nets(text, cells):
    """{instance: net on its PD port} for the instances of cells that have a PD port."""
    found = {}
    for name, nets, cell in instances(text):
        ports = [port.upper() for port in cells.get(cell, [])]
        if "PD" in ports and len(nets) == len(ports):
            found[name] = nets[ports.index("PD")]
    return found


@pytest.fixture(scope="module")
def cells():
    return subcircuits(path.read_text() for path in BLOCKS)


def test_stopped_blocks_have_pd(cells):
    print("blocks with a PD port:", ", ".join(name for name in STOPPED if "PD" in cells[name]))
    for name in STOPPED:
        assert cells[name][-3:] == ["PD", "VDD", "VSS"], name


def test_top_port_order(cells):
    ports = cells["snorel"]
    assert ports[ports.index("P3") + 1:] == ["PD", "VDD", "VSS"]


def test_top_feeds_pd_to_every_block(cells):
    top = (ROOT / "spice" / "snorel.spice").read_text()
    nets = pd_nets(top, cells)
    assert set(nets.values()) == {"PD"}
    assert {name.upper() for name in nets} == {"XBIAS", "XDIV", "XOBUF", "XOUT", "XCP", "XPFD"}


@pytest.mark.parametrize("path", BLOCKS + DECKS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_instance_has_its_ports(path, cells):
    assert mismatches(path.read_text(), cells) == []


@pytest.mark.parametrize("path", [deck for deck in DECKS if not deck.stem.startswith("powerdown")],
                         ids=lambda path: path.name)
def test_benches_hold_pd_low(path, cells):
    text = path.read_text()
    for name, net in pd_nets(text, cells).items():
        if net.lower() in ("0", "vss"):
            continue
        drivers = [line for line in logical_lines(text) if line.split()[0].lower() == f"v{net.lower()}"
                   or line.lower().startswith(f"r{net.lower()} ")]
        print(f"{path.name}: {name} PD on {net}, drivers {drivers}")
        assert any(line.split()[-1] in ("0", "dc 0") or line.endswith(" 0") for line in drivers), name


def test_mismatch_found_in_both_directions():
    cells = subcircuits([".subckt blk A B PD VDD VSS\n.ends blk\n"])
    short = "X1 a b vdd 0 blk\n"
    long = "X2 a b 0 0 vdd 0 blk\n"
    assert mismatches(short, cells) == [("X1", 4, 5)]
    assert mismatches(long, cells) == [("X2", 6, 5)]
    assert mismatches("X3 a b 0 vdd 0 blk\n", cells) == []


def test_continuation_and_parameters():
    cells = subcircuits([".subckt blk A B\n+ PD VDD VSS params: gain=2\n.ends\n"])
    assert cells == {"blk": ["A", "B", "PD", "VDD", "VSS"]}
    text = "X1 a b\n+ pd vdd 0 blk gain=3 $ note\n"
    assert pd_nets(text, cells) == {"X1": "pd"}


def test_kit_devices_are_not_judged():
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    assert mismatches(text, {"blk": ["A"]}) == []


def test_garbled_lines_fail():
    with pytest.raises(ValueError, match="continuation"):
        logical_lines("+ a b c\n")
    with pytest.raises(ValueError, match="without nets"):
        instances("X1 blk\n")
    with pytest.raises(ValueError, match="unnamed"):
        subcircuits([".subckt\n"])


# Release plot


def load_release_plot():
    import importlib.util
    spec = importlib.util.spec_from_file_location("release_plot", ROOT / "bench" / "release_plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swing_of_a_growing_sine():
    plot = load_release_plot()
    time = [index * 1e-11 for index in range(4001)]
    amplitude = [min(0.5, 0.5 * t / 20e-9) for t in time]
    import math
    node = [1.8 + a * math.sin(2 * math.pi * 1e9 * t) for a, t in zip(amplitude, time)]
    ends, peaks = plot.swing(time, node, 1.8, 5e-9)
    assert peaks[-1] == pytest.approx(0.5, abs=1e-3)
    assert peaks[0] < 0.15
    assert plot.first_reach(ends, peaks, 0.45) == pytest.approx(20e-9, abs=5e-9)


def test_settling_in_both_directions():
    plot = load_release_plot()
    time = [0, 1, 2, 3, 4]
    assert plot.last_outside(time, [0.0, 0.5, 0.815, 0.82, 0.82], 0.82, 0.01) == 1
    assert plot.last_outside(time, [2.0, 1.2, 0.825, 0.82, 0.82], 0.82, 0.01) == 1
    assert plot.last_outside(time, [0.82] * 5, 0.82, 0.01) == 0


def test_release_plot_refuses_bad_input():
    plot = load_release_plot()
    with pytest.raises(ValueError, match="same length"):
        plot.swing([0, 1], [1.8], 1.8, 0.5)
    with pytest.raises(ValueError, match="backwards"):
        plot.swing([0, 2, 1], [1.8, 1.7, 1.6], 1.8, 0.5)
    with pytest.raises(ValueError, match="never reaches"):
        plot.first_reach([0, 1], [0.1, 0.2], 0.5)
    with pytest.raises(ValueError, match="zero"):
        plot.last_outside([0, 1], [0, 0], 0, 0.01)
