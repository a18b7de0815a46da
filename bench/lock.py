"""Whole-loop lock bench"""

import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import loop_runs as runs  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import agree, icp, measure, ngspice, plant, settling, waveform  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import Band, Corner  # noqa: E402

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

# oscillator preset runs
SETTLE = 30e-9
WINDOW = 10e-9
MID_BAND = 8
FIRST_CODES = (90, 140)
SWING_TARGET = 0.5
TUNE_OFFSET = 0.15
WINDOW_MARGIN = 0.4


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def controls(vdd):
    """Static control inputs of the analog top, each a parameter the runs can alter."""
    lines = []
    names = [f"B{index}" for index in range(4)] + [f"D{index}" for index in range(8)]
    names += ["ICP0", "ICP1", "OFS", "FORCE"] + [f"P{index}" for index in range(4)]
    for name in names:
        lines.append(f"V{name} {name.lower()}_drive 0 {{{vdd}*{name.lower()}}}")
        lines.append(f"R{name} {name.lower()}_drive {name.lower()} {runs.CONTROL_OHMS:g}")
    return lines


def settings(band, code, icp_code=0, force=0, p=8, ofs=0):
    values = dict(zip([f"b{index}" for index in range(4)], bits(band, 4)))
    values |= dict(zip([f"d{index}" for index in range(8)], bits(code, 8)))
    values |= {"icp0": icp_code & 1, "icp1": icp_code >> 1, "ofs": ofs, "force": force}
    values |= dict(zip([f"p{index}" for index in range(4)], bits(p, 4)))
    return values


def deck(title, vdd, values, tail):
    """A deck of the whole analog top with VTUNE forced, for the oscillator preset runs."""
    lines = [title,
             f".include {ngspice.header()}",
             f".include {ngspice.netlist()}",
             f".include {runs.TOP}",
             ".options method=trap klu"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += [".param vtune_set=0.9"]

    # supply, and the reference held high so that the phase detector is idle
    lines += [f"Vdd vdd 0 {vdd}", f"Vref ref_drive 0 {vdd}", f"Rref ref_drive refclk {runs.REF_OHMS:g}"]
    lines += controls(vdd)

    # analog top and its loads
    lines += ["Xtop refclk clkdiv amp_hi phs ckout ckoutb vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 "
              "icp0 icp1 ofs force p0 p1 p2 p3 vdd 0 snorel",
              "Cout ckout 0 100f",
              "Coutb ckoutb 0 100f",
              "Cdiv clkdiv 0 5f",
              "Camp amp_hi 0 5f",
              "Cphs phs 0 5f",
              "Vtune tune_drive 0 {vtune_set}",
              "Rtune tune_drive vtune 10"]
    lines.append(f".ic v(xtop.tp)={vdd + runs.KICK:.4f} v(xtop.tn)={vdd - runs.KICK:.4f}")
    lines += tail
    lines.append(".end")
    return "\n".join(lines) + "\n"


def alter(values):
    return [f"alterparam {name}={value}" for name, value in values.items()]


def oscillator_runs(folder, vdd, points, tag):
    """Runs the top with VTUNE forced, one run a point, and returns frequency and swing of each."""
    tail = [".control", "set num_threads=1", "set filetype=binary"]
    for index, (values, tune) in enumerate(points):
        tail += alter(values) + [f"alterparam vtune_set={tune:.4f}", "reset",
                                 f"tran {STEP:.4e} {SETTLE + WINDOW:.4e} 0 {STEP:.4e}",
                                 f"write {tag}_{index}.raw v(xtop.tp) v(xtop.tn)"]
    tail += ["quit", ".endc"]
    first = points[0][0]
    _, cpu = ngspice.run(deck(f"oscillator presets {tag}", vdd, first, tail), folder, tag)
    results = []
    for index in range(len(points)):
        data = waveform.read_raw(folder / f"{tag}_{index}.raw")
        t, tp, tn = data["time"], data["v(xtop.tp)"], data["v(xtop.tn)"]
        late = t >= SETTLE
        edges = measure.crossings(t, tp - tn, 0.0, "rise")
        frequency = measure.frequency(edges, SETTLE, SETTLE + WINDOW)
        swing = 0.5 * (tp[late].max() - tp[late].min())
        results.append((frequency, swing))
    return results, cpu


def presets(folder, vdd):
    """Finds band, tail code and the tuning curve around the target as the calibration would.

    These runs are 40 ns long, before the varactor's gate bias has settled, so their frequencies
    read high by about 1 MHz. The curve's slope is kept and its offset is taken from the pre-run.
    """
    mid = vdd / 2
    code_a, code_b = FIRST_CODES

    # swing at two codes and the local band step, at mid-rail
    points = [(settings(MID_BAND, code_a), mid), (settings(MID_BAND, code_b), mid),
              (settings(MID_BAND - 1, code_b), mid), (settings(MID_BAND + 1, code_b), mid)]
    first, cpu_first = oscillator_runs(folder, vdd, points, "presets_mid")
    (f_a, swing_a), (f_b, swing_b), (f_low_band, _), (f_high_band, _) = first
    ngspice.progress(f"lock: band {MID_BAND} at mid-rail runs at {f_b / 1e9:.4f} GHz, "
                     f"swing {swing_a:.3f} V at code {code_a} and {swing_b:.3f} V at code {code_b}")
    band_step = 0.5 * (f_low_band - f_high_band)
    if band_step <= 0:
        raise ngspice.SimulationError("the band step is not positive: a higher band code must lower the frequency")
    band = int(np.clip(MID_BAND + round((f_b - F_TARGET) / band_step), 0, 15))

    # tail code for the swing target, by a line through the two codes
    slope = (swing_b - swing_a) / (code_b - code_a)
    if slope <= 0:
        raise ngspice.SimulationError("the swing does not grow with the tail code")
    code = int(np.clip(round(code_b + (SWING_TARGET - swing_b) / slope), 1, 255))

    # tuning curve of the chosen band around the target
    tunes = (mid - TUNE_OFFSET, mid, mid + TUNE_OFFSET)
    second, cpu_second = oscillator_runs(folder, vdd, [(settings(band, code), tune) for tune in tunes], "presets_band")
    frequencies = [frequency for frequency, _ in second]
    if np.any(np.diff(frequencies) <= 0):
        raise ngspice.SimulationError("the frequency does not rise with VTUNE in the chosen band")
    if not frequencies[0] <= F_TARGET <= frequencies[-1]:
        raise ngspice.SimulationError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz between "
                                      f"VTUNE {tunes[0]:.3f} and {tunes[-1]:.3f} V")
    swing = second[1][1]
    ngspice.progress(f"lock: preset band {band}, tail code {code} (swing {swing:.3f} V), curve "
                     + ", ".join(f"{f / 1e9:.5f} GHz at {v:.3f} V" for v, f in zip(tunes, frequencies)))
    return band, code, (list(tunes), frequencies), float(swing), cpu_first + cpu_second


def corner_record(env, band, code, curve, swing, pump, values, vmid, reset, delay, shift=0.0):
    """The corner record of the lock bench's own measurements, one band, its curve moved by shift."""
    tunes, frequencies = curve
    record = Band(band=band, tune_v=[float(v) for v in tunes], freq_hz=[float(f) + shift for f in frequencies],
                  swing_codes=[code], swing_v=[swing], trip_code=code, cal_swing_v=swing)
    return Corner(name=env.corner, vdd=env.vdd, temp=env.temp, vmid=vmid, tune_low=WINDOW_MARGIN,
                  tune_high=env.vdd - WINDOW_MARGIN, trip_v=SWING_TARGET, pfd_reset_s=reset,
                  divider_delay_s=delay, pump=pump, filter=values, bands=[record],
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


def main():
    env = mb.Env.from_environ()
    folder = ngspice.workdir()
    vdd = env.vdd
    times = {}

    # presets from short oscillator runs
    band, code, curve, swing, times["cpu_presets_s"] = presets(folder, vdd)

    # pump currents, filter values, reset pulse and divider delay, for the model
    pump, values, details, cpu_pump = mb.pump_and_filter(folder, env)
    reset, _, cpu_pfd = mb.pfd_reset(folder, env)
    delay, _, cpu_divider = mb.divider_delay(folder, env)
    times["cpu_parts_s"] = cpu_pump + cpu_pfd + cpu_divider
    vmid = details["vmid"]
    corner = corner_record(env, band, code, curve, swing, pump, values, vmid, reset, delay)
    tuning = loop_model.Tuning(corner.band(band))
    icp_code = icp.code_for_band(corner, band)
    tune = tuning.voltage(F_TARGET)
    ngspice.progress(f"lock: calibration voltage {vmid:.4f} V, ICP code {icp_code}, pump "
                     f"{pump.up_a[icp_code] * 1e6:.1f}/{pump.down_a[icp_code] * 1e6:.1f} uA, reset "
                     f"{reset * 1e12:.0f} ps, divider delay {delay * 1e12:.0f} ps")

    # Choose the run's length from the model before the whole top starts
    cycles, model_cycles = run_length(corner, band, tune, icp_code)
    ngspice.progress(f"lock: the model settles by the criterion in {model_cycles} cycles and by "
                     f"{settling.MODEL_MARGIN:g} of it in {cycles}, so the run takes {cycles} cycles after the step")

    # settle the oscillator with the filter held, then step the phase
    period = N / F_TARGET
    stop = (runs.FIRST_EDGE_RUN + runs.PRE_RUN + runs.VTUNE_SETTLE
            + (math.ceil(STOP_ALLOWANCE * cycles) + 4) * period)
    top = runs.Top(folder, env, band, code, icp_code, tune, stop, name="lock")
    try:
        data, settled, held, residual = runs.settle_oscillator(top, tuning, label="lock")
        times["cpu_pre_run_s"] = top.cpu()

        # Move the presets' curve to the settled frequency, and take the pump code from it
        shift = settled - tuning.frequency(held)
        corner = corner_record(env, band, code, curve, swing, pump, values, vmid, reset, delay, shift)
        chosen = icp.code_for_band(corner, band)
        if chosen != icp_code:
            top.set_icp(chosen)
            icp_code = chosen

            # A new pump code changes the loop, so its length comes from the model again, still before the step
            cycles, model_cycles = run_length(corner, band, top.hold, icp_code)
            ngspice.progress(f"lock: ICP code {icp_code} after the pre-run; the model settles in {model_cycles} "
                             f"cycles, so the run takes {cycles}")
        corner.to_json(folder / "corner.json")
        ngspice.progress(f"lock: presets read {-shift / 1e6:.3f} MHz high; ICP code {icp_code}; corner record "
                         f"in {folder / 'corner.json'}")

        first, cycle = top.step(data, PHASE_ERROR)
        ngspice.progress(f"lock: filter released, REFCLK falls {PHASE_ERROR * 1e12:.0f} ps ahead of CLKDIV "
                         f"at {first * 1e9:.3f} ns; {cycles} cycles")
        top.resume(first + PHASE_ERROR + (cycles - 1) * cycle + runs.AFTER_DIVIDED_EDGE)
        data = top.read("lock")
    finally:
        total = top.close()
    times["cpu_lock_s"] = total - times["cpu_pre_run_s"]

    # lock figures over the judged window
    t = data["time"]
    tank = data["v(xtop.tp)"] - data["v(xtop.tn)"]
    errors, result, figures = judge(t, data["v(refclk)"], data["v(clkdiv)"], tank, data["v(vtune)"], data["i(vdd)"],
                                    vdd, first - 0.5 * PERIOD, cycles)

    # the model's response to the same step, over the whole run
    model, error_pct = model_step(corner, band, top.hold, errors, icp_code)
    step = {"generator": "bench/lock.py", "step_s": first, "vtune_v": top.hold, "icp_code": icp_code,
            "cycles": cycles, "window_cycles": JUDGED_CYCLES, "level_s": result.level_s,
            "step_size_s": result.step_s, "settled": result.settled,
            "model_errors_s": [float(value) for value in model]}
    (folder / "lock_step.json").write_text(json.dumps(step) + "\n")
    ngspice.progress("lock: phase error every ten cycles, run / model (ps): " + ", ".join(
        f"{run * 1e12:.1f}/{fit * 1e12:.1f}" for run, fit in zip(errors[::10], model[::10])))
    ngspice.progress("lock: " + settling.describe(result))

    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"icp_code = {icp_code}")
    print(f"preset_swing_v = {swing:.4f}")
    print(f"preset_offset_mhz = {-shift / 1e6:.4f}")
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
    print(f"cpu_total_s = {sum(times.values()):.1f}")
    if not result.settled:
        raise ValueError(f"the step has not settled by the end of its {cycles} cycles")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
