"""Whole-loop lock bench"""

import os
import sys
from pathlib import Path

import numpy as np

from snorel import measure, ngspice, waveform

ROOT = Path(__file__).resolve().parents[1]

F_REF = 100e6
N = 24
F_TARGET = N * F_REF
STEP = 1 / (50 * F_TARGET)
LOCK_RUN = 2.5e-6
PHASE_ERROR = 200e-12
FIRST_EDGE_RUN = 40e-9
JUDGED_CYCLES = 20

# oscillator preset runs
SETTLE = 30e-9
WINDOW = 10e-9
MID_BAND = 8
FIRST_CODES = (90, 140)
SWING_TARGET = 0.5
TUNE_OFFSET = 0.15

# static controls, through the output resistance of the logic's drivers
CONTROL_OHMS = 1e3
REF_OHMS = 200.0
REF_EDGE = 50e-12

SAVED = "v(refclk) v(clkdiv) v(xtop.tp) v(xtop.tn) v(vtune) i(vdd)"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def controls(vdd):
    """Static control inputs of the analog top, each a parameter the runs can alter."""
    lines = []
    names = [f"B{index}" for index in range(4)] + [f"D{index}" for index in range(8)]
    names += ["ICP0", "ICP1", "OFS", "FORCE"] + [f"P{index}" for index in range(4)]
    for name in names:
        lines.append(f"V{name} {name.lower()}_drive 0 {{{vdd}*{name.lower()}}}")
        lines.append(f"R{name} {name.lower()}_drive {name.lower()} {CONTROL_OHMS:g}")
    return lines


def settings(band, code, icp=0, force=0, p=8, ofs=0):
    values = dict(zip([f"b{index}" for index in range(4)], bits(band, 4)))
    values |= dict(zip([f"d{index}" for index in range(8)], bits(code, 8)))
    values |= {"icp0": icp & 1, "icp1": icp >> 1, "ofs": ofs, "force": force}
    values |= dict(zip([f"p{index}" for index in range(4)], bits(p, 4)))
    return values


def deck(title, vdd, values, tune_source, ref_delay, kick, tail):
    """A deck of the whole analog top at the corner that signoff gives."""
    lines = [title,
             f".include {ngspice.header()}",
             f".include {ngspice.netlist()}",
             f".include {ROOT / 'spice' / 'snorel.spice'}",
             ".options method=trap klu"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += [".param vtune_set=0.9", f".param ref_delay={ref_delay:.6e}"]

    # supply and reference clock
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vref ref_drive 0 pulse({vdd} 0 {{ref_delay}} {REF_EDGE:g} {REF_EDGE:g} "
              f"{0.5 / F_REF - REF_EDGE:.6e} {1 / F_REF:.6e})",
              f"Rref ref_drive refclk {REF_OHMS:g}"]
    lines += controls(vdd)

    # analog top and its loads
    lines += ["Xtop refclk clkdiv amp_hi ckout ckoutb vtune b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 "
              "icp0 icp1 ofs force p0 p1 p2 p3 vdd 0 snorel",
              "Cout ckout 0 100f",
              "Coutb ckoutb 0 100f",
              "Cdiv clkdiv 0 5f",
              "Camp amp_hi 0 5f"]
    if tune_source:
        lines += ["Vtune tune_drive 0 {vtune_set}", "Rtune tune_drive vtune 10"]
    lines.append(f".ic v(xtop.tp)={vdd + kick:.4f} v(xtop.tn)={vdd - kick:.4f}")
    lines += tail
    lines.append(".end")
    return "\n".join(lines) + "\n"


def alter(values):
    return [f"alterparam {name}={value}" for name, value in values.items()]


def oscillator_runs(folder, vdd, points, tag):
    """Runs the top with VTUNE forced, one run a point, and returns frequency and swing of each."""
    tail = [".control", "set filetype=binary"]
    for index, (values, tune) in enumerate(points):
        tail += alter(values) + [f"alterparam vtune_set={tune:.4f}", "reset",
                                 f"tran {STEP:.4e} {SETTLE + WINDOW:.4e} 0 {STEP:.4e}",
                                 f"write {tag}_{index}.raw v(xtop.tp) v(xtop.tn)"]
    tail += ["quit", ".endc"]
    first = points[0][0]
    _, cpu = ngspice.run(deck(f"oscillator presets {tag}", vdd, first, True, 1.0, 0.2, tail), folder, tag)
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
    """Finds band, tail code and VTUNE for the target as the calibration would."""
    mid = vdd / 2
    code_a, code_b = FIRST_CODES

    # swing at two codes and the local band step, at VMID
    points = [(settings(MID_BAND, code_a), mid), (settings(MID_BAND, code_b), mid),
              (settings(MID_BAND - 1, code_b), mid), (settings(MID_BAND + 1, code_b), mid)]
    first, cpu_first = oscillator_runs(folder, vdd, points, "presets_mid")
    (f_a, swing_a), (f_b, swing_b), (f_low_band, _), (f_high_band, _) = first
    ngspice.progress(f"lock: band {MID_BAND} at VMID runs at {f_b / 1e9:.4f} GHz, "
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

    # VTUNE for the target in the chosen band
    tunes = (mid - TUNE_OFFSET, mid, mid + TUNE_OFFSET)
    second, cpu_second = oscillator_runs(folder, vdd, [(settings(band, code), tune) for tune in tunes], "presets_band")
    frequencies = np.array([frequency for frequency, _ in second])
    if np.any(np.diff(frequencies) <= 0):
        raise ngspice.SimulationError("the frequency does not rise with VTUNE in the chosen band")
    if not frequencies[0] <= F_TARGET <= frequencies[-1]:
        raise ngspice.SimulationError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz between "
                                      f"VTUNE {tunes[0]:.3f} and {tunes[-1]:.3f} V")
    tune = float(np.interp(F_TARGET, frequencies, tunes))
    swing = second[1][1]
    ngspice.progress(f"lock: preset band {band}, tail code {code} (swing {swing:.3f} V), VTUNE {tune:.4f} V")
    return band, code, tune, swing, cpu_first + cpu_second


def lock_deck(vdd, band, code, tune, ref_delay, stop, saved, raw):
    values = settings(band, code)
    tail = [f".save {saved}",
            f".ic v(vtune)={tune:.5f} v(xtop.cpout)={tune:.5f} v(xtop.xlf.z)={tune:.5f}",
            f".tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
            ".control", "set filetype=binary", "run", f"write {raw}", "quit", ".endc"]
    return deck("whole loop lock", vdd, values, False, ref_delay, 0.2, tail)


def judge(t, ref, div, tank, tune, supply_current, vdd):
    """Lock figures over the last reference cycles that have a divided edge after them.

    The phase detector acts on falling edges, so phase is taken between falling edges of REFCLK and
    CLKDIV at the detector's inputs, and frequency from the tank's differential zero crossings.
    """
    ref_edges = measure.crossings(t, ref, vdd / 2, "fall")
    div_edges = measure.crossings(t, div, vdd / 2, "fall")
    tank_edges = measure.crossings(t, tank, 0.0, "rise")

    complete = ref_edges[ref_edges < t[-1] - 0.5 / F_REF]
    if complete.size < JUDGED_CYCLES + 1:
        raise ValueError(f"only {complete.size} whole reference cycles in the run, {JUDGED_CYCLES + 1} needed")
    judged = complete[-(JUDGED_CYCLES + 1):]
    errors = measure.phase_errors(judged, div_edges)
    frequency = measure.frequency(tank_edges, judged[0], judged[-1])
    power = measure.supply_power(t, supply_current, vdd, judged[0], judged[-1])
    return {
        "initial_phase_error_ps": measure.phase_errors(complete[:3], div_edges)[0] * 1e12,
        "freq_error_ppm": measure.freq_error_ppm(frequency, F_TARGET),
        "phase_error_ps": measure.largest_magnitude(errors) * 1e12,
        "power_mw": power * 1e3,
        "final_vtune_v": float(np.mean(tune[(t >= judged[0]) & (t <= judged[-1])])),
    }


def main():
    folder = ngspice.workdir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # presets from short oscillator runs
    band, code, tune, swing, cpu_presets = presets(folder, vdd)

    # first divided-clock edge with the reference held high
    # The phase detector acts on falling edges, so a reference held high leaves it idle.
    _, cpu_edge = ngspice.run(lock_deck(vdd, band, code, tune, 1.0, FIRST_EDGE_RUN, "v(clkdiv) v(refclk)",
                                        "first_edge.raw"), folder, "first_edge")
    data = waveform.read_raw(folder / "first_edge.raw")
    div_edges = measure.crossings(data["time"], data["v(clkdiv)"], vdd / 2, "fall")
    div_edges = div_edges[div_edges > PHASE_ERROR + REF_EDGE]
    if div_edges.size == 0:
        raise ngspice.SimulationError(f"the divider gave no falling edge in the first {FIRST_EDGE_RUN * 1e9:.0f} ns")
    ref_delay = div_edges[0] - PHASE_ERROR - REF_EDGE / 2
    ngspice.progress(f"lock: first divided edge at {div_edges[0] * 1e9:.3f} ns, "
                     f"first reference edge at {(ref_delay + REF_EDGE / 2) * 1e9:.3f} ns")

    # whole loop
    ngspice.progress(f"lock: whole loop for {LOCK_RUN * 1e6:.1f} us")
    _, cpu_lock = ngspice.run(lock_deck(vdd, band, code, tune, ref_delay, LOCK_RUN, SAVED, "lock.raw"), folder, "lock")
    data = waveform.read_raw(folder / "lock.raw")
    figures = judge(data["time"], data["v(refclk)"], data["v(clkdiv)"], data["v(xtop.tp)"] - data["v(xtop.tn)"],
                    data["v(vtune)"], data["i(vdd)"], vdd)

    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_vtune_v = {tune:.4f}")
    print(f"preset_swing_v = {swing:.4f}")
    print(f"initial_phase_error_ps = {figures['initial_phase_error_ps']:.1f}")
    print(f"final_vtune_v = {figures['final_vtune_v']:.4f}")
    print(f"freq_error_ppm = {figures['freq_error_ppm']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_presets_s = {cpu_presets:.1f}")
    print(f"cpu_first_edge_s = {cpu_edge:.1f}")
    print(f"cpu_lock_s = {cpu_lock:.1f}")
    print(f"cpu_total_s = {cpu_presets + cpu_edge + cpu_lock:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
