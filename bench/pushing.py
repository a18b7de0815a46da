"""Supply pushing bench"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corner as corner_bench  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import icp, spur, tank  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import BANDS, Corner  # noqa: E402
from snorel.ngspice import SimulationError, progress, workdir  # noqa: E402

TARGET_HZ = corner_bench.TARGET_HZ
SUPPLY_STEP_V = 0.05
RIPPLE_V = 0.01
RIPPLE_HZ = (1e6, 10e6)

# Each point runs again from where its last run left the slow nodes until two runs agree within
# SETTLED_HZ, at most SETTLE_RUNS times. A first run that starts from another band's state can sit 100 kHz
# away, as much as a 50 mV step moves the frequency.
SETTLED_HZ = 10e3
SETTLE_RUNS = 4

# A band whose VMID frequency lies this far from the target or nearer gets a tuning curve, to see whether
# it holds the target inside the window. The widest band at ff tunes about 60 MHz either side of VMID.
REACH_HZ = 100e6


class SupplyOscillator(mb.Oscillator):
    """The blocks bench's oscillator, with the supply moved between runs.

    Each supply keeps its own states and its own operating-point levels of the gate bias, so that a run
    at a moved supply starts its slow nodes where runs at that supply left them. The first run at a new
    supply takes its tail and start-up shifts from the nearest state at the nominal supply.
    """

    def __init__(self, folder, env, name="oscillator"):
        super().__init__(folder, env, name)
        self.nominal = env
        self.supplies = {env.vdd: (self.levels, self.states)}

    def supply(self, vdd, band, code, tune):
        """Set the supply of the runs that follow, the first run's band, code and VTUNE choosing its start."""
        if vdd not in self.supplies:
            self.env = self.nominal
            self.levels, self.states = self.supplies[self.nominal.vdd]
            other = self.nearest_state(band, code, tune, self.nominal.temp)
            self.env = replace(self.nominal, vdd=vdd)
            self.levels, self.states = {}, []
            self._temperature_state(band, code, tune, self.nominal.temp, other)
            self.supplies[vdd] = (self.levels, self.states)
        self.env = replace(self.nominal, vdd=vdd)
        self.levels, self.states = self.supplies[vdd]

    def _controls(self, band, codes, times, tune):
        # The whole deck hangs off one supply source, the logic's levels included
        return [f"alter vdd dc = {self.env.vdd:.6g}"] + super()._controls(band, codes, times, tune)


def pushing_hz_per_v(low_hz, high_hz, step_v=SUPPLY_STEP_V):
    """Pushing (Hz/V) from the frequencies at the supply less and plus step_v."""
    for value, name in ((low_hz, "low_hz"), (high_hz, "high_hz")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive frequency, got {value!r}")
    if not step_v > 0:
        raise ValueError(f"the supply step must be positive, got {step_v!r}")
    return (high_hz - low_hz) / (2 * step_v)


def worst_pushing(values):
    """The band and value of the largest pushing by size, from {band: Hz/V}."""
    if not values:
        raise ValueError("no pushing to choose from")
    band = max(sorted(values), key=lambda number: abs(values[number]))
    return band, values[band]


def band_tune(target, points, freqs, low, high):
    """VTUNE that holds the target in a band, or None where it falls outside the window."""
    volts = tank.tune_for(target, points, freqs)
    return volts if low <= volts <= high else None


def calibrate_all(osc, result):
    """Every band's trip code as bench blocks finds it: band 8 first, band search's states, then the rest
    from their search states, in the calibration's order."""
    known_hz = {}
    first_band = corner_bench.FIRST_BAND
    code, trip_v, first = mb.predict_first(osc, first_band, corner_bench.FIRST_CODES,
                                           TARGET_HZ * corner_bench.EXPECT_MARGIN, aim=mb.DESIGN_TRIP_V)
    known_hz[first_band] = first.last.frequency
    calibration = mb.calibrate(osc, first_band, code, trip_v, corner_bench.expected_hz(known_hz, first_band),
                               corner_bench.CALIBRATION_RUNS, prior=first, step=corner_bench.FIRST_STEP)
    result.calibrations[first_band] = calibration
    known_hz[first_band] = calibration.frequency
    pairs = [(phase.code, phase.swing) for phase in first.phases] + sorted(calibration.swings.items())
    _, intercept = corner_bench.swing_line(pairs)
    midpoints = [corner_bench.trip_midpoint(calibration)]
    progress(f"pushing: band {first_band} trips at code {calibration.trip_code}, "
             f"{calibration.frequency / 1e9:.5f} GHz; {corner_bench.probe_text(calibration)}")

    # Band search's states
    for band in range(BANDS):
        if band == first_band:
            continue
        run = osc.run(band, [tank.search_code(calibration.trip_code, band)], swing=calibration.swing,
                      expect_hz=corner_bench.expected_hz(known_hz, band))
        known_hz[band] = run.last.frequency
        result.search[band] = run

    # The other bands from their search states
    errors = {}
    for band in corner_bench.calibration_order()[1:]:
        trip_v = float(np.mean([value for value in midpoints if value is not None]))
        search = result.search[band].last
        estimate = corner_bench.scaled_estimate(search.code, search.swing, intercept, trip_v)
        code = tank.check_code(min(max(math.ceil(estimate + corner_bench.nearest_bias(errors, band)), 1),
                                   tank.CODE_TOP))
        calibration = mb.calibrate(osc, band, code, trip_v, corner_bench.expected_hz(known_hz, band),
                                   corner_bench.CALIBRATION_RUNS, pairs=[(search.code, search.swing)])
        result.calibrations[band] = calibration
        known_hz[band] = calibration.frequency
        midpoints.append(corner_bench.trip_midpoint(calibration))
        errors[band] = calibration.trip_code - 1 - estimate
        progress(f"pushing: band {band} trips at code {calibration.trip_code}, swing {calibration.swing:.4f} V, "
                 f"{calibration.frequency / 1e9:.5f} GHz; {corner_bench.probe_text(calibration)}")
    result.trip_v = float(np.mean([value for value in midpoints if value is not None]))
    return known_hz


def settled(frequencies, tolerance=SETTLED_HZ):
    """Whether the last two of a point's runs agree within tolerance."""
    return len(frequencies) >= 2 and abs(frequencies[-1] - frequencies[-2]) <= tolerance


def run_at(osc, vdd, band, calibration, vtune, expect_hz, limit=SETTLE_RUNS):
    """Frequencies (Hz) of a band's runs at its trip code and VTUNE with the supply at vdd, each run starting
    where the one before left, until the last two agree or limit runs."""
    frequencies = []
    while len(frequencies) < limit and not settled(frequencies):
        osc.supply(vdd, band, calibration.trip_code, vtune)
        run = osc.run(band, [calibration.trip_code], tune=vtune, swing=calibration.swing, expect_hz=expect_hz)
        frequencies.append(run.last.frequency)
    return frequencies


def step_hz(known_hz, band):
    """Frequency that sets the time step of a band's pushing runs. The trapezoidal rule's frequency error
    at 50 steps a cycle, about 0.13 %, moves with the step, so every run of a band that is compared with
    another must take the same one."""
    return corner_bench.expected_hz(known_hz, band) * 1.05


def measure(env, folder):
    """Calibration, the tuning VTUNE of each band and its frequency at three supplies, in one session."""
    low, high = corner_bench.window(env.vdd)
    middle = 0.5 * (low + high)
    osc = SupplyOscillator(folder, env)
    result = corner_bench.OscillatorResult(osc.vmid, low, high)
    bands = {}
    try:
        known_hz = calibrate_all(osc, result)

        # Tuning curves of the bands near the target, at the nominal supply
        points = mb.tuning_points(osc.vmid, low, high)
        for band in corner_bench.calibration_order():
            calibration = result.calibrations[band]
            vtune = None
            if abs(calibration.frequency - TARGET_HZ) <= REACH_HZ:
                freqs, _ = mb.tuning_curve(osc, calibration, points, corner_bench.expected_hz(known_hz, band) * 1.03)
                result.curves[band] = (points, freqs)
                vtune = band_tune(TARGET_HZ, points, freqs, low, high)
            bands[band] = {"code": calibration.trip_code, "reaches": vtune is not None,
                           "vtune_v": middle if vtune is None else vtune}

        # Each band at the nominal supply and either side of it
        supplies = (env.vdd, env.vdd - SUPPLY_STEP_V, env.vdd + SUPPLY_STEP_V)
        for band in range(BANDS):
            calibration, entry = result.calibrations[band], bands[band]
            expect = step_hz(known_hz, band)
            chains = [run_at(osc, vdd, band, calibration, entry["vtune_v"], expect) for vdd in supplies]
            entry["freq_hz"] = [chain[-1] for chain in chains]
            entry["runs"] = [len(chain) for chain in chains]
            entry["last_change_hz"] = [chain[-1] - chain[-2] for chain in chains]
            entry["pushing_hz_v"] = pushing_hz_per_v(entry["freq_hz"][1], entry["freq_hz"][2])
            progress(f"pushing: band {band} code {calibration.trip_code} at VTUNE {entry['vtune_v']:.4f} V"
                     f"{'' if entry['reaches'] else ' (mid window)'}: "
                     + ", ".join(f"{f / 1e9:.6f} GHz at {vdd:.3f} V" for f, vdd in zip(entry["freq_hz"], supplies))
                     + f"; {entry['pushing_hz_v'] / 1e6:+.2f} MHz/V; runs " + "/".join(map(str, entry["runs"]))
                     + ", last change " + "/".join(f"{change / 1e3:+.1f}" for change in entry["last_change_hz"])
                     + " kHz")

        # Repeat the lower supply in the chosen band, after every other run, to show how far the start matters
        chosen = corner_bench.locked_band(result)
        calibration = result.calibrations[chosen]
        osc.supply(env.vdd, chosen, calibration.trip_code, None)
        if chosen not in result.curves:
            freqs, _ = mb.tuning_curve(osc, calibration, points, known_hz[chosen] * 1.05)
            result.curves[chosen] = (points, freqs)
        repeat = run_at(osc, supplies[1], chosen, calibration, bands[chosen]["vtune_v"], step_hz(known_hz, chosen),
                        limit=1)[0]
        osc.supply(env.vdd, chosen, calibration.trip_code, None)
        states = list(osc.states)
    finally:
        cpu = osc.close()
    return result, bands, chosen, repeat, states, cpu


def loop_record(env, folder, result, chosen, states, times):
    """One-band corner record of the chosen band with the pump, filter and loads measured here."""
    calibration = result.calibrations[chosen]
    pump, values, details, reset, delay = corner_bench.measure_parts(env, folder / "parts", times)
    record = corner_bench.band_record(chosen, calibration, result.curves[chosen], result.search.get(chosen))
    vtune = loop_model.Tuning(record).voltage(TARGET_HZ)
    loads, load = corner_bench.loop_loads(env, folder / "loads", states, chosen, calibration, vtune,
                                          details["pump_load_f"])
    times["cpu_loads_s"] = load.cpu_s
    corner = Corner(name=env.corner, vdd=env.vdd, temp=env.temp, vmid=result.vmid, tune_low=result.tune_low,
                    tune_high=result.tune_high, trip_v=corner_bench.trip_midpoint(calibration) or calibration.swing,
                    pfd_reset_s=reset, divider_delay_s=delay, pump=pump, filter=values, loads=loads, bands=[record],
                    source=f"bench pushing at {env.corner}, cells from {env.netlist.name}").check()
    return corner, vtune


def main():
    env = mb.Env.from_environ()
    folder = workdir()
    figures = corner_bench.Figures()
    times = {}
    progress(f"pushing: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, supply stepped {SUPPLY_STEP_V * 1e3:.0f} mV, "
             f"runs in {folder}")
    try:
        result, bands, chosen, repeat, states, cpu = measure(env, folder / "oscillator")
        times["cpu_oscillator_s"] = cpu
        for band in range(BANDS):
            figures.add("pushing_mhz_v", bands[band]["pushing_hz_v"] / 1e6)
        worst, value = worst_pushing({band: entry["pushing_hz_v"] for band, entry in bands.items()})
        figures.add("pushing_worst_mhz_v", value / 1e6)
        locked = bands[chosen]["pushing_hz_v"]
        figures.add("pushing_locked_mhz_v", locked / 1e6)
        figures.add("locked_band", chosen)
        figures.add("repeat_khz", (repeat - bands[chosen]["freq_hz"][1]) / 1e3)
        changes = [abs(change) for entry in bands.values() for change in entry["last_change_hz"]]
        figures.add("last_change_khz", max(changes) / 1e3)
        unsettled = sum(change > SETTLED_HZ for change in changes)
        if unsettled:
            figures.fail("supply pushing", f"{unsettled} of {len(changes)} points still moved more than "
                                           f"{SETTLED_HZ / 1e3:g} kHz after {SETTLE_RUNS} runs")
        progress(f"pushing: worst {value / 1e6:+.2f} MHz/V in band {worst}; band {chosen} holds "
                 f"{TARGET_HZ / 1e9:.1f} GHz with {locked / 1e6:+.2f} MHz/V; the lower supply run again gives "
                 f"{(repeat - bands[chosen]['freq_hz'][1]) / 1e3:+.1f} kHz")
    except (SimulationError, ValueError, tank.CalibrationError) as error:
        figures.fail("supply pushing", error)
        figures.add("cpu_total_s", corner_bench.total_cpu())
        print("\n".join(figures.lines()), flush=True)
        return 1

    # Ripple spurs through the loop (model), from the chosen band's pushing
    spurs = {}
    try:
        corner, vtune = loop_record(env, folder, result, chosen, states, times)
        code = icp.code_for_band(corner, chosen)
        for ripple_hz in RIPPLE_HZ:
            level, gain = spur.supply_spur(corner, chosen, vtune, locked, RIPPLE_V, ripple_hz, icp_code=code)
            spurs[ripple_hz] = (level, gain)
            figures.add(f"ripple_spur_{ripple_hz / 1e6:.0f}mhz_dbc", level)
            progress(f"pushing: {RIPPLE_V * 1e3:.0f} mV of supply ripple at {ripple_hz / 1e6:g} MHz gives {level:.1f} dBc "
                     f"through an error gain of {gain:.3f} (model, ICP code {code}, VTUNE {vtune:.4f} V)")
    except (SimulationError, ValueError, RuntimeError) as error:
        figures.fail("ripple spur", error)

    summary = {"corner": env.corner, "vdd": env.vdd, "temp": env.temp, "step_v": SUPPLY_STEP_V, "chosen": chosen,
               "bands": {str(band): entry for band, entry in bands.items()},
               "spurs": {f"{hz:g}": {"dbc": level, "error_gain": gain} for hz, (level, gain) in spurs.items()}}
    (folder / "pushing.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, value in times.items():
        figures.add(name, value)
    figures.add("cpu_total_s", corner_bench.total_cpu())
    print("\n".join(figures.lines()), flush=True)
    if figures.errors:
        progress(f"pushing: {len(figures.errors)} part(s) failed: " + "; ".join(figures.errors))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        progress(f"pushing bench failed: {error}")
        sys.exit(1)
