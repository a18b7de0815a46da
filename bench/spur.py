"""Reference spur bench"""

import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corner as corner_bench  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import icp, mash, measure, spur, tank  # noqa: E402
from snorel.ngspice import SimulationError, progress, workdir  # noqa: E402
from snorel.waveform import read_raw  # noqa: E402

F_REF = 100e6
PERIOD = 1 / F_REF
INTEGER_HZ = 24 * F_REF
FRACTION = 0.999
FRACTIONAL_HZ = (16 + mash.CODE_OFFSET + FRACTION) * F_REF

# Oscillator gain from two runs this far either side of the lock point
KVCO_SPAN = 0.05

# Run layout: REFCLK falls at FIRST_FALL and every period after, the first WARM_CYCLES settle the pump,
# and each window starts half a period before a REFCLK fall
FIRST_FALL = 2e-9
WARM_CYCLES = 3
INTEGER_CYCLES = 4
FRACTIONAL_CYCLES = 16
STEP = 10e-12
DIV_LOW = 0.5 * PERIOD

# MASH words start this many cycles after reset, clear of its start-up
MASH_SKIP = 64

# Lock search on the DIV phase
SEARCH_RUNS = 6
CHARGE_TOLERANCE = 0.1e-15

# Harmonics of the reference in the spur, and resampling points a period
HARMONICS = 10
POINTS = 1000


# Oscillator gain

def oscillator_gain(env, folder, times):
    """Band, tail code, ICP code and Kvco at the locked band, as calibration would leave them."""
    osc = mb.Oscillator(folder, env)
    try:
        band, calibration, curve, _, _ = corner_bench.chosen_calibration(osc, env.vdd)
        points, freqs = curve
        vmid_hz = freqs[points.index(osc.vmid)]
        count = math.floor(icp.COUNT_CYCLES * vmid_hz / (icp.COUNT_MODULUS * F_REF))
        code = icp.code_for_count(count, icp.rtl_limits())
        lock = {mode: tank.tune_for(target, points, freqs)
                for mode, target in (("integer", INTEGER_HZ), ("fractional", FRACTIONAL_HZ))}
        progress(f"pump: band {band}, tail code {calibration.trip_code}, count {count} gives ICP code {code}; "
                 f"lock near VTUNE {lock['integer']:.4f} V (integer), {lock['fractional']:.4f} V (fractional)")

        # Two runs around the lock point at the calibrated code
        measured = []
        for offset in (-KVCO_SPAN, KVCO_SPAN):
            run = osc.run(band, [calibration.trip_code], tune=lock["integer"] + offset, swing=calibration.swing,
                          expect_hz=INTEGER_HZ * 1.05)
            measured.append((run.last.vtune, run.last.frequency))
            progress(f"pump: VTUNE {run.last.vtune:.4f} V gives {run.last.frequency / 1e9:.6f} GHz")
        (low_v, low_hz), (high_v, high_hz) = measured
        if high_v - low_v < KVCO_SPAN:
            raise SimulationError(f"the Kvco runs sit at {low_v:.4f} and {high_v:.4f} V, too close")
        kvco = (high_hz - low_hz) / (high_v - low_v)
        if kvco <= 0:
            raise SimulationError(f"the frequency falls with VTUNE ({kvco / 1e6:.1f} MHz/V)")
    finally:
        times["cpu_oscillator_s"] = osc.close()
    return band, calibration.trip_code, code, lock, kvco


# Phase detector, pump and filter deck

def edge_deck(env, cells):
    """PFD, pump and filter of the top, VTUNE loaded by the varactor and coil, clocks from real drivers."""
    vdd = env.vdd
    blocks = [mb.bias_line(cells)] + [mb.connect(cells, mb.instance(cells, "snorel", name), mb.top_net)
                                      for name in ("xpfd", "xcp", "xlf")]

    # The varactor and coil as in the oscillator, so that VTUNE sees its real load
    vco = mb.instance(cells, "snorel", "xvco")
    outer = dict(zip([port.lower() for port in cells["vco"].ports], [mb.top_net(net) for net in vco.nets]))
    for name in ("xvar", "xl"):
        element = mb.instance(cells, "vco", name)
        blocks.append(mb.connect(cells, element, lambda net: outer.get(net.lower(), f"xvco_{net.lower()}")))

    lines = mb.deck_head("Phase detector, pump and filter in lock", env, mb.COIL)
    lines += ["* supply", f"Vdd vdd 0 {vdd:g}", ""]
    lines += ["* blocks, wired as in the top"] + blocks + [""]
    lines += ["* bias currents of the blocks left out"] + mb.stand_ins(mb.nets_of(blocks[1:]), mb.bias_nets(cells))
    lines += ["", "* reference clock through the logic's output resistance",
              f"Vref ref_drive 0 pulse({vdd:g} 0 {FIRST_FALL - mb.REF_EDGE / 2:.6g} {mb.REF_EDGE:g} {mb.REF_EDGE:g} "
              f"{0.5 * PERIOD - mb.REF_EDGE:.6g} {PERIOD:.6g})",
              f"Rref ref_drive refclk {mb.REF_OHMS:g}", ""]
    lines += ["* CLKDIV from the last divider cell's output stage, its edges set by each run"]
    lines += mb.driver_lines(cells, "tspc_div23", "mo", "clkdiv", "div_in", "DRVDIV")
    lines += ["Vdiv div_in 0 pwl(0 0 1 0)", ""]
    lines += ["* pump code, offset and FORCE from the logic"]
    for name in ("ICP0", "ICP1", "OFS", "FORCE"):
        lines += mb.control_source(name, name.lower(), 0.0)

    # The filter starts at the lock point, so that only the pump's own ripple is left to settle
    lines += ["", "* filter starts at the lock point", ".param start_tune=0.8",
              ".ic v(cpout)={start_tune} v(xlf.z)={start_tune} v(vtune)={start_tune}", ""]
    lines += ["* wiring"] + mb.wire_loads(cells, mb.nets_of(blocks) | {"refclk", "clkdiv", "vtune"}) + ["", ".end"]
    return "\n".join(lines) + "\n"


def divider_edges(shifts, vdd):
    """PWL of the CLKDIV driver's input: it rises, so CLKDIV falls, at each REFCLK fall plus its shift."""
    points = ["0", "0"]
    for index, shift in enumerate(shifts):
        fall = FIRST_FALL + index * PERIOD + shift
        for time, level in ((fall - mb.REF_EDGE / 2, 0.0), (fall + mb.REF_EDGE / 2, vdd),
                            (fall + DIV_LOW - mb.REF_EDGE / 2, vdd), (fall + DIV_LOW + mb.REF_EDGE / 2, 0.0)):
            points += [f"{time:.15g}", f"{level:g}"]
    return points


class EdgeBench:
    """One ngspice session of the PFD, pump and filter, run at a DIV phase and pattern."""

    SAVED = ("refclk", "clkdiv", "up", "dn", "cpout", "vtune", "xlf.z", "xcp.dum")

    def __init__(self, env, folder, filter_values):
        self.env = env
        self.folder = Path(folder)
        self.filter = filter_values
        self.session = mb.Session(edge_deck(env, env.cells()), folder, "edges")
        self.session.send(["save " + " ".join(f"v({net})" for net in self.SAVED)])
        self.runs = 0
        self.start_tune = None

    def set_mode(self, code, offset):
        vdd = self.env.vdd
        levels = {"ICP0": code & 1, "ICP1": code >> 1, "OFS": offset, "FORCE": 0}
        self.settings = [mb.Oscillator._pwl(name, [(0, vdd * level)]) for name, level in levels.items()]

    def start_commands(self, start_tune):
        """The filter's start and the mode's controls for the next run.

        The deck is reloaded only when the filter's start moves, because a reset reads the models again
        (1 to 4 CPU-s). Each tran starts from its own operating point at the .ic values either way.
        """
        commands = []
        if start_tune != self.start_tune:
            commands += [f"alterparam start_tune={start_tune:.6g}", "reset"]
            self.start_tune = start_tune
        return commands + self.settings

    def run(self, phase, pattern, start_tune):
        """Waveforms of one run with CLKDIV falling phase plus the pattern's shift after each REFCLK fall."""
        cycles = len(pattern)
        shifts = [phase + shift for shift in pattern]
        stop = FIRST_FALL + (cycles - 0.5) * PERIOD
        self.runs += 1
        raw = self.folder / f"edges_{self.runs:02d}.raw"
        commands = self.start_commands(start_tune)
        commands.append(f"alter @vdiv[pwl] = [ {' '.join(divider_edges(shifts, self.env.vdd))} ]")
        commands += [f"tran {STEP:g} {stop:.9g} 0 {STEP:g}", f"write {raw.name}", "destroy all"]
        self.session.send(commands)
        data = read_raw(raw)
        missing = [net for net in self.SAVED if f"v({net})" not in data]
        if missing:
            raise SimulationError(f"{raw.name}: no vector {', '.join(missing)}")
        raw.unlink()
        return data

    def charge(self, data, time):
        """Charge held by the filter's capacitors at a time."""
        t = data["time"]
        nodes = {net: float(np.interp(time, t, data[f"v({net})"])) for net in ("xlf.z", "cpout", "vtune")}
        return self.filter.c1 * nodes["xlf.z"] + self.filter.c2 * nodes["cpout"] + self.filter.c3 * nodes["vtune"]

    def cycle_charges(self, data, cycles):
        """Net charge into the filter in each measured cycle, from half a period before each REFCLK fall."""
        bounds = [FIRST_FALL + (WARM_CYCLES + index - 0.5) * PERIOD for index in range(cycles - WARM_CYCLES + 1)]
        held = np.array([self.charge(data, bound) for bound in bounds])
        return np.diff(held), bounds[0]

    def close(self):
        return self.session.close()


def find_lock(bench, pattern, first_phase, start_tune, current):
    """The DIV phase at which the mean net charge a cycle is zero: a first step along the pump current,
    then secant steps."""
    tried = []
    phase = first_phase
    for _ in range(SEARCH_RUNS):
        data = bench.run(phase, pattern, start_tune)
        charges, start = bench.cycle_charges(data, len(pattern))
        mean = float(np.mean(charges))
        tried.append((phase, mean))
        progress(f"pump: DIV phase {phase * 1e12:8.2f} ps, net charge {mean * 1e15:+.4f} fC a cycle")
        if abs(mean) < CHARGE_TOLERANCE:
            return phase, data, charges, start
        if len(tried) == 1:
            phase -= mean / current
            continue
        (old_phase, old_mean), (new_phase, new_mean) = tried[-2], tried[-1]
        if new_mean == old_mean:
            raise SimulationError("the net charge does not change with the DIV phase")
        phase = new_phase - new_mean * (new_phase - old_phase) / (new_mean - old_mean)
    raise SimulationError(f"no lock within {SEARCH_RUNS} runs: " + ", ".join(
        f"{p * 1e12:.1f} ps gives {q * 1e15:+.3f} fC" for p, q in tried))


def ripple_figures(data, start, cycles, kvco, vdd):
    """Spur, ripple, lock phase at the detector's inputs and the dummy node's error, over the window."""
    t = data["time"]
    grid, tune = spur.uniform(t, data["v(vtune)"], start, cycles, F_REF, POINTS)
    tune = spur.detrend(tune, cycles)
    amplitudes = spur.harmonics(grid, tune, F_REF, HARMONICS)
    level, harmonic = spur.spur_dbc(grid, tune, kvco, F_REF, HARMONICS)

    # Lead of UP over DN at the detector's inputs, one a cycle
    inside = (t >= start) & (t <= start + cycles * PERIOD)
    ref = measure.crossings(t[inside], data["v(refclk)"][inside], vdd / 2, "fall")
    div = measure.crossings(t[inside], data["v(clkdiv)"][inside], vdd / 2, "fall")
    if ref.size != cycles or div.size != cycles:
        raise SimulationError(f"{ref.size} REFCLK and {div.size} CLKDIV falls in {cycles} cycles")
    leads = div - ref

    # Dummy node against the output while either switch pair is on
    pulses = inside & ((data["v(up)"] > vdd / 2) | (data["v(dn)"] > vdd / 2))
    if not np.any(pulses):
        raise SimulationError("UP and DN never rise in the window")
    dummy = np.abs(data["v(xcp.dum)"][pulses] - data["v(cpout)"][pulses])
    return {"spur_dbc": level, "harmonic": harmonic, "ripple_uv": 1e6 * amplitudes[0],
            "ripple_pp_uv": 1e6 * float(np.ptp(tune)), "leads": leads, "dummy_mv": 1e3 * float(dummy.max())}


def mode_run(bench, mode, code, pump, lock, kvco, figures, times):
    """Lock search and steady ripple in one mode."""
    vdd = bench.env.vdd
    start_cpu = bench.session.cpu()
    if mode == "integer":
        cycles = WARM_CYCLES + INTEGER_CYCLES
        pattern = [0.0] * cycles
        first = 0.0
        bench.set_mode(code, 0)
    else:
        cycles = WARM_CYCLES + FRACTIONAL_CYCLES
        words = mash.sequence(FRACTION, MASH_SKIP + cycles)[MASH_SKIP:]
        moved = np.cumsum([0] + [16 + word - (16 + mash.CODE_OFFSET + FRACTION) for word in words[:-1]])
        pattern = list((moved - np.mean(moved[WARM_CYCLES:])) / FRACTIONAL_HZ)
        first = PERIOD * pump.offset_a / pump.up_a[code] if pump.offset_a > 0 else 0.0
        bench.set_mode(code, 1)
        progress(f"pump: MASH words {words[WARM_CYCLES:]}, CLKDIV moved {np.ptp(pattern) * 1e12:.0f} ps peak to peak")

    current = 0.5 * (pump.up_a[code] + pump.down_a[code])
    phase, data, charges, start = find_lock(bench, pattern, first, lock[mode], current)
    result = ripple_figures(data, start, cycles - WARM_CYCLES, kvco, vdd)
    times[f"cpu_{mode}_s"] = bench.session.cpu() - start_cpu

    progress(f"pump: {mode} mode locks with CLKDIV {phase * 1e12:.1f} ps after REFCLK at the sources, "
             f"UP leads {np.mean(result['leads']) * 1e12:.1f} ps on average at the detector; VTUNE ripple "
             f"{result['ripple_uv']:.2f} uV at 100 MHz, {result['ripple_pp_uv']:.1f} uV peak to peak; worst "
             f"sideband {result['spur_dbc']:.2f} dBc at harmonic {result['harmonic']}; dummy node within "
             f"{result['dummy_mv']:.2f} mV of the output during the pulses")
    figures.add(f"spur_{mode}_dbc", result["spur_dbc"])
    figures.add(f"ripple_{mode}_uv", result["ripple_uv"])
    figures.add(f"ripple_pp_{mode}_uv", result["ripple_pp_uv"])
    figures.add(f"lead_{mode}_ps", float(np.mean(result["leads"])) * 1e12)
    figures.add(f"charge_{mode}_fc", float(np.mean(charges)) * 1e15)
    figures.add(f"dummy_error_{mode}_mv", result["dummy_mv"])

    # Charge of each cycle beyond the lead's share, which the dummy node's error would add
    if mode == "fractional":
        slope, rms = spur.charge_residual(charges, result["leads"])
        progress(f"pump: charge against UP's lead {slope * 1e6:.2f} uA (pump up {pump.up_a[code] * 1e6:.2f} uA), "
                 f"{rms * 1e15:.3f} fC rms left over")
        figures.add("charge_slope_ua", slope * 1e6)
        figures.add("charge_error_fc", rms * 1e15)
    return result


def main():
    env = mb.Env.from_environ()
    folder = workdir()
    figures = corner_bench.Figures()
    times = {}
    progress(f"pump: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}")

    band, trip_code, code, lock, kvco = oscillator_gain(env, folder / "oscillator", times)
    progress(f"pump: Kvco {kvco / 1e6:.2f} MHz/V in band {band}")
    pump, values, details, times["cpu_parts_s"] = mb.pump_and_filter(folder / "parts", env)
    pump.offset_a = details["offsets_a"][code]
    mismatch = 200 * (pump.up_a[code] - pump.down_a[code]) / (pump.up_a[code] + pump.down_a[code])
    progress(f"pump: ICP code {code}, up {pump.up_a[code] * 1e6:.2f} uA, down {pump.down_a[code] * 1e6:.2f} uA "
             f"({mismatch:+.3f} %), offset {pump.offset_a * 1e6:.2f} uA; filter C1 {values.c1 * 1e12:.2f}, "
             f"C2 {values.c2 * 1e12:.2f}, C3 {values.c3 * 1e12:.3f} pF")

    bench = EdgeBench(env, folder / "edges", values)
    try:
        results = {mode: mode_run(bench, mode, code, pump, lock, kvco, figures, times)
                   for mode in ("integer", "fractional")}
    finally:
        bench.close()

    figures.add("spur_dbc", spur.worst(*(result["spur_dbc"] for result in results.values())))
    figures.add("dummy_error_mv", max(result["dummy_mv"] for result in results.values()))
    figures.add("kvco_mhz_per_v", kvco / 1e6)
    figures.add("band", band)
    figures.add("tail_code", trip_code)
    figures.add("icp_code", code)
    figures.add("icp_mismatch_pct", mismatch)
    for name in ("cpu_oscillator_s", "cpu_parts_s", "cpu_integer_s", "cpu_fractional_s"):
        figures.add(name, times[name])
    corner_bench.add_time(figures)
    for line in figures.lines():
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        progress(f"pump bench failed: {error}")
        sys.exit(1)
