"""Reference input bench"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure_blocks as mb  # noqa: E402
from snorel import tank  # noqa: E402
from snorel.ngspice import SimulationError, progress, workdir  # noqa: E402
from snorel.waveform import read_raw  # noqa: E402

PERIOD = 1 / mb.F_REF
FIRST = 2e-9
CYCLES = 3
STEP = 5e-12
OFFSET = 100e-12

# REFCLK duty cycle and edge of each case, the edge being the source's whole ramp (0 to 100 %); CLKDIV keeps the
# blocks bench's drive
CASES = (("duty 50 %, 50 ps edge", 0.5, 50e-12), ("duty 40 %, 50 ps edge", 0.4, 50e-12),
         ("duty 60 %, 50 ps edge", 0.6, 50e-12), ("duty 50 %, 1 ns edge", 0.5, 1e-9))


def pulse(high_first, duty, edge, delay, vdd):
    """Pulse source values of a clock that falls through half the supply at delay (and every period after)
    and is high for duty of each period."""
    if not 0 < duty < 1 or not 0 < edge < min(duty, 1 - duty) * PERIOD:
        raise ValueError(f"a duty of {duty!r} with {edge!r} s edges leaves no flat part")
    if high_first:
        return f"[ {vdd:g} 0 {delay - edge / 2:.6g} {edge:g} {edge:g} {(1 - duty) * PERIOD - edge:.6g} {PERIOD:.6g} ]"
    return f"[ 0 {vdd:g} {delay - edge / 2:.6g} {edge:g} {edge:g} {duty * PERIOD - edge:.6g} {PERIOD:.6g} ]"


def detector_figures(up_widths, dn_widths):
    """Reset pulse, UP less DN at coincident source edges, and the detector's gain (s/s), from the last UP
    and DN pulse widths at CLKDIV offsets of -OFFSET, 0 and +OFFSET (later CLKDIV, longer UP)."""
    if len(up_widths) != 3 or len(dn_widths) != 3:
        raise ValueError("three offsets are needed")
    up, dn = np.asarray(up_widths, dtype=float), np.asarray(dn_widths, dtype=float)
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)) or np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("a pulse width is missing or not positive")
    difference = up - dn
    gain = (difference[2] - difference[0]) / (2 * OFFSET)
    return float(min(up[1], dn[1])), float(difference[1]), float(gain)


def deck(env):
    cells = env.cells()
    vdd = env.vdd
    blocks = [mb.bias_line(cells)] + [mb.connect(cells, mb.instance(cells, "snorel", name), mb.top_net)
                                      for name in ("xpfd", "xcp", "xlf")]
    lines = mb.deck_head("Phase detector against the reference input", env)
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + mb.stand_ins(mb.nets_of(blocks[1:]), mb.bias_nets(cells)) + [""]
    lines += ["* reference clock through the source resistance, its duty and edge set by each run",
              f"Vref ref_drive 0 pulse({vdd:g} 0 1 50p 50p 4.95n {PERIOD:.4g})",
              f"Rref ref_drive refclk {mb.REF_OHMS:g}", ""]
    lines += ["* CLKDIV from the last divider cell's output stage"]
    lines += mb.driver_lines(cells, "tspc_div23", "mo", "clkdiv", "div_in", "DRVDIV")
    lines += [f"Vdiv div_in 0 pulse(0 {vdd:g} 1 50p 50p 4.95n {PERIOD:.4g})", ""]
    lines += ["* pump code 0, FORCE holding VTUNE"]
    for name, level in (("ICP0", 0.0), ("ICP1", 0.0), ("OFS", 0.0), ("FORCE", vdd)):
        lines += mb.control_source(name, name.lower(), level)
    lines += ["", "* wiring"] + mb.wire_loads(cells, mb.nets_of(blocks) | {"refclk", "clkdiv"}) + ["", ".end"]
    return "\n".join(lines) + "\n"


def widths(raw, vdd):
    data = read_raw(raw)
    t = data["time"]
    last = t >= FIRST + (CYCLES - 1.5) * PERIOD
    found = {}
    for name in ("up", "dn"):
        pulses = tank.pulse_widths(t[last], data[f"v({name})"][last], vdd / 2)
        if len(pulses) != 1:
            raise SimulationError(f"{raw.name}: {name.upper()} pulses {len(pulses)} times in the last reference "
                                  "cycle, once expected")
        found[name] = pulses[0]
    return found["up"], found["dn"]


def main():
    env = mb.Env.from_environ()
    folder = workdir()
    vdd = env.vdd
    lines, errors = [], []
    session = mb.Session(deck(env), folder, "reference")
    progress(f"reference: {env.corner}, VDD {vdd:g} V, {env.temp:g} C, REFCLK through {mb.REF_OHMS:g} Ohm")
    try:
        stop = FIRST + (CYCLES - 0.5) * PERIOD
        for index, (label, duty, edge) in enumerate(CASES):
            ups, dns = [], []
            for offset in (-OFFSET, 0.0, OFFSET):
                raw = folder / f"reference_{index}_{len(ups)}.raw"
                session.send([f"alter @vref[pulse] = {pulse(True, duty, edge, FIRST, vdd)}",
                              f"alter @vdiv[pulse] = {pulse(False, 0.5, mb.REF_EDGE, FIRST + offset, vdd)}",
                              "save v(up) v(dn)", f"tran {STEP:g} {stop:.6g} 0 {STEP:g}", f"write {raw.name}",
                              "destroy all"])
                up, dn = widths(raw, vdd)
                raw.unlink()
                ups.append(up)
                dns.append(dn)
            reset, skew, gain = detector_figures(ups, dns)
            progress(f"reference: {label}: reset pulse {reset * 1e12:.1f} ps, UP less DN {skew * 1e12:+.1f} ps at "
                     f"coincident source edges, gain {gain:.4f}")
            tag = f"duty{round(duty * 100)}_edge{round(edge * 1e12)}ps"
            lines += [f"reset_ps_{tag} = {reset * 1e12:.6g}", f"skew_ps_{tag} = {skew * 1e12:.6g}",
                      f"gain_{tag} = {gain:.6g}"]
    except (SimulationError, ValueError) as error:
        errors.append(str(error))
        progress(f"reference failed: {error}")
    finally:
        cpu = session.close()
    lines.append(f"cpu_total_s = {cpu:.6g}")
    print("\n".join(lines), flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
