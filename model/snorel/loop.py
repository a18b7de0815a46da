"""Sampled loop model"""

import argparse
import math
import time
from typing import NamedTuple

import control
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from snorel import icp, mash
from snorel.checked import number as _number, positive as _positive
from snorel.corner import Corner
from snorel.filter import Filter


class OutOfRange(ValueError):
    """A frequency or VTUNE beyond what a band's tuning curve or the control window holds."""


class Tuning:
    """Tuning curve of one band, monotone between its measured points and undefined beyond them."""

    def __init__(self, band):
        volts = np.asarray(band.tune_v, dtype=float)
        freqs = np.asarray(band.freq_hz, dtype=float)
        if volts.size < 2 or volts.shape != freqs.shape:
            raise ValueError(f"band {band.band}: tuning curve needs matching lists of two points or more")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"band {band.band}: frequency must rise with VTUNE")
        self.band = band.band
        self.low, self.high = float(volts[0]), float(volts[-1])
        self.curve = PchipInterpolator(volts, freqs, extrapolate=False)
        self.slope = self.curve.derivative()
        self._breaks = self.curve.x
        self._pieces = self.curve.c

    def fast_frequency(self, vtune):
        """Frequency at VTUNE already known to be inside the points, without the checks."""
        index = np.searchsorted(self._breaks[1:-1], vtune, side="right")
        offset = vtune - self._breaks[index]
        pieces = self._pieces[:, index]
        return ((pieces[0] * offset + pieces[1]) * offset + pieces[2]) * offset + pieces[3]

    def _inside(self, vtune):
        vtune = np.asarray(vtune, dtype=float)
        if not np.all(np.isfinite(vtune)):
            raise ValueError(f"band {self.band}: VTUNE is not a finite number")
        if np.any(vtune < self.low) or np.any(vtune > self.high):
            raise OutOfRange(f"band {self.band}: VTUNE {np.min(vtune):.4g} to {np.max(vtune):.4g} V is outside "
                             f"the measured points {self.low:.4g} to {self.high:.4g} V")
        return vtune

    def frequency(self, vtune):
        """Oscillator frequency in Hz."""
        value = self.curve(self._inside(vtune))
        return float(value) if np.ndim(value) == 0 else value

    def gain(self, vtune):
        """Kvco in Hz/V."""
        value = self.slope(self._inside(vtune))
        return float(value) if np.ndim(value) == 0 else value

    def voltage(self, frequency):
        """VTUNE that gives a frequency in Hz."""
        low, high = self.frequency(self.low), self.frequency(self.high)
        if not low <= frequency <= high:
            raise OutOfRange(f"band {self.band}: {frequency / 1e9:.6f} GHz is outside its reach "
                             f"{low / 1e9:.6f} to {high / 1e9:.6f} GHz")
        return float(brentq(lambda v: self.curve(v) - frequency, self.low, self.high, xtol=1e-12))


def frequency(corner, band, vtune):
    """Oscillator frequency (Hz) of a band at VTUNE."""
    return Tuning(corner.band(band)).frequency(vtune)


def kvco(corner, band, vtune):
    """Oscillator gain (Hz/V) of a band at VTUNE."""
    return Tuning(corner.band(band)).gain(vtune)


def loop_filter(corner):
    """The record's filter with the measured loads on its pump node and VTUNE.

    The partial records that benches loop and lock build hold no loads, and give the filter alone.
    """
    values, loads = corner.filter, corner.loads
    if loads is None:
        return Filter(values.r1, values.c1, values.c2, values.r3, values.c3)
    return Filter(values.r1, values.c1, values.c2, values.r3, values.c3, loads.pump_f, loads.vtune_f)


class SampledLoop:
    """Charge-pump loop sampled at the reference edges.

    The pump's charge is an impulse at each reference edge, and the divided phase is read a divider
    delay before the next one.
    """

    def __init__(self, filter_values, icp_a, kvco_hz, n, f_ref, divider_delay=0.0):
        self.icp = _positive(icp_a, "icp")
        self.kvco = _positive(kvco_hz, "kvco")
        self.n = _positive(n, "n")
        self.f_ref = _positive(f_ref, "f_ref")
        self.period = 1 / self.f_ref
        self.divider_delay = float(divider_delay)
        if not 0 <= self.divider_delay < self.period:
            raise ValueError(f"divider delay {divider_delay!r} s must lie within one reference period")

        # Build the continuous open loop from pump current to divided phase (reference cycles)
        a_f, b_f, c_f, d_f = filter_values.state_space()
        order = a_f.shape[0]
        gain = self.kvco / self.n
        a = np.zeros((order + 1, order + 1))
        a[:order, :order] = a_f
        a[order, :order] = gain * c_f[0]
        b = np.vstack([b_f, gain * d_f])
        c = np.zeros((1, order + 1))
        c[0, order] = 1.0
        self.continuous = control.ss(a, b, c, 0.0)

        # Sample it by an exact state-space step rather than c2d. The state is taken one divider delay
        # before each edge, and the edge's charge (Icp times the error times T) lands just after it.
        ad = expm(a * self.period)
        bd = expm(a * (self.period - self.divider_delay)) @ b * (self.icp * self.period)
        self.open_loop = control.ss(ad, bd, c, 0.0, self.period)
        self.closed_loop = control.feedback(self.open_loop, 1)

        # Refuse an unstable loop
        poles = np.abs(np.linalg.eigvals(self.closed_loop.A))
        if np.max(poles) >= 1:
            raise ValueError(f"closed loop is unstable (pole radius {np.max(poles):.6f})")

    def _response(self, system, f):
        # Solve all points in one batch, because control's own evaluation loops in Python
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * self.period)
        shifted = z[:, None, None] * np.eye(system.nstates) - system.A
        value = (system.C @ np.linalg.solve(shifted, np.broadcast_to(system.B, shifted.shape[:2] + (1,))))
        value = value[:, 0, 0] + system.D[0, 0]
        return value if np.ndim(f) else complex(value[0])

    def open_response(self, f):
        """Sampled open-loop gain at the frequencies f (Hz)."""
        return self._response(self.open_loop, f)

    def closed_response(self, f):
        """Divided phase over reference phase, 1 at DC."""
        return self._response(self.closed_loop, f)

    def _grid(self):
        return np.logspace(3, np.log10(0.5 * self.f_ref), 3000)

    def crossover(self):
        """Frequency (Hz) where the open-loop gain falls through 1."""
        grid = self._grid()
        gain = np.abs(self.open_response(grid))
        below = np.flatnonzero(gain < 1)
        if below.size == 0 or below[0] == 0:
            raise ValueError("open-loop gain does not fall through 1 below half the reference")
        low, high = grid[below[0] - 1], grid[below[0]]
        return float(brentq(lambda f: abs(self.open_response(f)) - 1, low, high, xtol=1e-3))

    def phase_margin(self):
        """Phase margin (deg) at the crossover, with the phase unwrapped from the type-II -180 deg."""
        crossover = self.crossover()
        grid = np.append(np.logspace(3, np.log10(crossover), 400)[:-1], crossover)
        phase = np.unwrap(np.angle(self.open_response(grid)))
        if phase[0] > 0:
            phase -= 2 * np.pi
        return float(180 + np.degrees(phase[-1]))

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz): the highest one where the response falls through 1/sqrt(2)."""
        level = 1 / math.sqrt(2)
        grid = self._grid()
        response = np.abs(self.closed_response(grid))
        above = np.flatnonzero(response >= level)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("closed-loop response does not fall through -3 dB below half the reference")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return float(brentq(lambda f: abs(self.closed_response(f)) - level, low, high, xtol=1e-3))

    def peaking(self):
        """Largest closed-loop gain in dB."""
        return float(20 * np.log10(np.max(np.abs(self.closed_response(self._grid())))))

    def step_errors(self, cycles):
        """Phase error at each reference edge after a unit step of the divided phase, from rest."""
        error = control.feedback(control.ss([], [], [], 1.0, self.period), self.open_loop)
        _, values = control.step_response(error, T=np.arange(int(cycles)) * self.period)
        return np.asarray(values).ravel()


class Figures(NamedTuple):
    """Loop figures of one band, in Hz, degrees, Hz, dB, Hz/V, A and the divide ratio."""

    bandwidth_hz: float
    phase_margin_deg: float
    crossover_hz: float
    peaking_db: float
    kvco: float
    icp: float
    n: float


def band_figures(corner, band, vtune=None, icp_code=None, limits=None):
    """Loop figures of a band locked at VTUNE (VMID by default).

    The pump code is the calibration's choice from the band's count unless icp_code is given, and N is
    the ratio that puts the output at the band's frequency at that VTUNE.
    """
    vtune = corner.vmid if vtune is None else vtune
    tuning = Tuning(corner.band(band))
    output = tuning.frequency(vtune)
    gain = tuning.gain(vtune)
    code = icp.code_for_band(corner, band, limits) if icp_code is None else icp.check_code(icp_code)
    current = icp.pump_current(corner, code)
    n = output / corner.f_ref

    model = SampledLoop(loop_filter(corner), current, gain, n, corner.f_ref, corner.divider_delay_s)
    return Figures(model.bandwidth(), model.phase_margin(), model.crossover(), model.peaking(), gain, current, n)


def tune_extremes(corner, band, drift_hz=None, spread_ppm=None):
    """Lowest and highest VTUNE (V) at which a band must still hold lock.

    The target lies within half the step to the nearer neighbouring band plus one count of the
    band's VMID frequency. Band search aims at the middle of the sweep, so half the spread lies on each
    side. drift_hz is either the band's move at fixed VTUNE at each other temperature end (signed, a
    list) or one figure that may go either way.
    """
    drift_hz = corner.drift_hz if drift_hz is None else drift_hz
    if drift_hz is None:
        raise ValueError("no drift given, and the corner record holds none")
    fall, rise = _drift_span(drift_hz)
    spread_ppm = mash.spread_ppm(0.999) if spread_ppm is None else _positive(spread_ppm, "spread_ppm", True)

    tuning = Tuning(corner.band(band))
    centre = tuning.frequency(corner.vmid)

    # Find the step to the nearest band on each side, borrowing the other side's at an end
    others = np.array([Tuning(other).frequency(corner.vmid) for other in corner.bands if other.band != band])
    higher, lower = others[others > centre], others[others < centre]
    if higher.size == 0 and lower.size == 0:
        raise ValueError("tune_extremes needs a neighbouring band in the record")
    step_up = higher.min() - centre if higher.size else centre - lower.max()
    step_down = centre - lower.max() if lower.size else higher.min() - centre

    # A band that moves up needs a lower VTUNE for the same target, and one that moves down a higher one
    margin = icp.count_resolution(corner) + 0.5 * spread_ppm * 1e-6 * centre
    low_f = centre - 0.5 * step_down - margin - rise
    high_f = centre + 0.5 * step_up + margin + fall

    ends = []
    for target in (low_f, high_f):
        vtune = tuning.voltage(target)
        if not corner.tune_low <= vtune <= corner.tune_high:
            raise OutOfRange(f"band {band}: {target / 1e9:.6f} GHz needs VTUNE {vtune:.4f} V, outside the "
                             f"window {corner.tune_low} to {corner.tune_high} V")
        ends.append(vtune)
    return tuple(ends)


def _drift_span(drift_hz):
    """Largest fall and largest rise (both >= 0, in Hz) of a band over temperature."""
    if isinstance(drift_hz, (list, tuple, np.ndarray)):
        values = [_number(value, "drift_hz") for value in drift_hz]
        if not values:
            raise ValueError("drift_hz is an empty list")
        return max(0.0, -min(values)), max(0.0, max(values))
    either = _positive(drift_hz, "drift_hz", allow_zero=True)
    return either, either


def extreme_figures(corner, band, drift_hz=None, spread_ppm=None, icp_code=None, limits=None):
    """band_figures at the low and high ends from tune_extremes."""
    low, high = tune_extremes(corner, band, drift_hz, spread_ppm)
    code = icp.code_for_band(corner, band, limits) if icp_code is None else icp_code
    return (band_figures(corner, band, low, code), band_figures(corner, band, high, code))


def main():
    parser = argparse.ArgumentParser(description="Loop figures of every band in a corner record")
    parser.add_argument("record", help="corner record (JSON)")
    parser.add_argument("--drift-hz", type=float, help="band drift over temperature, if the record has none")
    parser.add_argument("--rtl-limits", action="store_true", help="use the RTL package's ICP limits")
    parser.add_argument("--extremes", action="store_true", help="size the ICP limits at the VTUNE extremes too")
    arguments = parser.parse_args()
    corner = Corner.from_json(arguments.record)
    started = time.process_time()

    # Choose the pump codes
    if arguments.rtl_limits:
        limits = icp.rtl_limits()
        print(f"{corner.name}: ICP limits {limits} from {icp.PACKAGE.name}")
    else:
        limits = icp.size_limits(corner, extremes=arguments.extremes, drift_hz=arguments.drift_hz)
        print(f"{corner.name}: proposed ICP limits {limits}{' with the extremes' if arguments.extremes else ''}")

    # Print each band at VMID and at both extremes
    print("band count code  VMID MHz deg   low V MHz deg   high V MHz deg")
    for band in corner.bands:
        code = icp.code_for_band(corner, band.band, limits)
        middle = band_figures(corner, band.band, icp_code=code)
        line = (f"{band.band:4d} {icp.band_count(corner, band.band):5d} {code:4d}  "
                f"{middle.bandwidth_hz / 1e6:5.3f} {middle.phase_margin_deg:4.1f}")
        try:
            ends = tune_extremes(corner, band.band, arguments.drift_hz)
            for vtune, figures in zip(ends, extreme_figures(corner, band.band, arguments.drift_hz, icp_code=code)):
                line += f"   {vtune:5.3f} {figures.bandwidth_hz / 1e6:5.3f} {figures.phase_margin_deg:4.1f}"
        except ValueError as error:
            line += f"   extremes: {error}"
        print(line, flush=True)
    print(f"CPU time {time.process_time() - started:.1f} s")


if __name__ == "__main__":
    main()
