"""Corner benches blocks and loop"""

import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import measure_blocks as mb  # noqa: E402
from snorel import icp, plant, settling, tank  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import BANDS, Band, Corner, Loads  # noqa: E402
from snorel.ngspice import Clock, Once, SimulationError, pool, progress, workdir, workers  # noqa: E402

F_REF = 100e6
TARGET_HZ = 24 * F_REF
SPREAD_CENTRE_HZ = F_REF * (23 + 0.5 * (0.892 + 0.999))
WINDOW_MARGIN = 0.4
TEMPERATURE_ENDS = (-40.0, 125.0)
FIRST_BAND = 8
FIRST_CODES = (95, 125)
CALIBRATION_RUNS = 10
FIRST_STEP = 0.05
EXPECT_MARGIN = 1.03
SEARCH_STEP = 0.015

# settling run of bench loop
SETTLE_STEP = 200e-12
SETTLE_MODEL_CYCLES = 3000

# Benches that import this module take their wall time from its import
STARTED = Clock()

PAIR = "xvco.xcore."
VARACTOR = "xvco.xvar."


class Figures:
    """Figures to print as `name = number`, each name in the order first given, and the errors met."""

    def __init__(self):
        self.values = {}
        self.errors = []

    def add(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name}: {value!r} is not a number")
        if not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not finite")
        self.values.setdefault(name, []).append(float(value))

    def fail(self, part, error):
        self.errors.append(f"{part}: {error}")
        progress(f"{part} failed: {error}")

    def lines(self):
        return [f"{name} = {value:.6g}" for name, values in self.values.items() for value in values]


# Oscillator results

@dataclass
class OscillatorResult:
    """What the oscillator runs of one corner give."""

    vmid: float
    tune_low: float
    tune_high: float
    calibrations: dict = field(default_factory=dict)
    curves: dict = field(default_factory=dict)
    search: dict = field(default_factory=dict)
    stress: list = field(default_factory=list)
    drift: list = field(default_factory=list)
    trip_v: float = 0.0
    states: list = field(default_factory=list)
    kinds: dict = field(default_factory=dict)


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def other_ends(temp):
    """Temperature ends to carry a band to: the opposite end, or both from a middle temperature."""
    if temp <= TEMPERATURE_ENDS[0]:
        return [TEMPERATURE_ENDS[1]]
    if temp >= TEMPERATURE_ENDS[1]:
        return [TEMPERATURE_ENDS[0]]
    return list(TEMPERATURE_ENDS)


def calibration_order(first=FIRST_BAND):
    """Bands in the order they are calibrated: the first, up to band 15, then down to band 0."""
    return [first] + list(range(first + 1, BANDS)) + list(range(first - 1, -1, -1))


def expected_hz(known, band):
    """An upper bound on a band's frequency from the bands run so far, for the time step."""
    if band in known:
        return known[band] * EXPECT_MARGIN
    below = [other for other in known if other > band]
    above = [other for other in known if other < band]
    if above:
        nearest = max(above)
        return known[nearest] * EXPECT_MARGIN
    nearest = min(below)
    return known[nearest] * (1 + SEARCH_STEP * (nearest - band)) * EXPECT_MARGIN


def swing_line(pairs):
    """Slope (V a code) and the code where the swing extrapolates to zero, from (code, swing) pairs."""
    codes = np.array([code for code, _ in pairs], dtype=float)
    swings = np.array([swing for _, swing in pairs], dtype=float)
    if np.unique(codes).size < 2:
        raise ValueError("the swing line needs two codes")
    slope, offset = np.polyfit(codes, swings, 1)
    if slope <= 0:
        raise tank.CalibrationError("the swing does not grow with the tail code")
    return float(slope), float(-offset / slope)


def scaled_estimate(code, swing, intercept, trip_v):
    """Code at which a band reaches trip_v, from its swing at one code and the first band's intercept."""
    if swing <= 0 or code <= intercept:
        raise tank.CalibrationError(f"swing {swing:.4f} V at code {code} gives no estimate")
    return intercept + (code - intercept) * trip_v / swing


def probe_text(calibration):
    """The codes a calibration ran, in order, each with H or L for the comparator's decision."""
    return "runs " + " ".join(f"{code}{'H' if calibration.steps[code] else 'L'}" for code in calibration.probes)


def nearest_bias(errors, band, count=2):
    """Mean prediction error of the calibrated bands nearest a band, 0 before any."""
    if not errors:
        return 0.0
    nearest = sorted(errors, key=lambda other: (abs(other - band), other))[:count]
    return float(np.mean([errors[other] for other in nearest]))


def trip_midpoint(calibration):
    """Swing halfway between the trip code and the code below, where both were run."""
    below = calibration.swings.get(calibration.trip_code - 1)
    if below is None:
        return None
    return 0.5 * (below + calibration.swing)


def stress_records(run, label):
    """(state, device, figures) of the pair, the varactor and the off bank switches in each phase."""
    records = []
    for phase in run.phases:
        state = f"{label}, band {run.band}, code {phase.code}"
        for device, figures in phase.stress.items():
            if device.startswith((PAIR, VARACTOR)) or device in run.off:
                records.append((state, device, figures))
    return records


def group_worst(records):
    """Worst stress of the pair, the varactor and the off switches, each as (volts, state, device, pair)."""
    groups = {"pair": [], "varactor": [], "switch": []}
    for record in records:
        device = record[1]
        key = "pair" if device.startswith(PAIR) else "varactor" if device.startswith(VARACTOR) else "switch"
        groups[key].append(record)
    return {key: tank.worst_stress(group) for key, group in groups.items() if group}


def measure_oscillator(env, folder, times):
    """Calibrate every band, take its tuning curve, band search's states and the drift at the other ends."""
    vdd = env.vdd
    low, high = window(vdd)
    osc = mb.Oscillator(folder, env)
    result = OscillatorResult(osc.vmid, low, high)
    progress(f"blocks: calibration voltage {osc.vmid:.4f} V, window {low:.2f} to {high:.2f} V")
    known_hz = {}
    calibration_cpu = 0.0
    try:
        # First band: predict from two codes, then confirm. The detector's levels have not settled 30 codes
        # below the trip, and their line put it 45 mV high at tt, so the first band aims at the design trip.
        start = osc.cpu()
        code, trip_v, first = mb.predict_first(osc, FIRST_BAND, FIRST_CODES, TARGET_HZ * EXPECT_MARGIN,
                                               aim=mb.DESIGN_TRIP_V)
        known_hz[FIRST_BAND] = first.last.frequency
        progress(f"blocks: band {FIRST_BAND} swings {first.phases[0].swing:.4f} and {first.phases[1].swing:.4f} V "
                 f"at codes {FIRST_CODES}, code {code} predicted for {trip_v:.4f} V")
        calibration = mb.calibrate(osc, FIRST_BAND, code, trip_v, expected_hz(known_hz, FIRST_BAND), CALIBRATION_RUNS,
                                   prior=first, step=FIRST_STEP)
        calibration_cpu += osc.cpu() - start
        result.calibrations[FIRST_BAND] = calibration
        known_hz[FIRST_BAND] = calibration.frequency
        cal8 = calibration.trip_code
        pairs = [(phase.code, phase.swing) for phase in first.phases] + sorted(calibration.swings.items())
        _, intercept = swing_line(pairs)
        midpoints = [trip_midpoint(calibration)]
        progress(f"blocks: band {FIRST_BAND} trips at code {cal8}, swing {calibration.swing:.4f} V, "
                 f"{calibration.frequency / 1e9:.5f} GHz; {probe_text(calibration)}")

        # Band search's states: every other band at VMID with the code that search uses
        for band in range(BANDS):
            if band == FIRST_BAND:
                continue
            code = tank.search_code(cal8, band)
            run = osc.run(band, [code], swing=calibration.swing, expect_hz=expected_hz(known_hz, band))
            known_hz[band] = run.last.frequency
            result.search[band] = run
            result.stress += stress_records(run, "band search")
            progress(f"blocks: band search state, band {band} code {code}: {run.last.frequency / 1e9:.5f} GHz, "
                     f"swing {run.last.swing:.4f} V")
        result.stress += stress_records_for(calibration, "band search")

        # Every other band: predict from its search state, then confirm. A first run at the trip code or the
        # code below takes two runs, so the prediction aims between them.
        errors = {}
        for band in calibration_order()[1:]:
            start = osc.cpu()
            trip_v = float(np.mean([value for value in midpoints if value is not None]))
            search = result.search[band].last
            estimate = scaled_estimate(search.code, search.swing, intercept, trip_v)
            code = tank.check_code(min(max(math.ceil(estimate + nearest_bias(errors, band)), 1), tank.CODE_TOP))
            calibration = mb.calibrate(osc, band, code, trip_v, expected_hz(known_hz, band), CALIBRATION_RUNS,
                                       pairs=[(search.code, search.swing)])
            calibration_cpu += osc.cpu() - start
            result.calibrations[band] = calibration
            known_hz[band] = calibration.frequency
            midpoints.append(trip_midpoint(calibration))
            errors[band] = calibration.trip_code - 1 - estimate
            progress(f"blocks: band {band} trips at code {calibration.trip_code}, swing {calibration.swing:.4f} V, "
                     f"{calibration.frequency / 1e9:.5f} GHz; {probe_text(calibration)}")
        result.trip_v = float(np.mean([value for value in midpoints if value is not None]))
        for band, calibration in result.calibrations.items():
            result.stress += stress_records_for(calibration, "amplitude calibration end")

        # Tuning curves at the trip codes; the VMID point is the calibration's own phase. The bands go in
        # the calibration's order, so that each end band starts from its neighbour's start-up shifts.
        points = mb.tuning_points(osc.vmid, low, high)
        for band in calibration_order():
            calibration = result.calibrations[band]
            freqs, runs = mb.tuning_curve(osc, calibration, points, expected_hz(known_hz, band) * 1.03)
            result.curves[band] = (points, freqs)
            for run in runs:
                result.stress += stress_records(run, f"locked at VTUNE {run.tune:.3f} V")
            progress(f"blocks: band {band} tunes {freqs[0] / 1e9:.5f} to {freqs[-1] / 1e9:.5f} GHz, "
                     f"{freqs[2] / 1e9:.5f} GHz at VMID")

        # Drift reach: the band chosen here, carried to the other temperature ends
        result.drift = drift_reach(osc, env, result, known_hz)
    finally:
        result.states = list(osc.states)
        result.kinds = dict(osc.kinds)
        cpu = osc.close()
    times["cpu_calibration_s"] = calibration_cpu
    times["cpu_oscillator_s"] = cpu - calibration_cpu
    return result


def stress_records_for(calibration, label):
    """Stress of the phase that held a calibration's trip code."""
    state = f"{label}, band {calibration.band}, code {calibration.trip_code}"
    return [(state, device, figures) for device, figures in calibration.phase.stress.items()
            if device.startswith((PAIR, VARACTOR)) or device in calibration.off]


def drift_reach(osc, env, result, known_hz):
    """Margin (mV) to the window of the VTUNE that holds each target at the other temperature ends.

    Each band is carried at its frozen trip code to each other end once, with one more run for each
    target where it sits. Returns a list of (target, band, temperature, VTUNE, margin, drift at VMID in Hz).
    """
    low, high = result.tune_low, result.tune_high
    vmid_hz = {band: curve[1][2] for band, curve in result.curves.items()}
    chosen = {target: tank.choose_band(vmid_hz, target) for target in (TARGET_HZ, SPREAD_CENTRE_HZ)}
    cases = []
    for band in sorted(set(chosen.values())):
        calibration = result.calibrations[band]
        for temp in other_ends(env.temp):
            points = {}

            def measure(vtune):
                run = osc.run(band, [calibration.trip_code], tune=vtune, temp=temp, swing=calibration.swing,
                              expect_hz=known_hz[band] * 1.05)
                points[run.last.vtune] = run.last.frequency
                return run.last.frequency

            middle = [measure(point) for point in (low, result.vmid, high)][1]
            drift = middle - vmid_hz[band]
            for target in [target for target, number in chosen.items() if number == band]:
                vtune = tank.tune_for(target, *curve_of(points))

                # One more run where the target sits takes out the curve's bend there
                if low - 0.1 < vtune < high + 0.1:
                    measure(vtune)
                    vtune = tank.tune_for(target, *curve_of(points))
                margin = tank.window_margin_mv(vtune, low, high)
                cases.append((target, band, temp, vtune, margin, drift))
                progress(f"blocks: {target / 1e9:.4f} GHz in band {band} at {temp:g} C needs VTUNE {vtune:.4f} V, "
                         f"{margin:.1f} mV inside the window; band moved {drift / 1e6:+.2f} MHz at VMID")
    return cases


def curve_of(points):
    """VTUNE and frequency lists, by rising VTUNE, of the points {VTUNE: frequency} run so far.

    The first runs at a new temperature start from the slow nodes of another, so where two points
    disagree on the curve's direction the later run is kept and the earlier one dropped.
    """
    kept = {}
    for volt, frequency in reversed(list(points.items())):
        if all((volt - other) * (frequency - kept[other]) > 0 for other in kept):
            kept[volt] = frequency
        else:
            progress(f"blocks: drift point at {volt:.4f} V ({frequency / 1e9:.5f} GHz) disagrees with a later run, dropped")
    volts = sorted(kept)
    return volts, [kept[volt] for volt in volts]


# Other blocks

def measure_parts(env, folder, times):
    """Pump currents, filter values, the detector's reset pulse and the divider's delay."""
    pump, values, details, cpu_pump = mb.pump_and_filter(folder, env)
    reset, widths, cpu_pfd = mb.pfd_reset(folder, env)
    delay, stages, cpu_divider = mb.divider_delay(folder, env)
    times["cpu_pump_s"] = cpu_pump + cpu_pfd + cpu_divider
    progress("pump: up " + ", ".join(f"{value * 1e6:.1f}" for value in pump.up_a) + " uA, down "
             + ", ".join(f"{value * 1e6:.1f}" for value in pump.down_a) + " uA, offset "
             + ", ".join(f"{value * 1e6:.2f}" for value in details["offsets_a"]) + " uA")
    progress(f"filter: R1 {values.r1 / 1e3:.3f} kOhm, C1 {values.c1 * 1e12:.2f} pF, C2 {values.c2 * 1e12:.2f} pF,"
             f" R3 {values.r3 / 1e3:.3f} kOhm, C3 {values.c3 * 1e12:.3f} pF")
    progress("pump node load, idle pump and wire: " + ", ".join(
        f"code {code} {off * 1e15:.1f}/{on * 1e15:.1f}" for code, (off, on) in enumerate(details["pump_loads_f"]))
        + " fF with OFS off/on")
    progress(f"phase detector: reset pulse {reset * 1e12:.1f} ps (UP {widths['up'] * 1e12:.1f}, "
             f"DN {widths['dn'] * 1e12:.1f} ps)")
    progress(f"divider: delay {delay * 1e12:.1f} ps, stages " + ", ".join(f"{s * 1e12:.0f}" for s in stages) + " ps")
    return pump, values, details, reset, delay


# Corner record

def band_record(number, calibration, curve, search=None):
    """Band entry of the corner record: tuning curve, swing at each code run, and the trip."""
    swings = dict(calibration.swings)
    if search is not None:
        swings.setdefault(search.last.code, search.last.swing)
    codes = sorted(swings)
    tune, freqs = curve
    return Band(band=number, tune_v=[float(value) for value in tune], freq_hz=[float(value) for value in freqs],
                swing_codes=codes, swing_v=[float(swings[code]) for code in codes],
                trip_code=int(calibration.trip_code), cal_swing_v=float(calibration.swing))


def build_record(env, oscillator, pump, values, reset, delay, source, offsets=None, limits=None, loads=None):
    """Corner record of every band. The record holds one offset current, so it takes the one at the pump
    code that the table gives the band holding 2.4 GHz, when the offsets of every code are given."""
    bands = []
    for number in sorted(oscillator.curves):
        bands.append(band_record(number, oscillator.calibrations[number], oscillator.curves[number],
                                 oscillator.search.get(number)))
    corner = Corner(name=env.corner, vdd=env.vdd, temp=env.temp, vmid=oscillator.vmid,
                    tune_low=oscillator.tune_low, tune_high=oscillator.tune_high, trip_v=oscillator.trip_v,
                    pfd_reset_s=reset, divider_delay_s=delay, pump=pump, filter=values, loads=loads, bands=bands,
                    source=source)
    corner.check()
    if offsets is not None:
        vmid_hz = {band: curve[1][2] for band, curve in oscillator.curves.items()}
        code = icp.code_for_band(corner, tank.choose_band(vmid_hz, TARGET_HZ), limits)
        corner.pump.offset_a = float(offsets[code])
    return corner.check()


# Figures of bench blocks

def oscillator_figures(figures, oscillator):
    """Range, overlap and swing, the worst stress and the drift margin."""
    curves = oscillator.curves
    figures.add("fmin_ghz", min(curves[BANDS - 1][1]) / 1e9)
    figures.add("fmax_ghz", max(curves[0][1]) / 1e9)
    for value in tank.overlap_steps(curves, oscillator.vmid):
        figures.add("overlap_steps", value)
    for band in range(BANDS):
        figures.add("swing_v", oscillator.calibrations[band].swing)
    for band in range(BANDS):
        figures.add("trip_code", oscillator.calibrations[band].trip_code)
    figures.add("trip_v", oscillator.trip_v)

    volts, state, device, pair = tank.worst_stress(oscillator.stress)
    figures.add("stress_v", volts)
    progress(f"blocks: worst stress {volts:.3f} V ({pair}) at {device}, {state}")
    for group, (value, where, name, kind) in group_worst(oscillator.stress).items():
        figures.add(f"stress_{group}_v", value)
        progress(f"blocks: worst {group} stress {value:.3f} V ({kind}) at {name}, {where}")
    for kind, (value, where, name, pair) in tank.worst_by_kind(oscillator.stress, oscillator.kinds).items():
        short = kind.removeprefix("sky130_fd_pr__")
        figures.add(f"stress_{short}_v", value)
        progress(f"blocks: worst {short} stress {value:.3f} V ({pair}) at {name}, {where}; "
                 f"limit {tank.KIT_LIMITS_V[kind]} V")

    margins = [case[4] for case in oscillator.drift]
    figures.add("drift_margin_mv", min(margins))


def measure_loads(env, folder, oscillator, details, figures, times):
    """Loads on the pump node and on VTUNE, the latter in the band that holds 2.4 GHz at its VTUNE."""
    band = locked_band(oscillator)
    calibration = oscillator.calibrations[band]
    record = band_record(band, calibration, oscillator.curves[band], oscillator.search.get(band))
    vtune = loop_model.Tuning(record).voltage(TARGET_HZ)
    progress(f"loads: VTUNE stepped {mb.LOAD_STEP_V * 1e3:.0f} mV about {vtune:.4f} V in band {band}, "
             f"code {calibration.trip_code}, tank running")
    load = mb.tune_load(folder, env, oscillator.states, band, calibration.trip_code, vtune, calibration.swing,
                        calibration.frequency * 1.03)
    times["cpu_loads_s"] = load.cpu_s
    progress(f"loads: VTUNE {load.capacitance_f * 1e12:.4f} pF settled ({load.fast_f * 1e12:.4f} pF at once, the "
             f"rest over {load.tau_s * 1e9:.1f} ns, misfit {load.misfit_f * 1e15:.2f} fF rms), pump node "
             f"{details['pump_load_f'] * 1e12:.4f} pF")
    figures.add("pump_load_pf", details["pump_load_f"] * 1e12)
    figures.add("vtune_load_pf", load.capacitance_f * 1e12)
    return Loads(pump_f=details["pump_load_f"], vtune_f=load.capacitance_f)


def model_figures(figures, corner, drift_hz, folder, times):
    """Bandwidth and phase margin in every band, at VMID and at both VTUNE extremes, and the spread."""
    start = time.process_time()
    limits = icp.rtl_limits()
    for band in range(BANDS):
        result = loop_model.band_figures(corner, band, limits=limits)
        figures.add("bw_mhz", result.bandwidth_hz / 1e6)
        figures.add("pm_deg", result.phase_margin_deg)
    for band in range(BANDS):
        try:
            ends = loop_model.extreme_figures(corner, band, drift_hz=drift_hz, limits=limits)
        except loop_model.OutOfRange as error:
            figures.fail(f"band {band} extremes", error)
            continue
        for result in ends:
            figures.add("bw_extreme_mhz", result.bandwidth_hz / 1e6)
            figures.add("pm_extreme_deg", result.phase_margin_deg)
    depth, rate = plant.spread_figures(corner)
    figures.add("spread_ppm", depth)
    figures.add("spread_khz", rate / 1e3)
    times["cpu_model_s"] = time.process_time() - start


def logic_figures(figures, corner_path, folder, times):
    """Lock time of the logic around the model from reset at this corner."""
    sys.path.insert(0, str(HERE / "ctrl"))
    import runner

    start = children_cpu() + time.process_time()
    result = runner.run_startup(corner_path, folder)
    times["cpu_logic_s"] = children_cpu() + time.process_time() - start
    lock_us = result.get("lock_us")
    if not result.get("passed") or lock_us is None:
        raise RuntimeError(f"the start-up case gave no lock time: {result}")
    figures.add("lock_us", lock_us)
    phases = sorted((value, key[len("enter_"):-len("_us")]) for key, value in result.items()
                    if key.startswith("enter_") and key.endswith("_us"))
    progress("blocks: start-up phases from reset, us: " + ", ".join(f"{name} {value:.2f}" for value, name in phases)
             + f"; loop closed {result.get('loop_closed_us')}, 100 ppm {lock_us}, LOCK {result.get('lock_flag_us')}")


def pushing(calibration):
    """Frequency step (Hz) from the code below the trip to the trip code, from the calibration's runs at both,
    which share the band and the calibration voltage."""
    trip, frequencies = calibration.trip_code, calibration.frequencies
    if trip not in frequencies or trip - 1 not in frequencies:
        raise ValueError(f"band {calibration.band}: the calibration has no runs at codes {trip - 1} and {trip}")
    return frequencies[trip] - frequencies[trip - 1]


def tracking_spur_figures(figures, oscillator, corner):
    """Pushing of a tail code in every band, and the sideband that the tracking rule's trials make there at a
    steady temperature (model)."""
    from snorel import track

    steps = [pushing(oscillator.calibrations[band]) for band in range(BANDS)]
    levels = [track.pushing_spur(corner, band, step) for band, step in enumerate(steps)]
    for step in steps:
        figures.add("pushing_khz", step / 1e3)
    for level, _ in levels:
        figures.add("tracking_spur_dbc", level)
    worst = max(range(BANDS), key=lambda band: levels[band][0])
    progress(f"blocks: pushing {min(steps) / 1e3:+.1f} to {max(steps) / 1e3:+.1f} kHz a tail code; tracking trials at "
             f"a steady temperature give at most {levels[worst][0]:.1f} dBc at {levels[worst][1] / 1e3:.0f} kHz, "
             f"band {worst} (model)")


def locked_band(oscillator):
    """The band that band search picks for 2.4 GHz, from the search states and the first band's calibration."""
    def frequency_of(band):
        if band == FIRST_BAND:
            return oscillator.calibrations[band].frequency
        return oscillator.search[band].last.frequency

    band, _ = tank.band_search(frequency_of, TARGET_HZ)
    return band


def noise_point(oscillator):
    """Band, its calibration and the VTUNE that holds 2.4 GHz there, where the noise is measured."""
    band = locked_band(oscillator)
    calibration = oscillator.calibrations[band]
    record = band_record(band, calibration, oscillator.curves[band], oscillator.search.get(band))
    return band, calibration, loop_model.Tuning(record).voltage(TARGET_HZ)


def kicked_twin(env, oscillator, folder):
    """The ISF's kicked run at the noise point, in a session of its own."""
    import oscillator_noise

    band, calibration, vtune = noise_point(oscillator)
    return oscillator_noise.kicked_twin(env, folder / "noise" / "kicked", oscillator.states, band,
                                        calibration.trip_code, vtune, TARGET_HZ, calibration.swing)


def measure_noise(env, oscillator, folder, twin=None):
    """ISF, device noise and sensitivities of the oscillator at the noise point (estimate); twin, when
    given, gives the ISF's kicked run."""
    import oscillator_noise

    band, calibration, vtune = noise_point(oscillator)
    progress(f"noise: band {band} code {calibration.trip_code} at VTUNE {vtune:.4f} V for "
             f"{TARGET_HZ / 1e9:.1f} GHz")
    noise = oscillator_noise.measure(env, folder / "noise", oscillator.states, band, calibration.trip_code, vtune,
                                     TARGET_HZ, calibration.swing, twin)
    noise.to_json(folder / "oscillator_noise.json")
    return noise


def noise_figures(figures, env, oscillator, corner, folder, times, noise):
    """Phase noise of the oscillator by source and its figure of merit, then the loop's jitter (estimates)."""
    import pump_noise
    from snorel import isf, jitter

    band, _, vtune = noise_point(oscillator)
    pn = noise.l_dbc()
    fom = isf.figure_of_merit(pn, noise.f0, noise.power_w)
    progress(f"noise: estimate from the ISF and .noise, L(1 MHz) {pn:.2f} dBc/Hz, core and tail "
             f"{noise.power_w * 1e3:.3f} mW, FoM {fom:.2f} dBc/Hz; "
             + ", ".join(f"{name} {noise.l_dbc(source=name):.1f}" for name in noise.sources))
    figures.add("pn_1mhz_dbc", pn)
    for name in noise.sources:
        figures.add(f"pn_{name}_1mhz_dbc", noise.l_dbc(source=name))
    for name, value in noise.sensitivities.items():
        figures.add(f"k_{name}_mhz_v", value / 1e6)
    gates = -sum(value for name, value in noise.sensitivities.items() if name.startswith("varactor"))
    progress(f"sense: the varactor gates add to {gates / 1e6:.2f} MHz/V against the tuning curve's "
             f"{loop_model.Tuning(corner.band(band)).gain(vtune) / 1e6:.2f} MHz/V at {vtune:.4f} V")
    devices = [name for name in noise.sources if name not in noise.node_sources]
    progress(f"noise: L(1 MHz) {noise.l_dbc(source=devices):.2f} dBc/Hz from the devices, "
             f"{noise.l_dbc(source=noise.node_sources):.2f} dBc/Hz from the bias nodes")
    figures.add("osc_power_mw", noise.power_w * 1e3)
    figures.add("fom_dbc", fom)
    times["cpu_noise_s"] = noise.cpu_s

    # Loop jitter from the oscillator's noise and the pump's
    start = children_cpu() + time.process_time()
    pump = pump_noise.measure(folder / "pump_noise", env, out_v=vtune)
    result = jitter.estimate(corner, band, noise.sphi(), pump,
                             oscillator_sources={name: noise.sphi(source=name) for name in noise.sources})
    values = jitter.figures(result)
    progress("jitter: estimate, " + ", ".join(f"{name} {value:.3f}" for name, value in values.items()))
    for name, value in values.items():
        figures.add(name, value)
    times["cpu_jitter_s"] = children_cpu() + time.process_time() - start


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def attempt(function, *args):
    """(result, None), or (None, error) where the call fails as a bench part may."""
    try:
        return function(*args), None
    except (SimulationError, ValueError, RuntimeError) as error:
        return None, error


def blocks(env, folder):
    """Bench blocks: every block at this corner, the corner record, and the model's figures."""
    clock = Clock()
    figures = Figures()
    times = {}
    oscillator = None

    # pump, filter, phase detector and divider beside the oscillator
    progress(f"blocks: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}, "
             f"up to {workers()} ngspice runs at once")
    (parts, error), (oscillator, oscillator_error) = pool([
        lambda: attempt(measure_parts, env, folder / "parts", times),
        lambda: attempt(measure_oscillator, env, folder / "oscillator", times)])
    if error is not None:
        figures.fail("pump, filter, phase detector and divider", error)
    if oscillator_error is not None:
        figures.fail("oscillator", oscillator_error)
    else:
        try:
            oscillator_figures(figures, oscillator)
        except (SimulationError, ValueError) as error:
            figures.fail("oscillator", error)

    # The oscillator's noise needs no loads, so it runs beside them and the ISF's kicked run
    loads = noise = None
    if oscillator is not None and parts is not None and not figures.errors:
        twin = Once(lambda: kicked_twin(env, oscillator, folder))

        def twin_and_loads():
            try:
                twin.result()
            except (SimulationError, ValueError, RuntimeError):
                pass
            return attempt(measure_loads, env, folder / "loads", oscillator, parts[2], figures, times)

        (loads, error), (noise, noise_error) = pool([twin_and_loads,
                                                     lambda: attempt(measure_noise, env, oscillator, folder, twin.result)])
        if error is not None:
            figures.fail("loads", error)

    if loads is not None and not figures.errors:
        pump, values, details, reset, delay = parts
        try:
            corner = build_record(env, oscillator, pump, values, reset, delay,
                                  f"bench blocks at {env.corner}, cells from {env.netlist.name}",
                                  details["offsets_a"], loads=loads)
            corner.drift_hz = [case[5] for case in oscillator.drift]
            corner.expect(env.corner)
            path = folder / "corner.json"
            corner.to_json(path)
            progress(f"blocks: corner record written to {path}")
            model_figures(figures, corner, corner.drift_hz, folder, times)
        except (ValueError, RuntimeError) as error:
            figures.fail("model", error)
        else:
            try:
                if noise_error is not None:
                    raise noise_error
                noise_figures(figures, env, oscillator, corner, folder, times, noise)
            except (SimulationError, ValueError, RuntimeError) as error:
                figures.fail("oscillator noise and jitter", error)
            try:
                tracking_spur_figures(figures, oscillator, corner)
            except (ValueError, RuntimeError) as error:
                figures.fail("tracking spur", error)
            try:
                logic_figures(figures, path, folder / "logic", times)
            except Exception as error:  # noqa: BLE001 - the cocotb runner raises its own kinds
                figures.fail("logic", error)

    for name in ("cpu_oscillator_s", "cpu_calibration_s", "cpu_pump_s", "cpu_loads_s", "cpu_model_s", "cpu_noise_s",
                 "cpu_jitter_s", "cpu_logic_s"):
        if name in times:
            figures.add(name, times[name])
    add_time(figures, clock)
    return figures


def add_time(figures, clock=None):
    """CPU of the bench and its children, and the bench's wall time, from its clock or from this module's
    import."""
    clock = clock or STARTED
    figures.add("cpu_total_s", clock.cpu())
    figures.add("wall_s", clock.wall())


# Bench loop

def chosen_band(env, folder, times):
    """chosen_calibration in its own oscillator session, and the session's kept states at its end."""
    osc = mb.Oscillator(folder, env)
    try:
        return chosen_calibration(osc, env.vdd) + (list(osc.states),)
    finally:
        times["cpu_oscillator_s"] = osc.close()


def chosen_calibration(osc, vdd):
    """The band that holds 2.4 GHz as calibration finds it, its trip code and tuning curve.

    Band 8 is calibrated first, band search halves the bands at the calibration voltage with its own
    tail codes, and the chosen band is calibrated from its search state. Returns (band, Calibration,
    tuning curve, its search run or None, window).
    """
    low, high = window(vdd)
    code, trip_v, first = mb.predict_first(osc, FIRST_BAND, FIRST_CODES, TARGET_HZ * EXPECT_MARGIN,
                                           aim=mb.DESIGN_TRIP_V)
    known_hz = {FIRST_BAND: first.last.frequency}
    first_band = mb.calibrate(osc, FIRST_BAND, code, trip_v, expected_hz(known_hz, FIRST_BAND),
                              CALIBRATION_RUNS, prior=first, step=FIRST_STEP)
    known_hz[FIRST_BAND] = first_band.frequency
    pairs = [(phase.code, phase.swing) for phase in first.phases] + sorted(first_band.swings.items())
    _, intercept = swing_line(pairs)
    trip_v = trip_midpoint(first_band) or first_band.swing
    progress(f"loop: band {FIRST_BAND} trips at code {first_band.trip_code}, {first_band.frequency / 1e9:.5f} GHz; "
             f"{probe_text(first_band)}")

    searched = {}

    def frequency_of(band):
        if band == FIRST_BAND:
            return first_band.frequency
        run = osc.run(band, [tank.search_code(first_band.trip_code, band)], swing=first_band.swing,
                      expect_hz=expected_hz(known_hz, band))
        searched[band] = run
        known_hz[band] = run.last.frequency
        progress(f"loop: band search, band {band}: {run.last.frequency / 1e9:.5f} GHz")
        return run.last.frequency

    band, _ = tank.band_search(frequency_of, TARGET_HZ)
    if band == FIRST_BAND:
        calibration = first_band
    else:
        search = searched[band].last
        estimate = scaled_estimate(search.code, search.swing, intercept, trip_v)
        code = tank.check_code(min(max(math.ceil(estimate), 1), tank.CODE_TOP))
        calibration = mb.calibrate(osc, band, code, trip_v, expected_hz(known_hz, band), CALIBRATION_RUNS,
                                   pairs=[(search.code, search.swing)])
    progress(f"loop: band {band} holds {TARGET_HZ / 1e9:.1f} GHz, trips at code {calibration.trip_code}, "
             f"swing {calibration.swing:.4f} V; {probe_text(calibration)}")
    points = mb.tuning_points(osc.vmid, low, high)
    freqs, _ = mb.tuning_curve(osc, calibration, points, expected_hz(known_hz, band) * 1.03)
    return band, calibration, (points, freqs), searched.get(band), (low, high)


def loop_runs_module():
    path = HERE / "loop_runs.py"
    if not path.is_file():
        raise RuntimeError("bench/loop_runs.py, with settle_run and ten_cycle_runs, is not in the project")
    import loop_runs
    return loop_runs


def loop_loads(env, folder, states, band, calibration, vtune, pump_load_f, hold=mb.LOAD_HOLD):
    """Loads on the pump node and on VTUNE, the latter by bench blocks' two runs in the chosen band.

    states are the calibration session's, which start the runs' slow nodes where the band's own runs
    left them, and hold is how long the runs go on after the step. Returns (Loads, TuneLoad).
    """
    progress(f"loads: VTUNE stepped {mb.LOAD_STEP_V * 1e3:.0f} mV about {vtune:.4f} V in band {band}, "
             f"code {calibration.trip_code}, tank running")
    load = mb.tune_load(folder, env, states, band, calibration.trip_code, vtune, calibration.swing,
                        calibration.frequency * 1.03, hold=hold)
    progress(f"loads: VTUNE {load.capacitance_f * 1e12:.4f} pF settled ({load.fast_f * 1e12:.4f} pF at once, the "
             f"rest over {load.tau_s * 1e9:.1f} ns, misfit {load.misfit_f * 1e15:.2f} fF rms), pump node "
             f"{pump_load_f * 1e12:.4f} pF; {load.cpu_s:.1f} CPU-s")
    loads = Loads(pump_f=pump_load_f, vtune_f=load.capacitance_f)
    loads.check()
    return loads, load


def settle_length(corner, band, vtune, icp_code):
    """Reference cycles of the settling run from the model's response to its step, and the model's own count."""
    model, _ = plant.step_response(corner, band, vtune, SETTLE_STEP, SETTLE_MODEL_CYCLES, icp_code=icp_code)
    window = loop_runs_module().JUDGED_CYCLES
    cycles = settling.choose_cycles(model, window, 1 / F_REF, settling.MODEL_MARGIN)
    return cycles, settling.settled_count(model, window, 1 / F_REF)


def loop_corner(env, band, calibration, curve, search, parts, loads, source):
    """Corner record of bench loop's own measurements, one band; loads may be None for the runs that need none."""
    pump, values, _, reset, delay = parts
    low, high = window(env.vdd)
    return Corner(name=env.corner, vdd=env.vdd, temp=env.temp, vmid=curve[0][2], tune_low=low, tune_high=high,
                  trip_v=trip_midpoint(calibration) or calibration.swing, pfd_reset_s=reset,
                  divider_delay_s=delay, pump=pump, filter=values, loads=loads,
                  bands=[band_record(band, calibration, curve, search)], source=source).check()


def loop_bench(env, folder):
    """Bench loop: the corner's own measurements, the settling run, the ten-cycle runs and the model."""
    from snorel import agree

    clock = Clock()
    figures = Figures()
    times = {}
    progress(f"loop: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}, "
             f"up to {workers()} ngspice runs at once")
    try:
        # chosen band beside the pump, filter, phase detector and divider
        (band, calibration, curve, search, _, states), parts = pool([
            lambda: chosen_band(env, folder / "oscillator", times),
            lambda: measure_parts(env, folder / "parts", times)])
        details = parts[2]
        vtune = loop_model.Tuning(band_record(band, calibration, curve, search)).voltage(TARGET_HZ)
        source = f"bench loop at {env.corner}, cells from {env.netlist.name}"
        code = icp.code_for_band(loop_corner(env, band, calibration, curve, search, parts, None, source), band)
    except (SimulationError, ValueError) as error:
        figures.fail("blocks of the loop", error)
        add_time(figures, clock)
        return figures

    def loads_and_settling():
        """Loads that the model adds beside C2 and C3, then the settling run, whose length needs them."""
        try:
            loads, load = loop_loads(env, folder / "loads", states, band, calibration, vtune, details["pump_load_f"])
            corner = loop_corner(env, band, calibration, curve, search, parts, loads, source)
            path = folder / "corner.json"
            corner.to_json(path)
            progress(f"loop: corner record written to {path}; ICP code {code}, VTUNE {vtune:.4f} V for "
                     f"{TARGET_HZ / 1e9:.1f} GHz")
        except (SimulationError, ValueError) as error:
            return None, None, None, None, error
        try:
            runs = loop_runs_module()
            cycles, model_cycles = settle_length(corner, band, vtune, code)
            progress(f"loop: the model settles by the criterion in {model_cycles} cycles and by "
                     f"{settling.MODEL_MARGIN:g} of it in {cycles}, so the settling run takes {cycles} cycles")
            settle = runs.settle_run(env=env, folder=folder / "settle", corner=corner, band=band,
                                     code=calibration.trip_code, icp_code=code, vtune=vtune, cycles=cycles,
                                     phase0_s=SETTLE_STEP)
        except (SimulationError, ValueError, RuntimeError, KeyError) as error:
            return loads, load, corner, None, error
        return loads, load, corner, (cycles, model_cycles, settle), None

    def ten_cycles():
        """Ten transistor cycles from each phase error, which need the band's curve and the pump but no loads."""
        try:
            runs = loop_runs_module()
            unloaded = loop_corner(env, band, calibration, curve, search, parts, None, source)
            return runs.ten_cycle_runs(env=env, folder=folder / "cycles", corner=unloaded, band=band,
                                       code=calibration.trip_code, icp_code=code, vtune=vtune), None
        except (SimulationError, ValueError, RuntimeError, KeyError) as error:
            return None, error

    (loads, load, corner, settled, error), (results, cycles_error) = pool([loads_and_settling, ten_cycles])
    if loads is None:
        figures.fail("blocks of the loop", error)
        add_time(figures, clock)
        return figures
    times["cpu_loads_s"] = load.cpu_s
    figures.add("pump_load_pf", loads.pump_f * 1e12)
    figures.add("vtune_load_pf", loads.vtune_f * 1e12)

    try:
        if error is not None:
            raise error

        # the settling run against the model's whole response
        cycles, model_cycles, settle = settled
        figures.add("model_cycles", model_cycles)
        figures.add("settle_cycles", cycles)
        for name, value in settling.figures(settle["settling"]).items():
            figures.add(name, value)
        figures.add("freq_error_ppm", settle["freq_error_ppm"])
        figures.add("phase_error_ps", settle["phase_error_s"] * 1e12)
        errors = np.asarray(settle["errors_s"], dtype=float)
        model_errors, _ = plant.step_response(corner, band, settle["vtune0"], settle["phase0_s"], errors.size,
                                              icp_code=code)
        figures.add("step_error_pct", agree.step_error_pct(errors, model_errors))
        times["cpu_settle_s"] = settle["cpu_s"]
        if not settle["settling"].settled:
            figures.fail("settling run", f"the step has not settled by the end of its {cycles} cycles")

        # ten transistor cycles against the model's VTUNE move
        if cycles_error is not None:
            raise cycles_error
        for result in results:
            for count in result["counts"]:
                figures.add("cycles", count)
            model_move = plant.vtune_move(corner, band, result["vtune0"], result["phase0_s"], cycles=10,
                                          icp_code=code)
            figures.add("correction", result["vtune_move_v"] / model_move)
            progress(f"loop: from {result['phase0_s'] * 1e12:+.0f} ps VTUNE moved {result['vtune_move_v'] * 1e3:+.3f} mV "
                     f"on transistors, {model_move * 1e3:+.3f} mV in the model")
        times["cpu_cycles_s"] = results[0]["cpu_total_s"] if results else 0.0
    except (SimulationError, ValueError, RuntimeError, KeyError) as error:
        figures.fail("loop runs", error)

    for name in ("cpu_oscillator_s", "cpu_pump_s", "cpu_loads_s", "cpu_settle_s", "cpu_cycles_s"):
        if name in times:
            figures.add(name, times[name])
    add_time(figures, clock)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        progress("usage: corner.py blocks|loop")
        return 2
    env = mb.Env.from_environ()
    folder = workdir()
    figures = blocks(env, folder) if argv[1] == "blocks" else loop_bench(env, folder)
    for line in figures.lines():
        print(line, flush=True)
    if figures.errors:
        progress(f"{argv[1]}: {len(figures.errors)} part(s) failed: " + "; ".join(figures.errors))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SimulationError as error:
        progress(f"corner bench failed: {error}")
        sys.exit(1)
