"""Block measurements for the corner benches"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from snorel import measure, tank
from snorel.corner import LoopFilter, Pump
from snorel.ngspice import ROOT, SimulationError, check, header, netlist, progress
from snorel.waveform import read_raw

TOP = ROOT / "spice" / "snorel.spice"
VCO = ROOT / "spice" / "vco.spice"
COIL = ROOT / "spice" / "coil.spice"
DIVIDER = ROOT / "spice" / "divider.spice"

F_REF = 100e6
STEPS_PER_CYCLE = 50
CONTROL_OHMS = 1e3
REF_OHMS = 200.0
REF_EDGE = 50e-12
CONTROL_EDGE = 100e-12
COIL_HENRY = 3e-9
KICK_WIDTH = 50e-12

# Oscillator run layout: REFCLK rises at 5 ns and every 10 ns after. AMP_HI is read just before REFCLK
# falls, because the comparator can take nanoseconds to resolve a swing at its trip.
FIRST_EDGE = 5e-9
SETTLE = 4e-9
WINDOW = 8e-9
FIRST_PHASE = 20e-9
FIRST_SETTLE = 10e-9
PHASE = 20e-9
PHASE_SETTLE = 8e-9
READ_DELAY = 4.5e-9
STATE_CYCLES = 4

# The detector's design trip, half a DAC step below 0.5 V, aims the first band's calibration when the
# detector's own levels give no trip; a trip read outside TRIP_RANGE is taken as unsettled.
DESIGN_TRIP_V = 0.494
TRIP_RANGE = (0.4, 0.6)

# Nets that a partial top leaves unused carry bias currents into this stand-in, the diode of a CML cell's
# bias input, so that no mirror output of the bias block sits in triode.
STAND_IN = "sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"

KIT_MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__pfet_01v8_lvt")
KIT_RESISTORS = ("sky130_fd_pr__res_high_po",)


# Netlist reading

@dataclass
class Element:
    name: str
    nets: list
    cell: str
    params: str = ""


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line {raw.strip()!r} has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Subcircuits of a SPICE text by lower-case name, with their ports and X and C elements."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} starts inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and keyword[0] in "xc":
            positional = [word for word in words[1:] if "=" not in word]
            params = " ".join(word for word in words[1:] if "=" in word)
            if keyword[0] == "x":
                if len(positional) < 2:
                    raise ValueError(f"instance line {line!r} has no cell")
                current.elements.append(Element(words[0].lower(), positional[:-1], positional[-1].lower(), params))
            else:
                current.elements.append(Element(words[0].lower(), positional[:2], "c", " ".join(positional[2:])))
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return found


def library(*paths):
    """Subcircuits of every file given, the later files unable to redefine an earlier one."""
    cells = {}
    for path in paths:
        for name, cell in read_subckts(Path(path).read_text()).items():
            cells.setdefault(name, cell)
    return cells


def instance(cells, parent, name):
    parent_cell = cells.get(parent)
    if parent_cell is None:
        raise SimulationError(f"no subcircuit {parent}")
    for element in parent_cell.elements:
        if element.name == name.lower():
            return element
    raise SimulationError(f"{parent} has no instance {name}")


def connect(cells, element, mapping):
    """An instance line of element with its nets renamed by mapping, after checking its port count."""
    cell = cells.get(element.cell)
    if cell is None:
        raise SimulationError(f"{element.name}: no subcircuit {element.cell}")
    if len(cell.ports) != len(element.nets):
        raise SimulationError(f"{element.name} gives {element.cell} {len(element.nets)} nets, but its "
                              f"netlist has {len(cell.ports)} ports ({' '.join(cell.ports)})")
    nets = [mapping(net) for net in element.nets]
    return f"{element.name} {' '.join(nets)} {element.cell}"


def top_net(net):
    """Deck net of a net of the analog top: its ports lower case, VSS and PD on ground."""
    lower = net.lower()
    return "0" if lower in ("vss", "0", "gnd", "pd") else lower


def divider_net(cells, net):
    """Deck net of a net inside the divider, through the top's XDIV instance."""
    ports = [port.lower() for port in cells["divider"].ports]
    outer = instance(cells, "snorel", "xdiv").nets
    lower = net.lower()
    if lower in ports:
        return top_net(outer[ports.index(lower)])
    return f"xdiv_{lower}"


def flatten(cells, lines, kinds=KIT_MOSFETS, types=None):
    """Kit devices of the given kinds under the deck instance lines, as {path: (first three nets)} of vector
    nets: drain, gate and source of a MOSFET, both ends and the body of a resistor. types, when given,
    takes the kit cell of each device."""
    devices = {}

    def walk(element, nets, prefix):
        path = f"{prefix}{element.name}"
        if element.cell in kinds:
            devices[path] = tuple(nets[:3])
            if types is not None:
                types[path] = element.cell
            return
        cell = cells.get(element.cell)
        if cell is None:
            return
        local = {port.lower(): net for port, net in zip(cell.ports, nets)}
        for child in cell.elements:
            if child.cell == "c":
                continue
            walk(child, [local.get(net.lower(), f"{path}.{net.lower()}") for net in child.nets], f"{path}.")

    for line in lines:
        words = line.split()
        element = Element(words[0].lower(), words[1:-1], words[-1].lower())
        walk(element, element.nets, "")
    return devices


def kit_cells(cells, lines):
    """Names of the kit cells used under the given deck instance lines."""
    found = set()

    def walk(name):
        cell = cells.get(name)
        if cell is None:
            if name.startswith("sky130_fd_pr__"):
                found.add(name)
            return
        for child in cell.elements:
            if child.cell != "c":
                walk(child.cell)

    for line in lines:
        walk(line.split()[-1].lower())
    return found


# Corner settings

@dataclass
class Env:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path

    @classmethod
    def from_environ(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP") if name not in os.environ]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set; run the bench through signoff sim or signoff run")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), header(), netlist())

    def cells(self):
        return library(self.netlist, VCO, COIL, DIVIDER, TOP)


# Interactive ngspice

class Session:
    """One ngspice process in pipe mode, fed command batches, with its output kept in a log."""

    MARK = "@@snorel-batch-done@@"
    PROMPT = re.compile(r"^ngspice \d+ -> ")

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}.spice").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.spice"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.ticks = os.sysconf("SC_CLK_TCK")
        self.used = 0.0
        self.recovered = 0

        # Stop the process when the deck fails to load, so that no ngspice is left behind
        try:
            self.send(["set num_threads=1"])
        except SimulationError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def send(self, commands):
        """Run commands and return their output; a line that voids a run raises SimulationError."""
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"{self.name}: ngspice has stopped; see {self.folder / self.name}.log") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SimulationError(f"{self.name}: ngspice stopped during {commands[:2]}; see "
                                      f"{self.folder / self.name}.log")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        self.recovered += check(text, f"{self.name} in {commands[:2]}", self.folder / f"{self.name}.log", batch=False)
        return "".join(line for line in lines if not self.PROMPT.match(line))

    def value(self, expression):
        """A number printed by ngspice."""
        text = self.send([f"print {expression}"])
        match = re.search(r"=\s*([-+0-9.eE]+)\s*$", text.strip())
        if not match:
            raise SimulationError(f"{self.name}: cannot read {expression} from {text.strip()[-200:]!r}")
        return float(match.group(1))

    def cpu(self):
        """CPU seconds that the process has used so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text()
        except OSError:
            return self.used
        parts = fields.rsplit(")", 1)[1].split()
        return (int(parts[11]) + int(parts[12])) / self.ticks

    def close(self):
        self.used = self.cpu()
        if self.recovered:
            progress(f"{self.name}: ngspice found {self.recovered} operating points by a fall-back; see "
                     f"{self.folder / self.name}.log")
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.used


def deck_head(title, env, *extra):
    lines = [title, "* made by bench/measure_blocks.py", f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += [".options method=trap klu noinit", ""]
    return lines


def control_source(name, net, level):
    """A logic output: a source held by pwl, so that runs can alter it, through the driver's resistance."""
    return [f"V{name} {net}_drive 0 pwl(0 {level:g} 1 {level:g})", f"R{name} {net}_drive {net} {CONTROL_OHMS:g}"]


def stand_ins(used, bias_nets):
    """Stand-in loads for the bias currents that no block of the deck takes."""
    lines = []
    for net in bias_nets:
        if net.startswith("i") and net not in used:
            lines.append(f"XLOAD_{net} {net} {net} 0 0 {STAND_IN}")
    return lines


def wire_loads(cells, nets):
    """The top's estimated wire loads on the nets present in a deck."""
    lines = []
    for element in cells["snorel"].elements:
        if element.cell == "c":
            pair = [top_net(net) for net in element.nets]
            if all(net == "0" or net in nets for net in pair):
                lines.append(f"{element.name} {pair[0]} {pair[1]} {element.params} $ estimated wire load, as in the top")
    return lines


def nets_of(lines):
    nets = set()
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "x":
            nets.update(word for word in words[1:-1] if "=" not in word)
    return nets


def bias_line(cells):
    return connect(cells, instance(cells, "snorel", "xbias"), top_net)


def bias_nets(cells):
    return [top_net(net) for net in instance(cells, "snorel", "xbias").nets if top_net(net) not in ("vdd", "0")]


def calibration_net(cells):
    """The bias block's output that the loop filter's FORCE switch ties VTUNE to."""
    outputs = set(bias_nets(cells))
    shared = [top_net(net) for net in instance(cells, "snorel", "xlf").nets if top_net(net) in outputs]
    if len(shared) != 1:
        raise SimulationError(f"the loop filter takes {len(shared)} nets from the bias block, one expected")
    return shared[0]


# Oscillator

@dataclass
class Phase:
    """One tail code held within an oscillator run."""

    code: int
    start: float
    stop: float
    frequency: float
    swing: float
    vtune: float
    decisions: list
    detector: float | None
    stress: dict


@dataclass
class OscillatorRun:
    band: int
    tune: float | None
    temp: float
    phases: list
    off: set
    raw: Path

    @property
    def last(self):
        return self.phases[-1]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def kick_current(swing, frequency):
    """Current of a 50 ps pulse that starts the tank near a single-ended swing."""
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_HENRY)
    return 2 * swing * capacitance / KICK_WIDTH


def phase_times(count, decide=False):
    """Start and stop of each code of a run; a single code that the comparator decides runs as long as
    the first code of a run of several."""
    if count == 1 and not decide:
        return [(0.0, SETTLE + WINDOW)]
    times = [(0.0, FIRST_PHASE)]
    for _ in range(count - 1):
        times.append((times[-1][1], times[-1][1] + PHASE))
    return times


def decision_edges(start, stop, first):
    """REFCLK rising edges that decide for a code held over [start, stop]."""
    settle = FIRST_SETTLE if first else PHASE_SETTLE
    edges = FIRST_EDGE + 10e-9 * np.arange(0, int(stop / 10e-9) + 2)
    return [float(edge) for edge in edges if start + settle <= edge and edge + READ_DELAY <= stop]


REPLICA = "replica"


def preset_name(net):
    return "start_" + re.sub(r"\W", "_", net)


class Oscillator:
    """The oscillator with its real bias, loads, detector and comparator, in one ngspice session.

    Each run starts its slow nodes by .ic. The tail, the calibration voltage and the detector's inputs
    and reference start where the nearest run so far left them, averaged over whole carrier cycles, so
    that a chain of short runs carries on as one long one. From the operating point they would take 30 ns
    or more, at the amplitude loop's 8 ns and the detector's 10 to 20 ns, to come within a DAC step.

    The nodes that feed the gates of the pair and the varactor through resistors (VB, TAP, VF), VVB and
    the pair's gates start at the operating point of the run's temperature, where they settle whatever
    the tank does. The varactor's gates and VTUNE settle at the level of their feed too, but each run
    starts its tank from rest, and the swing that builds up then shifts their mean by the charge that
    their nonlinear capacitance holds (about -8 and -13 mV on the middle and high varactor gates at tt),
    which their resistors take 18 to 60 ns to remove. A chain that carried these nodes on would add the
    shift again in every run. Each of them therefore starts at its level less the shift that the nearest
    run showed, the difference between where it started and where it ended. The pair's gates settle
    within 15 ns, and learning their shift moves no frequency by more than 10 kHz.

    With drive_tune the loop filter is left out and a source drives VTUNE, for the load on VTUNE.
    """

    drive_tune = False

    def __init__(self, folder, env, name="oscillator", keep_raw=False, drive_tune=False):
        self.env = env
        self.folder = Path(folder)
        self.keep_raw = keep_raw
        self.drive_tune = drive_tune
        self.cells = env.cells()
        self.runs = 0
        self.levels = {}
        self.started = {}
        detector = instance(self.cells, "snorel", "xdet")
        ports = [port.lower() for port in self.cells["peak_det"].ports]
        self.det_net, self.rep_net = (top_net(detector.nets[ports.index(name)]) for name in ("det", "rep"))
        deck, self.devices, self.slow = self.deck()
        self.saved = sorted({net for terminals in self.devices.values() for net in terminals if net != "0"}
                            | {"tp", "tn", "vtune", "amp_hi", self.rep_net} | set(self.slow))
        self.session = Session(deck, folder, name)
        self.vmid, state = self._operating_point()
        self.states = [(env.temp, 8, 100, None, state)]
        currents = ["i(vtune)"] if drive_tune else []
        self.session.send(["save " + " ".join([f"v({net})" for net in self.saved] + currents)])

    def deck(self):
        cells, env = self.cells, self.env
        vdd = env.vdd
        blocks = [bias_line(cells)]
        for name in ("xvco", "xobuf", "xout", "xdet", "xcmp") + (() if self.drive_tune else ("xlf",)):
            blocks.append(connect(cells, instance(cells, "snorel", name), top_net))
        for name in ("xbuf", "xcml1"):
            blocks.append(connect(cells, instance(cells, "divider", name), lambda net: divider_net(cells, net)))
        used = nets_of(blocks[1:])
        pump_net = top_net(instance(cells, "snorel", "xlf").nets[0])

        lines = deck_head("Oscillator with its bias, loads, detector and comparator", env, VCO)
        lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
        lines += ["* blocks, wired as in the top"] + blocks + [""]
        lines += ["* bias currents of the blocks left out"] + stand_ins(used, bias_nets(cells)) + [""]

        # The pump side of the filter is held by a source, so VTUNE reaches the tank through R3 and C3. For
        # the load on VTUNE the filter is left out and a source drives VTUNE, so its current is the load's.
        if self.drive_tune:
            lines += ["* VTUNE driven, the loop filter left out", f"Vtune vtune 0 pwl(0 {vdd / 2:g} 1 {vdd / 2:g})", ""]
        else:
            lines += ["* pump side of the loop filter", f"Vpump {pump_net} 0 dc {vdd / 2:g}", ""]

        lines += ["* reference clock through the logic's output resistance",
                  f"Vref ref_drive 0 pulse(0 {vdd:g} {FIRST_EDGE - REF_EDGE / 2:.4g} {REF_EDGE:g} {REF_EDGE:g} "
                  f"{0.5 / F_REF - REF_EDGE:.4g} {1 / F_REF:.4g})",
                  f"Rref ref_drive refclk {REF_OHMS:g}", ""]

        lines += ["* AMP_HI into the logic's synchroniser, a minimum inverter",
                  "XSYNCP amp_hib amp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1",
                  "XSYNCN amp_hib amp_hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1",
                  "CWAMP amp_hi 0 5f $ estimated wire load", ""]

        lines += ["* output buffer loads", "CLOADP ckout 0 100f", "CLOADN ckoutb 0 100f", ""]

        # The first divider cell is the buffer's real load; it divides by 2 with its MI held inactive
        lines += ["* first divider cell controls"]
        lines += control_source("MI1", divider_net(cells, "mi1"), vdd)
        lines += control_source("P0", "p0", 0.0) + [""]

        lines += ["* band, tail code and FORCE from the logic"]
        for name in [f"B{k}" for k in range(4)] + [f"D{k}" for k in range(8)] + ["FORCE"]:
            lines += control_source(name, name.lower(), 0.0)
        lines += [""]

        lines += ["* start-up kick across the tank", "Ikick tp tn pulse(0 0 0 20p 20p 30p 1)", ""]

        # Pick the tank devices, the first switch on each bank gate standing for its identical units
        unread = {cell for cell in kit_cells(cells, blocks[1:2]) if "fet" in cell} - set(KIT_MOSFETS)
        if unread:
            raise SimulationError(f"the oscillator holds kit transistors that the bench does not read: "
                                  f"{', '.join(sorted(unread))}")
        types = {}
        flat = flatten(cells, blocks[1:2], types=types)
        devices, bank_gates = {}, set()
        for path, terminals in flat.items():
            if path.startswith(("xvco.xcore.", "xvco.xvar.")):
                devices[path] = terminals
            elif self.bank_switch(path, terminals) and terminals[1] not in bank_gates:
                bank_gates.add(terminals[1])
                devices[path] = terminals
        self.kinds = {path: types[path] for path in devices}

        # Slow nodes: the tail, VTUNE, the calibration voltage, and the detector's inputs and reference
        vco = instance(cells, "snorel", "xvco")
        vco_ports = [port.lower() for port in cells["vco"].ports]
        detector = instance(cells, "snorel", "xdet")
        detector_ports = [port.lower() for port in cells["peak_det"].ports]
        self.cal_net = calibration_net(cells)
        slow = {self.det_net, self.cal_net, top_net(detector.nets[detector_ports.index("ref")])}
        if not self.drive_tune:
            slow.add("vtune")
        self.tail_nets = {source for path, (_, _, source) in devices.items() if path.startswith("xvco.xcore.")}
        slow |= self.tail_nets
        for path, (_, gate, _) in flatten(cells, blocks[4:5]).items():
            if gate.startswith("xdet."):
                slow.add(gate)

        # Gate bias: VB, VVB, the pair's gates and the far ends of the pair's and varactor's gate resistors
        pair = {gate for path, (_, gate, _) in devices.items() if path.startswith("xvco.xcore.")}
        gates = {gate for path, (_, gate, _) in devices.items() if path.startswith("xvco.xvar.")}
        bias = pair | {top_net(vco.nets[vco_ports.index(port)]) for port in ("vb", "vvb")}
        for first, second, _ in flatten(cells, blocks[1:2], KIT_RESISTORS).values():
            if {first, second} & (pair | gates):
                bias |= {first, second} - gates
        self.bias = sorted(bias - {"0", "vdd"})
        self.gates = sorted(gates - {"0", "vdd"})
        self.shifted = self.gates + (["vtune"] if "vtune" in slow else [])
        slow = sorted((slow | bias | gates) - {"0", "vdd"})
        lines += ["* slow nodes start where the nearest run left them, or at the operating point"]
        lines += [f".param {preset_name(net)}=0" for net in slow]
        lines += [f".ic v({net})={{{preset_name(net)}}}" for net in slow] + [""]

        lines += ["* wiring"] + wire_loads(cells, nets_of(lines) | {"vtune", "refclk", "amp_hi"}) + [""]
        lines += [".end"]
        return "\n".join(lines) + "\n", devices, slow

    @staticmethod
    def bank_switch(path, terminals):
        """A unit switch of the bank: drain and source on the unit's plates, neither on a rail nor on the
        bias pull-ups' supply. Told by its nets, because the extracted bank is flat and renumbers devices."""
        if not path.startswith("xvco.xbank."):
            return False
        drain, gate, source = terminals
        return "0" not in (drain, source) and "vdd" not in (drain, gate, source)

    def _operating_point(self):
        """Calibration voltage, the slow nodes at band 8 and a middle code as the first presets, and the held
        nodes' levels at the corner's temperature."""
        vdd = self.env.vdd
        commands = [self._pwl("B3", [(0, vdd)])] + [self._pwl(f"D{bit}", [(0, vdd * value)])
                                                     for bit, value in enumerate(bits(100, 8))]
        self.session.send(commands + ["op"])
        vmid = self.session.value(f"v({calibration_net(self.cells)})")
        if not 0.2 * vdd < vmid < 0.8 * vdd:
            raise SimulationError(f"the calibration voltage reads {vmid:.4f} V")
        state = {net: self.session.value(f"v({net})") for net in self.slow}
        state[REPLICA] = self.session.value(f"v({self.rep_net})")
        self.levels[self.env.temp] = {net: state[net] for net in self.bias + self.gates}
        state.update({net: 0.0 for net in self.shifted})
        self.session.send(["destroy all"])
        return vmid, state

    def nearest_state(self, band, code, tune, temp):
        """The kept state nearest a run's first code at its temperature: the same way of holding VTUNE
        first, then the nearest band, code and VTUNE. A temperature not run before starts from its own
        operating point.

        The start-up shifts differ between VTUNE held by FORCE and VTUNE through R3, and change with VTUNE,
        so a state 0.1 V away weighs as much as one band away.
        """
        def distance(entry):
            _, other_band, other_code, other_tune, _ = entry
            if (other_tune is None) != (tune is None):
                return 4 * abs(other_band - band) + abs(other_code - code) + 40
            apart = 0.0 if tune is None else abs(other_tune - tune)
            return 4 * abs(other_band - band) + abs(other_code - code) + 40 * apart

        same = [entry for entry in self.states if entry[0] == temp]
        if same:
            return min(reversed(same), key=distance)[4]
        return self._temperature_state(band, code, tune, temp, min(reversed(self.states), key=distance)[4])

    def _temperature_state(self, band, code, tune, temp, other):
        """Slow nodes at the operating point of a new temperature, with the tail, which the oscillation
        sets, and the start-up shifts taken from the nearest state of another temperature."""
        vdd = self.env.vdd
        commands = ["reset"] + self._controls(band, [code], [(0.0, 0.0)], tune)
        self.session.send(commands + [f"option temp={temp:g}", "op"])
        state = {net: self.session.value(f"v({net})") for net in self.slow}
        state[REPLICA] = self.session.value(f"v({self.rep_net})")
        self.session.send(["destroy all"])
        self.levels[temp] = {net: state[net] for net in self.bias + self.gates}
        for net in list(self.tail_nets) + self.shifted:
            state[net] = other[net]
        if not 0.2 * vdd < state[calibration_net(self.cells)] < 0.8 * vdd:
            raise SimulationError(f"the calibration voltage reads {state[calibration_net(self.cells)]:.4f} V at {temp:g} C")
        self.states.append((temp, band, code, tune, state))
        return state

    def _controls(self, band, codes, times, tune):
        vdd = self.env.vdd
        commands = [self._pwl(f"B{bit}", [(0, vdd * value)]) for bit, value in enumerate(bits(band, 4))]
        for bit in range(8):
            commands.append(self._pwl(f"D{bit}", [(start, vdd * ((code >> bit) & 1))
                                                  for (start, _), code in zip(times, codes)]))
        commands.append(self._pwl("FORCE", [(0, vdd if tune is None else 0.0)]))
        if self.drive_tune:
            commands.append(self._pwl("TUNE", [(0, self.vmid if tune is None else tune)]))
        else:
            commands.append(f"alter vpump dc = {self.vmid if tune is None else tune:.6g}")
        return commands

    @staticmethod
    def _pwl(name, times_levels):
        points = []
        for time, level in times_levels:
            if points:
                points += [f"{time:.6g}", points[-1], f"{time + CONTROL_EDGE:.6g}", f"{level:g}"]
            else:
                points += ["0", f"{level:g}"]
        points += ["1", points[-1]]
        return f"alter @v{name.lower()}[pwl] = [ {' '.join(points)} ]"

    def run(self, band, codes, tune=None, temp=None, swing=0.5, expect_hz=2.4e9, decide=False):
        """Run the tank with the tail code stepped through codes, one phase each.

        VTUNE is held at the calibration voltage by FORCE when tune is None, and set through R3 otherwise.
        The comparator decides every code of a run of several, and a single code when decide is set.
        """
        for code in codes:
            tank.check_code(code)
        times = phase_times(len(codes), decide)
        stop = times[-1][1]
        step = 1 / (STEPS_PER_CYCLE * expect_hz * 1.02)

        # Presets from the nearest state run so far, then the controls, which reset leaves at deck values.
        # The detector starts at the replica's operating point, so it nears its final level from the
        # trip's side and its first decisions already have the right sign. The replica's mean in a run
        # sits a few mV lower, through the comparator's kickback, and would start it on the wrong side.
        temp = self.env.temp if temp is None else temp
        commands = self._start(band, codes, times, tune, temp, swing, expect_hz)
        self.runs += 1
        raw = self.folder / f"{self.session.name}_{self.runs:03d}.raw"
        commands += [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}", f"write {raw.name}", "destroy all"]
        self.session.send(commands)
        result = self.read(raw, band, codes, tune, temp, times, decide)
        if not self.keep_raw:
            raw.unlink()
        return result

    def shifted_in(self, tune):
        """The nodes whose start-up shift a run learns: the gates, and VTUNE where FORCE does not hold it.
        FORCE holds VTUNE at the calibration voltage within 5 ns, so a run with FORCE starts it there."""
        return self.shifted if tune is not None else [net for net in self.shifted if net != "vtune"]

    def presets(self, band, code, tune, temp):
        """Start of every slow node in a run: the nearest state with the detector at the replica's level,
        the gate bias at the temperature's operating point, and the gates and VTUNE at their level less
        the nearest state's start-up shift. Kept as started for the state that the run leaves."""
        state = dict(self.nearest_state(band, code, tune, temp))
        state[self.det_net] = state.pop(REPLICA)
        levels = dict(self.levels[temp])
        for net in self.bias:
            state[net] = levels[net]
        for net in self.shifted_in(tune):
            state[net] += levels[net] if net != "vtune" else tune
        if tune is None and "vtune" in self.slow:
            state["vtune"] = state[self.cal_net]
        self.started = {net: state[net] for net in self.slow}
        return dict(self.started)

    def keep(self, means, first, replica, band, code, tune, temp):
        """Keep a state: the whole-cycle means that a phase ended at, the replica's level, and each shifted
        node as its start less where the run's first phase left it."""
        state = dict(means)
        for net in self.shifted:
            state[net] = self.started[net] - first[net] if net in self.shifted_in(tune) else 0.0
        state[REPLICA] = replica
        self.states.append((temp, band, code, tune, state))

    def _start(self, band, codes, times, tune, temp, swing, expect_hz):
        """Presets, controls, kick and temperature of a run."""
        commands = [f"alterparam {preset_name(net)}={value:.6g}"
                    for net, value in self.presets(band, codes[0], tune, temp).items()]
        commands += ["reset"] + self._controls(band, codes, times, tune)
        commands.append(f"alter @ikick[pulse] = [ 0 {kick_current(swing, expect_hz):.6g} 0 20p 20p 30p 1 ]")
        commands.append(f"option temp={temp:g}")
        return commands

    def step_tune(self, band, code, before, after, at, stop, swing=0.5, expect_hz=2.4e9):
        """Time, the tank's differential voltage and the current that the VTUNE source gives, over a run at
        one code in which VTUNE steps from before to after at time at. Needs drive_tune.

        Runs of one band and code start from the same presets, so two of them differ only by their steps.
        """
        if not self.drive_tune:
            raise SimulationError("a VTUNE step needs the oscillator with VTUNE driven")
        tank.check_code(code)
        if not 0 < at < stop:
            raise ValueError(f"the step at {at:g} s must fall inside the run of {stop:g} s")
        step = 1 / (STEPS_PER_CYCLE * expect_hz * 1.02)
        commands = self._start(band, [code], [(0.0, stop)], before, self.env.temp, swing, expect_hz)
        commands.append(self._pwl("TUNE", [(0, before), (at, after)]))
        self.runs += 1
        raw = self.folder / f"{self.session.name}_{self.runs:03d}.raw"
        commands += [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}", f"write {raw.name} v(tp) v(tn) i(vtune)",
                     "destroy all"]
        self.session.send(commands)
        data = read_raw(raw)
        missing = [name for name in ("v(tp)", "v(tn)", "i(vtune)") if name not in data]
        if missing:
            raise SimulationError(f"{raw.name}: no vector {', '.join(missing)}")
        if not self.keep_raw:
            raw.unlink()
        return data["time"], data["v(tp)"] - data["v(tn)"], -data["i(vtune)"]

    def read(self, raw, band, codes, tune, temp, times, decide=False):
        data = read_raw(raw)
        missing = [f"v({net})" for net in self.saved if f"v({net})" not in data]
        if missing:
            raise SimulationError(f"{raw.name}: no vector {', '.join(missing[:3])}")
        t = data["time"]
        nodes = {"time": t} | {f"v({net})": data[f"v({net})"] for net in self.saved}
        devices = {path: tuple("0" if net == "0" else f"v({net})" for net in terminals)
                   for path, terminals in self.devices.items()}
        level = data[f"v({self.det_net})"] - data[f"v({self.rep_net})"]

        phases = []
        for index, ((start, stop), code) in enumerate(zip(times, codes)):
            begin = start + (PHASE_SETTLE if index or decide else SETTLE)
            frequency, swing, vtune = tank.tank_figures(t, data["v(tp)"], data["v(tn)"], data["v(vtune)"],
                                                        begin, stop)
            edges = decision_edges(start, stop, index == 0) if len(times) > 1 or decide else []
            decided = tank.decisions(t, data["v(amp_hi)"], edges, self.env.vdd, READ_DELAY) if edges else []

            # Detector level just before the last deciding edge, clear of the comparator's kickback
            detector = None
            if edges:
                window = (t >= edges[-1] - 4e-9) & (t <= edges[-1] - 0.5e-9)
                detector = float(np.mean(level[window]))
            stress = tank.device_stress(nodes, devices, begin, stop)
            phases.append(Phase(code, start, stop, frequency, swing, vtune, decided, detector, stress))

        # Keep where each phase left the slow nodes, over its last whole cycles
        diff = data["v(tp)"] - data["v(tn)"]
        waves = {net: data[f"v({net})"] for net in self.slow}
        means = [tank.cycle_means(t, diff, waves, phase.start, phase.stop, STATE_CYCLES) for phase in phases]
        for phase, mean in zip(phases, means):
            self.keep(mean, means[0], float(data[f"v({self.rep_net})"][0]), band, phase.code, tune, temp)

        off = {path for path, (drain, gate, source) in devices.items()
               if self.bank_switch(path, (drain, gate, source))
               and (gate == "0" or float(np.mean(nodes[gate])) < self.env.vdd / 2)}
        return OscillatorRun(band, tune, temp, phases, off, raw)

    def close(self):
        return self.session.close()

    def cpu(self):
        return self.session.cpu()


# Load on VTUNE

# VTUNE steps 40 mV around the band's point 20 ns into the run, and the runs go on while the varactor
# gates settle through their resistors (a tail of 26 to 59 ns at tt and ss). The fitted tail that is
# left beyond the runs, which the settled load takes by extrapolation, must stay below LOAD_REMAINDER of
# that load.
LOAD_STEP_V = 0.04
LOAD_AT = 20e-9
LOAD_HOLD = 150e-9
LOAD_GRID = 0.25e-9
LOAD_FIT_START = 1e-9
LOAD_REMAINDER = 0.01
LOAD_TAUS = np.logspace(np.log10(0.2e-9), np.log10(2e-6), 81)
LOAD_MISFIT = 0.05


@dataclass
class TuneLoad:
    """Capacitance on VTUNE from the varactor with the tank running, the coil's path and the wire."""

    capacitance_f: float    # settled, what the loop sees up to its crossover
    fast_f: float           # share that follows the step at once
    tau_s: float            # time constant of the rest
    misfit_f: float         # rms distance of the step's charge from the fitted curve
    band: int
    vtune: float
    cpu_s: float = 0.0


def carrier_period(t, diff, start, stop):
    """Mean period of the rising zero crossings of diff within [start, stop]."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"the tank crosses zero {edges.size} times between {start:g} and {stop:g} s, 3 needed")
    return float(np.mean(np.diff(edges)))


def smoothed_charge(t, current, period, grid):
    """Charge delivered from the start, averaged over the carrier period that ends at each grid time."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    area = np.concatenate([[0.0], np.cumsum(0.5 * (charge[1:] + charge[:-1]) * np.diff(t))])
    return (np.interp(grid, t, area) - np.interp(grid - period, t, area)) / period


def step_capacitance(reference, stepped, at, step_v):
    """Settled load, its fast part and its tail, from two runs that differ only by a step of step_v at
    time at.

    Each run is (time, tank differential voltage, current into VTUNE). The charge of each run is
    averaged over one carrier period, which takes out the varactor's current at twice the carrier, and
    the reference run's charge, which carries the same start-up and leakage, is taken from the stepped
    run's. The difference is fitted with fast + slow (1 - exp(-(t - at) / tau)). Returns (settled, fast,
    tau, misfit) in F, F, s and F.
    """
    if not step_v > 0:
        raise ValueError(f"the step must be positive, got {step_v!r}")
    runs = []
    for name, run in (("reference", reference), ("stepped", stepped)):
        try:
            t, diff, current = (np.asarray(values, dtype=float) for values in run)
        except (TypeError, ValueError) as error:
            raise ValueError(f"the {name} run must be three series of numbers") from error
        if t.ndim != 1 or t.size < 3 or diff.shape != t.shape or current.shape != t.shape:
            raise ValueError(f"the {name} run's time, voltage and current must be series of one length")
        if not np.all(np.isfinite(t)) or not np.all(np.isfinite(diff)) or not np.all(np.isfinite(current)):
            raise ValueError(f"the {name} run holds a value that is not finite")
        if np.any(np.diff(t) <= 0):
            raise ValueError(f"the {name} run's time must rise")
        if not t[0] < at < t[-1]:
            raise ValueError(f"the step at {at:g} s lies outside the {name} run")
        runs.append((t, diff, current))
    end = min(run[0][-1] for run in runs)
    hold = end - at

    # Average each run's charge over its own carrier period
    grid = np.arange(at + LOAD_FIT_START, end, LOAD_GRID)
    if grid.size < 10:
        raise ValueError(f"the runs end {hold:g} s after the step, too soon to fit")
    charges = []
    for t, diff, current in runs:
        period = carrier_period(t, diff, 0.5 * at, at)
        if at - period < t[0]:
            raise ValueError("the step comes less than a carrier period after the start")
        level = smoothed_charge(t, current, period, np.array([at]))[0]
        charges.append(smoothed_charge(t, current, period, grid) - level)
    y = (charges[1] - charges[0]) / step_v
    x = grid - at

    # Fit the amplitudes for each time constant, then keep the best
    def fit(tau):
        basis = np.column_stack([np.ones_like(x), -np.expm1(-x / tau)])
        amplitudes = np.linalg.lstsq(basis, y, rcond=None)[0]
        return amplitudes, float(np.sqrt(np.mean((basis @ amplitudes - y) ** 2)))

    misfits = [fit(tau)[1] for tau in LOAD_TAUS]
    best = int(np.argmin(misfits))
    low, high = LOAD_TAUS[max(best - 1, 0)], LOAD_TAUS[min(best + 1, LOAD_TAUS.size - 1)]
    found = minimize_scalar(lambda exponent: fit(math.exp(exponent))[1], bounds=(math.log(low), math.log(high)),
                            method="bounded", options={"xatol": 1e-4})
    tau = math.exp(found.x)
    (fast, slow), misfit = fit(tau)
    settled = fast + slow
    if not settled > 0 or not fast > 0:
        raise ValueError(f"the step gives no positive load (fast {fast:.4g} F, settled {settled:.4g} F)")
    remainder = abs(slow) * math.exp(-hold / tau)
    if remainder > LOAD_REMAINDER * settled:
        raise ValueError(f"the load has not settled: {remainder / settled:.1%} of it is left beyond the runs "
                         f"(a tail of {tau:.3g} s, {hold:.3g} s held after the step)")
    if misfit > LOAD_MISFIT * settled:
        raise ValueError(f"the step's charge misses the fitted curve by {misfit / settled:.1%} rms")
    return float(settled), float(fast), float(tau), misfit


def tune_load(folder, env, states, band, code, vtune, swing, expect_hz, step_v=LOAD_STEP_V, at=LOAD_AT,
              hold=LOAD_HOLD):
    """Load on VTUNE with the tank running in a band at its trip code, around VTUNE vtune.

    The loop filter is left out and VTUNE is driven by a source, so that source's current charges only
    the varactor, the coil's path through the varactor's coupling capacitors, and the wire. states are
    the oscillator session's kept states at the corner's temperature, which start the slow nodes.
    """
    osc = Oscillator(folder, env, name="tune_load", drive_tune=True)
    try:
        osc.states += [entry for entry in states if entry[0] == env.temp]
        before, after = vtune - step_v / 2, vtune + step_v / 2
        runs = [osc.step_tune(band, code, before, level, at, at + hold, swing, expect_hz) for level in (before, after)]
    finally:
        cpu = osc.close()
    settled, fast, tau, misfit = step_capacitance(runs[0], runs[1], at, step_v)
    return TuneLoad(settled, fast, tau, misfit, band, vtune, cpu)


# Amplitude calibration

@dataclass
class Calibration:
    """Outcome of amplitude calibration in one band, at VTUNE held by FORCE."""

    band: int
    trip_code: int
    phase: Phase
    off: set
    steps: dict
    swings: dict
    probes: list
    frequencies: dict = field(default_factory=dict)

    @property
    def runs(self):
        return len(self.probes)

    @property
    def swing(self):
        return self.phase.swing

    @property
    def frequency(self):
        return self.phase.frequency


def predict_first(oscillator, band, codes, expect_hz, temp=None, aim=None):
    """Trip code and trip swing of the first band, from a run at two codes with the detector in circuit.

    The line between the swings at the two codes gives the code where the swing reaches aim, or, without
    aim, the swing at which the line between the detector's levels meets the replica. Returns (code, trip
    swing, the run), the run's decisions counting towards the band's calibration. temp is the run's
    temperature, the corner's by default.
    """
    run = oscillator.run(band, list(codes), swing=0.45, expect_hz=expect_hz, temp=temp)
    swings = [phase.swing for phase in run.phases]
    levels = [phase.detector for phase in run.phases]
    if aim is not None:
        return tank.predict_code(list(codes), swings, aim), aim, run

    # Far below the trip the detector's levels have not settled in the run, so aim at its design trip
    try:
        trip_v = tank.trip_level(swings, levels)
    except tank.CalibrationError:
        trip_v = None
    if trip_v is None or not TRIP_RANGE[0] < trip_v < TRIP_RANGE[1]:
        progress(f"band {band}: the detector's levels give no trip ({levels[0] * 1e3:.1f} and "
                 f"{levels[1] * 1e3:.1f} mV), aiming at {DESIGN_TRIP_V} V")
        trip_v = DESIGN_TRIP_V
    return tank.predict_code(list(codes), swings, trip_v), trip_v, run


def calibrate(oscillator, band, predicted, trip_v, expect_hz, limit=8, prior=None, pairs=(), step=0.015, temp=None):
    """Find the first code that trips, one run a code, as the logic's confirmation does.

    The predicted code runs first, then the code below it. A miss steps one code on in its direction;
    after two misses the same way the next run goes where the band's swing line puts the trip level
    that the decisions so far bracket, a step (a share of the swing) past a contradicted trip level
    at first. Each run starts the detector at the replica's level,
    so its decision has the sign of the detector's settled level even before it settles. prior is an
    earlier run in the band whose decisions count, and pairs are (code, swing) seen without a decision.
    temp is the runs' temperature, the corner's by default.
    """
    steps, swings, phases, offs = {}, {}, {}, {}
    known = dict(pairs)

    def record(run):
        for phase in run.phases:
            if len(set(phase.decisions)) > 1:
                progress(f"band {band} code {phase.code}: the comparator changed its decision within the code, "
                         "the last one counts")
            if phase.decisions:
                steps[phase.code] = phase.decisions[-1]
            swings[phase.code] = phase.swing
            phases[phase.code] = phase
            offs[phase.code] = run.off

    if prior is not None:
        record(prior)
    code, previous, probes = tank.check_code(predicted), None, []
    for _ in range(limit):
        record(oscillator.run(band, [code], swing=trip_v, expect_hz=expect_hz, decide=True, temp=temp))
        probes.append(code)
        trip = tank.trip_code(steps)
        if trip is not None:
            frequencies = {code: phase.frequency for code, phase in phases.items()}
            return Calibration(band, trip, phases[trip], offs[trip], steps, swings, probes, frequencies)
        known.update(swings)
        try:
            aimed = tank.code_for_swing(known, tank.bracket_level(steps, swings, trip_v, step))
        except tank.CalibrationError:
            aimed = None
        code, previous = tank.next_probe(steps, code, previous, aimed), code
    raise tank.CalibrationError(f"band {band}: no trip code found in {limit} runs; decisions "
                                f"{dict(sorted(steps.items()))}")


def tuning_points(vmid, low, high):
    """VTUNE points of a tuning curve: the window's ends, VMID, and halfway to each end."""
    return [low, 0.5 * (low + vmid), vmid, 0.5 * (vmid + high), high]


def tuning_curve(oscillator, calibration, points, expect_hz):
    """Frequencies at the nominal VTUNE points, the VMID one from the calibration's own phase.

    Returns (frequencies, runs off VMID).
    """
    vmid_index = points.index(oscillator.vmid) if oscillator.vmid in points else None
    if vmid_index is None:
        raise ValueError("the tuning points must hold the calibration voltage")
    measured_v, freqs, runs = [], [], []
    for index, point in enumerate(points):
        if index == vmid_index:
            measured_v.append(calibration.phase.vtune)
            freqs.append(calibration.frequency)
            continue
        run = oscillator.run(calibration.band, [calibration.trip_code], tune=point, swing=calibration.swing,
                             expect_hz=expect_hz)
        runs.append(run)
        measured_v.append(run.last.vtune)
        freqs.append(run.last.frequency)
    return list(tank.to_nominal(measured_v, freqs, points)), runs


# Pump and filter

def driver_lines(cells, cell, port, output, control, prefix):
    """The kit devices that drive one port of a cell, copied to drive output from control."""
    lines = []
    for element in cells[cell].elements:
        if element.cell in KIT_MOSFETS and element.nets[0].lower() == port.lower():
            rail = "vdd" if "pfet" in element.cell else "0"
            lines.append(f"X{prefix}_{element.name[1:]} {output} {control} {rail} {rail} {element.cell} {element.params}")
    if not lines:
        raise SimulationError(f"{cell} has no kit device driving {port}")
    return lines


def pump_deck(env, cells):
    vdd = env.vdd
    pump = instance(cells, "snorel", "xcp")
    ports = [port.lower() for port in cells["charge_pump"].ports]
    net = {port: top_net(name) for port, name in zip(ports, pump.nets)}
    blocks = [bias_line(cells), connect(cells, pump, top_net)]

    # Filter for the fit, on its own nets apart from the calibration voltage
    filter_element = instance(cells, "snorel", "xlf")
    filter_ports = [port.lower() for port in cells["loop_filter"].ports]
    names = {"in": "fit_in", "vtune": "fit_tune", "force": "fit_force"}
    mapping = {top_net(name): names.get(port, top_net(name)) for port, name in zip(filter_ports, filter_element.nets)}
    blocks.append(connect(cells, Element("xfit", filter_element.nets, "loop_filter"), lambda name: mapping[top_net(name)]))

    lines = deck_head("Charge pump currents and loop filter values", env)
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + stand_ins(nets_of(blocks[1:]), bias_nets(cells)) + [""]
    lines += ["* switch drivers, the phase detector's output stages, from static inputs"]
    for port in ("up", "upb", "dn", "dnb"):
        lines += driver_lines(cells, "pfd", port, net[port], f"{net[port]}_in", f"DRV{port.upper()}")
        lines.append(f"V{port}_in {net[port]}_in 0 dc 0")
    lines += [""]
    lines += ["* pump code, offset and FORCE from the logic"]
    for port in ("icp0", "icp1", "ofs", "force"):
        lines += control_source(port.upper(), net[port], 0.0)
    lines += ["", "* output held at the calibration voltage", f"Vhold {net['out']} 0 dc {vdd / 2:g} ac 0", ""]
    lines += ["* filter fit sources, FORCE off", f"Vfitin fit_in 0 dc {vdd / 2:g} ac 0",
              f"Vfittune fit_tune 0 dc {vdd / 2:g} ac 0"] + control_source("FITFORCE", "fit_force", 0.0) + [""]
    lines += ["* wiring"] + wire_loads(cells, nets_of(blocks)) + ["", ".end"]
    return "\n".join(lines) + "\n", net


def pump_and_filter(folder, env, f_low=100e3, f_high=400e3, f_out=6e6, f_load=1e6):
    """Up and down currents at each ICP code and the offset current, output at the calibration voltage,
    the filter values from three admittances, and the load that the idle pump and its wire put on the
    pump node at f_load.

    Returns (Pump, LoopFilter, details, CPU seconds). details holds the calibration voltage (vmid), the
    offset current of each code (offsets_a), and the pump node's load at each code with OFS off and on
    (pump_loads_f) and the largest of them (pump_load_f).
    """
    cells = env.cells()
    deck, net = pump_deck(env, cells)
    session = Session(deck, folder, "pump")
    vdd = env.vdd
    try:
        session.send(["op"])
        vmid = session.value(f"v({calibration_net(cells)})")
        session.send(["destroy all", f"alter vhold dc = {vmid:.6g}", f"alter vfitin dc = {vmid:.6g}",
                      f"alter vfittune dc = {vmid:.6g}"])

        # Each driver inverts, so a switch is on when its input is low
        def state(up, down, offset):
            levels = {"up": 1 - up, "upb": up, "dn": 1 - down, "dnb": down}
            commands = [f"alter v{port}_in dc = {vdd * level:g}" for port, level in levels.items()]
            commands.append(Oscillator._pwl("OFS", [(0, vdd * offset)]))
            session.send(commands + ["op"])
            current = session.value("i(vhold)")
            session.send(["destroy all"])
            return current

        # Capacitance into the held output, with both switch pairs off
        def load(offset):
            levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0}
            commands = [f"alter v{port}_in dc = {vdd * level:g}" for port, level in levels.items()]
            commands.append(Oscillator._pwl("OFS", [(0, vdd * offset)]))
            session.send(commands + ["alter @vhold[acmag] = 1", f"ac lin 1 {f_load:g} {f_load:g}"])
            admittance = complex(session.value("real(-i(vhold))"), session.value("imag(-i(vhold))"))
            session.send(["destroy all", "alter @vhold[acmag] = 0"])
            return admittance.imag / (2 * math.pi * f_load)

        up, down, offsets, loads = [], [], [], []
        for code in range(4):
            session.send([Oscillator._pwl("ICP0", [(0, vdd * (code & 1))]),
                          Oscillator._pwl("ICP1", [(0, vdd * (code >> 1))])])
            up.append(state(1, 0, 0))
            down.append(-state(0, 1, 0))
            idle = state(0, 0, 0)
            offsets.append(-(state(0, 0, 1) - idle))
            loads.append([load(0), load(1)])

        # Admittance at VTUNE with the pump side held, then at the pump side with VTUNE held
        session.send(["alter @vfittune[acmag] = 1", f"ac lin 1 {f_out:g} {f_out:g}"])
        y_out = complex(session.value("real(-i(vfittune))"), session.value("imag(-i(vfittune))"))
        session.send(["destroy all", "alter @vfittune[acmag] = 0", "alter @vfitin[acmag] = 1"])
        admittances = []
        for frequency in (f_low, f_high):
            session.send([f"ac lin 1 {frequency:g} {frequency:g}"])
            admittances.append(complex(session.value("real(-i(vfitin))"), session.value("imag(-i(vfitin))")))
            session.send(["destroy all"])
    finally:
        cpu = session.close()

    if min(up + down) <= 0:
        raise SimulationError(f"a pump current is not positive: up {up}, down {down}")
    values = tank.filter_values(f_low, admittances[0], f_high, admittances[1], f_out, y_out)
    details = {"vmid": vmid, "offsets_a": offsets, "pump_loads_f": loads, "pump_load_f": largest_load(loads)}
    return Pump(up_a=up, down_a=down, offset_a=offsets[0]), LoopFilter(**values), details, cpu


def largest_load(loads):
    """Largest of the pump node's loads, given as [OFS off, OFS on] at each code; each must be positive."""
    values = [value for pair in loads for value in pair]
    if not values or any(not isinstance(value, float) or not math.isfinite(value) or value <= 0 for value in values):
        raise SimulationError(f"the loads on the pump node must be positive numbers, got {loads}")
    return max(values)


# Phase detector

def pfd_reset(folder, env, cycles=3, step=5e-12):
    """Shortest UP or DN pulse, with REFCLK and CLKDIV falling together at the detector's inputs.

    The later input's pulse lasts only the reset delay whatever the edges' skew. Returns (seconds, CPU seconds).
    """
    cells = env.cells()
    vdd = env.vdd
    blocks = [bias_line(cells)] + [connect(cells, instance(cells, "snorel", name), top_net)
                                   for name in ("xpfd", "xcp", "xlf")]
    period = 1 / F_REF
    first = 2e-9
    lines = deck_head("Phase detector reset pulse", env)
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + stand_ins(nets_of(blocks[1:]), bias_nets(cells)) + [""]
    lines += ["* reference clock through the logic's output resistance, falling at the same times as CLKDIV",
              f"Vref ref_drive 0 pulse({vdd:g} 0 {first - REF_EDGE / 2:.4g} {REF_EDGE:g} {REF_EDGE:g} "
              f"{0.5 * period - REF_EDGE:.4g} {period:.4g})",
              f"Rref ref_drive refclk {REF_OHMS:g}", ""]
    lines += ["* CLKDIV from the last divider cell's output stage"]
    lines += driver_lines(cells, "tspc_div23", "mo", "clkdiv", "div_in", "DRVDIV")
    lines += [f"Vdiv div_in 0 pulse(0 {vdd:g} {first - REF_EDGE / 2:.4g} {REF_EDGE:g} {REF_EDGE:g} "
              f"{0.5 * period - REF_EDGE:.4g} {period:.4g})", ""]
    lines += ["* pump code 0, FORCE holding VTUNE"]
    for name, level in (("ICP0", 0.0), ("ICP1", 0.0), ("OFS", 0.0), ("FORCE", vdd)):
        lines += control_source(name, name.lower(), level)
    lines += ["", "* wiring"] + wire_loads(cells, nets_of(blocks) | {"refclk", "clkdiv"}) + ["", ".end"]

    session = Session("\n".join(lines) + "\n", folder, "pfd")
    try:
        stop = first + (cycles - 0.5) * period
        session.send(["save v(up) v(dn) v(refclk) v(clkdiv)", f"tran {step:g} {stop:.6g} 0 {step:g}",
                      "write pfd.raw", "destroy all"])
    finally:
        cpu = session.close()
    data = read_raw(Path(folder) / "pfd.raw")
    t = data["time"]
    last = t >= first + (cycles - 1.5) * period
    widths = {}
    for name in ("up", "dn"):
        found = tank.pulse_widths(t[last], data[f"v({name})"][last], vdd / 2)
        if len(found) != 1:
            raise SimulationError(f"{name.upper()} pulses {len(found)} times in the last reference cycle, once expected")
        widths[name] = found[0]
    return min(widths.values()), widths, cpu


# Divider

DIVIDER_STAGES = [
    # tank, then the input buffer, each clocked on its input's rising differential edge
    (("tp", "tn"), "rise"),
    (("xdiv.ck0p", "xdiv.ck0n"), "rise"),
    (("xdiv.ck1p", "xdiv.ck1n"), "rise"),
    # the converter takes ck2n against ck2p, and the TSPC cells step on rising edges
    (("xdiv.ck2n", "xdiv.ck2p"), "rise"),
    (("xdiv.ck2",), "rise"),
    (("xdiv.ck3",), "rise"),
]


def divider_delay(folder, env, frequency=2.4e9, swing=0.5, stop=42e-9, settle=12e-9):
    """Delay from the tank's rising zero crossing to the falling edge of CLKDIV that it starts.

    The divider runs in integer mode from a tank-like source. Returns (seconds, stage delays, CPU seconds).
    """
    cells = env.cells()
    vdd = env.vdd
    blocks = [bias_line(cells)] + [connect(cells, instance(cells, "snorel", name), top_net)
                                   for name in ("xdiv", "xpfd")]
    lines = deck_head("Divider delay", env, DIVIDER)
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + stand_ins(nets_of(blocks[1:]), bias_nets(cells)) + [""]
    lines += ["* tank-like input, differential around VDD, through the tank's source resistance",
              f"Vtp stp 0 sin({vdd:g} {swing:g} {frequency:g} 0 0 0)",
              f"Vtn stn 0 sin({vdd:g} {swing:g} {frequency:g} 0 0 180)",
              "Rtp stp tp 300", "Rtn stn tn 300", ""]
    lines += ["* integer mode, P = 8"]
    for bit, level in enumerate(bits(8, 4)):
        lines += control_source(f"P{bit}", f"p{bit}", vdd * level)
    lines += ["", "* REFCLK held high, so the phase detector only loads CLKDIV"]
    lines += control_source("REF", "refclk", vdd)
    lines += ["", "* the logic's clock input on CLKDIV",
              "XCLKP clkb clkdiv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XCLKN clkb clkdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58", ""]
    lines += ["* wiring"] + wire_loads(cells, nets_of(blocks) | {"clkdiv", "refclk"}) + ["", ".end"]

    vectors = sorted({net for nets, _ in DIVIDER_STAGES for net in nets} | {"clkdiv"})
    step = 1 / (STEPS_PER_CYCLE * frequency)
    session = Session("\n".join(lines) + "\n", folder, "divider")
    try:
        session.send(["save " + " ".join(f"v({net})" for net in vectors),
                      f"tran {step:.5g} {stop:.6g} 0 {step:.5g}", "write divider.raw", "destroy all"])
    finally:
        cpu = session.close()
    data = read_raw(Path(folder) / "divider.raw")
    missing = [net for net in vectors if f"v({net})" not in data]
    if missing:
        raise SimulationError(f"divider.raw: no vector {', '.join(missing)}")
    t = data["time"]
    falls = measure.crossings(t, data["v(clkdiv)"], vdd / 2, "fall")
    falls = falls[falls > settle]
    if falls.size < 2:
        raise SimulationError(f"CLKDIV falls {falls.size} times after {settle * 1e9:.0f} ns, 2 needed")

    # Walk back from each fall through the stages, each stage's latest active edge before the next
    waves = []
    for nets, edge in DIVIDER_STAGES:
        wave = data[f"v({nets[0]})"] - (data[f"v({nets[1]})"] if len(nets) == 2 else vdd / 2)
        waves.append((wave, 0.0, edge))
    chains = [tank.chain_edges(t, waves, fall) for fall in falls]
    delays = [chain[-1] - chain[0] for chain in chains]
    if max(delays) - min(delays) > 0.5 / frequency:
        raise SimulationError(f"divider delays {[round(d * 1e12) for d in delays]} ps differ by more than half a cycle")
    return float(np.mean(delays)), list(np.diff(chains[-1])), cpu
