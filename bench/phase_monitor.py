"""Phase monitor figures"""

import os
import sys
from pathlib import Path

import numpy as np

from snorel import measure
from snorel.checked import number, series
from snorel.ngspice import progress
from snorel.waveform import read_raw

SHIFT_RUNS = 5
SETTLE_CYCLES = 16
WINDOW = 512

# PHS is read this long before the next rising edge of REF, where the logic's flip-flop takes it
READ_BEFORE = 0.3e-9

# The state is read this long before each rising edge, after the last pulse and before the comparator kicks it
STATE_BEFORE = 0.2e-9

# Cycles and pulses

def cycle_edges(t, ref, vdd):
    """Rising edges of REF, which start the cycles."""
    edges = measure.crossings(t, ref, vdd / 2, "rise")
    if edges.size < 3:
        raise ValueError(f"REF has {edges.size} rising edges, at least 3 needed")
    return edges


def pulse_widths(t, v, vdd, edges):
    """Width of the one pulse of v that starts in each cycle between successive edges.

    A cycle with no pulse, with two, or whose pulse has not ended by the last sample raises ValueError.
    """
    rises = measure.crossings(t, v, vdd / 2, "rise")
    falls = measure.crossings(t, v, vdd / 2, "fall")
    widths = []
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = rises[(rises >= start) & (rises < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle {index} holds {inside.size} pulses, one expected")
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise ValueError(f"the pulse of cycle {index} does not end")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def decisions(t, phs, vdd, edges, delay=READ_BEFORE):
    """Decision taken at each edge but the last, read just before the next edge, as 0 or 1.

    A level more than a tenth of vdd from both rails raises ValueError.
    """
    levels = np.interp(edges[1:] - delay, t, phs)
    between = np.flatnonzero(np.abs(levels - vdd / 2) < 0.4 * vdd)
    if between.size:
        raise ValueError(f"PHS sits at {levels[between[0]]:.3f} V before edge {between[0] + 1}, "
                         "not at a logic level")
    return (levels > vdd / 2).astype(int)


def decision_delays(t, phs, vdd, edges):
    """Times from each edge to the PHS crossing of vdd / 2 that follows it within the cycle, where PHS changes."""
    crossings = np.sort(np.concatenate((measure.crossings(t, phs, vdd / 2, "rise"),
                                        measure.crossings(t, phs, vdd / 2, "fall"))))
    delays = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = crossings[(crossings >= start) & (crossings < stop)]
        if inside.size > 1:
            raise ValueError(f"PHS changes {inside.size} times in the cycle from {start * 1e9:.3f} ns")
        delays.extend(inside - start)
    if not delays:
        raise ValueError("PHS never changes")
    return np.array(delays)


def states(t, a, b, edges, delay=STATE_BEFORE):
    """Integrator state A - B just before each edge."""
    return np.interp(edges - delay, t, a - b)


# Transfer

def density(state, decision):
    """Ones count, density and the density with the integrator's residue, over a window of cycles.

    state holds one value more than decision: state[k] is read before decision k, state[k + 1] after its
    cycle. Each cycle moves the state by u - step * (decision - 1/2), so the ones count plus the state's
    change over the window, in steps, gives the density without the count's quantisation. The step is
    the difference of the mean move after a 0 and after a 1.
    """
    state = series(state, "state", 3)
    decision = np.asarray(decision)
    if decision.ndim != 1 or decision.size != state.size - 1:
        raise ValueError(f"{state.size} states need {state.size - 1} decisions, got {decision.size}")
    if not np.all((decision == 0) | (decision == 1)):
        raise ValueError("decisions must be 0 or 1")
    moves = np.diff(state)
    ones = decision == 1
    if ones.all() or not ones.any():
        raise ValueError(f"all {decision.size} decisions are {int(decision[0])}, so the step cannot be read")
    step = float(np.mean(moves[~ones]) - np.mean(moves[ones]))
    if step <= 0:
        raise ValueError(f"the state moves down after a 0 by {-step:.4g} more than after a 1, "
                         "so the feedback has the wrong sign")
    count = int(ones.sum())
    residue = (state[-1] - state[0]) / step
    return count, count / decision.size, (count + residue) / decision.size, step


def ideal_count(mean_difference, period, cycles):
    """Ones expected over cycles for a mean UP - DN width, saturating at 0 and cycles."""
    share = 0.5 + number(mean_difference, "mean difference") / number(period, "period")
    return cycles * min(max(share, 0.0), 1.0)


def errors(differences, densities, period):
    """Error of each point in s: the difference that its density reports less the one applied."""
    differences = series(differences, "differences", 1)
    densities = series(densities, "densities", 1)
    if differences.size != densities.size:
        raise ValueError(f"{differences.size} differences and {densities.size} densities")
    return (densities - 0.5) * number(period, "period") - differences


def gain_and_offset(differences, densities, period):
    """Slope and intercept in s of the reported difference against the applied one, by least squares."""
    differences = series(differences, "differences", 2)
    densities = series(densities, "densities", 2)
    if differences.size != densities.size:
        raise ValueError(f"{differences.size} differences and {densities.size} densities")
    if np.ptp(differences) == 0:
        raise ValueError("the points need at least two different differences")
    reported = (densities - 0.5) * number(period, "period")
    slope, intercept = np.polyfit(differences, reported, 1)
    return float(slope), float(intercept)


def largest(values):
    """Value of the largest magnitude, with its sign."""
    values = series(values, "values", 1)
    return float(values[np.argmax(np.abs(values))])


# Load on the detector

def edge_shift(t_with, v_with, t_without, v_without, vdd, edge, start):
    """Largest move of the edges of one kind from start on, with the load against without it."""
    first = measure.crossings(t_with, v_with, vdd / 2, edge)
    second = measure.crossings(t_without, v_without, vdd / 2, edge)
    first, second = first[first >= start], second[second >= start]
    if first.size == 0 or first.size != second.size:
        raise ValueError(f"{first.size} {edge} edges with the load and {second.size} without it")
    return largest(first - second)


def charge_per_cycle(t, current, edges):
    """Charge of a current over each cycle between successive edges."""
    t = series(t, "t", 2)
    current = series(current, "current", 2)
    total = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    at = np.interp(edges, t, total)
    return np.diff(at)


def input_capacitance(t, current, v, vdd, start):
    """Mean charge that an input takes while it rises from 10 to 90 % of vdd, over that swing, from start on."""
    t = series(t, "t", 2)
    current = series(current, "current", 2)
    lows = measure.crossings(t, v, 0.1 * vdd, "rise")
    highs = measure.crossings(t, v, 0.9 * vdd, "rise")
    lows = lows[lows >= start]
    if lows.size == 0:
        raise ValueError("the input has no rising edge")
    ends = []
    for low in lows:
        after = highs[highs > low]
        if after.size == 0:
            raise ValueError("a rising edge of the input does not reach 90 % of vdd")
        ends.append(after[0])
    total = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))))
    charges = np.interp(ends, t, total) - np.interp(lows, t, total)
    return float(np.mean(charges)) / (0.8 * vdd)


# Runs

def read(folder, name, vectors):
    data = read_raw(Path(folder) / name)
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    return data


def transfer_run(data, vdd):
    """Figures of one run over its cycles after the settling ones, the last complete cycle left as margin."""
    t = data["time"]
    edges = cycle_edges(t, data["v(ref)"], vdd)
    counted = edges.size - SETTLE_CYCLES - 2
    if counted < 2:
        raise ValueError(f"the run has {edges.size} rising edges of REF, too few to count after {SETTLE_CYCLES}")
    edges = edges[SETTLE_CYCLES:SETTLE_CYCLES + counted + 1]
    difference = pulse_widths(t, data["v(up)"], vdd, edges) - pulse_widths(t, data["v(dn)"], vdd, edges)
    decision = decisions(t, data["v(phs)"], vdd, edges)
    count, share, corrected, step = density(states(t, data["v(xmon.a)"], data["v(xmon.b)"], edges), decision)
    window = (t >= edges[0]) & (t <= edges[-1])
    a, b = data["v(xmon.a)"][window], data["v(xmon.b)"][window]
    return dict(difference=float(np.mean(difference)), cycles=counted, count=count, share=share,
                corrected=corrected, step=step, period=float(np.mean(np.diff(edges))),
                delays=decision_delays(t, data["v(phs)"], vdd, edges), start=float(data["v(phs)"][0]),
                state=(float(np.min(a - b)), float(np.max(a - b))),
                common=(float(np.min(a + b)) / 2, float(np.max(a + b)) / 2), window=window)


def report_transfer(folder, vdd):
    points = []
    for index in range(SHIFT_RUNS):
        name = f"phase_monitor_shift_{index}.raw"
        data = read(folder, name, ("v(ref)", "v(up)", "v(dn)", "v(phs)", "v(xmon.a)", "v(xmon.b)", "i(vmon)",
                                   "v(xmon.xu)", "v(xmon.xd)", "v(xmon.xf)"))
        point = transfer_run(data, vdd)
        window = point.pop("window")
        drains = max(float(np.max(data[vector][window])) for vector in ("v(xmon.xu)", "v(xmon.xd)", "v(xmon.xf)"))
        point["headroom"] = vdd - drains
        point["current"] = -float(np.mean(data["i(vmon)"][window]))
        points.append(point)
        progress(f"phase monitor: run {index}, UP - DN {point['difference'] * 1e12:.1f} ps, {point['count']} ones "
                 f"of {point['cycles']}, density {point['corrected']:.4f} with the residue, "
                 f"step {point['step'] * 1e3:.1f} mV")

    # Judge the transfer
    differences = np.array([point["difference"] for point in points])
    corrected = np.array([point["corrected"] for point in points])
    period = float(np.mean([point["period"] for point in points]))
    point_errors = errors(differences, corrected, period)
    slope, intercept = gain_and_offset(differences, corrected, period)
    counts = [point["count"] - ideal_count(point["difference"], period, point["cycles"]) for point in points]
    for point, error in zip(points, point_errors):
        print(f"difference_ps = {point['difference'] * 1e12:.2f}")
        print(f"point_error_ps = {error * 1e12:.2f}")
    print(f"error_ps = {abs(largest(point_errors)) * 1e12:.2f}")
    print(f"gain_error_pct = {(slope - 1) * 100:.3f}")
    print(f"offset_ps = {intercept * 1e12:.2f}")
    print(f"count_error = {largest(counts):.3f}")

    # Bounds and supply
    print(f"state_low_mv = {min(point['state'][0] for point in points) * 1e3:.1f}")
    print(f"state_high_mv = {max(point['state'][1] for point in points) * 1e3:.1f}")
    print(f"common_low_v = {min(point['common'][0] for point in points):.4f}")
    print(f"common_high_v = {max(point['common'][1] for point in points):.4f}")
    print(f"source_headroom_v = {min(point['headroom'] for point in points):.4f}")
    print(f"supply_ua = {max(point['current'] for point in points) * 1e6:.2f}")
    print(f"phs_earliest_ps = {min(np.min(point['delays']) for point in points) * 1e12:.1f}")
    print(f"phs_delay_ps = {max(np.max(point['delays']) for point in points) * 1e12:.1f}")
    print(f"phs_start_v = {points[0]['start']:.4f}")


def report_window(folder, vdd):
    data = read(folder, "phase_monitor_window.raw", ("v(ref)", "v(up)", "v(dn)", "v(phs)", "v(xmon.a)", "v(xmon.b)"))
    point = transfer_run(data, vdd)
    expected = ideal_count(point["difference"], point["period"], point["cycles"])
    progress(f"phase monitor: window of {point['cycles']} cycles, UP - DN {point['difference'] * 1e12:.1f} ps, "
             f"{point['count']} ones against {expected:.2f}")
    print(f"window_cycles = {point['cycles']}")
    print(f"window_difference_ps = {point['difference'] * 1e12:.2f}")
    print(f"window_count = {point['count']}")
    print(f"window_ideal = {expected:.2f}")
    print(f"window_count_error = {point['count'] - expected:.3f}")


def report_load(folder, vdd):
    linked = read(folder, "phase_monitor_linked.raw", ("v(ref)", "v(up)", "v(dn)", "i(vprobe)", "i(vmup)", "i(vmdn)"))
    opened = read(folder, "phase_monitor_open.raw", ("v(ref)", "v(up)", "v(dn)", "i(vprobe)"))

    # Skip the first two cycles, whose pulses start from the operating point
    linked_edges = cycle_edges(linked["time"], linked["v(ref)"], vdd)[2:]
    opened_edges = cycle_edges(opened["time"], opened["v(ref)"], vdd)[2:]
    if linked_edges.size != opened_edges.size:
        raise ValueError(f"REF has {linked_edges.size} edges with the monitor and {opened_edges.size} without")
    start = linked_edges[0]
    for name in ("up", "dn"):
        for edge in ("rise", "fall"):
            shift = edge_shift(linked["time"], linked[f"v({name})"], opened["time"], opened[f"v({name})"], vdd,
                               edge, start)
            print(f"load_{name}_{edge}_ps = {shift * 1e12:.3f}")
    with_monitor = charge_per_cycle(linked["time"], linked["i(vprobe)"], linked_edges)
    without = charge_per_cycle(opened["time"], opened["i(vprobe)"], opened_edges)
    print(f"load_charge_fc = {largest(with_monitor - without) * 1e15:.4f}")
    print(f"pump_charge_fc = {float(np.mean(without)) * 1e15:.3f}")
    for name in ("up", "dn"):
        capacitance = input_capacitance(linked["time"], linked[f"i(vm{name})"], linked[f"v({name})"], vdd, start)
        print(f"{name}_input_ff = {capacitance * 1e15:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        progress("error: SIGNOFF_DIR or SIGNOFF_VDD is not set; run this after bench/phase_monitor.spice "
                 "through signoff sim or signoff run")
        return 1
    try:
        report_transfer(folder, float(vdd))
        report_window(folder, float(vdd))
        report_load(folder, float(vdd))
    except ValueError as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
