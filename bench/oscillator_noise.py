"""Oscillator impulse sensitivity and device noise"""

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

import measure_blocks as mb
from snorel import isf, tank
from snorel.ngspice import SimulationError, progress
from snorel.waveform import read_raw

STEPS_PER_CYCLE = 200
SETTLE = 20e-9
KICKS = 24
KICK_STRIDE = 7
CYCLES_PER_KICK = 10
WINDOW_CYCLES = 3
KICK_SHARE = 2e-3
KICK_HALF = 4e-12
NOISE_POINTS = 16
HARMONIC_COUNT = 3
FLICKER_HZ = (1e5, 1e6)
HOLD_HENRY = 1e6
EXPONENT_RANGE = (0.5, 1.5)
OFFSETS = np.logspace(3, 8, 26)

# Bias-node runs: cycles in the frequency window, the move of each sensed node, and the probe current of
# the operating points that size it
SENSE_WINDOW_CYCLES = 20
SENSE_STEPS_PER_CYCLE = 50
MOVE_V = 5e-3
PROBE_A = 1e-6
NODE_STATES = 4

# Each group is told by the instance path that the flat netlist gives its devices, which the extracted
# bank keeps as xvco.xbank whatever its devices are called.
GROUPS = [
    ("coil", ("xvco.xl.",)),
    ("pair", ("xvco.xcore.",)),
    ("tail", ("xvco.xdac.",)),
    ("varactor", ("xvco.xvar.",)),
    ("bank", ("xvco.xbank.",)),
    ("bias", ("xbias.",)),
    ("loads", ("xobuf.", "xout.", "xdet.", "xcmp.", "xbuf.", "xcml1.")),
]

# The loop filter's noise reaches the tank through VTUNE, which the loop model carries with the pump.
LEFT_OUT = ("xlf.", "xload_", "xsync")

# Bias nodes that move the frequency through a capacitance or the swing. Each group's low-frequency
# noise is taken at the sensed gates below, times the frequency sensitivity measured there, and its
# share near DC is dropped from the device groups above so that it is not counted twice. The PTAT
# reference reaches the frequency both through VVB's feed and through the tail DAC's reference.
NODE_GROUPS = [
    ("vvb", ("xbias.xv1.", "xbias.xvm.", "xbias.xvr1.", "xbias.xvr2.", "xvco.xvar.xrf.")),
    ("tap", ("xvco.xvar.xla.", "xvco.xvar.xlb.")),
    ("gate_low", ("xvco.xvar.xrlp.", "xvco.xvar.xrln.")),
    ("gate_mid", ("xvco.xvar.xrmp.", "xvco.xvar.xrmn.")),
    ("gate_high", ("xvco.xvar.xrhp.", "xvco.xvar.xrhn.")),
    ("vb", ("xbias.xu", "xvco.xcore.xrp.", "xvco.xcore.xrn.")),
    ("tail_ref", ("xbias.xo1.", "xvco.xdac.xmd.")),
    ("ptat", ("xbias.xm1.", "xbias.xm2.", "xbias.xm3.", "xbias.xm4.", "xbias.xrs.", "xbias.xs1.", "xbias.xs2.",
              "xbias.xs3.", "xbias.xrf.")),
]

# Sensed nodes: the gates of these devices, moved by a current into them or into the vco port given,
# and the cycles before the frequency is read. A section's two gates are moved together and each takes
# half its sensitivity, which holds for a symmetric tank. The pair and the tail move the frequency
# through the swing, which settles over about 30 cycles, and a varactor gate moves it at once.
SENSED = [
    ("pair", ("xvco.xcore.xmp", "xvco.xcore.xmn"), "vb", 40),
    ("tail", ("xvco.xdac.xmd",), None, 40),
    ("varactor_low", ("xvco.xvar.xmlp", "xvco.xvar.xmln"), None, 10),
    ("varactor_mid", ("xvco.xvar.xmmp", "xvco.xvar.xmmn"), None, 10),
    ("varactor_high", ("xvco.xvar.xmhp", "xvco.xvar.xmhn"), None, 10),
]


@dataclass
class OscillatorNoise:
    """Phase noise of the free-running oscillator at the locked point, an estimate."""

    band: int
    code: int
    vtune: float
    f0: float
    amplitude_v: float
    q_max: float
    power_w: float
    isf_theta: list
    isf_gamma: list
    isf_coefficients: list
    offsets_hz: list
    sources: dict = field(default_factory=dict)
    node_sources: list = field(default_factory=list)
    sensitivities: dict = field(default_factory=dict)
    frequency_noise_1mhz: dict = field(default_factory=dict)
    net_noise_1mhz: dict = field(default_factory=dict)
    cpu_s: float = 0.0

    def total(self):
        return np.sum([np.asarray(values) for values in self.sources.values()], axis=0)

    def of(self, source=None):
        """L by offset of every source, of one source by name, or of a list of them together."""
        if source is None:
            return self.total()
        if isinstance(source, str):
            return np.asarray(self.sources[source])
        return np.sum([np.asarray(self.sources[name]) for name in source], axis=0)

    def l_dbc(self, offset=1e6, source=None):
        return float(np.interp(math.log10(offset), np.log10(self.offsets_hz), isf.dbc(self.of(source))))

    def sphi(self, source=None):
        """Single-sided S_phi(f) in rad^2/Hz, twice L, extended past the offsets at their end slopes."""
        logs = np.log10(self.offsets_hz)
        levels = np.log10(2 * self.of(source))

        def density(frequency):
            x = np.log10(np.asarray(frequency, dtype=float))
            low = levels[0] + (x - logs[0]) * (levels[1] - levels[0]) / (logs[1] - logs[0])
            high = levels[-1] + (x - logs[-1]) * (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
            return 10 ** np.where(x < logs[0], low, np.where(x > logs[-1], high, np.interp(x, logs, levels)))

        return density

    def to_json(self, path):
        import json
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def group_of(device):
    name = device.lower()
    if name.startswith(LEFT_OUT):
        return None
    for group, prefixes in GROUPS:
        if name.startswith(prefixes):
            return group
    return None


def node_group_of(device):
    """Bias-node group of a device's instance path, or None."""
    name = device.lower() + "."
    for group, prefixes in NODE_GROUPS:
        if name.startswith(prefixes):
            return group
    return None


def kit_devices(cells, kind="fet"):
    """Kit devices under the top's vco instance whose cell names hold kind, as {path: (cell, nets)} of
    deck nets."""
    found = {}

    def walk(element, nets, prefix):
        path = f"{prefix}{element.name}"
        if element.cell.startswith("sky130_fd_pr__"):
            if kind in element.cell:
                found[path] = (element.cell, nets)
            return
        cell = cells.get(element.cell)
        if cell is None:
            return
        local = {port.lower(): net for port, net in zip(cell.ports, nets)}
        for child in cell.elements:
            if child.cell != "c":
                walk(child, [local.get(net.lower(), f"{path}.{net.lower()}") for net in child.nets], f"{path}.")

    vco = mb.instance(cells, "snorel", "xvco")
    nets = [mb.top_net(net) for net in vco.nets]
    walk(mb.Element(vco.name, nets, vco.cell), nets, "")
    return found


def feed_net(resistors, gate):
    """The net at the far end of the one kit resistor on an inner gate net, or None."""
    ends = [nets[1] if nets[0] == gate else nets[0] for _, nets in resistors.values() if gate in nets[:2]]
    return ends[0] if len(ends) == 1 and gate.startswith("xvco.") else None


def sensed_nets(cells, devices, resistors):
    """{name: (gate nets sensed, nets that the move's current goes into, nets it comes back from)}.

    A gate fed through a resistor of its own takes the move's current from the far end of that
    resistor, so the gate alone moves and a bias node that several sections share stays put.
    """
    vco = mb.instance(cells, "snorel", "xvco")
    ports = {port.lower(): mb.top_net(net) for port, net in zip(cells["vco"].ports, vco.nets)}
    sensed = {}
    for name, paths, port, _ in SENSED:
        missing = [path for path in paths if path not in devices]
        if missing:
            raise SimulationError(f"sensed node {name}: no device {', '.join(missing)} in the netlist")
        gates = list(dict.fromkeys(devices[path][1][1] for path in paths))
        if port is not None and port not in ports:
            raise SimulationError(f"sensed node {name}: the vco has no port {port}")
        if port:
            sensed[name] = (gates, [ports[port]], [])
        else:
            feeds = [feed_net(resistors, gate) for gate in gates]
            sensed[name] = (gates, gates, [net for net in feeds if net is not None])
    return sensed


def bias_nets(cells):
    """The vco's VB and VVB nets and the varactor's TAP, whose noise the bench reports."""
    vco = mb.instance(cells, "snorel", "xvco")
    ports = {port.lower(): mb.top_net(net) for port, net in zip(cells["vco"].ports, vco.nets)}
    nets = [ports[port] for port in ("vb", "vvb") if port in ports]
    varactor = mb.instance(cells, "vco", "xvar")
    inner = {net.lower() for element in cells["varactor"].elements for net in element.nets}
    if "tap" in inner:
        nets.append(f"xvco.{varactor.name}.tap")
    return nets


class KickedOscillator(mb.Oscillator):
    """The bench oscillator with a charge-kick source across the tank and a current into each sensed node."""

    def deck(self):
        text, devices, slow = super().deck()
        self.kit = kit_devices(self.cells)
        self.sensed = sensed_nets(self.cells, self.kit, kit_devices(self.cells, "res"))
        self.bias_ports = bias_nets(self.cells)
        lines = ["* charge kicks, into TP and out of TN", "Iisf tn tp pwl(0 0 1 0)", "",
                 "* currents that move the sensed nodes"]
        for name, (_, inject, back) in self.sensed.items():
            lines += [f"Imove_{name}_{index} 0 {net} dc 0" for index, net in enumerate(inject)]
            lines += [f"Iback_{name}_{index} {net} 0 dc 0" for index, net in enumerate(back)]
        if "\n.end\n" not in text:
            raise SimulationError("the oscillator deck has no .end line")
        return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n\n.end\n"), devices, slow


def start_commands(osc, band, code, vtune, swing, f0, shifts=None, levels=None):
    """Presets and controls of a single-code run, as the bench oscillator's own runs set them, with the
    presets set to levels and then moved by shifts where given."""
    temp = osc.env.temp
    state = osc.presets(band, code, vtune, temp)
    state.update(levels or {})
    for net, shift in (shifts or {}).items():
        state[net] += shift
    commands = [f"alterparam {mb.preset_name(net)}={value:.6g}" for net, value in state.items()]
    commands += ["reset"] + osc._controls(band, [code], [(0.0, 0.0)], vtune)
    commands.append(f"alter @ikick[pulse] = [ 0 {mb.kick_current(swing, f0):.6g} 0 20p 20p 30p 1 ]")
    commands.append(f"option temp={temp:g}")
    return commands


def kick_pwl(times, current):
    points = ["0", "0"]
    for time in times:
        points += [f"{time - KICK_HALF:.6e}", "0", f"{time:.6e}", f"{current:.6g}", f"{time + KICK_HALF:.6e}", "0"]
    points += ["1", "0"]
    return f"alter @iisf[pwl] = [ {' '.join(points)} ]"


def differential(data, name):
    """Time and v(tp) - v(tn) of a run."""
    missing = [key for key in ("time", "v(tp)", "v(tn)") if key not in data]
    if missing:
        raise SimulationError(f"{name}: no vector {', '.join(missing)}")
    return data["time"], data["v(tp)"] - data["v(tn)"]


def kick_plan(f0, swing):
    """Kick times, the charge of each kick and the tank's differential capacitance."""
    period = 1 / f0
    kicks = np.array([SETTLE + (k * CYCLES_PER_KICK + ((k * KICK_STRIDE) % KICKS + 0.5) / KICKS) * period
                      for k in range(KICKS)])
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * mb.COIL_HENRY)
    return kicks, KICK_SHARE * capacitance * 2 * swing, capacitance


def run_state(osc, band, code, vtune, f0, swing):
    """Every node over two cycles at the end of the settling time, for the frozen states."""
    period = 1 / f0
    step = period / STEPS_PER_CYCLE
    kicks, _, _ = kick_plan(f0, swing)
    start = start_commands(osc, band, code, vtune, swing, f0)
    osc.session.send(["delete all", "save all"] + start + [kick_pwl(kicks, 0.0),
                      f"tran {step:.5g} {SETTLE + 2.3 * period:.6g} {SETTLE - 0.2 * period:.6g} {step:.5g}",
                      "write isf_state.raw", "destroy all"])
    progress(f"isf: state run done, band {band} code {code}, VTUNE {vtune:.4f} V")


def keep_state(osc, data, band, code, vtune):
    """Keep the slow nodes at the end of a run as the state that the next runs at this point start from.

    The sensitivities need a settled start, because the low varactor section's gain and the swing move
    with VTUNE's offset, which settles over about 50 ns.
    """
    t = data["time"]
    missing = [net for net in osc.slow + [osc.rep_net] if f"v({net})" not in data]
    if missing:
        raise SimulationError(f"the ISF twin run has no vector v({missing[0]})")
    waves = {net: data[f"v({net})"] for net in osc.slow + [osc.rep_net]}
    means = tank.cycle_means(t, data["v(tp)"] - data["v(tn)"], waves, t[0], t[-1], mb.STATE_CYCLES)
    replica = means.pop(osc.rep_net)
    osc.keep(means, means, replica, band, code, vtune, osc.env.temp)


def kicked_run(osc, folder, band, code, vtune, f0, swing, start=None):
    """Time and v(tp) - v(tn) of the kicked run, from the same presets as its unkicked twin: the start
    commands given, or those that the session's states give."""
    period = 1 / f0
    step = period / STEPS_PER_CYCLE
    kicks, charge, _ = kick_plan(f0, swing)
    stop = kicks[-1] + CYCLES_PER_KICK * period
    if start is None:
        start = start_commands(osc, band, code, vtune, swing, f0)
    osc.session.send(start + [kick_pwl(kicks, charge / KICK_HALF), f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                              "write isf_kicked.raw v(tp) v(tn)", "destroy all"])
    raw = Path(folder) / "isf_kicked.raw"
    result = differential(read_raw(raw), "isf_kicked")
    raw.unlink()
    progress(f"isf: isf_kicked run done, {stop * 1e9:.1f} ns")
    return result


def kicked_twin(env, folder, states, band, code, vtune, f0, swing):
    """The kicked run in its own session, which starts from the same states and so takes the same presets.
    Returns (time, v(tp) - v(tn), CPU seconds)."""
    folder = Path(folder)
    osc = KickedOscillator(folder, env, name="isf_kicked")
    osc.states = list(states) + osc.states
    try:
        t, v = kicked_run(osc, folder, band, code, vtune, f0, swing)
    finally:
        cpu = osc.close()
    return t, v, cpu


def measure_isf(osc, folder, band, code, vtune, f0, swing, twin=None):
    """ISF from kicks against an unkicked twin on the same time grid.

    twin, when given, returns the kicked run from a session of its own, and the CPU seconds it took.
    Returns (theta, gamma, coefficients, amplitude, q_max, that CPU).
    """
    period = 1 / f0
    step = period / STEPS_PER_CYCLE
    kicks, charge, capacitance = kick_plan(f0, swing)
    stop = kicks[-1] + CYCLES_PER_KICK * period
    start = start_commands(osc, band, code, vtune, swing, f0)
    session = osc.session

    # Run the twin and the kicked run on one time grid, the twin keeping its slow nodes
    runs = {}
    slow = " ".join(f"v({net})" for net in osc.slow + [osc.rep_net])
    session.send(start + [kick_pwl(kicks, 0.0), f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                          f"write isf_reference.raw v(tp) v(tn) {slow}", "destroy all"])
    raw = Path(folder) / "isf_reference.raw"
    data = read_raw(raw)
    runs["isf_reference"] = differential(data, "isf_reference")
    keep_state(osc, data, band, code, vtune)
    raw.unlink()
    progress(f"isf: isf_reference run done, {stop * 1e9:.1f} ns")
    twin_cpu = 0.0
    if twin is None:
        runs["isf_kicked"] = kicked_run(osc, folder, band, code, vtune, f0, swing, start)
    else:
        t, v, twin_cpu = twin()
        runs["isf_kicked"] = (t, v)

    t_ref, v_ref = runs["isf_reference"]
    t_run, v_run = runs["isf_kicked"]
    settled = t_ref > SETTLE - 2 * period
    amplitude = float(0.5 * (np.max(v_ref[settled]) - np.min(v_ref[settled])))
    q_max = capacitance * amplitude
    theta = isf.phase_at(t_ref, v_ref, kicks, "reference")
    times, lead = isf.phase_difference(t_ref, v_ref, t_run, v_run)
    steps = isf.phase_steps(times, lead, kicks, WINDOW_CYCLES * period)
    gamma = isf.isf_samples(steps, charge, q_max)
    coefficients = isf.fit_isf(theta, gamma)
    residual = gamma - isf.isf_value(coefficients, theta)
    progress(f"isf: {KICKS} kicks of {charge * 1e15:.2f} fC ({KICK_SHARE:.1%} of q_max {q_max * 1e12:.3f} pC), "
             f"Gamma_rms {isf.isf_rms(coefficients):.4f}, DC term {coefficients[0]:+.4f}, "
             f"fit residual {np.std(residual):.4f} rms")
    return theta, gamma, coefficients, amplitude, q_max, twin_cpu


def sensitivities(osc, folder, band, code, vtune, f0, swing):
    """Frequency sensitivity (Hz/V) at each sensed node: a run with the node moved against one without.

    Each move is sized from the operating point's response to a probe current, and the oscillator's slow
    nodes start where that current puts them. Returns {name: (Hz/V, move in V, frequency change in Hz)}.
    """
    session = osc.session
    sensed = osc.sensed
    vco_nets = {mb.top_net(net) for net in mb.instance(osc.cells, "snorel", "xvco").nets}
    shiftable = [net for net in osc.slow if net != "vtune" and (net in vco_nets or net.startswith("xvco."))]
    nets = sorted({net for gates, inject, back in sensed.values() for net in gates + inject + back} | set(shiftable))
    session.send(["delete all", "save " + " ".join(f"v({net})" for net in ["tp", "tn", "vtune"] + nets)])

    def currents(name=None, current=0.0):
        commands = []
        for other, (_, inject, back) in sensed.items():
            level = current if other == name else 0.0
            commands += [f"alter imove_{other}_{index} dc = {level:.6g}" for index in range(len(inject))]
            commands += [f"alter iback_{other}_{index} dc = {level:.6g}" for index in range(len(back))]
        return commands

    def operating_point(name=None):
        session.send(currents(name, PROBE_A) + ["op"])
        values = {net: session.value(f"v({net})") for net in nets}
        session.send(["destroy all"])
        return values

    # Size each move from the operating point
    base = operating_point()

    # Start the bias taps and the gates on them at the operating point, which is their settled level
    # whether or not the tank runs. A chain of short runs leaves VVB a few mV off, and the low section's
    # gain and the swing's pull on the frequency move with it.
    ports = [port for port in osc.bias_ports if port in osc.slow]
    gates = {net for gates, _, _ in sensed.values() for net in gates}
    levels = {net: base[net] for net in shiftable if net in ports or net in gates}
    moves = {}
    for name, (gates, _, _) in sensed.items():
        probe = operating_point(name)
        rise = float(np.mean([probe[net] - base[net] for net in gates]))
        if not rise > 0:
            raise SimulationError(f"sensed node {name}: {PROBE_A * 1e6:g} uA moved it by {rise * 1e3:.4f} mV")
        scale = MOVE_V / rise
        moves[name] = (PROBE_A * scale, {net: (probe[net] - base[net]) * scale for net in shiftable})

    # Hold REFCLK low, so that the comparator's kickback does not differ between the runs
    period = 1 / f0
    step = period / SENSE_STEPS_PER_CYCLE
    settles = {name: cycles * period for name, _, _, cycles in SENSED}
    saved = " ".join(f"v({net})" for net in ["tp", "tn", "vtune"] + nets)

    def run(name, current, shifts, stop):
        raw = Path(folder) / f"sense_{name or 'base'}.raw"
        commands = start_commands(osc, band, code, vtune, swing, f0, shifts, levels)
        commands += ["alter @vref[pulse] = [ 0 0 0 50p 50p 5n 10n ]"] + currents(name, current)
        session.send(commands + [f"tran {step:.5g} {stop:.6g} 0 {step:.5g}", f"write {raw.name} {saved}",
                                 "destroy all"])
        data = read_raw(raw)
        raw.unlink()
        missing = [key for key in ["time"] + saved.split() if key not in data]
        if missing:
            raise SimulationError(f"{raw.name}: no vector {', '.join(missing[:3])}")
        return data

    def figures(data, gates, settle):
        """Frequency and mean gate voltage over the window after settle."""
        t, tp, tn = data["time"], data["v(tp)"], data["v(tn)"]
        stop = settle + SENSE_WINDOW_CYCLES * period
        frequency, _, _ = tank.tank_figures(t, tp, tn, data["v(vtune)"], settle, stop)
        level = np.mean([tank.tank_figures(t, tp, tn, data[f"v({net})"], settle, stop)[2] for net in gates])
        return frequency, float(level)

    base = run(None, 0.0, {}, max(settles.values()) + (SENSE_WINDOW_CYCLES + 0.5) * period)
    result = {}
    for name, (current, shifts) in moves.items():
        gates, settle = sensed[name][0], settles[name]
        moved = run(name, current, shifts, settle + (SENSE_WINDOW_CYCLES + 0.5) * period)
        (f_base, before), (f_moved, after) = figures(base, gates, settle), figures(moved, gates, settle)
        result[name] = (isf.frequency_sensitivity(f_base, f_moved, before, after), after - before, f_moved - f_base)
        progress(f"sense: {name} moved {(after - before) * 1e3:+.3f} mV by {current * 1e6:.3f} uA, frequency "
                 f"{(f_moved - f_base) / 1e3:+.2f} kHz, {result[name][0] / 1e6:+.3f} MHz/V")
    return result


def held_nodes(state, deck):
    """Nodes of the state run to hold in the noise runs: every node but those that a voltage source or
    an inductor already fixes at DC, whose holds would make a loop of voltage branches."""
    fixed = {"0", "time"}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "v":
            fixed.update(word.lower() for word in words[1:3])
    coil = mb.read_subckts(mb.COIL.read_text())
    for raw in mb.COIL.read_text().splitlines():
        words = raw.split()
        if words and words[0][0].lower() == "l":
            for net in words[1:3]:
                if net.upper() not in [port.upper() for port in coil["coil"].ports]:
                    fixed.add(f"xvco.xl.{net.lower()}")
    nodes = []
    for key in state:
        name = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        if "#" in name or name.startswith(("i(", "@")) or name in fixed:
            continue
        nodes.append((name, key))
    return nodes


def noise_deck(text, nodes, gains=()):
    lines = ["* holds of the frozen state"]
    for index, (name, _) in enumerate(nodes):
        lines += [f"Vh{index} hold{index} 0 dc 0", f"Lh{index} hold{index} {name} {HOLD_HENRY:g}"]
    lines += ["", "* test current across the tank", "Itest tn tp dc 0 ac 1", ""]
    if gains:
        lines += frequency_lines(gains) + [""]
    text = text.replace(".options method=trap klu noinit", ".options method=trap noinit")
    return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


def frequency_lines(gains):
    """Controlled sources in a chain whose last node, fsense, reads the sum of each gain (Hz/V) times its
    net's voltage: the frequency change that the sensed nodes make together, correlations kept."""
    lines = ["* frequency from the sensed nodes"]
    previous = "0"
    for index, (net, gain) in enumerate(gains):
        node = "fsense" if index == len(gains) - 1 else f"fsense{index}"
        lines.append(f"Efs{index} {node} {previous} {net} 0 {gain:.6g}")
        previous = node
    return lines


DEVICE = re.compile(r"^onoise[._](.+)$")
PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb", ".rd", ".rg", ".rs",
         "_1overf", "_thermal")


def noise_parts(data):
    """(device, part, output density in V/rtHz) of every noise vector of a plot; part is None for a total."""
    for key, values in data.items():
        match = DEVICE.match(key)
        if not match or key == "onoise_spectrum":
            continue
        name = match.group(1)
        kind, _, rest = name.partition(".")
        if kind in ("m", "r", "c") and rest:
            device, part = rest, None
            for suffix in PARTS:
                if device.endswith(suffix):
                    device, part = device[:-len(suffix)], suffix[1:]
                    break
        else:
            device, part = name, None
            for suffix in ("_1overf", "_thermal"):
                if device.endswith(suffix):
                    device, part = device[:-len(suffix)], suffix[1:]
        yield device, part, values


def device_densities(data):
    """Referred current densities (A^2/Hz) of each device, total and flicker, from one noise plot."""
    out = data.get("onoise_spectrum")
    into = data.get("inoise_spectrum")
    if out is None or into is None:
        raise SimulationError("a noise plot has no onoise_spectrum or inoise_spectrum")
    gain = out / into
    totals, flickers = {}, {}
    for device, part, values in noise_parts(data):
        density = (values / gain) ** 2
        if not np.all(np.isfinite(density)):
            raise SimulationError(f"the noise of {device} is not finite")
        if part is None:
            totals[device] = density
        elif part == "1overf":
            flickers[device] = density
    return totals, flickers


def node_densities(data):
    """Output density (V^2/Hz at the noise output) of each bias-node group, and of the whole output."""
    total = data.get("onoise_spectrum")
    if total is None:
        raise SimulationError("a noise plot has no onoise_spectrum")
    groups = {}
    for device, part, values in noise_parts(data):
        if part is not None:
            continue
        density = values ** 2
        if not np.all(np.isfinite(density)):
            raise SimulationError(f"the noise of {device} is not finite")
        group = node_group_of(instance_path(device))
        if group is not None:
            groups[group] = groups.get(group, 0.0) + density
    return groups, total ** 2


def instance_path(device):
    """Instance path of a noise source: the kit's inner model name dropped."""
    return re.sub(r"\.m?sky130_fd_pr__\w+$", "", device)


def measure_noise(osc, folder, state_raw, f0, tail_devices, gains):
    """Device noise at NOISE_POINTS frozen states of the cycle, referred to a current across the tank, and
    the bias nodes' frequency noise at NODE_STATES of them.

    gains holds (net, Hz/V) of every sensed net. Returns ({group: (white[k, harmonic], flicker[k] at 1 MHz,
    exponent)}, {node group: frequency density in Hz^2/Hz at OFFSETS}, {net: V/rtHz at 1 MHz}, phases,
    tail current, CPU s).
    """
    state = read_raw(state_raw)
    t, v = differential(state, "state run")
    rises, _ = isf.zero_crossings(t, v, "state run")
    period = rises[1] - rises[0]
    times = rises[0] + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    theta = isf.phase_at(t, v, times, "state run")
    deck_text = (Path(folder) / f"{osc.session.name}.spice").read_text()
    nodes = held_nodes(state, deck_text)
    session = mb.Session(noise_deck(deck_text, nodes, gains), folder, "tank_noise")
    node_points = list(range(0, NOISE_POINTS, NOISE_POINTS // NODE_STATES))
    progress(f"noise: {len(nodes)} nodes held at {NOISE_POINTS} states of the cycle, bias nodes at {len(node_points)}")
    white = {}
    flicker = {}
    tail = []
    baseband = {}
    levels = {}
    shares = []
    try:
        for point, time in enumerate(times):
            session.send([f"alter vh{index} dc = {np.interp(time, t, state[key]):.7g}"
                          for index, (_, key) in enumerate(nodes)])
            session.send(["op"])
            tail.append(sum(session.value(f"@m.{path}.m{cell}[id]") for path, cell in tail_devices))
            session.send(["destroy all"])
            spectra = []
            for command in (f"noise v(tp,tn) itest dec 1 {FLICKER_HZ[0]:g} {FLICKER_HZ[1]:g} 1",
                            f"noise v(tp,tn) itest lin {HARMONIC_COUNT} {f0:.6g} {HARMONIC_COUNT * f0:.6g} 1"):
                raw = Path(folder) / "tank_noise.raw"
                session.send([command, "setplot noise1", f"write {raw.name}", "destroy all"])
                spectra.append(device_densities(read_raw(raw)))
            (low_total, low_flicker), (high_total, _) = spectra
            for device in set(low_total) | set(high_total):
                group = group_of(instance_path(device))
                if group is None:
                    continue
                low_fl = low_flicker.get(device, np.zeros(2))
                near_dc = max(float(low_total[device][1] - low_fl[1]), 0.0)

                # A bias-node device's low-frequency noise is counted through the sensed nodes instead
                if node_group_of(instance_path(device)) is not None:
                    near_dc, low_fl = 0.0, np.zeros(2)
                row = np.concatenate([[near_dc], high_total.get(device, np.zeros(HARMONIC_COUNT))])
                white.setdefault(group, np.zeros((NOISE_POINTS, HARMONIC_COUNT + 1)))[point] += row
                flicker.setdefault(group, [np.zeros(NOISE_POINTS), np.zeros(NOISE_POINTS)])
                flicker[group][0][point] += low_fl[0]
                flicker[group][1][point] += low_fl[1]
            if point in node_points:
                raw = Path(folder) / "tank_noise.raw"
                session.send([f"noise v(fsense) itest dec 5 {OFFSETS[0]:g} {OFFSETS[-1]:g} 1", "setplot noise1",
                              f"write {raw.name}", "destroy all"])
                data = read_raw(raw)
                if data.get("frequency") is None or not np.allclose(data["frequency"], OFFSETS, rtol=1e-6):
                    raise SimulationError("the bias nodes' noise run did not sweep the offsets of the estimate")
                groups, total = node_densities(data)
                for group, density in groups.items():
                    baseband[group] = baseband.get(group, 0.0) + density / len(node_points)
                middle = int(np.argmin(np.abs(np.log(OFFSETS / 1e6))))
                shares.append(sum(float(density[middle]) for density in groups.values()) / float(total[middle]))
                if point == node_points[0]:
                    levels = net_levels(session, folder, [net for net, _ in gains] + osc.bias_ports)
            progress(f"noise: state {point + 1} of {NOISE_POINTS}, theta {math.degrees(theta[point]):.0f} deg, "
                     f"tail {tail[-1] * 1e3:.3f} mA")
    finally:
        cpu = session.close()
    missing = [group for group, _ in NODE_GROUPS if group not in baseband]
    if missing:
        raise SimulationError(f"no device of the bias-node groups {', '.join(missing)} in the noise run")
    progress(f"noise: the bias-node groups hold {min(shares):.1%} to {max(shares):.1%} of the sensed frequency "
             "noise at 1 MHz")
    result = {}
    for group in white:
        low, high = (float(np.sum(values)) for values in flicker[group])
        exponent = math.log10(low / high) / math.log10(FLICKER_HZ[1] / FLICKER_HZ[0]) if low > 0 and high > 0 else 1.0

        # The tank's transfer bends a weak source's slope between the two points, so keep it near 1/f
        exponent = min(max(exponent, EXPONENT_RANGE[0]), EXPONENT_RANGE[1])
        result[group] = (white[group], flicker[group][1], exponent)
    return result, baseband, levels, theta, float(np.mean(tail)), cpu


def net_levels(session, folder, nets):
    """Voltage noise (V/rtHz) of each net at 1 MHz, in the frozen state the session holds."""
    levels = {}
    raw = Path(folder) / "tank_noise.raw"
    for net in dict.fromkeys(nets):
        session.send([f"noise v({net}) itest lin 1 1e6 1e6 1", "setplot noise1", f"write {raw.name}",
                      "destroy all"])
        levels[net] = float(read_raw(raw)["onoise_spectrum"][0])
    return levels


def tail_devices(osc):
    """Kit devices of the tail DAC with a terminal on the tail, as (path, cell)."""
    tail = osc.tail_nets
    found = [(path, cell) for path, (cell, nets) in osc.kit.items()
             if path.startswith("xvco.xdac.") and (nets[0] in tail or nets[2] in tail)]
    if not found:
        raise SimulationError("no tail DAC device touches the tail")
    return found


def measure(env, folder, states, band, code, vtune, f0, swing, twin=None):
    """ISF, device noise, the bias nodes' sensitivities and noise, and phase noise by source of the
    oscillator held at one band, code and VTUNE. twin, when given, gives the ISF's kicked run (see
    measure_isf)."""
    folder = Path(folder)
    osc = KickedOscillator(folder, env, name="isf")
    osc.states = list(states) + osc.states
    try:
        # The state run saves every node, so it comes after the long runs
        theta, gamma, coefficients, amplitude, q_max, twin_cpu = measure_isf(osc, folder, band, code, vtune, f0,
                                                                             swing, twin)
        progress(f"isf: CPU {osc.cpu():.1f} s")
        run_state(osc, band, code, vtune, f0, swing)
        start = osc.cpu()
        moves = sensitivities(osc, folder, band, code, vtune, f0, swing)
        progress(f"sense: CPU {osc.cpu() - start:.1f} s")
        gains = [(net, moves[name][0] / len(osc.sensed[name][0])) for name in moves for net in osc.sensed[name][0]]
        groups, baseband, levels, noise_theta, tail, noise_cpu = measure_noise(
            osc, folder, folder / "isf_state.raw", f0, tail_devices(osc), gains)
        progress(f"noise: CPU {noise_cpu:.1f} s in the frozen states")
    finally:
        cpu = osc.close()
    gamma_at = isf.isf_value(coefficients, noise_theta)
    order = np.argsort(noise_theta)
    sources = {}
    for group, (white, flicker, exponent) in groups.items():
        ratio = isf.phase_noise(gamma_at[order], white[order], flicker[order], q_max, OFFSETS,
                                flicker_hz=FLICKER_HZ[1], exponent=exponent)
        sources[group] = [float(value) for value in ratio]
    for group, _ in NODE_GROUPS:
        sources[group] = [float(value) for value in isf.baseband_phase_noise(baseband[group], OFFSETS)]
    progress("noise: voltage noise at 1 MHz, nV/rtHz: " + ", ".join(f"{net} {value * 1e9:.1f}"
                                                                   for net, value in levels.items()))
    middle = int(np.argmin(np.abs(np.log(OFFSETS / 1e6))))
    power = env.vdd * tail
    return OscillatorNoise(band=band, code=code, vtune=vtune, f0=f0, amplitude_v=amplitude, q_max=q_max,
                           power_w=power, isf_theta=[float(x) for x in theta], isf_gamma=[float(x) for x in gamma],
                           isf_coefficients=[float(x) for x in coefficients],
                           offsets_hz=[float(x) for x in OFFSETS], sources=sources,
                           node_sources=[group for group, _ in NODE_GROUPS],
                           sensitivities={name: move[0] for name, move in moves.items()},
                           frequency_noise_1mhz={group: math.sqrt(float(baseband[group][middle])) for group, _ in NODE_GROUPS},
                           net_noise_1mhz=levels, cpu_s=cpu + noise_cpu + twin_cpu)
