"""Whole-loop lock bench"""

import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import corner as corner_bench  # noqa: E402
import loop_runs as runs  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import agree, icp, measure, ngspice, plant, settling, tank  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import Corner  # noqa: E402

ROOT = HERE.parent

F_REF = runs.F_REF
PERIOD = runs.PERIOD
N = runs.N
F_TARGET = runs.F_TARGET
STEP = runs.STEP
PHASE_ERROR = 200e-12
JUDGED_CYCLES = 20

# The session may run to STOP_ALLOWANCE times the count, for a pump code that changes after the pre-run.
MODEL_CYCLES = 2000
STOP_ALLOWANCE = 1.3

# Two runs this far either side of the target's VTUNE give the curve its local slope there
LOCAL_SPAN = 0.05

# The load on VTUNE settles with a tail of 26 to 30 ns at tt, so 100 ns after the step leaves 4 % of that
# tail, 0.3 % of the load. The fit fails where more than 1 % is left.
LOAD_HOLD = 100e-9

# Bias nodes that move the frequency, and the amplitude detector and comparator, saved beside the loop's nodes
BIAS_NODES = {"vvb": "v(xtop.vvb)", "vf": "v(xtop.xvco.xvar.vf)", "tap": "v(xtop.xvco.xvar.tap)", "vb": "v(xtop.vb)",
              "det": "v(xtop.det)", "amp_hi": "v(amp_hi)"}


def merged_curve(curve, local):
    """The calibration's curve with the local points added, each dict of VTUNE to frequency.

    A curve point nearer than half the span to a local point is dropped, so that two runs close together
    do not set the slope between them.
    """
    tunes, frequencies = curve
    if len(tunes) != len(frequencies) or not np.all(np.isfinite(list(tunes) + list(frequencies)
                                                                 + list(local) + list(local.values()))):
        raise ngspice.SimulationError(f"the curve of {len(tunes)} VTUNE and {len(frequencies)} frequency points, "
                                      f"with {len(local)} local points, is not a finite series of pairs")
    points = {volt: frequency for volt, frequency in zip(tunes, frequencies)
              if all(abs(volt - other) >= 0.5 * LOCAL_SPAN for other in local)}
    points |= local
    volts = sorted(points)
    freqs = [points[volt] for volt in volts]
    if np.any(np.diff(freqs) <= 0):
        raise ngspice.SimulationError("the frequency does not rise with VTUNE in the chosen band: "
                                      + ", ".join(f"{f / 1e9:.5f} GHz at {v:.3f} V" for v, f in zip(volts, freqs)))
    return volts, freqs


def presets(env, folder):
    """Band, tail code and tuning curve as calibration finds them, on the oscillator with its real neighbours.

    Two more runs either side of the VTUNE that holds the target give the model its local gain. Returns
    (band, Calibration, curve, band search run or None, calibration voltage, the session's kept states,
    CPU seconds).
    """
    osc = mb.Oscillator(folder, env)
    try:
        band, calibration, curve, search, _ = corner_bench.chosen_calibration(osc, env.vdd)
        record = corner_bench.band_record(band, calibration, curve, search)
        target = loop_model.Tuning(record).voltage(F_TARGET)
        nominal = [target - LOCAL_SPAN, target + LOCAL_SPAN]
        expect = calibration.frequency * corner_bench.EXPECT_MARGIN * 1.03
        runs = [osc.run(band, [calibration.trip_code], tune=volt, swing=calibration.swing, expect_hz=expect)
                for volt in nominal]
        moved = tank.to_nominal([run.last.vtune for run in runs], [run.last.frequency for run in runs], nominal)
        curve = merged_curve(curve, dict(zip(nominal, moved)))
        states = list(osc.states)
        vmid = osc.vmid
    finally:
        cpu = osc.close()
    ngspice.progress(f"lock: preset band {band}, tail code {calibration.trip_code} (swing {calibration.swing:.3f} V), "
                     "curve " + ", ".join(f"{f / 1e9:.5f} GHz at {v:.3f} V" for v, f in zip(*curve)))
    return band, calibration, curve, search, vmid, states, cpu


def corner_record(env, band, calibration, curve, search, pump, values, loads, vmid, reset, delay, shift=0.0):
    """The corner record of the lock bench's own measurements, one band, its curve moved by shift."""
    tunes, frequencies = curve
    record = corner_bench.band_record(band, calibration, (tunes, [f + shift for f in frequencies]), search)
    low, high = corner_bench.window(env.vdd)
    return Corner(name=env.corner, vdd=env.vdd, temp=env.temp, vmid=vmid, tune_low=low, tune_high=high,
                  trip_v=corner_bench.trip_midpoint(calibration) or calibration.swing, pfd_reset_s=reset,
                  divider_delay_s=delay, pump=pump, filter=values, loads=loads, bands=[record],
                  source=f"bench lock at {env.corner}, presets moved to the settled pre-run").check()


def judge(t, ref, div, tank, tune, supply_current, vdd, start, cycles, window=JUDGED_CYCLES):
    """Phase errors of a step and the lock figures over its judged window, the last window of cycles edges.

    The phase detector acts on falling edges, so phase is taken between falling edges of REFCLK and
    CLKDIV at the detector's inputs from the first reference edge after start, and frequency from the
    tank's differential zero crossings. Returns (errors, Settling, figures).
    """
    errors, edges = runs.step_errors(t, ref, div, vdd, start, cycles)
    if t[-1] < edges[-1] + 0.5 * PERIOD:
        raise ValueError(f"the run ends {(t[-1] - edges[-1]) * 1e9:.2f} ns after its last reference edge, "
                         f"too soon to see that edge's divided edge")
    settled = settling.judge(errors, window, PERIOD)
    judged = edges[-window:]
    tank_edges = measure.crossings(t, tank, 0.0, "rise")
    frequency = measure.frequency(tank_edges, judged[0], judged[-1])
    power = measure.supply_power(t, supply_current, vdd, judged[0], judged[-1])
    figures = {
        "initial_phase_error_ps": errors[0] * 1e12,
        "freq_error_ppm": measure.freq_error_ppm(frequency, F_TARGET),
        "phase_error_ps": measure.largest_magnitude(errors[-window:]) * 1e12,
        "power_mw": power * 1e3,
        "final_vtune_v": float(np.mean(tune[(t >= judged[0]) & (t <= judged[-1])])),
    }
    return errors, settled, figures


def run_length(corner, band, vtune, icp_code):
    """Reference cycles to run after the step, from the model's response to it, and the model's own count.

    The count holds the model settled by the criterion tightened by the model margin, so the judged
    window ends after the model would first pass.
    """
    model, _ = plant.step_response(corner, band, vtune, PHASE_ERROR, MODEL_CYCLES, icp_code=icp_code)
    cycles = settling.choose_cycles(model, JUDGED_CYCLES, PERIOD, settling.MODEL_MARGIN)
    return cycles, settling.settled_count(model, JUDGED_CYCLES, PERIOD)


def model_step(corner, band, vtune, errors, icp_code):
    """The model's phase error at each reference edge for the same step, and step_error_pct.

    The model displaces CLKDIV by its own lock offset and the step, so it is given the run's first
    error less that offset, and both start from the same error.
    """
    errors = np.asarray(errors, dtype=float)
    step = float(errors[0] - plant.lock_offset(corner, icp_code))
    model, _ = plant.step_response(corner, band, vtune, step, errors.size, icp_code=icp_code)
    return model, agree.step_error_pct(errors, model)


def parts(env, folder):
    """Pump currents, filter values, reset pulse and divider delay, for the model, with their CPU seconds."""
    pump, values, details, cpu_pump = mb.pump_and_filter(folder, env)
    reset, _, cpu_pfd = mb.pfd_reset(folder, env)
    delay, _, cpu_divider = mb.divider_delay(folder, env)
    return pump, values, details, reset, delay, cpu_pump + cpu_pfd + cpu_divider


def run_stop(cycles):
    """Stop time of the whole top's run for a count of reference cycles after the step."""
    return (runs.FIRST_EDGE_RUN + runs.PRE_RUN + runs.VTUNE_SETTLE
            + (math.ceil(STOP_ALLOWANCE * cycles) + 4) * N / F_TARGET)


def main():
    clock = ngspice.Clock()
    env = mb.Env.from_environ()
    folder = ngspice.workdir()
    vdd = env.vdd
    times = {}

    # presets as calibration finds them, beside the pump, filter, phase detector and divider
    ngspice.progress(f"lock: {env.corner}, runs in {folder}, up to {ngspice.workers()} ngspice runs at once")
    preset, part = ngspice.pool([lambda: presets(env, folder / "oscillator"), lambda: parts(env, folder / "parts")])
    band, calibration, curve, search, vmid, states, times["cpu_presets_s"] = preset
    pump, values, details, reset, delay, times["cpu_parts_s"] = part

    # The pump code needs no loads, so the whole top starts while they are measured beside it
    tune = loop_model.Tuning(corner_bench.band_record(band, calibration, curve, search)).voltage(F_TARGET)
    icp_code = icp.code_for_band(corner_record(env, band, calibration, curve, search, pump, values, None, vmid,
                                               reset, delay), band)
    loading = ngspice.Beside(lambda: corner_bench.loop_loads(env, folder / "loads", states, band, calibration, tune,
                                                             details["pump_load_f"], hold=LOAD_HOLD))

    # The transient is given the stop of the model's longest count, which moves no time point because the
    # step is bounded by STEP, and the run's own stop is checked at every pause once the count is known.
    top = None
    try:
        top = runs.Top(folder, env, band, calibration.trip_code, icp_code, tune, run_stop(MODEL_CYCLES), name="lock",
                       saved=runs.SAVED + tuple(BIAS_NODES.values()))

        # settle the oscillator with the filter held
        tuning = loop_model.Tuning(corner_record(env, band, calibration, curve, search, pump, values, None, vmid,
                                                 reset, delay).band(band))
        data, settled, held, residual = runs.settle_oscillator(top, tuning, label="lock")
        times["cpu_pre_run_s"] = top.cpu()

        # loads on the pump node and VTUNE, which the model adds beside C2 and C3
        loads, load = loading.result()
        times["cpu_loads_s"] = load.cpu_s
        corner = corner_record(env, band, calibration, curve, search, pump, values, loads, vmid, reset, delay)
        ngspice.progress(f"lock: calibration voltage {vmid:.4f} V, ICP code {icp_code}, pump "
                         f"{pump.up_a[icp_code] * 1e6:.1f}/{pump.down_a[icp_code] * 1e6:.1f} uA, reset "
                         f"{reset * 1e12:.0f} ps, divider delay {delay * 1e12:.0f} ps")

        # Choose the run's length from the model before the step
        cycles, model_cycles = run_length(corner, band, tune, icp_code)
        ngspice.progress(f"lock: the model settles by the criterion in {model_cycles} cycles and by "
                         f"{settling.MODEL_MARGIN:g} of it in {cycles}, so the run takes {cycles} cycles after the step")

        # Move the presets' curve to the settled frequency, and take the pump code from it
        shift = settled - tuning.frequency(held)
        corner = corner_record(env, band, calibration, curve, search, pump, values, loads, vmid, reset, delay, shift)
        chosen = icp.code_for_band(corner, band)
        if chosen != icp_code:
            top.set_icp(chosen)
            icp_code = chosen

            # A new pump code changes the loop, so its length comes from the model again, still before the step
            cycles, model_cycles = run_length(corner, band, top.hold, icp_code)
            ngspice.progress(f"lock: ICP code {icp_code} after the pre-run; the model settles in {model_cycles} "
                             f"cycles, so the run takes {cycles}")
        stop = run_stop(cycles)
        if stop > top.stop_time:
            raise ngspice.SimulationError(f"the run needs {stop * 1e6:.3f} us, past the transient's "
                                          f"{top.stop_time * 1e6:.3f} us")
        top.stop_time = stop
        corner.to_json(folder / "corner.json")
        ngspice.progress(f"lock: presets read {-shift / 1e6:.3f} MHz high; ICP code {icp_code}; corner record "
                         f"in {folder / 'corner.json'}")

        # step the phase
        first, cycle = top.step(data, PHASE_ERROR)
        ngspice.progress(f"lock: filter released, REFCLK falls {PHASE_ERROR * 1e12:.0f} ps ahead of CLKDIV "
                         f"at {first * 1e9:.3f} ns; {cycles} cycles")
        top.resume(first + PHASE_ERROR + (cycles - 1) * cycle + runs.AFTER_DIVIDED_EDGE)
        data = top.read("lock")
    finally:
        loading.close()
        total = top.close() if top is not None else 0.0
    times["cpu_lock_s"] = total - times["cpu_pre_run_s"]

    # lock figures over the judged window
    t = data["time"]
    tank_voltage = data["v(xtop.tp)"] - data["v(xtop.tn)"]
    errors, result, figures = judge(t, data["v(refclk)"], data["v(clkdiv)"], tank_voltage, data["v(vtune)"],
                                    data["i(vdd)"], vdd, first - 0.5 * PERIOD, cycles)

    # the model's response to the same step, over the whole run
    model, error_pct = model_step(corner, band, top.hold, errors, icp_code)
    step = {"generator": "bench/lock.py", "step_s": first, "vtune_v": top.hold, "icp_code": icp_code,
            "cycles": cycles, "window_cycles": JUDGED_CYCLES, "level_s": result.level_s,
            "step_size_s": result.step_s, "settled": result.settled,
            "errors_s": [float(value) for value in errors], "model_errors_s": [float(value) for value in model]}
    grid = np.arange(PERIOD, t[-1], PERIOD)
    step["bias_times_s"] = [float(value) for value in grid]
    for name, vector in BIAS_NODES.items():
        step[f"{name}_v"] = [float(value) for value in runs.values_before(t, data[vector], grid)]
    (folder / "lock_step.json").write_text(json.dumps(step) + "\n")
    ngspice.progress("lock: bias nodes every 0.5 us from 10 ns, less their value at 10 ns (mV): " + "; ".join(
        f"{name} " + " ".join(f"{(value - step[f'{name}_v'][0]) * 1e3:+.3f}" for value in step[f"{name}_v"][::50])
        for name in BIAS_NODES))
    ngspice.progress("lock: phase error every ten cycles, run / model (ps): " + ", ".join(
        f"{run * 1e12:.1f}/{fit * 1e12:.1f}" for run, fit in zip(errors[::10], model[::10])))
    ngspice.progress("lock: " + settling.describe(result))

    print(f"preset_band = {band}")
    print(f"preset_code = {calibration.trip_code}")
    print(f"icp_code = {icp_code}")
    print(f"preset_swing_v = {calibration.swing:.4f}")
    print(f"preset_offset_mhz = {-shift / 1e6:.4f}")
    print(f"pump_load_pf = {loads.pump_f * 1e12:.4f}")
    print(f"vtune_load_pf = {loads.vtune_f * 1e12:.4f}")
    print(f"lock_vtune_v = {top.hold:.5f}")
    print(f"pre_run_error_ppm = {residual:.2f}")
    print(f"model_cycles = {model_cycles}")
    print(f"lock_cycles = {cycles}")
    print(f"initial_phase_error_ps = {figures['initial_phase_error_ps']:.1f}")
    for name, value in settling.figures(result).items():
        print(f"{name} = {value:.4g}")
    print(f"final_vtune_v = {figures['final_vtune_v']:.4f}")
    print(f"freq_error_ppm = {figures['freq_error_ppm']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"step_error_pct = {error_pct:.2f}")
    for name, value in times.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_total_s = {clock.cpu():.1f}")
    print(f"wall_s = {clock.wall():.1f}")
    if not result.settled:
        raise ValueError(f"the step has not settled by the end of its {cycles} cycles")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
