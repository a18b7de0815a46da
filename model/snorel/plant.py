"""Time-domain loop plant"""

import argparse
import math
import numbers
import time

import numpy as np

from snorel import agree, icp, loop, mash, measure
from snorel.corner import Corner

# Three-point Gauss-Legendre rule on [0, 1]
_NODES = (np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)]) + 1) / 2
_WEIGHTS = np.array([5.0, 8.0, 5.0]) / 18

SUBSTEP = 1e-9          # longest step of the phase integral
START_FRACTION = 0.1    # share of the trip swing below which the oscillator gives no edges
VOLT_TOLERANCE = 1e-3   # VTUNE overshoot past the compliance ends that the curve's end value covers
TIME_TOLERANCE = 1e-18
STALE_EDGE = 1e-9       # a CLKDIV edge this far in the past was skipped by the caller

# Iteration counts
BISECTIONS = 64
NODE_TOLERANCE = 1e-9
NEWTON_STEPS = 20
SEGMENTS = 100_000


class _State:
    """Everything that moves between events."""

    __slots__ = ("time", "nodes", "phase", "up", "down", "reset_at", "up_time", "down_time")

    def __init__(self, time, nodes, phase):
        self.time = time
        self.nodes = nodes
        self.phase = phase
        self.up = self.down = False
        self.reset_at = None
        self.up_time = self.down_time = 0.0

    def copy(self):
        other = _State(self.time, self.nodes.copy(), self.phase)
        other.up, other.down, other.reset_at = self.up, self.down, self.reset_at
        other.up_time, other.down_time = self.up_time, self.down_time
        return other


class Plant:
    """Phase detector, pump, filter and oscillator of one corner, stepped exactly between the caller's edges.

    Times are absolute, in seconds. The filter states are v(C1), the pump node and VTUNE. Phase is in
    oscillator cycles, counted from the divider's last count. The pump stops pushing once its node
    reaches an end of the control window, or of a band's measured curve if that ends sooner, so VTUNE
    never leaves the measured curves.
    """

    def __init__(self, corner, drift_hz_per_kelvin=0.0, swing_per_kelvin=0.0, vtune=None, band=None, code=0,
                 start_fraction=START_FRACTION, offset_share=None):
        self.corner = corner.check()
        self.tunings = {record.band: loop.Tuning(record) for record in corner.bands}
        self.drift_hz_per_kelvin = _number(drift_hz_per_kelvin, "drift_hz_per_kelvin")
        self.swing_per_kelvin = _number(swing_per_kelvin, "swing_per_kelvin")
        self.start_fraction = _number(start_fraction, "start_fraction")

        # The pump's offset sink is a fixed share of its up current at every code when a share is given,
        # else the record's one offset current
        self.offset_share = None if offset_share is None else _number(offset_share, "offset_share")
        if self.offset_share is not None and not 0 <= self.offset_share < 1:
            raise ValueError(f"offset_share must lie from 0 to 1, got {offset_share!r}")

        # Find the pump's reach
        self.low = max([corner.tune_low] + [tuning.low for tuning in self.tunings.values()])
        self.high = min([corner.tune_high] + [tuning.high for tuning in self.tunings.values()])
        if not self.low < corner.vmid < self.high:
            raise ValueError(f"VMID {corner.vmid} V is not inside the reach {self.low} to {self.high} V "
                             "of every band's curve")

        # Put the filter and its loads in modal form
        values = loop.loop_filter(corner)
        a, b, _, _ = values.state_space()
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(np.imag(rates))) > 0:
            raise ValueError("filter modes must be real")
        self._rates = np.real(rates)
        self._vectors = np.real(vectors)
        self._inverse = np.linalg.inv(self._vectors)
        self._drive = self._inverse @ b[:, 0]
        self._g1, self._g3 = 1 / values.r1, 1 / values.r3
        self._tau1, self._tau3 = values.r1 * values.c1, values.r3 * values.tune_node
        self._pump_node = values.pump_node

        # Set the controls
        self.band = corner.bands[0].band if band is None else self._band_number(band)
        self.code = _whole(code, "tail code", 0, 255)
        self.icp_code = 0
        self.force = False
        self.offset = False
        self.temperature_shift = 0.0
        self.frequency_shift = 0.0
        self.frozen_hz = None

        # Start at rest
        vtune = corner.vmid if vtune is None else _number(vtune, "vtune")
        if not self.low <= vtune <= self.high:
            raise ValueError(f"starting VTUNE {vtune} V is outside {self.low} to {self.high} V")
        self.state = _State(0.0, np.full(3, vtune), 0.0)

        # Start the divider count
        self.count_phase = 0.0
        self.restarts = 0
        self._target = None
        self._crossed_at = None
        self._version = 0
        self._cached = (None, None)
        self._running = self.oscillating()

    # Controls

    def set_band(self, band, t=None):
        self._at(t)
        self.band = self._band_number(band)
        self._changed()

    def set_code(self, code, t=None):
        self._at(t)
        self.code = _whole(code, "tail code", 0, 255)
        self._changed()

    def set_icp(self, code, t=None):
        self._at(t)
        self.icp_code = icp.check_code(code)
        self._changed()

    def set_force(self, on, t=None):
        """FORCE holds VTUNE and both inner nodes at VMID and stops the pump."""
        self._at(t)
        self.force = _flag(on, "force")
        if self.force:
            self.state.nodes[:] = self.corner.vmid
        self._changed()

    def set_offset(self, on, t=None):
        """OFS sinks the offset current from the pump node all the time."""
        self._at(t)
        self.offset = _flag(on, "offset")
        self._changed()

    def set_temperature_shift(self, kelvin, t=None):
        self._at(t)
        self.temperature_shift = _number(kelvin, "temperature shift")
        self._changed()

    def set_frequency_shift(self, hz, t=None):
        self._at(t)
        self.frequency_shift = _number(hz, "frequency shift")
        self._changed()

    def set_frozen(self, hz, t=None):
        """Hold the oscillator at hz whatever VTUNE does, as one whose VTUNE sits on a rail; None releases it."""
        self._at(t)
        if hz is not None:
            hz = _number(hz, "frozen frequency")
            if hz <= 0:
                raise ValueError(f"frozen frequency must be positive, got {hz!r}")
        self.frozen_hz = hz
        self._changed()

    def detector_times(self, t=None):
        """Seconds that UP and that DN have been asserted since the start of the run, up to t.

        t defaults to the last event and may not lie before it. No edge may come between, which holds
        when every edge has been given to the plant.
        """
        state = self.state
        t = state.time if t is None else _number(t, "time")
        if t < state.time - TIME_TOLERANCE:
            raise ValueError(f"time {t:.12g} s is before the last event at {state.time:.12g} s")
        span = max(0.0, t - state.time)
        if state.reset_at is not None:
            span = min(span, max(0.0, state.reset_at - state.time))
        return state.up_time + span * state.up, state.down_time + span * state.down

    def cycles(self):
        """Oscillator cycles run since the start of the run (or since set_phase)."""
        return self.state.phase

    def set_phase(self, cycles):
        """Oscillator cycles run since the divider's last count, to start a run at a chosen phase."""
        self.state.phase = _number(cycles, "phase")
        self.count_phase = 0.0
        self._target = self._crossed_at = None
        self._changed()

    # State

    @property
    def time(self):
        return self.state.time

    @property
    def vtune(self):
        return float(self.state.nodes[2])

    @property
    def pump_node(self):
        return float(self.state.nodes[1])

    @property
    def up(self):
        return self.state.up

    @property
    def down(self):
        return self.state.down

    def frequency(self, vtune=None):
        """Oscillator frequency (Hz) at the present VTUNE or a given one, with the shifts."""
        vtune = self.vtune if vtune is None else _number(vtune, "vtune")
        return float(self._frequency_at(np.array([vtune]))[0])

    def swing(self):
        """Single-ended tank swing (V) at the present band, tail code and temperature."""
        record = self.corner.band(self.band)
        codes, volts = list(record.swing_codes), list(record.swing_v)
        if codes[0] > 0:
            codes, volts = [0] + codes, [0.0] + volts

        # Interpolate, and scale in proportion past the last point
        if self.code <= codes[-1]:
            value = float(np.interp(self.code, codes, volts))
        else:
            value = volts[-1] * self.code / codes[-1]
        return max(0.0, value * (1 + self.swing_per_kelvin * self.temperature_shift))

    def amp_hi(self):
        return self.swing() >= self.corner.trip_v

    def oscillating(self):
        return self.code > 0 and self.swing() >= self.start_fraction * self.corner.trip_v

    # Time

    def advance(self, t):
        """Integrate from the last event to the absolute time t."""
        t = _number(t, "time")
        if t < self.state.time - TIME_TOLERANCE:
            raise ValueError(f"time {t:.12g} s is before the last event at {self.state.time:.12g} s")
        if t <= self.state.time:
            return
        waiting = self._target if self._crossed_at is None else None
        crossed = self._run(self.state, t, waiting)
        if crossed is not None:
            self._crossed_at = crossed

    def reference_edge(self, t):
        """Falling edge of REFCLK at the PFD: sets UP."""
        self.advance(t)
        self._detector("up")

    def divider_edge(self, t):
        """Falling edge of CLKDIV at the PFD: sets DN and starts the next count.

        The count goes on from the modulus last given to next_divider_edge, or restarts here if none was.
        """
        self.advance(t)
        self.count_phase = self._target if self._target is not None else self.state.phase
        self._target = self._crossed_at = None
        self._detector("down")

    def next_divider_edge(self, modulus):
        """Time of the CLKDIV edge that ends a count of modulus cycles, or None if the oscillator is off.

        The time holds while no event comes between, so ask again after every event. A count that has
        already passed without its edge being taken restarts here, and restarts counts them.
        """
        modulus = _whole(modulus, "modulus", 1, 1 << 20)
        if not self.oscillating():
            return None
        target = self.count_phase + modulus
        if target == self._target and self._crossed_at is not None:
            edge = self._crossed_at + self.corner.divider_delay_s
            if edge >= self.state.time - STALE_EDGE:
                return edge
        if self.state.phase >= target:
            self.count_phase = self.state.phase
            target = self.count_phase + modulus
            self.restarts += 1

        # Predict on a copy of the state
        key = (self._version, target)
        if self._cached[0] == key:
            crossing = self._cached[1]
        else:
            crossing = self._run(self.state.copy(), None, target)
            self._cached = (key, crossing)
        self._target, self._crossed_at = target, None
        return crossing + self.corner.divider_delay_s

    # Internals

    def _at(self, t):
        if t is not None:
            self.advance(t)

    def _changed(self):
        self._version += 1
        self._running = self.oscillating()

    def _band_number(self, band):
        band = _whole(band, "band", 0, 15)
        if band not in self.tunings:
            raise ValueError(f"band {band} is not in the corner record")
        return band

    def _detector(self, side):
        state = self.state
        if state.reset_at is None:
            setattr(state, side, True)
            if state.up and state.down:
                if self.corner.pfd_reset_s > 0:
                    state.reset_at = state.time + self.corner.pfd_reset_s
                else:
                    state.up = state.down = False
        self._changed()

    def _current(self, state):
        if self.force:
            return 0.0
        pump = self.corner.pump
        current = pump.up_a[self.icp_code] * state.up - pump.down_a[self.icp_code] * state.down
        if not self.offset:
            return current
        if self.offset_share is None:
            return current - pump.offset_a
        return current - self.offset_share * pump.up_a[self.icp_code]

    def _held(self, state, current):
        """+1 or -1 while the pump node is pinned at the upper or lower end, else 0."""
        if self.force or current == 0:
            return 0
        side = 1 if current > 0 else -1
        limit = self.high if side > 0 else self.low
        v1, pump, vtune = state.nodes
        if side * (pump - limit) < -1e-9:
            return 0
        needed = self._g1 * (limit - v1) + self._g3 * (limit - vtune)
        return side if side * current >= side * needed else 0

    def _nodes_at(self, state, current, held, times):
        """Filter node voltages at times after the state's own, shape (3, len(times))."""
        times = np.asarray(times, dtype=float)
        if self.force:
            return np.full((3, times.size), self.corner.vmid)
        if held:
            limit = self.high if held > 0 else self.low
            v1 = limit + (state.nodes[0] - limit) * np.exp(-times / self._tau1)
            vtune = limit + (state.nodes[2] - limit) * np.exp(-times / self._tau3)
            return np.vstack([v1, np.full(times.size, limit), vtune])

        # Decay each mode, and add the constant current's share (exp(rate t) - 1) / rate
        exponent = np.outer(self._rates, times)
        small = np.abs(exponent) < 1e-9
        safe = np.where(small, 1.0, exponent)
        ramp = np.where(small, 1 + exponent / 2, np.expm1(safe) / safe) * times
        modes = np.exp(exponent) * (self._inverse @ state.nodes)[:, None] + ramp * (self._drive * current)[:, None]
        return self._vectors @ modes

    def _frequency_at(self, vtune):
        tuning = self.tunings[self.band]
        lowest, highest = vtune.min(), vtune.max()
        if lowest < self.low - VOLT_TOLERANCE or highest > self.high + VOLT_TOLERANCE:
            raise ValueError(f"VTUNE left the pump's reach {self.low} to {self.high} V")
        if self.frozen_hz is not None:
            return np.full(vtune.shape, self.frozen_hz)
        if lowest < tuning.low or highest > tuning.high:
            vtune = np.clip(vtune, tuning.low, tuning.high)
        shift = self.frequency_shift + self.drift_hz_per_kelvin * self.temperature_shift
        return tuning.fast_frequency(vtune) + shift

    def _phase_steps(self, state, current, held, duration):
        """Start times and phase gains of the sub-steps of an interval, and the nodes at its end."""
        count = max(1, math.ceil(duration / SUBSTEP))
        step = duration / count
        starts = np.arange(count) * step
        if not self._running:
            return starts, np.zeros(count), step, self._nodes_at(state, current, held, [duration])[:, 0]
        times = np.append((starts[:, None] + _NODES[None, :] * step).ravel(), duration)
        nodes = self._nodes_at(state, current, held, times)
        frequency = self._frequency_at(nodes[2, :-1])
        return starts, step * (frequency.reshape(count, 3) @ _WEIGHTS), step, nodes[:, -1]

    def _phase_within(self, state, current, held, start, instant):
        """Phase gained from start to instant, both after the state's own time, in one Gauss-Legendre step."""
        span = instant - start
        times = start + _NODES * span
        return span * float(self._frequency_at(self._nodes_at(state, current, held, times)[2]) @ _WEIGHTS)

    def _compliance(self, state, current, duration):
        """Time into the interval at which the pump node reaches its end, or None."""
        if self.force or current == 0:
            return None
        side = 1 if current > 0 else -1
        limit = self.high if side > 0 else self.low

        # Skip the search when even the whole current into the pump node alone cannot reach the end
        furthest = max(side * state.nodes) + abs(current) * duration / self._pump_node
        if furthest < side * limit:
            return None
        count = max(1, math.ceil(duration / SUBSTEP))
        times = np.linspace(0.0, duration, 2 * count + 1)

        # Compare with a tolerance, because a node held at the end reads a rounding error past it
        beyond = np.flatnonzero(side * (self._nodes_at(state, current, 0, times)[1] - limit) > NODE_TOLERANCE)
        if beyond.size == 0:
            return None
        if beyond[0] == 0:
            return 0.0
        low, high = times[beyond[0] - 1], times[beyond[0]]
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if side * (self._nodes_at(state, current, 0, [middle])[1, 0] - limit) > 0:
                high = middle
            else:
                low = middle
            if high - low < TIME_TOLERANCE:
                break
        return low

    def _run(self, state, stop, target=None):
        """Move state to time stop, or until its phase reaches target when stop is None.

        Returns the time at which the phase reached target, or None.
        """
        crossed = None
        for _ in range(SEGMENTS):
            if stop is not None and state.time >= stop:
                return crossed
            if state.reset_at is not None and state.reset_at <= state.time:
                state.up = state.down = False
                state.reset_at = None
            current = self._current(state)
            held = self._held(state, current)

            # End the interval at the next PFD reset, the stop, or a guess past the target
            end = stop
            if end is None:
                rate = max(float(self._frequency_at(state.nodes[2:3])[0]), 1.0)
                end = state.time + max(1.2 * (target - state.phase) / rate, SUBSTEP)
            if state.reset_at is not None:
                end = min(end, state.reset_at)
            duration = end - state.time
            if held == 0:
                reach = self._compliance(state, current, duration)
                if reach is not None and reach < duration:
                    duration = reach

            # Find the target within the interval
            starts, gains, step, nodes = self._phase_steps(state, current, held, duration)
            if target is not None and crossed is None and self._running:
                crossed = self._crossing(state, current, held, starts, gains, step, target)
                if crossed is not None and stop is None:
                    return crossed

            # Move to the end of the interval
            if held:
                nodes[1] = self.high if held > 0 else self.low
            elif duration < end - state.time:
                nodes[1] = self.high if current > 0 else self.low
            state.nodes = nodes
            state.phase += float(gains.sum())
            state.up_time += duration * state.up
            state.down_time += duration * state.down
            state.time += duration
        raise RuntimeError(f"plant took more than {SEGMENTS} intervals to reach its stop")

    def _crossing(self, state, current, held, starts, gains, step, target):
        totals = state.phase + np.cumsum(gains)
        index = int(np.searchsorted(totals, target))
        if index >= totals.size:
            return None
        base = totals[index] - gains[index]
        start = starts[index]

        # Solve by Newton within one sub-step, with its mean frequency as the slope
        low, high = start, start + step
        instant = start + (target - base) / gains[index] * step if gains[index] > 0 else start
        rate = gains[index] / step
        for _ in range(NEWTON_STEPS):
            error = base + self._phase_within(state, current, held, start, instant) - target
            if error > 0:
                high = instant
            else:
                low = instant
            following = instant - error / rate
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - instant) < TIME_TOLERANCE:
                instant = following
                break
            instant = following
        return state.time + instant


def lock_offset(corner, icp_code, offset=False):
    """Static phase error (s) of the locked loop, positive when CLKDIV lags, from pump mismatch and OFS."""
    up = corner.pump.up_a[icp.check_code(icp_code)]
    down = corner.pump.down_a[icp_code]
    sink = corner.pump.offset_a / corner.f_ref if offset else 0.0
    reset = corner.pfd_reset_s
    lag = (sink + down * reset) / up - reset
    if lag >= 0:
        return lag
    return -((up * reset - sink) / down - reset)


def nearest_band(corner, frequency):
    """Band whose VMID frequency is nearest."""
    return min(corner.bands, key=lambda record: abs(loop.Tuning(record).frequency(corner.vmid) - frequency)).band


def _locked_plant(corner, band, vtune0, output_hz, icp_code, offset, limits):
    """Plant at rest in a band, running at output_hz.

    Without vtune0 it starts at the VTUNE that gives output_hz. With one, the band's curve is moved by a
    constant shift so that vtune0 gives output_hz, and the loop runs at that VTUNE's gain.
    """
    tuning = loop.Tuning(corner.band(band))
    if vtune0 is None:
        vtune0 = tuning.voltage(output_hz)
    plant = Plant(corner, vtune=vtune0, band=band, code=corner.band(band).trip_code)
    plant.set_frequency_shift(output_hz - tuning.frequency(vtune0))
    plant.set_icp(icp.code_for_band(corner, band, limits) if icp_code is None else icp_code)
    plant.set_offset(offset)
    if not plant.oscillating():
        raise ValueError(f"band {band} does not oscillate at its trip code")
    return plant


def _start_divider(plant, modulus, first_edge, lag):
    """Place the first CLKDIV edge lag after the first REFCLK edge, at the present frequency."""
    run = first_edge + lag - plant.corner.divider_delay_s
    if run <= 0:
        raise ValueError(f"a first divider edge {lag:.4g} s after the reference edge cannot be placed")
    plant.set_phase(modulus - plant.frequency() * run)


def _step_run(corner, band, vtune0, phase0_s, cycles, icp_code, limits):
    cycles = _whole(cycles, "cycles", 2, 10_000_000)
    phase0_s = _number(phase0_s, "phase0_s")
    period = 1 / corner.f_ref
    if abs(phase0_s) >= 0.4 * period:
        raise ValueError(f"phase step {phase0_s} s must stay within 0.4 of a reference period")
    output = icp.COUNT_MODULUS * corner.f_ref
    plant = _locked_plant(corner, band, vtune0, output, icp_code, False, limits)
    start = plant.vtune
    _start_divider(plant, icp.COUNT_MODULUS, period, lock_offset(corner, plant.icp_code) + phase0_s)

    # Take the edges in time order until each clock has given its count
    references, dividers, vtunes = [], [], []
    for _ in range(4 * cycles + 16):
        if len(references) >= cycles and len(dividers) >= cycles:
            break
        edge = plant.next_divider_edge(icp.COUNT_MODULUS)
        if edge is None:
            raise RuntimeError("oscillator stopped during the step response")
        reference = (len(references) + 1) * period
        if len(references) < cycles and (reference <= edge or len(dividers) >= cycles):
            plant.reference_edge(reference)
            references.append(reference)
            vtunes.append(plant.vtune)
        else:
            plant.divider_edge(edge)
            dividers.append(edge)
    else:
        raise RuntimeError("step response did not finish its edges")
    return measure.phase_errors(references, dividers), np.array(vtunes), start


def step_response(corner, band, vtune0, phase0_s, cycles, icp_code=None, limits=None):
    """Phase error (s) and VTUNE (V) at each of `cycles` reference edges after a phase step, integer mode.

    The loop starts in lock with CLKDIV displaced by phase0_s (positive lags REFCLK), the first
    reference edge one period after the start. vtune0 None starts where the band gives 24 f_ref.
    """
    errors, vtunes, _ = _step_run(corner, band, vtune0, phase0_s, cycles, icp_code, limits)
    return errors, vtunes


def vtune_move(corner, band, vtune0, phase0_s, cycles=10, icp_code=None, limits=None):
    """VTUNE at the reference edge `cycles` periods after the first, less its starting value (V)."""
    _, vtunes, start = _step_run(corner, band, vtune0, phase0_s, cycles + 1, icp_code, limits)
    return float(vtunes[cycles] - start)


def spread_run(corner, band=None, fraction=0.999, periods=2.0, settle_s=10e-6, average=4, icp_code=None,
               limits=None, depth=mash.DEPTH, step=mash.STEP):
    """Output frequency record (times, Hz) of the loop with the MASH and triangle on and OFS on.

    Each value averages `average` divided cycles. The record starts settle_s after the loop starts at
    the top of the sweep and runs `periods` triangle periods past it. The band is the one nearest the
    top at VMID unless given.
    """
    word = mash.fraction_word(fraction)
    top = (16 + mash.CODE_OFFSET + word / mash.MODULUS) * corner.f_ref
    band = nearest_band(corner, top) if band is None else band
    period = 1 / corner.f_ref
    rate = mash.spread_rate(depth, step, clock_hz=corner.f_ref)
    stop = _number(settle_s, "settle_s") + _number(periods, "periods") / rate
    average = _whole(average, "average", 1, 1000)

    plant = _locked_plant(corner, band, None, top, icp_code, True, limits)
    modulus = round(top / corner.f_ref)
    _start_divider(plant, modulus, period, lock_offset(corner, plant.icp_code, offset=True))

    # Run the modulator on every CLKDIV edge, and REFCLK on its own grid
    modulator = mash.Modulator()
    edges, moduli = [], []
    reference = period
    for _ in range(int(4 * stop / period) + 16):
        edge = plant.next_divider_edge(modulus)
        if edge is None:
            raise RuntimeError("oscillator stopped during the spread run")
        if min(edge, reference) > stop:
            break
        if reference <= edge:
            plant.reference_edge(reference)
            reference += period
        else:
            plant.divider_edge(edge)
            edges.append(edge)
            moduli.append(modulus)
            modulus = 16 + modulator.clock(word, True, True, depth, step)
    else:
        raise RuntimeError("spread run did not reach its stop")

    # Average whole cycles between edges
    edges = np.array(edges)
    counts = np.cumsum(moduli)
    first = np.arange(0, edges.size - average, average)
    times = 0.5 * (edges[first] + edges[first + average])
    values = (counts[first + average] - counts[first]) / (edges[first + average] - edges[first])
    keep = times >= settle_s
    return times[keep], values[keep]


def spread_figures(corner, **options):
    """Spread depth (ppm) and rate (Hz) of spread_run."""
    times, values = spread_run(corner, **options)
    return agree.spread_fit(values, times)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, got {value!r}")
    return int(value)


def _flag(value, name):
    if isinstance(value, (bool, np.bool_)) or (isinstance(value, numbers.Integral) and value in (0, 1)):
        return bool(value)
    raise ValueError(f"{name} must be a bool, got {value!r}")


def main():
    parser = argparse.ArgumentParser(description="Spread and phase-step runs of the plant for a corner record")
    parser.add_argument("record", help="corner record (JSON)")
    parser.add_argument("--icp-code", type=int, help="pump code, instead of the RTL package's choice")
    arguments = parser.parse_args()
    corner = Corner.from_json(arguments.record)
    code = arguments.icp_code

    # Run a phase step in the band that holds 2.4 GHz
    started = time.process_time()
    band = nearest_band(corner, icp.COUNT_MODULUS * corner.f_ref)
    chosen = icp.code_for_band(corner, band) if code is None else code
    print(f"{corner.name}: band {band}, ICP code {chosen}", flush=True)
    for step in (200e-12, -200e-12):
        move = vtune_move(corner, band, None, step, icp_code=chosen)
        print(f"  VTUNE move after ten cycles from {step * 1e12:+.0f} ps: {move * 1e3:+.3f} mV", flush=True)
    print(f"  CPU time {time.process_time() - started:.1f} s", flush=True)

    # Run the spread at the top of the range
    started = time.process_time()
    top = nearest_band(corner, (16 + mash.CODE_OFFSET + mash.fraction_word(0.999) / mash.MODULUS) * corner.f_ref)
    print(f"{corner.name}: spread in band {top}", flush=True)
    depth, rate = spread_figures(corner, band=top, icp_code=code)
    print(f"  depth {depth:.0f} ppm, rate {rate / 1e3:.3f} kHz (modulator {mash.spread_ppm(0.999):.0f} ppm, "
          f"{mash.spread_rate(clock_hz=corner.f_ref) / 1e3:.3f} kHz)")
    print(f"  CPU time {time.process_time() - started:.1f} s")


if __name__ == "__main__":
    main()
