"""Loop filter sizing"""

import numpy as np
from scipy.optimize import brentq

from snorel.checked import positive as _positive

F_REF = 100e6


class Filter:
    """Third-order passive filter: C1 with R1 and C2 at the pump node, then R3 and C3.

    pump_load and vtune_load are the capacitances that the pump, the oscillator and the wiring add at
    the pump node and at VTUNE. They sit beside C2 and C3, and without R3 both load the one node.
    """

    def __init__(self, r1, c1, c2, r3=0.0, c3=0.0, pump_load=0.0, vtune_load=0.0):
        self.r1 = _positive(r1, "r1")
        self.c1 = _positive(c1, "c1")
        self.c2 = _positive(c2, "c2", allow_zero=True)
        self.r3 = _positive(r3, "r3", allow_zero=True)
        self.c3 = _positive(c3, "c3", allow_zero=True)
        self.pump_load = _positive(pump_load, "pump_load", allow_zero=True)
        self.vtune_load = _positive(vtune_load, "vtune_load", allow_zero=True)
        if (self.r3 == 0) != (self.c3 == 0):
            raise ValueError("r3 and c3 must both be given, or both be zero")

    @property
    def pump_node(self):
        """Whole capacitance from the pump node to ground, in F."""
        return self.c2 + self.pump_load + (self.vtune_load if self.r3 == 0 else 0.0)

    @property
    def tune_node(self):
        """Whole capacitance from VTUNE to ground behind R3, in F (0 without R3)."""
        return self.c3 + self.vtune_load if self.r3 > 0 else 0.0

    def transimpedance(self, s):
        """VTUNE over the pump current, in ohms."""
        s = np.asarray(s, dtype=complex)
        admittance = s * self.pump_node + 1 / (self.r1 + 1 / (s * self.c1))
        if self.r3 == 0:
            return 1 / admittance
        admittance = admittance + 1 / (self.r3 + 1 / (s * self.tune_node))
        return 1 / (admittance * (1 + s * self.r3 * self.tune_node))

    def output_pole(self):
        """Frequency (Hz) of the R3 pole with everything on VTUNE."""
        if self.r3 == 0:
            raise ValueError("the filter has no R3")
        return 1 / (2 * np.pi * self.r3 * self.tune_node)

    def with_output(self, r3, c3):
        """The same filter and loads with another R3 and C3."""
        return Filter(self.r1, self.c1, self.c2, r3, c3, self.pump_load, self.vtune_load)

    def with_loads(self, pump_load, vtune_load):
        """The same filter with other loads."""
        return Filter(self.r1, self.c1, self.c2, self.r3, self.c3, pump_load, vtune_load)

    def state_space(self):
        """Matrices (a, b, c, d) from pump current to VTUNE, with capacitor voltages as states.

        The states are v(C1), then the pump node if it has capacitance, then VTUNE if R3 is present.
        """
        g1 = 1 / self.r1
        c2, c3 = self.pump_node, self.tune_node

        # Full third order
        if c2 > 0 and c3 > 0:
            g3 = 1 / self.r3
            a = [[-g1 / self.c1, g1 / self.c1, 0.0],
                 [g1 / c2, -(g1 + g3) / c2, g3 / c2],
                 [0.0, g3 / c3, -g3 / c3]]
            return _matrices(a, [0.0, 1 / c2, 0.0], [0.0, 0.0, 1.0], 0.0)

        # Pump node capacitance without R3 and C3
        if c2 > 0:
            a = [[-g1 / self.c1, g1 / self.c1], [g1 / c2, -g1 / c2]]
            return _matrices(a, [0.0, 1 / c2], [0.0, 1.0], 0.0)

        # R1 and C1 alone, so the pump current reaches VTUNE through R1 at once
        if c3 == 0:
            return _matrices([[0.0]], [1 / self.c1], [1.0], self.r1)

        # Nothing on the pump node: it settles at once between R1 and R3
        g3 = 1 / self.r3
        share = g1 * g3 / (g1 + g3)
        a = [[-share / self.c1, share / self.c1], [share / c3, -share / c3]]
        b = [g1 / ((g1 + g3) * self.c1), g3 / ((g1 + g3) * c3)]
        return _matrices(a, b, [0.0, 1.0], 0.0)

    def __repr__(self):
        text = f"Filter(r1={self.r1:.4g}, c1={self.c1:.4g}, c2={self.c2:.4g}, r3={self.r3:.4g}, c3={self.c3:.4g}"
        if self.pump_load or self.vtune_load:
            text += f", pump_load={self.pump_load:.4g}, vtune_load={self.vtune_load:.4g}"
        return text + ")"


class Loop:
    """Charge-pump loop in the phase domain, with the PFD's sampling delay of half a reference period."""

    def __init__(self, loop_filter, icp, kvco, n, f_ref=F_REF, gain=1.0, delay=True):
        self.filter = loop_filter
        self.icp = _positive(icp, "icp")
        self.kvco = _positive(kvco, "kvco")
        self.n = _positive(n, "n")
        self.f_ref = _positive(f_ref, "f_ref")
        self.gain = _positive(gain, "gain")
        self.delay = 0.5 / self.f_ref if delay else 0.0

    def open_loop(self, f):
        """Open-loop gain at the frequencies f (Hz); kvco is in Hz/V, so no 2 pi appears."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = self.gain * self.icp * self.kvco * self.filter.transimpedance(s) / (self.n * s)
        return gain * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output over reference phase, divided by N so that it is 1 at DC."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency (Hz) where the open-loop gain falls through 1."""
        return _root(lambda f: np.abs(self.open_loop(f)) - 1.0, "crossover")

    def phase_margin(self):
        """Phase margin in degrees at the crossover, delay included."""
        phase = np.angle(self.open_loop(self.crossover()), deg=True)
        return float(180.0 + phase)

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz): the highest frequency where the response falls through 1/sqrt(2)."""
        level = 1 / np.sqrt(2)
        grid = np.logspace(3, np.log10(0.5 * self.f_ref), 4000)
        response = np.abs(self.closed_loop(grid))
        above = np.flatnonzero(response >= level)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("the closed-loop response never falls through -3 dB below half the reference")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return float(brentq(lambda f: np.abs(self.closed_loop(f)) - level, low, high, xtol=1e-3))

    def peaking(self):
        """Largest closed-loop gain in dB."""
        grid = np.logspace(3, np.log10(0.5 * self.f_ref), 4000)
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(grid)))))


def size(fc, ratio, icp, kvco, n, c3, pole=10.0, pump_load=0.0, vtune_load=0.0):
    """Filter for a crossover fc with C1/C2 = ratio, the zero and pole placed about fc for the largest phase.

    R3 and C3 place their pole at pole times fc and are left out of the crossover sum. The loads count
    towards C2 and C3, so C2 is drawn smaller by the pump node's load.
    """
    fc = _positive(fc, "fc")
    ratio = _positive(ratio, "ratio")
    wc = 2 * np.pi * fc
    b = 1 + ratio

    # Total capacitance for unity gain at the crossover
    total = icp * kvco * np.sqrt(b) / (n * wc**2)

    # Split it and place the zero a factor sqrt(b) below the crossover
    c2 = total / b - _positive(pump_load, "pump_load", allow_zero=True)
    if c2 <= 0:
        raise ValueError(f"the pump node's load of {pump_load:.4g} F leaves no room for C2")
    c1 = total - c2 - pump_load
    r1 = np.sqrt(b) / (wc * c1)

    # Place the R3-C3 pole
    r3 = output_resistor(fc, pole, c3, vtune_load)
    return Filter(r1, c1, c2, r3, c3, pump_load, vtune_load)


def size_for_bandwidth(bandwidth, ratio, icp, kvco, n, c3, pole=10.0, f_ref=F_REF, pump_load=0.0, vtune_load=0.0):
    """Filter whose loop, at unit gain, has its closed-loop -3 dB point at bandwidth (Hz)."""
    def error(fc):
        loop = Loop(size(fc, ratio, icp, kvco, n, c3, pole, pump_load, vtune_load), icp, kvco, n, f_ref)
        return loop.bandwidth() - bandwidth

    fc = _root(error, "crossover for the bandwidth", low=0.05 * bandwidth, high=2 * bandwidth)
    return size(fc, ratio, icp, kvco, n, c3, pole, pump_load, vtune_load)


def output_resistor(fc, pole, c3, vtune_load=0.0):
    """R3 (ohms) that puts the output pole at pole times fc, with C3 and the load on VTUNE."""
    total = _positive(c3, "c3") + _positive(vtune_load, "vtune_load", allow_zero=True)
    return 1 / (2 * np.pi * _positive(pole, "pole") * _positive(fc, "fc") * total)


def reference_attenuation(loop_filter, f_ref=F_REF):
    """Attenuation (dB, negative) of the output pole at the reference frequency."""
    return float(20 * np.log10(1 / abs(1 + 1j * _positive(f_ref, "f_ref") / loop_filter.output_pole())))


def spread(loop_filter, icp, kvco, n, gains, f_ref=F_REF):
    """Bandwidth (Hz), phase margin (deg) and crossover (Hz) at each loop-gain factor."""
    rows = []
    for gain in gains:
        loop = Loop(loop_filter, icp, kvco, n, f_ref, gain)
        rows.append((float(gain), loop.bandwidth(), loop.phase_margin(), loop.crossover()))
    return rows


def worst(rows):
    """Lowest and highest bandwidth and the lowest phase margin of spread() rows."""
    if not rows:
        raise ValueError("no rows to judge")
    bandwidths = [row[1] for row in rows]
    margins = [row[2] for row in rows]
    return min(bandwidths), max(bandwidths), min(margins)


def _root(function, name, low=1e3, high=5e7):
    grid = np.logspace(np.log10(low), np.log10(high), 400)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if change.size == 0:
        raise ValueError(f"no {name} between {low:.3g} and {high:.3g} Hz")
    index = change[0]
    return float(brentq(function, grid[index], grid[index + 1], xtol=1e-3))


def _matrices(a, b, c, d):
    a = np.array(a, dtype=float)
    return a, np.array(b, dtype=float).reshape(-1, 1), np.array(c, dtype=float).reshape(1, -1), np.array([[d]], float)


# Drawn in spice/loop_filter.spice, and the first cut's R3, which left the loads out
DRAWN = Filter(6.56e3, 165.4e-12, 11.0e-12, 6.8e3, 2e-12)
FIRST_R3 = 13.6e3

# Largest loads of bench blocks at tt, ss and ff (pump node with OFS on, VTUNE in the band that holds
# 2.4 GHz), schematic, development runs of 2026-12-23 with signoff sim
PUMP_LOAD = 0.24e-12
VTUNE_LOAD = 0.76e-12


def main():
    gains = (0.7, 0.85, 1.0, 1.2, 1.4)

    def report(title, loop_filter, icp, kvco, n=24):
        print(title)
        print(f"  {loop_filter}")
        for gain, bandwidth, margin, crossover in spread(loop_filter, icp, kvco, n, gains):
            print(f"  gain {gain:4.2f}: bandwidth {bandwidth / 1e6:5.3f} MHz, "
                  f"phase margin {margin:5.2f} deg, crossover {crossover / 1e6:5.3f} MHz")

    # Check the plan's sizing at its own loop figures
    report("Plan: 0.6 MHz crossover, C1/C2 = 15, pole at 10 fc (Kvco 55 MHz/V, Icp 200 uA)",
           size(0.6e6, 15, 200e-6, 55e6, 24, 2e-12), 200e-6, 55e6)

    # Size for the oscillator's measured gain at 2.4 GHz with the lowest pump code
    report("Measured gain: 1.0 MHz bandwidth, C1/C2 = 15, pole at 10 fc (Kvco 144 MHz/V, Icp 100 uA)",
           size_for_bandwidth(1.0e6, 15, 100e-6, 144e6, 24, 2e-12), 100e-6, 144e6)
    report("First cut (Kvco 144 MHz/V, Icp 100 uA)", DRAWN.with_output(FIRST_R3, DRAWN.c3), 100e-6, 144e6)

    # Place the output pole again with the measured loads, C1, C2 and C3 kept
    loaded = DRAWN.with_output(FIRST_R3, DRAWN.c3).with_loads(PUMP_LOAD, VTUNE_LOAD)
    report(f"First cut with the loads, pump node {PUMP_LOAD * 1e12:.2f} pF and VTUNE {VTUNE_LOAD * 1e12:.2f} pF",
           loaded, 100e-6, 144e6)
    fc = Loop(loaded, 100e-6, 144e6, 24).crossover()
    print(f"Output pole with the loads, crossover {fc / 1e6:.3f} MHz, C3 {loaded.c3 * 1e12:.1f} pF")
    for pole in (6, 8, 10, 12, 15):
        candidate = loaded.with_output(output_resistor(fc, pole, loaded.c3, VTUNE_LOAD), loaded.c3)
        low, high, margin = worst(spread(candidate, 100e-6, 144e6, 24, gains))
        print(f"  pole at {pole:2d} fc: R3 {candidate.r3 / 1e3:5.2f} kOhm, bandwidth {low / 1e6:5.3f} to "
              f"{high / 1e6:5.3f} MHz, least phase margin {margin:5.2f} deg, "
              f"{reference_attenuation(candidate):5.1f} dB at the reference")
    report("Values drawn with the loads", DRAWN.with_loads(PUMP_LOAD, VTUNE_LOAD), 100e-6, 144e6)


if __name__ == "__main__":
    main()
