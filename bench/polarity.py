"""Bench polarity: the sign of the loop's correction on transistors"""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import loop_runs  # noqa: E402
import measure_blocks as mb  # noqa: E402
from snorel import icp, measure, tank  # noqa: E402
from snorel import loop as loop_model  # noqa: E402
from snorel.corner import Corner, RecordError  # noqa: E402
from snorel.ngspice import Clock, SimulationError, progress, workdir  # noqa: E402

RECORDS = HERE / "records"
TARGET_HZ = 2.4e9
PHASES = (200e-12, -200e-12)
CYCLES = 3

# The filter stays held while the tank and the divider start, and again between the two steps
PRE_RUN = 40e-9
RESETTLE = 40e-9
FREQUENCY_WINDOW = 30e-9


def polarity(moves, gain):
    """+1 when every move of VTUNE pulls CLKDIV toward REFCLK, -1 when every move pushes it away, else 0.

    moves maps each phase error (s, positive when CLKDIV lags) to its VTUNE move (V), and gain is the
    sign of the tuning curve's slope. At least one lagging and one leading phase are needed.
    """
    if not moves or not all(isinstance(value, float) and math.isfinite(value) for value in moves.values()):
        raise ValueError(f"the VTUNE moves must be finite numbers, got {moves!r}")
    if not all(isinstance(phase, float) and math.isfinite(phase) and phase != 0 for phase in moves):
        raise ValueError(f"the phase errors must be finite and non-zero, got {list(moves)!r}")
    if min(moves) > 0 or max(moves) < 0:
        raise ValueError(f"one lagging and one leading phase error are needed, got {list(moves)!r}")
    if gain not in (1, -1):
        raise ValueError(f"the tuning gain's sign must be +1 or -1, got {gain!r}")
    signs = {int(np.sign(phase * move * gain)) for phase, move in moves.items()}
    return signs.pop() if len(signs) == 1 else 0


def preset(record):
    """Band that holds 2.4 GHz at the calibration voltage, its tail code, ICP code and the VTUNE for 2.4 GHz."""
    vmid_hz = {band.band: loop_model.frequency(record, band.band, record.vmid) for band in record.bands}
    band = tank.choose_band(vmid_hz, TARGET_HZ)
    tuning = loop_model.Tuning(record.band(band))
    return band, record.band(band).trip_code, icp.code_for_band(record, band), tuning.voltage(TARGET_HZ), tuning


def steps(env, folder, band, code, icp_code, vtune):
    """Hold the filter while the top starts, then release it with REFCLK early and then late by each phase.

    Returns the measured first phase error and the VTUNE move over CYCLES reference cycles of each step,
    and the tank's frequency at the end of the pre-run.
    """
    period = loop_runs.PERIOD
    length = loop_runs.FIRST_EDGE_RUN + PRE_RUN + len(PHASES) * (RESETTLE + (CYCLES + 3) * period) + 5 * period
    top = loop_runs.Top(folder, env, band, code, icp_code, vtune, length, name="polarity")
    moves = {}
    try:
        top.start(top.first_edge(), PRE_RUN)
        data = top.read("pre_run")
        t = data["time"]
        tank_v = data["v(xtop.tp)"] - data["v(xtop.tn)"]
        frequency = loop_runs.tank_frequency(t, tank_v, t[-1] - FREQUENCY_WINDOW, t[-1])
        progress(f"polarity: tank at {frequency / 1e6:.3f} MHz after {PRE_RUN * 1e9:.0f} ns, "
                 f"{measure.freq_error_ppm(frequency, TARGET_HZ):+.0f} ppm, filter held at {vtune:.4f} V")
        top.resume(top.next_pause(data, t[-1]))
        data = top.read("pre_run_pause")

        for index, phase in enumerate(PHASES):
            if index:
                top.set_hold(True)
                falls = top.divided_falls(data)
                top.set_reference(falls[-1] + float(np.mean(np.diff(falls[-6:]))))
                top.resume(top.next_pause(data, data["time"][-1] + RESETTLE))
                data = top.read(f"hold_{index}")
            first, cycle = top.step(data, phase)
            top.resume(first + phase + CYCLES * cycle + loop_runs.AFTER_DIVIDED_EDGE)
            data = top.read(f"step_{index}")
            t = data["time"]
            errors, edges = loop_runs.step_errors(t, data["v(refclk)"], data["v(clkdiv)"], env.vdd,
                                                  first - 0.5 * cycle, CYCLES + 1)
            move = loop_runs.vtune_move(t, data["v(vtune)"], edges, cycles=CYCLES)
            moves[float(errors[0])] = move
            progress(f"polarity: from {errors[0] * 1e12:+.1f} ps VTUNE moved {move * 1e3:+.3f} mV in {CYCLES} "
                     f"cycles, errors " + " ".join(f"{value * 1e12:+.0f}" for value in errors) + " ps")
    finally:
        cpu = top.close()
    return moves, frequency, cpu



def main():
    clock = Clock()
    env = mb.Env.from_environ()
    folder = workdir()
    progress(f"polarity: {env.corner}, VDD {env.vdd:g} V, {env.temp:g} C, runs in {folder}")

    # Preset the codes and VTUNE from the corner's record
    try:
        record = Corner.from_json(RECORDS / f"corner_{env.corner}.json", name=env.corner)
    except RecordError as error:
        progress(f"polarity: {error}")
        return 1
    band, code, icp_code, vtune, tuning = preset(record)
    gain = 1 if tuning.gain(vtune) > 0 else -1
    progress(f"polarity: band {band}, tail code {code}, ICP code {icp_code}, VTUNE {vtune:.4f} V from {record.source}")

    # Step the phase both ways on the whole top
    moves, frequency, cpu = steps(env, folder / "top", band, code, icp_code, vtune)
    sign = polarity(moves, gain)
    progress(f"polarity: correction sign {sign:+d}; {cpu:.1f} CPU-s in ngspice")

    for phase, move in moves.items():
        print(f"vtune_move_mv = {move * 1e3:.6g}")
    print(f"pre_run_ppm = {measure.freq_error_ppm(frequency, TARGET_HZ):.6g}")
    print(f"polarity = {sign}")
    print(f"cpu_total_s = {clock.cpu():.2f}")
    print(f"wall_s = {clock.wall():.2f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        progress(f"polarity failed: {error}")
        sys.exit(1)
