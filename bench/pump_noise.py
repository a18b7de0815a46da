"""Charge pump output noise"""

import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure_blocks as mb  # noqa: E402
from snorel.jitter import PumpNoise  # noqa: E402
from snorel.ngspice import SimulationError, progress  # noqa: E402

# Sweep of each .noise run, and the span the white and flicker fit uses
SWEEP = (5, 100.0, 1e9)
FIT_SPAN = (1e3, 10e6)
CODES = (0, 1, 2, 3)

# UP, DN and OFS of each state, as steered into OUT
STATES = {"idle": (0, 0, 0), "up": (1, 0, 0), "down": (0, 1, 0), "offset": (0, 0, 1)}

# ngspice carries on past these with a solution that cannot be trusted
_SUSPECT = re.compile(r"singular matrix|no convergence|iteration limit reached|gmin stepping failed", re.IGNORECASE)

_ROW = re.compile(r"^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def noise_deck(env, cells):
    """The pump with its bias and switch drivers, OUT held at the calibration voltage through a sense source."""
    vdd = env.vdd
    pump = mb.instance(cells, "snorel", "xcp")
    ports = [port.lower() for port in cells["charge_pump"].ports]
    net = {port: mb.top_net(name) for port, name in zip(ports, pump.nets)}
    blocks = [mb.bias_line(cells), mb.connect(cells, pump, mb.top_net)]

    # KLU gives wrong .noise results, so this deck keeps the default solver
    lines = ["Charge pump output noise", "* made by bench/pump_noise.py",
             f".include {env.header}", f".include {env.netlist}", ".options noinit", ""]
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + mb.stand_ins(mb.nets_of(blocks[1:]), mb.bias_nets(cells))
    lines += ["", "* switch drivers, the phase detector's output stages, from static inputs"]
    for port in ("up", "upb", "dn", "dnb"):
        lines += mb.driver_lines(cells, "pfd", port, net[port], f"{net[port]}_in", f"DRV{port.upper()}")
        lines.append(f"V{port}_in {net[port]}_in 0 dc 0")
    lines += ["", "* pump code, offset and FORCE from the logic"]
    for port in ("icp0", "icp1", "ofs", "force"):
        lines += mb.control_source(port.upper(), net[port], 0.0)

    lines += [""] + sense_lines(net["out"], vdd / 2)
    lines += ["* wiring"] + mb.wire_loads(cells, mb.nets_of(blocks)) + ["", ".end"]
    return "\n".join(lines) + "\n", net


def sense_lines(net, volts):
    """A source holding net, whose current a unit transresistance turns into v(sense) for .noise."""
    return ["* output held, its current sensed", f"Vhold {net} 0 dc {volts:g}", "Hsense sense 0 Vhold 1",
            "Rsense sense 0 1meg", "",
            "* input source that .noise asks for, apart from the circuit", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k", ""]


def run_noise(session, folder, name, sweep=SWEEP):
    """Run .noise on the sense output in a session and return its frequencies and densities (A^2/Hz)."""
    path = Path(folder) / f"{name}.txt"
    if path.exists():
        path.unlink()
    points, low, high = sweep
    text = session.send([f"noise v(sense) vnin dec {points} {low:g} {high:g}", "setplot noise1",
                         f"wrdata {path.name} onoise_spectrum", "destroy all"])
    suspect = _SUSPECT.search(text)
    if suspect:
        raise SimulationError(f"{name}: ngspice warned '{suspect.group(0)}' in .noise; see {session.folder / session.name}.log")
    return read_spectrum(path)


def read_spectrum(path):
    """Frequencies and noise current densities (A^2/Hz) from a wrdata file of onoise_spectrum in A/sqrt(Hz)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the noise spectrum {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _ROW.match(line)
        if not match:
            raise SimulationError(f"{path}:{number}: unparsed line {line.strip()!r}")
        rows.append((float(match.group(1)), float(match.group(2))))
    if len(rows) < 4:
        raise SimulationError(f"{path}: {len(rows)} noise points, at least 4 expected")
    frequency, density = np.array(rows).T
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path}: noise densities must be finite and non-negative at rising frequencies")
    return frequency, density ** 2


def fit(frequency, density, total=None, span=FIT_SPAN):
    """White level (A^2/Hz) and flicker coefficient (A^2) of density = white + flicker / f over span.

    Each point is weighed by the whole state's density (total), so a source found by subtracting the idle
    state is fitted to the same relative accuracy as the state it came from.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    total = density if total is None else np.asarray(total, dtype=float)
    if frequency.shape != density.shape or density.shape != total.shape:
        raise ValueError("frequencies and densities must have the same length")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(total)) and np.all(np.isfinite(frequency))):
        raise ValueError("noise densities must be finite")
    inside = (frequency >= span[0]) & (frequency <= span[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 noise points between {span[0]:g} and {span[1]:g} Hz")
    if np.any(total[inside] <= 0):
        raise ValueError("a state's noise density is not positive")
    f, d, w = frequency[inside], density[inside], 1 / total[inside]

    # Solve the weighted least squares, and drop the flicker term if it comes out negative
    design = np.column_stack([w, w / f])
    (white, flicker), *_ = np.linalg.lstsq(design, d * w, rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = float(np.sum(d * w * w) / np.sum(w * w))
    return max(float(white), 0.0), float(flicker)


def measure(folder, env, codes=CODES, out_v=None):
    """Output noise of each source of the pump while it conducts into OUT, at each ICP code.

    OUT is held at out_v, or at the calibration voltage when out_v is None.
    """
    folder = Path(folder)
    started = time.process_time()
    cells = env.cells()
    deck, net = noise_deck(env, cells)
    session = mb.Session(deck, folder, "pump_noise")
    vdd = env.vdd
    values = {name: [None] * len(CODES) for name in PumpNoise.FITS + PumpNoise.SPECTRA}
    frequency = None
    try:
        session.send(["op"])
        vmid = session.value(f"v({mb.calibration_net(cells)})")
        if not 0.2 * vdd < vmid < 0.8 * vdd:
            raise SimulationError(f"the calibration voltage reads {vmid:.4f} V")
        hold = vmid if out_v is None else float(out_v)
        if not 0.2 * vdd < hold < 0.8 * vdd:
            raise ValueError(f"pump output {hold:.4f} V is outside 0.2 to 0.8 of VDD")
        session.send(["destroy all", f"alter vhold dc = {hold:.6g}"])
        progress(f"pump noise: output held at {hold:.4f} V, {env.temp:g} C")

        for code in codes:
            if code not in CODES:
                raise ValueError(f"ICP code {code!r} is not one of {CODES}")
            session.send([mb.Oscillator._pwl("ICP0", [(0, vdd * (code & 1))]),
                          mb.Oscillator._pwl("ICP1", [(0, vdd * (code >> 1))])])
            spectra = {}
            for name, (up, down, offset) in STATES.items():
                spectra[name] = _state(session, folder, vdd, code, name, up, down, offset)
            frequency, idle = spectra["idle"]
            values["idle_white"][code], values["idle_flicker"][code] = fit(frequency, idle)
            values["idle"][code] = [float(value) for value in idle]

            # Take the idle state from each source, so the background is counted once
            for name in ("up", "down", "offset"):
                if not np.array_equal(spectra[name][0], frequency):
                    raise SimulationError(f"pump noise: the {name} sweep has other frequencies than the idle one")
                state = spectra[name][1]
                white, flicker = fit(frequency, state - idle, state)
                values[f"{name}_white"][code], values[f"{name}_flicker"][code] = white, flicker
                values[name][code] = [float(value) for value in np.maximum(state - idle, 0.0)]
            progress(f"pump noise: code {code}, white " + ", ".join(
                f"{name} {np.sqrt(values[name + '_white'][code]) * 1e12:.2f}" for name in ("up", "down", "offset", "idle"))
                + " pA/rtHz; 1/f corner " + ", ".join(
                f"{name} {_corner(values, name, code) / 1e3:.1f}" for name in ("up", "down", "offset")) + " kHz")
    finally:
        cpu = session.close()
    progress("pump noise: densities are those of each source while it conducts into OUT, and the loop's jitter "
             "estimate gates UP and DN by their pulse widths")
    progress(f"pump noise: CPU {cpu:.1f} s (ngspice), {time.process_time() - started:.1f} s (Python)")
    if frequency is None:
        raise ValueError("no ICP code given")
    return PumpNoise(frequency_hz=[float(value) for value in frequency], **values, source=f"bench pump_noise at {env.corner}, cells from {env.netlist.name}", cpu_s=cpu)


def _state(session, folder, vdd, code, name, up, down, offset):
    # Each driver inverts, so a switch is on when its input is low
    levels = {"up": 1 - up, "upb": up, "dn": 1 - down, "dnb": down}
    commands = [f"alter v{port}_in dc = {vdd * level:g}" for port, level in levels.items()]
    commands.append(mb.Oscillator._pwl("OFS", [(0, vdd * offset)]))
    session.send(commands)
    return run_noise(session, folder, f"pump_noise_code{code}_{name}")


def _corner(values, name, code):
    white = values[f"{name}_white"][code]
    return values[f"{name}_flicker"][code] / white if white > 0 else float("inf")
