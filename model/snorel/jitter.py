"""Loop jitter estimate"""

import math
import numbers
import re
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.signal import welch

from snorel import icp, loop, mash, tank
from snorel.checked import number as _number, positive as _positive
from snorel.corner import Corner

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

SOURCE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Reference harmonics taken on each side when sampled noise folds
ALIASES = 4

# The grid keeps this far from each multiple of the reference, where the sampled loop gain is infinite
POLE_CLEARANCE = 1e3
POINTS_PER_DECADE = 200

# MASH run: cycles discarded while the loop settles, and the Welch segment (3.05 kHz bins at 100 MHz)
SETTLE_CYCLES = 4096
SEGMENT = 1 << 15
CYCLES = 1 << 17


@dataclass
class PumpNoise:
    """Output noise current of the pump's sources at each ICP code, each while it conducts into OUT.

    Spectra are densities in A^2/Hz at frequency_hz, one list per code (None for a code not measured). The
    idle state has every source steered to the dummy node, and the other states have it taken out. The
    white parts (A^2/Hz) and flicker coefficients (A^2, density K / f) are fits for reports only.
    """

    FITS = ("up_white", "up_flicker", "down_white", "down_flicker",
            "offset_white", "offset_flicker", "idle_white", "idle_flicker")
    SPECTRA = ("up", "down", "offset", "idle")

    frequency_hz: list
    up: list
    down: list
    offset: list
    idle: list
    up_white: list
    up_flicker: list
    down_white: list
    down_flicker: list
    offset_white: list
    offset_flicker: list
    idle_white: list
    idle_flicker: list
    source: str = ""
    cpu_s: float = 0.0

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("pump noise must be a JSON object")
        unknown = set(data) - set(cls.__dataclass_fields__)
        if unknown:
            raise ValueError(f"pump noise: unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"pump noise: {error}") from error

    def spectrum(self, name, code):
        """Frequencies (Hz) and density (A^2/Hz) of one source at one ICP code, checked."""
        if name not in self.SPECTRA:
            raise ValueError(f"no pump noise source {name!r}")
        frequency = np.asarray(self.frequency_hz, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)):
            raise ValueError("pump noise: frequency_hz must be a list of two or more finite numbers")
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ValueError("pump noise: frequency_hz must be positive and rise")
        values = getattr(self, name)
        if not isinstance(values, list) or not 0 <= code < len(values) or values[code] is None:
            raise ValueError(f"pump noise: no {name} spectrum at ICP code {code}")
        density = np.asarray(values[code], dtype=float)
        if density.shape != frequency.shape:
            raise ValueError(f"pump noise: the {name} spectrum at code {code} has {density.size} points, "
                             f"{frequency.size} expected")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"pump noise: the {name} spectrum at code {code} is not finite and non-negative")
        return frequency, density


class Jitter(NamedTuple):
    """Rms jitter (s) over the band by source, and the operating point."""

    total_s: float
    oscillator_s: float
    mash_s: float
    quantization_s: float
    folding_s: float
    pump_s: float
    r1_s: float
    r3_s: float
    reference_s: float
    band: int
    icp_code: int
    n: float
    vtune: float
    kvco: float
    f0: float
    duty_up: float
    duty_down: float
    pump_up_s: float
    pump_down_s: float
    pump_offset_s: float
    oscillator_parts: tuple = ()


# Integration

def integrated_jitter(frequency, density, f0):
    """Rms jitter (s) of a single-sided phase noise density (rad^2/Hz) integrated by trapezoids over its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequencies and densities must be matching lists of two or more points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be finite and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("phase noise density must be finite and non-negative")
    f0 = _positive(f0, "f0")
    return math.sqrt(float(np.trapezoid(density, frequency))) / (2 * math.pi * f0)


def band_jitter(sphi, f_low, f_high, f0):
    """Rms jitter (s) of a phase noise callable (rad^2/Hz) over f_low to f_high on a log grid."""
    f_low, f_high = _band(f_low, f_high)
    grid = np.geomspace(f_low, f_high, _points(f_low, f_high))
    return integrated_jitter(grid, _density(sphi, grid, "phase noise"), f0)


def frequency_grid(f_low, f_high, f_ref):
    """Log grid over the band, dense on both sides of each multiple of the reference and clear of it."""
    f_low, f_high = _band(f_low, f_high)
    points = [np.geomspace(f_low, f_high, _points(f_low, f_high))]
    offsets = np.geomspace(POLE_CLEARANCE, 0.5 * f_ref, _points(POLE_CLEARANCE, 0.5 * f_ref))
    for multiple in range(1, int(f_high // f_ref) + 2):
        centre = multiple * f_ref
        points += [centre - offsets, centre + offsets]
    grid = np.unique(np.concatenate(points))
    grid = grid[(grid >= f_low) & (grid <= f_high)]
    near = np.abs(grid - f_ref * np.round(grid / f_ref)) < POLE_CLEARANCE
    grid = grid[~near | (np.round(grid / f_ref) == 0)]
    if grid.size < 2:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz holds too few points clear of the reference")
    return grid


# Loop transfers

class LoopTransfers:
    """Noise transfers of the sampled loop at continuous frequencies.

    Phases are in reference cycles of the divided clock. The pump's charge lands as an impulse at each
    reference edge and the divided phase is read a divider delay before, as in loop.SampledLoop, so noise
    folds from each multiple of the reference into the loop band and back out to the same multiples.
    """

    def __init__(self, model, filter_values):
        self.model = model
        continuous = model.continuous
        self.a = np.asarray(continuous.A, dtype=float)
        self.c = np.asarray(continuous.C, dtype=float)[0]
        order = self.a.shape[0] - 1
        if order != 3:
            raise ValueError(f"the noise model needs the third-order filter, got order {order}")

        # Inputs as currents into the pump node and into VTUNE
        self.pump_node = np.asarray(continuous.B, dtype=float)[:, 0]
        self.vtune_node = np.zeros(order + 1)
        self.vtune_node[2] = 1 / filter_values.c3
        self.filter = filter_values

    def phase_per_current(self, f, inputs):
        """Divided phase (cycles) per ampere at f for each input vector (columns), shape (len(f), inputs)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        s = 2j * np.pi * f
        matrix = s[:, None, None] * np.eye(self.a.shape[0]) - self.a
        inputs = np.asarray(inputs, dtype=float).reshape(self.a.shape[0], -1)
        values = np.linalg.solve(matrix, np.broadcast_to(inputs, (f.size,) + inputs.shape))
        return np.einsum("j,fjk->fk", self.c, values)

    def correction(self, f):
        """Share A(f) of a disturbance at f that the loop takes back out at f, and the loop gain L(f)."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        gain = self.model.open_response(f)
        pump = self.phase_per_current(f, self.pump_node)[:, 0]
        return self.model.icp * pump * np.exp(-2j * np.pi * f * self.model.divider_delay) / (1 + gain), gain

    def disturbance_gains(self, f):
        """|1 - A(f)|^2 for a phase disturbance at f, and |A(f)|^2 for one folded from f - m f_ref."""
        share, _ = self.correction(f)
        return np.abs(1 - share) ** 2, np.abs(share) ** 2

    def reference_gain(self, f):
        """Divided phase at f per reference phase, both in cycles, squared."""
        share, _ = self.correction(f)
        return np.abs(share) ** 2

    def current_noise(self, f, inputs, density):
        """Divided phase density (cycles^2/Hz) at f from a current noise with density(f) (A^2/Hz, single-sided)
        entering through the input vector."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        direct, folded = self.disturbance_gains(f)
        period = 1 / self.model.f_ref
        total = direct * np.abs(self.phase_per_current(f, inputs)[:, 0]) ** 2 * density(f)
        for multiple in range(-ALIASES, ALIASES + 1):
            if multiple == 0:
                continue
            image = np.abs(f - multiple / period)
            image = np.maximum(image, 1.0)
            total += folded * np.abs(self.phase_per_current(image, inputs)[:, 0]) ** 2 * density(image)
        return total


def oscillator_output(transfers, sphi, f):
    """Output phase noise (rad^2/Hz) from the free-running oscillator's own density."""
    direct, folded = transfers.disturbance_gains(f)
    total = direct * _density(sphi, f, "oscillator phase noise")
    f_ref = transfers.model.f_ref
    images = np.concatenate([np.maximum(np.abs(f - multiple * f_ref), 1.0)
                             for multiple in range(-ALIASES, ALIASES + 1) if multiple != 0])
    values = _density(sphi, images, "oscillator phase noise").reshape(2 * ALIASES, f.size)
    return total + folded * values.sum(axis=0)


# Pump

def static_lead(up, down, offset_charge, reset):
    """Lead (s) of REFCLK over CLKDIV at which the pump's charge a cycle is zero, negative when CLKDIV leads."""
    lead = (offset_charge + down * reset) / up - reset
    if lead >= 0:
        return lead
    return -((up * reset - offset_charge) / down - reset)


def switched_density(frequency, density, widths, period, f):
    """Low-frequency density at f (A^2/Hz) of a current noise gated into OUT for one pulse a period.

    Each pulse's width takes the window's Fourier weights (w/T sinc(k w/T))^2 at each multiple of the
    reference, so slow noise scales by the square of the duty cycle and wideband noise by the duty cycle.
    Widths that change from cycle to cycle are taken as uncorrelated, which overstates slow noise by the
    spread of the widths. Above the last measured point the density is taken as flat.
    """
    widths = np.atleast_1d(np.asarray(widths, dtype=float))
    if widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths < 0) or np.any(widths > period):
        raise ValueError("pulse widths must lie within one period")
    duty = widths / period
    top = int(frequency[-1] * period)
    harmonics = np.arange(-top, top + 1)
    weights = np.mean((duty[:, None] * np.sinc(harmonics[None, :] * duty[:, None])) ** 2, axis=0)
    rest = max(float(np.mean(duty)) - float(weights.sum()), 0.0)

    f = np.atleast_1d(np.asarray(f, dtype=float))
    total = rest * density[-1] * np.ones(f.size)
    for harmonic, weight in zip(harmonics, weights):
        total += weight * _interpolate(frequency, density, np.abs(f + harmonic / period))
    return total


def _interpolate(frequency, density, f):
    """Log-log interpolation, flat beyond the ends."""
    floor = np.maximum(density, 1e-300)
    values = np.interp(np.log(np.maximum(f, 1e-3)), np.log(frequency), np.log(floor))
    return np.exp(values)


# MASH

def mash_words(fraction, cycles, seed=None):
    """Moduli 16 + P of the MASH at a fraction, from reset or from accumulators drawn with seed."""
    word = mash.fraction_word(fraction)
    modulator = mash.Modulator()
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
            raise ValueError(f"seed must be a whole number or None, got {seed!r}")
        modulator.acc1, modulator.acc2, modulator.acc3 = (int(value) for value in
                                                          np.random.default_rng(seed).integers(0, mash.MODULUS, 3))
    return np.array([16 + modulator.clock(word, True, False) for _ in range(cycles)], dtype=float)


class MashRun(NamedTuple):
    charges: np.ndarray     # pump charge of each reference cycle (C)
    up_widths: np.ndarray   # UP on-time into OUT of each cycle (s)
    down_widths: np.ndarray
    leads: np.ndarray       # REFCLK lead over CLKDIV at each edge (s)


def mash_run(model, edge_errors, up, down, offset_current, reset, settle):
    """Pump charges of the loop driven by the divided edges' time errors, with the PFD's two sides.

    edge_errors are the divided edges' time errors (s, positive late) against an oscillator at N f_ref. The
    loop starts at its static lead, and the first `settle` cycles are dropped.
    """
    period = model.period
    offset_charge = offset_current * period
    lead = static_lead(up, down, offset_charge, reset)

    # Step the sampled open loop, the charge as input
    ad = np.asarray(model.open_loop.A, dtype=float)
    bd = np.asarray(model.open_loop.B, dtype=float)[:, 0] / (model.icp * period)
    state = np.zeros(ad.shape[0])
    state[-1] = -lead / period
    count = edge_errors.size
    charges = np.empty(count)
    ups = np.empty(count)
    downs = np.empty(count)
    leads = np.empty(count)
    for k in range(count):
        phase_error = edge_errors[k] - state[-1] * period
        if phase_error >= 0:
            up_width, down_width = phase_error + reset, reset
        else:
            up_width, down_width = reset, reset - phase_error
        charge = up * up_width - down * down_width - offset_charge
        charges[k], ups[k], downs[k], leads[k] = charge, up_width, down_width, phase_error
        state = ad @ state + bd * charge
    return MashRun(charges[settle:], ups[settle:], downs[settle:], leads[settle:])


def charge_jitter(transfers, charges, f_low, f_high):
    """Rms output jitter (s) over the band from a sequence of pump charges, one a reference cycle.

    The charges land as impulses, so the output phase at any f is the filter and oscillator's continuous
    response times the sequence's spectrum at f folded into the first Nyquist zone.
    """
    period = transfers.model.period
    rate = transfers.model.f_ref
    bins, power = welch(charges, fs=rate, window="blackmanharris", nperseg=SEGMENT, noverlap=SEGMENT // 2,
                        detrend="constant", scaling="density")
    step = bins[1]
    if f_low < 3 * step:
        raise ValueError(f"f_low {f_low:g} Hz is below three bins of {step:g} Hz")

    # Unfold the bins over the band
    first, last = int(math.ceil(f_low / step)), int(math.floor(f_high / step))
    index = np.arange(first, last + 1)
    folded = index % SEGMENT
    folded = np.where(folded > SEGMENT // 2, SEGMENT - folded, folded)
    f = index * step
    response = np.abs(transfers.phase_per_current(f, transfers.pump_node)[:, 0]) ** 2
    density = response * power[folded] / period ** 2
    return period * math.sqrt(float(np.sum(density) * step))


# Estimate

def output_band(corner, fraction=0.999, depth=mash.DEPTH):
    """Band that the calibration picks for a fraction: the one whose VMID frequency is nearest the middle of
    the programmed sweep, which band search aims at with spread on or off."""
    centre = (_n(fraction) - 0.5 * depth / mash.MODULUS) * corner.f_ref
    return tank.choose_band({record.band: loop.Tuning(record).frequency(corner.vmid) for record in corner.bands},
                            centre)


def estimate(corner, band, oscillator_sphi, pump_noise, *, fraction=0.999, mash=True, spread=False, offset=True,
             f_low=10e3, f_high=100e6, reference_dbc=-150.0, cycles=CYCLES, seed=None, icp_code=None, limits=None,
             oscillator_sources=None):
    """Rms jitter of the locked loop over f_low to f_high, by source; an estimate.

    oscillator_sphi(f) is the free-running oscillator's single-sided phase noise in rad^2/Hz at the output,
    called with an array of offsets. oscillator_sources, if given, holds the same by source, {name: callable},
    and each is integrated alone into oscillator_parts. reference_dbc is the reference's white phase noise
    floor in dBc/Hz, taken as the density of the reference edges as the detector samples them.
    """
    if not isinstance(corner, Corner):
        raise ValueError("corner must be a Corner record")
    corner.check()
    if not isinstance(pump_noise, PumpNoise):
        raise ValueError("pump_noise must be a PumpNoise record")
    if not callable(oscillator_sphi):
        raise ValueError("oscillator_sphi must be callable")
    if spread:
        raise ValueError("spread is not modelled in the jitter estimate")
    oscillator_sources = {} if oscillator_sources is None else oscillator_sources
    if not isinstance(oscillator_sources, dict):
        raise ValueError("oscillator_sources must be a dict of name to callable")
    for name, function in oscillator_sources.items():
        if not isinstance(name, str) or not SOURCE_NAME.match(name):
            raise ValueError(f"oscillator source name {name!r} is not a lower-case identifier")
        if not callable(function):
            raise ValueError(f"oscillator source {name} is not callable")
    f_low, f_high = _band(f_low, f_high)
    if f_high > 2 * corner.f_ref:
        raise ValueError(f"f_high {f_high:g} Hz is beyond twice the reference")
    reference_density = 2 * 10 ** (_number(reference_dbc, "reference_dbc") / 10)
    cycles = _whole(cycles, "cycles", 4 * SEGMENT)
    mash_on = _flag(mash, "mash")
    offset_on = _flag(offset, "offset")

    # Operating point
    n = _n(fraction)
    f0 = n * corner.f_ref
    tuning = loop.Tuning(corner.band(band))
    vtune = tuning.voltage(f0)
    if not corner.tune_low <= vtune <= corner.tune_high:
        raise ValueError(f"band {band} needs VTUNE {vtune:.4f} V for {f0 / 1e9:.6f} GHz, outside the window")
    kvco = tuning.gain(vtune)
    code = icp.code_for_band(corner, band, limits) if icp_code is None else icp.check_code(icp_code)
    up, down = corner.pump.up_a[code], corner.pump.down_a[code]
    offset_current = corner.pump.offset_a if offset_on else 0.0
    values = loop.loop_filter(corner)
    model = loop.SampledLoop(values, icp.pump_current(corner, code), kvco, n, corner.f_ref, corner.divider_delay_s)
    transfers = LoopTransfers(model, values)
    period = model.period
    reset = corner.pfd_reset_s
    spectra = {name: pump_noise.spectrum(name, code) for name in ("up", "down", "offset", "idle")}

    # Run the MASH through the measured currents and through their mean
    if mash_on:
        moduli = mash_words(fraction, SETTLE_CYCLES + cycles, seed)
        edges = np.concatenate([[0.0], np.cumsum(moduli[:-1] - n)]) / f0
        mean = model.icp
        measured = mash_run(model, edges, up, down, offset_current, reset, SETTLE_CYCLES)
        equal = mash_run(model, edges, mean, mean, offset_current, reset, SETTLE_CYCLES)
        mash_s = charge_jitter(transfers, measured.charges, f_low, f_high)
        quantization_s = charge_jitter(transfers, equal.charges, f_low, f_high)
        folding_s = charge_jitter(transfers, measured.charges - equal.charges, f_low, f_high)
        up_widths, down_widths = measured.up_widths, measured.down_widths
    else:
        mash_s = quantization_s = folding_s = 0.0
        lead = static_lead(up, down, offset_current * period, reset)
        up_widths, down_widths = np.array([reset + max(lead, 0.0)]), np.array([reset + max(-lead, 0.0)])

    # Gate the up and down sources by their own pulses, and leave the offset sink on all the time
    frequency = spectra["up"][0]
    sources = {
        "up": lambda f: switched_density(frequency, spectra["up"][1], up_widths, period, f),
        "down": lambda f: switched_density(frequency, spectra["down"][1], down_widths, period, f),
        "offset": lambda f: (_interpolate(frequency, spectra["offset"][1], f) if offset_on else np.zeros(np.shape(f))),
        "idle": lambda f: _interpolate(frequency, spectra["idle"][1], f),
    }

    # Turn R1's noise into a current through the C1 branch, and R3's into one from the pump node to VTUNE
    kelvin = corner.temp + KELVIN
    r1, c1, r3 = values.r1, values.c1, values.r3

    def r1_density(f):
        admittance = 2j * np.pi * f * c1 / (1 + 2j * np.pi * f * r1 * c1)
        return 4 * BOLTZMANN * kelvin * r1 * np.abs(admittance) ** 2

    def r3_density(f):
        return np.full(np.shape(f), 4 * BOLTZMANN * kelvin / r3)

    # Integrate each source at the output
    grid = frequency_grid(f_low, f_high, corner.f_ref)
    cycles_to_radians = (2 * math.pi * n) ** 2
    parts = {
        "oscillator": oscillator_output(transfers, oscillator_sphi, grid),
        "r1": cycles_to_radians * transfers.current_noise(grid, transfers.pump_node, r1_density),
        "r3": cycles_to_radians * transfers.current_noise(grid, transfers.vtune_node - transfers.pump_node,
                                                          r3_density),
        "reference": n ** 2 * transfers.reference_gain(grid) * reference_density,
    }
    for name, density in sources.items():
        parts[f"pump_{name}"] = cycles_to_radians * transfers.current_noise(grid, transfers.pump_node, density)
    seconds = {name: integrated_jitter(grid, density, f0) for name, density in parts.items()}
    pump_s = math.sqrt(sum(seconds[f"pump_{name}"] ** 2 for name in sources))
    total = math.sqrt(sum(seconds[name] ** 2 for name in ("oscillator", "r1", "r3", "reference"))
                      + pump_s ** 2 + mash_s ** 2)
    oscillator_parts = tuple((name, integrated_jitter(grid, oscillator_output(transfers, function, grid), f0))
                             for name, function in oscillator_sources.items())
    return Jitter(total, seconds["oscillator"], mash_s, quantization_s, folding_s, pump_s, seconds["r1"],
                  seconds["r3"], seconds["reference"], band, code, n, vtune, kvco, f0,
                  float(np.mean(up_widths)) / period, float(np.mean(down_widths)) / period,
                  seconds["pump_up"], seconds["pump_down"], seconds["pump_offset"], oscillator_parts)


def figures(result):
    """Figures of an estimate in ps, by the names the benches print."""
    if not isinstance(result, Jitter):
        raise ValueError("figures needs a Jitter result")
    names = ("oscillator", "mash", "quantization", "folding", "pump", "r1", "r3", "reference")
    values = {"jitter_ps": result.total_s * 1e12}
    values.update({f"jitter_{name}_ps": getattr(result, f"{name}_s") * 1e12 for name in names})
    values.update({f"jitter_osc_{name}_ps": seconds * 1e12 for name, seconds in result.oscillator_parts})
    return values


# Checks

def _n(fraction):
    return 16 + mash.CODE_OFFSET + mash.fraction_word(fraction) / mash.MODULUS


def _band(f_low, f_high):
    f_low = _positive(f_low, "f_low")
    f_high = _positive(f_high, "f_high")
    if f_low >= f_high:
        raise ValueError(f"f_low {f_low:g} Hz must lie below f_high {f_high:g} Hz")
    return f_low, f_high


def _points(low, high):
    return max(2, int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1)


def _density(function, f, name):
    try:
        values = np.asarray(function(f), dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} cannot be evaluated on an array: {error}") from error
    if values.shape != np.shape(f):
        raise ValueError(f"{name} returned shape {values.shape} for {np.shape(f)} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name} is not finite and non-negative everywhere")
    return values


def _whole(value, name, low):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < low:
        raise ValueError(f"{name} must be a whole number of at least {low}, got {value!r}")
    return int(value)


def _flag(value, name):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be True or False, got {value!r}")
    return bool(value)
