"""Divider sign-off bench"""

import os
import re
import sys

import numpy as np

from snorel import mash
from snorel.measure import count_errors, crossings, cycle_counts
from snorel.ngspice import ROOT, Clock, SimulationError, header, netlist, progress, run, workdir
from snorel.waveform import read_raw

FRACTIONAL_GHZ = 2.46
INTEGER_GHZ = 2.9
STEPS_PER_CYCLE = 50

# Ends of the window for P arrival after the falling edge of CLKDIV, which the logic must meet
EARLIEST_NS = 0.2
LATEST_NS = 2.0

# Delay of the stand-in from CLKDIV to the P pins beyond its launch delay
STAND_IN_NS = 0.15

SETTLE_WORDS = 4
WORDS_PER_FRACTION = 12
INTEGER_CYCLES = 14

# Steps that the MASH sequence must contain, inserted where it lacks them
REQUIRED_STEPS = [(7, 8), (4, 11), (11, 4)]

# Bias outputs that feed the chain: input buffer, first and second CML cell
BIAS_FEEDS = {"IBUF1": "ib", "IDIV1": "idiv1", "IDIV2": "idiv2"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:[ \t]+\S+)*)[ \t]*((?:\n\+.*)*)", re.IGNORECASE | re.MULTILINE)


def fraction_words(fraction):
    """MASH words at one fraction end, with the required steps put in."""
    words = mash.sequence(fraction, WORDS_PER_FRACTION)
    for first, second in REQUIRED_STEPS:
        if not any(pair == (first, second) for pair in zip(words, words[1:])):
            words += [second] if words[-1] == first else [first, second]
    return words


def state_file(words, integer_state):
    """d_state table: the fractional words in turn while mode is low, P = 8 while it is high."""
    lines = []
    for state, word in enumerate(words):
        bits = " ".join("1s" if (word >> bit) & 1 else "0s" for bit in range(4))
        following = min(state + 1, len(words) - 1)
        lines.append(f"{state} {bits} 0 -> {following}")
        lines.append(f"1 -> {integer_state}")
    bits = " ".join("1s" if (mash.INTEGER_CODE >> bit) & 1 else "0s" for bit in range(4))
    lines.append(f"{integer_state} {bits} 0 -> {integer_state}")
    lines.append(f"1 -> {integer_state}")
    return "\n".join(lines) + "\n"


def driver(bit):
    """Two kit inverters, the output stage of the logic, and its wire."""
    return "\n".join([
        f"XPA{bit} e{bit} d{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"XNA{bit} e{bit} d{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        f"XPB{bit} p{bit} e{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"XNB{bit} p{bit} e{bit} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"CW{bit} p{bit} 0 10f",
    ])


def subckt_ports(text, name):
    """Port names of subcircuit name in a netlist's text, continuation lines included."""
    for match in SUBCKT.finditer(text):
        if match[1].lower() == name.lower():
            words = (match[2] + " " + match[3].replace("\n+", " ")).split()
            ports = []
            for word in words:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            return ports
    raise SimulationError(f"the netlist defines no subcircuit {name}; the bench's cell list must hold it")


def bias_lines(ports):
    """Instance of the bias block by port name, with every output the chain does not use loaded.

    A port named I... is a current output. The chain takes IBUF1, IDIV1 and IDIV2, and every other
    one goes into a diode of the size of the CML cells' bias input. VDD and VSS are the supply, PD is
    tied low, and any other port is a voltage output, which nothing in this bench loads.
    """
    names = [port.upper() for port in ports]
    missing = [name for name in BIAS_FEEDS if name not in names]
    if missing:
        raise SimulationError(f"the bias block has no output {', '.join(missing)} for the divider chain")
    nets = []
    diodes = []
    for name in names:
        if name == "VDD":
            nets.append("vdd")
        elif name in ("VSS", "PD"):
            nets.append("0")
        elif name in BIAS_FEEDS:
            nets.append(BIAS_FEEDS[name])
        else:
            nets.append(f"bias_{name.lower()}")
            if name.startswith("I"):
                diodes.append(f"XL{name} bias_{name.lower()} bias_{name.lower()} 0 0 sky130_fd_pr__nfet_01v8 "
                              "w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return [f"XBIAS {' '.join(nets)} bias"] + diodes


def deck(runs, bias_ports):
    """One ngspice session: each run is (name, frequency in Hz, launch delay in s, mode, stop time in s).

    bias_ports are the bias block's ports in the order of its subcircuit.
    """
    first = runs[0]
    lines = [
        "Divider chain with P from the MASH sequence",
        f".include {header()}",
        f".include {netlist()}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        f".param fin={first[1]:.6g} launch={first[2]:.6g} mode={first[3]}",
        "",
        "* Supply",
        "Vdd vdd 0 {vdd}",
        "",
        "* Tank-like input, differential around VDD",
        "Vtp stp 0 sin({vdd} 0.5 {fin} 0 0 0)",
        "Vtn stn 0 sin({vdd} 0.5 {fin} 0 0 180)",
        "Rtp stp tp 300",
        "Rtn stn tn 300",
        "",
        "* Bias block",
        *bias_lines(bias_ports),
        "",
        "XDIV tp tn p0 p1 p2 p3 clkdiv ib idiv1 idiv2 0 vdd 0 divider",
        "",
        "* Clock input of the logic, the CLKDIV load",
        "XCP clkb clkdiv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XCN clkb clkdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "CWC clkdiv 0 10f",
        "",
        "* Stand-in for the P register, clocked on the falling edge of CLKDIV",
        "Vmode mode 0 {mode*vdd}",
        "Vzero zero 0 0",
        "Ain [clkb zero mode] [clkd zerod moded] adc",
        ".model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)",
        "Aword [moded] clkd zerod [b0 b1 b2 b3] word",
        '.model word d_state(clk_delay={launch} reset_delay=1e-12 state_file="words.txt" reset_state=0)',
        "Aout [b0 b1 b2 b3] [d0 d1 d2 d3] dac",
        ".model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)",
    ]
    lines += [driver(bit) for bit in range(4)]
    lines += [
        "",
        ".options method=trap",
        ".save v(tp) v(tn) v(clkdiv) v(p0) v(p1) v(p2) v(p3)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    for index, (name, frequency, launch, mode, stop) in enumerate(runs):
        step = 1 / (frequency * STEPS_PER_CYCLE)
        if index:
            lines += [f"alterparam fin={frequency:.6g}", f"alterparam launch={launch:.6g}",
                      f"alterparam mode={mode}", "reset"]
        lines += [
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"write {name}.raw v(tp) v(tn) v(clkdiv) v(p0) v(p1) v(p2) v(p3)",
            "rusage time",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check(path, words, vdd, frequency):
    """Measure the signals of one run's raw file."""
    vectors = read_raw(path)
    names = ["time", "v(tp)", "v(tn)", "v(clkdiv)"] + [f"v(p{bit})" for bit in range(4)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise SimulationError(f"{path.name}: no vector {', '.join(missing)}")
    bits = [vectors[f"v(p{bit})"] for bit in range(4)]
    return measure_signals(vectors["time"], vectors["v(tp)"] - vectors["v(tn)"], vectors["v(clkdiv)"], bits,
                           words, vdd, frequency, path.name)


def measure_signals(time, tank, clkdiv, bits, words, vdd, frequency, name="signals"):
    """Count each divided cycle against 16 + P of the word launched at its first CLKDIV falling edge.

    The stand-in starts in state 0 and its n-th clock edge, the n-th falling edge of CLKDIV, moves it
    to state n, so the cycle from that edge to the next must hold 16 + words[n] oscillator cycles.
    bits holds P0 to P3. Returns (counts, expected, P arrival times in s), settling cycles left out.
    """
    time, tank, clkdiv, bits = _signals(time, tank, clkdiv, bits, name)
    words = _words(words, name)
    fast = crossings(time, tank, 0.0, "rise")
    falls = crossings(time, clkdiv, vdd / 2, "fall")

    # Require a falling edge for every word, so that a short record is never a pass
    wanted = len(words) - SETTLE_WORDS
    if len(falls) < len(words):
        counted = max(len(falls) - SETTLE_WORDS, 0)
        raise SimulationError(f"{name}: only {counted} divided cycles seen, {wanted} needed")

    # Take the whole cycles whose word is in the list, after the settling words
    cycles = len(words) - 1
    first = SETTLE_WORDS - 1
    counts = cycle_counts(fast, falls[:cycles + 1])[first:]
    expected = np.array([16 + words[cycle + 1] for cycle in range(first, cycles)])

    # Read back each launched word just before the next edge, to catch a stand-in out of step
    arrivals = []
    for cycle in range(first, cycles):
        start, stop = falls[cycle], falls[cycle + 1]
        sample = np.searchsorted(time, stop - 0.2 / frequency)
        seen = sum(int(bit[sample] > vdd / 2) << index for index, bit in enumerate(bits))
        if seen != words[cycle + 1]:
            raise SimulationError(f"{name}: P reads {seen} in cycle {cycle}, the stand-in launched {words[cycle + 1]}")
        window = (time >= start) & (time <= stop)
        for bit in bits:
            for edge in ("rise", "fall"):
                arrivals += list(crossings(time[window], bit[window], vdd / 2, edge) - start)
    return counts, expected, np.array(arrivals)


def _signals(time, tank, clkdiv, bits, name):
    time = _signal(time, "time", None, name)
    tank = _signal(tank, "tank", time.size, name)
    clkdiv = _signal(clkdiv, "CLKDIV", time.size, name)
    if bits is None or len(bits) != 4:
        raise ValueError(f"{name}: P needs 4 bits, got {0 if bits is None else len(bits)}")
    bits = [_signal(bit, f"P{index}", time.size, name) for index, bit in enumerate(bits)]
    return time, tank, clkdiv, bits


def _signal(values, label, size, name):
    if values is None:
        raise ValueError(f"{name}: {label} is missing")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf" or array.ndim != 1:
        raise ValueError(f"{name}: {label} must be a one-dimensional array of real numbers")
    if array.size < 2:
        raise ValueError(f"{name}: {label} holds {array.size} samples, at least 2 are needed")
    if size is not None and array.size != size:
        raise ValueError(f"{name}: {label} holds {array.size} samples but time holds {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: {label} is not finite everywhere")
    return array.astype(float)


def _words(words, name):
    if words is None or len(words) <= SETTLE_WORDS:
        raise ValueError(f"{name}: the word list needs more than the {SETTLE_WORDS} settling words")
    for word in words:
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word <= 15:
            raise ValueError(f"{name}: word {word!r} is not a whole number from 0 to 15")
    return [int(word) for word in words]


def main():
    clock = Clock()
    folder = workdir()
    if "SIGNOFF_VDD" not in os.environ:
        raise SimulationError("SIGNOFF_VDD is not set; run the bench through signoff sim or signoff run")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Build the word list of the fractional runs
    words = [mash.INTEGER_CODE] * SETTLE_WORDS
    for fraction in (0.892, 0.999):
        part = fraction_words(fraction)
        progress(f"fraction {fraction}: {len(part)} words {part}")
        words += part
    words += [mash.INTEGER_CODE] * 2
    (folder / "words.txt").write_text(state_file(words, len(words)))

    # Set stop times from the expected counts, with two spare cycles
    fractional_stop = (sum(16 + word for word in words) + 48) / (FRACTIONAL_GHZ * 1e9)
    integer_words = [mash.INTEGER_CODE] * (SETTLE_WORDS + INTEGER_CYCLES + 2)
    integer_stop = (sum(16 + word for word in integer_words) + 48) / (INTEGER_GHZ * 1e9)
    runs = [
        ("early", FRACTIONAL_GHZ * 1e9, (EARLIEST_NS - STAND_IN_NS) * 1e-9, 0, fractional_stop),
        ("late", FRACTIONAL_GHZ * 1e9, (LATEST_NS - STAND_IN_NS) * 1e-9, 0, fractional_stop),
        ("integer", INTEGER_GHZ * 1e9, (EARLIEST_NS - STAND_IN_NS) * 1e-9, 1, integer_stop),
    ]

    # Read the bias block's ports from the netlist that signoff gives
    ports = subckt_ports(netlist().read_text(), "bias")
    progress(f"bias block ports: {' '.join(ports)}")

    # Simulate the three runs in one session
    progress(f"simulating {len(runs)} runs in {folder}")
    log, cpu = run(deck(runs, ports), folder, "divider")
    elapsed = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("Total analysis time")]
    if len(elapsed) != len(runs):
        raise SimulationError(f"expected {len(runs)} run times in the log, found {len(elapsed)}")

    # Count every run
    errors = 0
    checked = 0
    for (name, frequency, _, mode, _), seconds in zip(runs, elapsed):
        expected_words = integer_words if mode else words
        counts, expected, arrivals = check(folder / f"{name}.raw", expected_words, vdd, frequency)
        wrong = count_errors(counts, expected)
        errors += wrong
        checked += counts.size
        arrival = f", P arrives {arrivals.min() * 1e9:.2f} to {arrivals.max() * 1e9:.2f} ns after CLKDIV falls" if arrivals.size else ""
        progress(f"{name} at {frequency / 1e9:.2f} GHz: {counts.size} cycles, {wrong} wrong{arrival}, "
                 f"about {seconds:.0f} s")
        if wrong:
            bad = np.flatnonzero(counts != expected)
            progress(f"{name}: wrong cycles {bad.tolist()}, counts {counts[bad].tolist()}, expected {expected[bad].tolist()}")
        print(f"{name}_cpu_s = {seconds:.1f}")
        if arrivals.size:
            print(f"{name}_arrival_min_ns = {arrivals.min() * 1e9:.3f}")
            print(f"{name}_arrival_max_ns = {arrivals.max() * 1e9:.3f}")

    print(f"errors = {errors}")
    print(f"checked = {checked}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_total_s = {clock.cpu():.1f}")
    print(f"wall_s = {clock.wall():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        progress(f"divider bench failed: {error}")
        sys.exit(1)
