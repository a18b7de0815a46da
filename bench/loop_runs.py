"""Loop runs on transistors and with the behavioural oscillator"""

import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure_blocks as mb  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel import measure, ngspice, plant, settling, waveform  # noqa: E402
from snorel.ngspice import SimulationError, progress  # noqa: E402

F_REF = 100e6
PERIOD = 1 / F_REF
N = 24
F_TARGET = N * F_REF
STEP = 1 / (50 * F_TARGET)
TOP = ROOT / "spice" / "snorel.spice"
SETTLE_DECK = HERE / "settle.spice"

# drivers of the analog top's inputs
CONTROL_OHMS = 1e3
REF_OHMS = 200.0
REF_EDGE = 50e-12
KICK = 0.2
INTEGER_P = 8

# The pre-run holds the pump side of the filter and C1 through these resistors, which then open.
# VTUNE is left on R3 and C3 as in lock, because it carries about 30 mV of ripple at twice the
# carrier and sits about 1 mV below the pump side at ss, and a hold on it moves both.
HELD = {"xtop.cpout": 10.0, "xtop.xlf.z": 10.0}
OPEN_OHMS = 1e12

# The varactor's gate bias settles over about 100 ns after the tank starts, so each whole-top run
# holds the filter for a pre-run and moves the hold to the settled oscillator's VTUNE first.
FIRST_EDGE_RUN = 20e-9
FIRST_HOLD = 150e-9
PRE_RUN = 300e-9
CYCLES_FIRST_HOLD = 150e-9
CYCLES_PRE_RUN = 250e-9
FREQUENCY_WINDOW = 50e-9
VTUNE_SETTLE = 50e-9
RESETTLE = 80e-9
AFTER_DIVIDED_EDGE = 6e-9
SPARE = 2e-9
# six carrier periods, a whole number of VTUNE's ripple at f and 2f
EDGE_WINDOW = 6 / F_TARGET
SAVED = ("v(xtop.tp)", "v(xtop.tn)", "v(refclk)", "v(clkdiv)", "v(vtune)", "i(vdd)")

# behavioural run
JUDGED_CYCLES = 20
CURVE_POINTS = 61
SETTLE_TRTOL = 1
SETTLE_START = 2e-9
TEN = 10


# Measurements

def reference_edges(t, ref, vdd, start, count):
    """The first count falling edges of REFCLK at or after start (s)."""
    edges = measure.crossings(t, ref, vdd / 2, "fall")
    edges = edges[edges >= start]
    if edges.size < count:
        raise ValueError(f"REFCLK falls {edges.size} times after {start:.6g} s, {count} needed")
    return edges[:count]


def step_errors(t, ref, div, vdd, start, count):
    """Phase error (s) at each of count reference edges from start, positive when CLKDIV lags."""
    edges = reference_edges(t, ref, vdd, start, count)
    return measure.phase_errors(edges, measure.crossings(t, div, vdd / 2, "fall")), edges


def values_before(t, v, edges, window=EDGE_WINDOW):
    """Mean of v over the window before each edge, which takes out the carrier's ripple."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError("t and v differ in length")
    result = []
    for edge in np.atleast_1d(edges):
        inside = (t >= edge - window) & (t <= edge)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two samples in the {window:.3g} s before {edge:.6g} s")
        result.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(result)


def vtune_move(t, vtune, edges, cycles=TEN):
    """VTUNE at the reference edge cycles after the first, less its value at the first (V)."""
    if len(edges) < cycles + 1:
        raise ValueError(f"{len(edges)} reference edges, {cycles + 1} needed")
    start, stop = values_before(t, vtune, [edges[0], edges[cycles]])
    return float(stop - start)


def divided_counts(t, tank, div, vdd, edges, cycles=TEN):
    """Oscillator cycles between successive divided-clock falling edges paired with the reference edges."""
    falls = measure.crossings(t, div, vdd / 2, "fall")
    errors = measure.phase_errors(edges[:cycles + 1], falls)
    paired = np.asarray(edges[:cycles + 1]) + errors
    return measure.cycle_counts(measure.crossings(t, tank, 0.0, "rise"), paired)


def tank_frequency(t, tank, start, stop):
    return measure.frequency(measure.crossings(t, tank, 0.0, "rise"), start, stop)


# Whole analog top

def control_levels(band, code, icp_code, p=INTEGER_P):
    levels = {f"b{index}": (band >> index) & 1 for index in range(4)}
    levels |= {f"d{index}": (code >> index) & 1 for index in range(8)}
    levels |= {"icp0": icp_code & 1, "icp1": icp_code >> 1, "ofs": 0, "force": 0}
    levels |= {f"p{index}": (p >> index) & 1 for index in range(4)}
    return levels


def top_deck(env, band, code, icp_code, vtune, title="whole analog top", saved=SAVED):
    """The analog top with its logic inputs, reference, loads and the filter hold."""
    vdd = env.vdd
    lines = [title, f".include {env.header}", f".include {env.netlist}", f".include {TOP}",
             ".options method=trap klu", ""]

    lines += ["* supply and reference clock, held high until the runs place its edges", f"Vdd vdd 0 {vdd:g}",
              f"Vref ref_drive 0 pulse({vdd:g} 0 1 {REF_EDGE:g} {REF_EDGE:g} {0.5 * PERIOD - REF_EDGE:.6g} "
              f"{PERIOD:.6g})", f"Rref ref_drive refclk {REF_OHMS:g}", ""]

    lines.append("* static logic outputs, through the drivers' resistance")
    for name, level in control_levels(band, code, icp_code).items():
        lines += [f"V{name} {name}_drive 0 dc {vdd * level:g}", f"R{name} {name}_drive {name} {CONTROL_OHMS:g}"]
    lines += ["Vpd pd_drive 0 dc 0", f"Rpd pd_drive pd {CONTROL_OHMS:g}", ""]

    lines += ["* analog top and its loads",
              "Xtop refclk clkdiv amp_hi phs ckout ckoutb vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 "
              "icp0 icp1 ofs force p0 p1 p2 p3 pd vdd 0 snorel",
              "Cout ckout 0 100f", "Coutb ckoutb 0 100f", "Cdiv clkdiv 0 5f", "Camp amp_hi 0 5f", "Cphs phs 0 5f", ""]

    lines.append("* filter hold for the pre-run")
    lines.append(f"Vhold hold 0 dc {vtune:.6f}")
    for index, (node, ohms) in enumerate(HELD.items()):
        lines.append(f"Rhold{index} hold {node} {ohms:g}")
    lines += ["", f".ic v(xtop.tp)={vdd + KICK:.4f} v(xtop.tn)={vdd - KICK:.4f} "
              + " ".join(f"v({node})={vtune:.6f}" for node in ("vtune",) + tuple(HELD)),
              ".save " + " ".join(saved), "", ".control", "set num_threads=1", "set filetype=binary", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Top:
    """One pipe-mode ngspice session of the whole top, paused and resumed between the parts of a run."""

    def __init__(self, folder, env, band, code, icp_code, vtune, stop, name="top", saved=SAVED):
        self.folder = Path(folder)
        self.vdd = env.vdd
        self.hold = vtune
        self.icp_code = icp_code
        self.stop_time = stop
        self.ref_lag = 0.0
        self.reference = None
        self.saved = tuple(saved)
        self.session = mb.Session(top_deck(env, band, code, icp_code, vtune, saved=self.saved), self.folder, name)

    def read(self, name):
        self.session.send([f"write {name}.raw " + " ".join(self.saved)])
        data = waveform.read_raw(self.folder / f"{name}.raw")
        missing = [vector for vector in self.saved if vector not in data]
        if missing:
            raise SimulationError(f"{name}.raw lacks {', '.join(missing)}")
        return data

    def set_reference(self, fall):
        """Place the REFCLK source so that REFCLK crosses half the supply, falling, at fall and every period."""
        delay = (fall - self.ref_lag - REF_EDGE / 2) % PERIOD
        self.session.send([f"alter @vref[pulse] = [ {self.vdd:g} 0 {delay:.6e} {REF_EDGE:g} {REF_EDGE:g} "
                           f"{0.5 * PERIOD - REF_EDGE:.6e} {PERIOD:.6e} ]"])
        self.reference = (fall, delay)

    def set_hold(self, held, volts=None):
        """Hold the filter's nodes, or open the hold, and move its voltage."""
        commands = [f"alter rhold{index} {ohms if held else OPEN_OHMS:g}" for index, ohms in enumerate(HELD.values())]
        if volts is not None:
            self.hold = volts
            commands.append(f"alter vhold dc = {volts:.6f}")
        self.session.send(commands)

    def set_icp(self, icp_code):
        self.icp_code = icp_code
        self.session.send([f"alter vicp0 dc = {self.vdd * (icp_code & 1):g}",
                           f"alter vicp1 dc = {self.vdd * (icp_code >> 1):g}"])

    def first_edge(self):
        """Time of CLKDIV's first fall, with REFCLK held high so that the phase detector is idle."""
        self.session.send([f"tran {STEP:.4e} {FIRST_EDGE_RUN:.4e} 0 {STEP:.4e}"])
        data = self.read("first_edge")
        self.session.send(["destroy all"])
        falls = measure.crossings(data["time"], data["v(clkdiv)"], self.vdd / 2, "fall")
        falls = falls[falls > 1e-9]
        if falls.size == 0:
            raise SimulationError(f"the divider gave no falling edge in the first {FIRST_EDGE_RUN * 1e9:.0f} ns")
        return float(falls[0])

    def start(self, first_fall, pause):
        """Run from the start with REFCLK falling with CLKDIV, up to a pause.

        The REFCLK source is placed before the run begins, so that ngspice puts a breakpoint on every
        corner of its edges. A source first moved during a run gets none, and a lock run at tt without
        them ended with its phase error about 5 ps lower.
        """
        self.set_reference(first_fall)
        self.session.send([f"stop when time > {pause:.6e}", f"tran {STEP:.4e} {self.stop_time:.6e} 0 {STEP:.4e}"])

    def resume(self, pause):
        if pause >= self.stop_time:
            raise SimulationError(f"pause at {pause:.6g} s is past the run's stop {self.stop_time:.6g} s")
        self.session.send(["delete all", f"stop when time > {pause:.6e}", "resume"])

    def divided_falls(self, data):
        return measure.crossings(data["time"], data["v(clkdiv)"], self.vdd / 2, "fall")

    def next_pause(self, data, after):
        """A pause AFTER_DIVIDED_EDGE past the first CLKDIV fall predicted after the given time."""
        falls = self.divided_falls(data)[-6:]
        if falls.size < 2:
            raise SimulationError("too few CLKDIV falls to predict the next one")
        period = float(np.mean(np.diff(falls)))
        count = max(1, math.ceil((after - falls[-1]) / period))
        return falls[-1] + count * period + AFTER_DIVIDED_EDGE

    def reference_lag(self, data):
        """Delay from the REFCLK source's schedule to REFCLK's falls at the phase detector."""
        t = data["time"]
        falls = measure.crossings(t, data["v(refclk)"], self.vdd / 2, "fall")
        fall, _ = self.reference
        late = falls[(falls > fall - 0.5 * PERIOD) & (falls > t[-1] - 5 * PERIOD)]
        if late.size == 0:
            raise SimulationError("REFCLK did not fall on its present schedule in the last five periods")
        return float(np.mean(late - (fall + PERIOD * np.round((late - fall) / PERIOD))))

    def step(self, data, phase0):
        """Release the filter and place the next REFCLK fall phase0 ahead of the next CLKDIV fall."""
        falls = self.divided_falls(data)[-6:]
        period = float(np.mean(np.diff(falls)))
        elapsed = data["time"][-1] - falls[-1]
        if not 0.5 * period + abs(phase0) + REF_EDGE < elapsed < period - abs(phase0) - REF_EDGE:
            raise SimulationError(f"the pause {elapsed * 1e9:.2f} ns after a CLKDIV fall leaves REFCLK no room to move")
        self.ref_lag += self.reference_lag(data)
        target = falls[-1] + period - phase0
        self.set_reference(target)
        self.set_hold(False)
        return target, period

    def cpu(self):
        return self.session.cpu()

    def close(self):
        return self.session.close()


def settle_oscillator(top, tuning, target=F_TARGET, label="top", first_hold=FIRST_HOLD, pre_run=PRE_RUN):
    """Pre-run with the filter held, moving the hold twice to the VTUNE that gives the target.

    The first move, after first_hold, takes out most of the presets' error while the varactor's gate
    bias is still settling, and the second, after pre_run, what is left. tuning's slope sets each
    move. Returns (data at the step pause, frequency before the second move, the hold it was read
    at, and its error in ppm).
    """
    top.start(top.first_edge(), first_hold)
    for pause, name in ((first_hold, "first"), (pre_run, "second")):
        if name == "second":
            top.resume(pause)
        data = top.read(f"{label}_{name}")
        t = data["time"]
        measured = tank_frequency(t, data["v(xtop.tp)"] - data["v(xtop.tn)"], t[-1] - FREQUENCY_WINDOW, t[-1])
        held = top.hold
        moved = held + (target - measured) / tuning.gain(held)
        if not tuning.low <= moved <= tuning.high:
            raise SimulationError(f"{label}: VTUNE {moved:.4f} V for {target / 1e9:.4f} GHz is outside the "
                                  f"curve's points {tuning.low:.3f} to {tuning.high:.3f} V")
        top.set_hold(True, moved)
        progress(f"{label}: {measured / 1e6:.3f} MHz at {t[-1] * 1e9:.0f} ns with the filter held at {held:.4f} V; "
                 f"hold moved to {moved:.4f} V")

    # Let VTUNE follow the last move, and pause just after a CLKDIV fall
    top.resume(top.next_pause(data, t[-1] + VTUNE_SETTLE))
    return top.read(f"{label}_hold"), measured, held, measure.freq_error_ppm(measured, target)


# Ten reference cycles on transistors

def ten_cycle_runs(folder, env, corner, band, code, vtune, icp_code, phases=(200e-12, -200e-12)):
    """Ten reference cycles of the whole top from each phase error, each started in lock.

    The oscillator settles once with the filter held, from vtune to the VTUNE that gives 24 f_ref.
    Each step then releases the filter; between steps the hold and REFCLK are put back and the
    oscillator settles again for RESETTLE. Returns one record a phase.
    """
    folder = Path(folder)
    tuning = loop_model.Tuning(corner.band(band))
    period = N / F_TARGET
    length = FIRST_EDGE_RUN + CYCLES_PRE_RUN + VTUNE_SETTLE + len(phases) * (RESETTLE + (TEN + 2) * period) + 20 * period
    top = Top(folder, env, band, code, icp_code, vtune, length, name="cycles")
    results = []
    try:
        data, settled, _, residual = settle_oscillator(top, tuning, label="cycles", first_hold=CYCLES_FIRST_HOLD,
                                                       pre_run=CYCLES_PRE_RUN)
        lock_vtune = top.hold
        for index, phase0 in enumerate(phases):
            if index:
                # Put the hold and REFCLK back in step with CLKDIV, then let the oscillator settle
                top.set_hold(True)
                falls = top.divided_falls(data)
                top.set_reference(falls[-1] + float(np.mean(np.diff(falls[-6:]))))
                top.resume(top.next_pause(data, data["time"][-1] + RESETTLE))
                data = top.read(f"cycles_{index}_hold")
            start = top.cpu()
            first, cycle = top.step(data, phase0)
            top.resume(first + phase0 + TEN * cycle + AFTER_DIVIDED_EDGE)
            data = top.read(f"cycles_{index}")
            used = top.cpu() - start

            t = data["time"]
            tank = data["v(xtop.tp)"] - data["v(xtop.tn)"]
            errors, edges = step_errors(t, data["v(refclk)"], data["v(clkdiv)"], env.vdd, first - 0.5 * cycle,
                                        TEN + 1)
            counts = divided_counts(t, tank, data["v(clkdiv)"], env.vdd, edges)
            move = vtune_move(t, data["v(vtune)"], edges)
            lag = plant.lock_offset(corner, icp_code)
            results.append({"phase0_s": float(errors[0] - lag), "first_error_s": float(errors[0]),
                            "errors_s": [float(value) for value in errors], "counts": [int(c) for c in counts],
                            "vtune0": lock_vtune, "vtune_move_v": move, "pre_run_hz": settled,
                            "pre_run_error_ppm": residual, "cpu_s": used})
            progress(f"cycles: from {errors[0] * 1e12:+.1f} ps, counts {' '.join(str(c) for c in counts)}, "
                     f"VTUNE moved {move * 1e3:+.3f} mV in ten cycles")
    finally:
        total = top.close()
    for result in results:
        result["cpu_total_s"] = total
    return results


# Behavioural settling

def settle_deck(env, curve, vtune0, icp_code, phase0, ppm0, divider_delay, stop):
    """bench/settle.spice at a corner: its parameters and tuning curve replaced, and a run that writes."""
    text = SETTLE_DECK.read_text()
    head, _, rest = text.partition(".control")
    _, _, tail = rest.partition(".endc")
    if ".end" not in tail:
        raise SimulationError(f"{SETTLE_DECK} has no .control block followed by .end")

    volts, freqs = curve
    table = ", ".join(f"{volt:.6f}, {freq:.6f}" for volt, freq in zip(volts, freqs))
    replaced = {
        r"^\.param n=.*$": f".param n={N} fref={F_REF:g} icp0={icp_code & 1} icp1={icp_code >> 1} vdd={env.vdd:g}",
        r"^\.param vtune0=.*$": f".param vtune0={vtune0:.6f} phase0={phase0:.6e} ppm0={ppm0:.6e} "
                                f"divdelay={divider_delay:.6e} start={SETTLE_START:g}",
        r"^\.func fosc\(v\) .*$": f".func fosc(v) {{pwl(v, {table})}}",
    }
    for pattern, line in replaced.items():
        head, count = re.subn(pattern, line, head, count=1, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{SETTLE_DECK} has no line matching {pattern}")
    title, _, body = head.partition("\n")
    lines = [title, f".include {env.header}", f".include {env.netlist}", body,
             "* At the default trtol of 7 the phase errors moved by up to 15 ps between runs at 25 and 100 ps",
             "* steps, and single cycles read up to 1.7 ps off in the tail, so the truncation error is held tighter.",
             f".options trtol={SETTLE_TRTOL:g}",
             ".save v(ref) v(div) v(vtune) v(vcal)", ".control", "set num_threads=1", "set filetype=binary",
             f"tran 20p {stop:.6e} 0 100p", "write settle.raw v(ref) v(div) v(vtune) v(vcal)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifted_curve(tuning, vtune0, frequency):
    """The band's curve on a fine grid, moved so that vtune0 gives frequency."""
    grid = np.linspace(tuning.low, tuning.high, CURVE_POINTS)
    volts = np.sort(np.append(grid[np.abs(grid - vtune0) > 1e-6], vtune0))
    shift = frequency - tuning.frequency(vtune0)
    return volts, tuning.frequency(volts) + shift, shift


def settle_run(folder, env, corner, band, vtune, icp_code, cycles, code=None, phase0_s=200e-12, ppm0=0.0):
    """Behavioural oscillator and divider, fitted at the corner, around the transistor detector, pump and filter.

    The loop starts at rest at vtune with CLKDIV phase0_s behind REFCLK and the oscillator ppm0 off
    24 f_ref, and runs for cycles reference edges. The band's tail code is only recorded, since the
    behavioural oscillator has no swing. Returns the phase error and VTUNE at each reference edge, the
    settling over the last JUDGED_CYCLES, the frequency error from their drift and the CPU seconds.
    """
    folder = Path(folder)
    tuning = loop_model.Tuning(corner.band(band))
    volts, freqs, shift = shifted_curve(tuning, vtune, F_TARGET * (1 + ppm0))
    stop = SETTLE_START + (cycles - 0.5) * PERIOD + abs(phase0_s) + SPARE
    deck = settle_deck(env, (volts, freqs), vtune, icp_code, phase0_s, ppm0, corner.divider_delay_s, stop)
    progress(f"settle: band {band} curve moved {shift / 1e6:+.3f} MHz to start at VTUNE {vtune:.4f} V, "
             f"ICP code {icp_code}, {cycles} cycles")
    _, cpu = ngspice.run(deck, folder, "settle")

    data = waveform.read_raw(folder / "settle.raw")
    t = data["time"]
    errors, edges = step_errors(t, data["v(ref)"], data["v(div)"], env.vdd, SETTLE_START - 0.5 * PERIOD, cycles)
    vtunes = values_before(t, data["v(vtune)"], edges)
    result = settling.judge(errors, JUDGED_CYCLES, PERIOD)

    # The model displaces CLKDIV by its own lock offset and the step, so the step it is given is the
    # first error less that offset, and both start from the same error
    lag = plant.lock_offset(corner, icp_code)
    record = {"errors_s": [float(value) for value in errors], "vtunes_v": [float(value) for value in vtunes],
              "settling": result, "freq_error_ppm": result.drift_ppm,
              "phase_error_s": float(np.max(np.abs(errors[-JUDGED_CYCLES:]))), "vtune0": vtune,
              "phase0_s": float(errors[0] - lag), "first_error_s": float(errors[0]), "curve_shift_hz": shift,
              "code": code, "cycles": cycles, "cpu_s": cpu}
    progress(f"settle: first error {errors[0] * 1e12:+.1f} ps, {settling.describe(result)}; {cpu:.1f} CPU-s")
    return record
