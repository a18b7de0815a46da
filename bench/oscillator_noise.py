"""Oscillator impulse sensitivity and device noise"""

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

import measure_blocks as mb
from snorel import isf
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
HOLD_HENRY = 1e3
EXPONENT_RANGE = (0.5, 1.5)
OFFSETS = np.logspace(3, 8, 26)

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
    cpu_s: float = 0.0

    def total(self):
        return np.sum([np.asarray(values) for values in self.sources.values()], axis=0)

    def l_dbc(self, offset=1e6, source=None):
        values = self.total() if source is None else np.asarray(self.sources[source])
        return float(np.interp(math.log10(offset), np.log10(self.offsets_hz), isf.dbc(values)))

    def sphi(self):
        """Single-sided S_phi(f) in rad^2/Hz, twice L, extended past the offsets at their end slopes."""
        logs = np.log10(self.offsets_hz)
        levels = np.log10(2 * self.total())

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


class KickedOscillator(mb.Oscillator):
    """The bench oscillator with a charge-kick source across the tank."""

    def deck(self):
        text, devices, slow = super().deck()
        kick = "* charge kicks, into TP and out of TN\nIisf tn tp pwl(0 0 1 0)\n\n"
        if "\n.end\n" not in text:
            raise SimulationError("the oscillator deck has no .end line")
        return text.replace("\n.end\n", "\n" + kick + ".end\n"), devices, slow


def start_commands(osc, band, code, vtune, swing, f0):
    """Presets and controls of a single-code run, as the bench oscillator's own runs set them."""
    temp = osc.env.temp
    state = dict(osc.nearest_state(band, code, vtune, temp))
    state[osc.det_net] = state.pop(mb.REPLICA)
    commands = [f"alterparam {mb.preset_name(net)}={value + (vtune if net == 'vtune' else 0):.6g}"
                for net, value in state.items()]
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


def measure_isf(osc, folder, band, code, vtune, f0, swing):
    """ISF from kicks against an unkicked twin on the same time grid."""
    period = 1 / f0
    step = period / STEPS_PER_CYCLE
    kicks, charge, capacitance = kick_plan(f0, swing)
    stop = kicks[-1] + CYCLES_PER_KICK * period
    current = charge / KICK_HALF
    start = start_commands(osc, band, code, vtune, swing, f0)
    session = osc.session

    # Run the twin and the kicked run on one time grid
    runs = {}
    for name, amplitude in (("isf_reference", 0.0), ("isf_kicked", current)):
        session.send(start + [kick_pwl(kicks, amplitude), f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                              f"write {name}.raw v(tp) v(tn)", "destroy all"])
        raw = Path(folder) / f"{name}.raw"
        runs[name] = differential(read_raw(raw), name)
        raw.unlink()
        progress(f"isf: {name} run done, {stop * 1e9:.1f} ns")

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
    return theta, gamma, coefficients, amplitude, q_max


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


def noise_deck(text, nodes):
    lines = ["* holds of the frozen state"]
    for index, (name, _) in enumerate(nodes):
        lines += [f"Vh{index} hold{index} 0 dc 0", f"Lh{index} hold{index} {name} {HOLD_HENRY:g}"]
    lines += ["", "* test current across the tank", "Itest tn tp dc 0 ac 1", ""]
    text = text.replace(".options method=trap klu noinit", ".options method=trap noinit")
    return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


DEVICE = re.compile(r"^onoise[._](.+)$")


def device_densities(data):
    """Referred current densities (A^2/Hz) of each device, total and flicker, from one noise plot."""
    out = data.get("onoise_spectrum")
    into = data.get("inoise_spectrum")
    if out is None or into is None:
        raise SimulationError("a noise plot has no onoise_spectrum or inoise_spectrum")
    gain = out / into
    totals, flickers = {}, {}
    for key, values in data.items():
        match = DEVICE.match(key)
        if not match or key == "onoise_spectrum":
            continue
        name = match.group(1)
        kind, _, rest = name.partition(".")
        if kind in ("m", "r", "c") and rest:
            device, part = rest, None
            for suffix in (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
                           ".rd", ".rg", ".rs", "_1overf", "_thermal"):
                if device.endswith(suffix):
                    device, part = device[:-len(suffix)], suffix[1:]
                    break
        else:
            device, part = name, None
            for suffix in ("_1overf", "_thermal"):
                if device.endswith(suffix):
                    device, part = device[:-len(suffix)], suffix[1:]
        density = (values / gain) ** 2
        if not np.all(np.isfinite(density)):
            raise SimulationError(f"the noise of {device} is not finite")
        if part is None:
            totals[device] = density
        elif part == "1overf":
            flickers[device] = density
    return totals, flickers


def instance_path(device):
    """Instance path of a noise source: the kit's inner model name dropped."""
    return re.sub(r"\.m?sky130_fd_pr__\w+$", "", device)


def measure_noise(osc, folder, state_raw, f0, tail_devices):
    """Device noise at NOISE_POINTS frozen states of the cycle, referred to a current across the tank.

    Returns ({group: (white[k, harmonic], flicker[k] at 1 MHz, exponent)}, phases, tail current, CPU s).
    """
    state = read_raw(state_raw)
    t, v = differential(state, "state run")
    rises, _ = isf.zero_crossings(t, v, "state run")
    period = rises[1] - rises[0]
    times = rises[0] + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    theta = isf.phase_at(t, v, times, "state run")
    deck_text = (Path(folder) / f"{osc.session.name}.spice").read_text()
    nodes = held_nodes(state, deck_text)
    session = mb.Session(noise_deck(deck_text, nodes), folder, "tank_noise")
    progress(f"noise: {len(nodes)} nodes held at {NOISE_POINTS} states of the cycle")
    white = {}
    flicker = {}
    tail = []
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
                row = np.concatenate([[near_dc], high_total.get(device, np.zeros(HARMONIC_COUNT))])
                white.setdefault(group, np.zeros((NOISE_POINTS, HARMONIC_COUNT + 1)))[point] += row
                flicker.setdefault(group, [np.zeros(NOISE_POINTS), np.zeros(NOISE_POINTS)])
                flicker[group][0][point] += low_fl[0]
                flicker[group][1][point] += low_fl[1]
            progress(f"noise: state {point + 1} of {NOISE_POINTS}, theta {math.degrees(theta[point]):.0f} deg, "
                     f"tail {tail[-1] * 1e3:.3f} mA")
    finally:
        cpu = session.close()
    result = {}
    for group in white:
        low, high = (float(np.sum(values)) for values in flicker[group])
        exponent = math.log10(low / high) / math.log10(FLICKER_HZ[1] / FLICKER_HZ[0]) if low > 0 and high > 0 else 1.0

        # The tank's transfer bends a weak source's slope between the two points, so keep it near 1/f
        exponent = min(max(exponent, EXPONENT_RANGE[0]), EXPONENT_RANGE[1])
        result[group] = (white[group], flicker[group][1], exponent)
    return result, theta, float(np.mean(tail)), cpu


def tail_devices(osc):
    """Kit devices of the tail DAC with a terminal on the tail, as (path, cell)."""
    flat = {}

    def walk(element, nets, prefix):
        path = f"{prefix}{element.name}"
        if element.cell in mb.KIT_MOSFETS:
            flat[path] = (element.cell, nets)
            return
        cell = osc.cells.get(element.cell)
        if cell is None:
            return
        local = {port.lower(): net for port, net in zip(cell.ports, nets)}
        for child in cell.elements:
            if child.cell != "c":
                walk(child, [local.get(net.lower(), f"{path}.{net.lower()}") for net in child.nets], f"{path}.")

    vco = mb.instance(osc.cells, "snorel", "xvco")
    walk(mb.Element(vco.name, [mb.top_net(net) for net in vco.nets], vco.cell), [mb.top_net(n) for n in vco.nets], "")
    tail = osc.tail_nets
    found = [(path, cell) for path, (cell, nets) in flat.items()
             if path.startswith("xvco.xdac.") and (nets[0] in tail or nets[2] in tail)]
    if not found:
        raise SimulationError("no tail DAC device touches the tail")
    return found


def measure(env, folder, states, band, code, vtune, f0, swing):
    """ISF, device noise and phase noise by source of the oscillator held at one band, code and VTUNE."""
    folder = Path(folder)
    osc = KickedOscillator(folder, env, name="isf")
    osc.states = list(states) + osc.states
    try:
        # The state run saves every node, so it comes after the long runs
        theta, gamma, coefficients, amplitude, q_max = measure_isf(osc, folder, band, code, vtune, f0, swing)
        run_state(osc, band, code, vtune, f0, swing)
        devices = tail_devices(osc)
        groups, noise_theta, tail, noise_cpu = measure_noise(osc, folder, folder / "isf_state.raw", f0, devices)
    finally:
        cpu = osc.close()
    gamma_at = isf.isf_value(coefficients, noise_theta)
    order = np.argsort(noise_theta)
    sources = {}
    for group, (white, flicker, exponent) in groups.items():
        ratio = isf.phase_noise(gamma_at[order], white[order], flicker[order], q_max, OFFSETS,
                                flicker_hz=FLICKER_HZ[1], exponent=exponent)
        sources[group] = [float(value) for value in ratio]
    power = env.vdd * tail
    return OscillatorNoise(band=band, code=code, vtune=vtune, f0=f0, amplitude_v=amplitude, q_max=q_max,
                           power_w=power, isf_theta=[float(x) for x in theta], isf_gamma=[float(x) for x in gamma],
                           isf_coefficients=[float(x) for x in coefficients],
                           offsets_hz=[float(x) for x in OFFSETS], sources=sources, cpu_s=cpu + noise_cpu)
