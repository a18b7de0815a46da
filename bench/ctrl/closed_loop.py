"""Clocks, analog controls and register port of snorel_ctrl around the plant"""

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from snorel.phase_monitor import PhaseMonitor

PS = 1e-12
P_READ_PS = 100
CONTROLS = ("B", "D", "ICP", "FORCE", "OFS")

# Time from the fall of PD until the bias and the oscillator run again, the plan's figure for the analog top
WAKE_S = 10e-6

# Register addresses and bits, as in rtl/snorel_ctrl_pkg.sv
CONTROL = 0x00
INTEGER = 0x01
FRACTION = 0x02
DEPTH = 0x05
STEP = 0x08
LIMIT_1 = 0x0A
LIMIT_2 = 0x0C
LIMIT_3 = 0x0E
BAND = 0x10
CODE = 0x11
OVERRIDE = 0x12
WINDOW = 0x13
STATE = 0x14
STATUS = 0x15
LEVEL = 0x16
CHANGE = 0x17

ENABLE = 1 << 0
FRACTIONAL = 1 << 1
SPREAD = 1 << 2
OFFSET = 1 << 3
RECALIBRATE = 1 << 4
POWER_DOWN = 1 << 5
CONTROL_RESET = ENABLE | FRACTIONAL | OFFSET | RECALIBRATE

LOCK_BIT = 1 << 0
LOSS = 1 << 1
REF_LOST = 1 << 2
BAND_FAIL = 1 << 3
AMP_FAIL = 1 << 4
REFUSED = 1 << 5

STATES = {0: "idle", 1: "bias", 2: "amp_first", 3: "search", 4: "bracket", 5: "amp_final", 6: "settle",
          7: "locked", 8: "band_fail", 9: "amp_fail"}


class Record:
    """Per-cycle samples taken at each falling edge of REFCLK, times from reset release in seconds."""

    def __init__(self):
        self.time = []
        self.frequency = []
        self.cycles = []
        self.vtune = []
        self.swing = []
        self.lock = []
        self.lead = []

    def cycle_frequency(self):
        """Mean oscillator frequency over the reference cycle that ends at each sample, as a model sampled at
        the reference rate sees it: the oscillator cycles run between samples over the time between them.
        The first sample, which has no cycle before it, keeps its instantaneous frequency."""
        means = self.frequency[:1]
        for k in range(1, len(self.time)):
            means.append((self.cycles[k] - self.cycles[k - 1]) / (self.time[k] - self.time[k - 1]))
        return means

    def mean_lead(self, start, end):
        """Mean UP less DN pulse width (s) a reference cycle over the samples from start to end."""
        inside = [index for index, when in enumerate(self.time) if start <= when <= end]
        if len(inside) < 2:
            raise ValueError(f"fewer than two samples from {start} to {end} s")
        first, last = inside[0], inside[-1]
        return (self.lead[last] - self.lead[first]) / (last - first)


class ClosedLoop:
    """Drives REFCLK, CLKDIV, AMP_HI, PHS and the register port, and copies the controls to the plant.

    REFCLK rises at whole periods from the start of the run. CLKDIV falls when the plant says that
    16 + P oscillator cycles have passed, where P is read just after the previous fall, and rises
    8 + (P mod 8) cycles after its fall. The comparators of AMP_HI and of the phase monitor decide at
    each rising edge of REFCLK, and their outputs change at the falling edge that follows.

    While PD is high, and for WAKE_S after it falls, the analog top gives no oscillator: CLKDIV is held low
    and both comparators give 0. VTUNE stays where FORCE holds it, because the plant has no curve at VSS.
    """

    def __init__(self, dut, plant, f_ref=100e6, monitor_gain=1.0, monitor_offset_s=0.0, states=True):
        self.dut = dut
        self.plant = plant
        self.period_ps = round(1 / f_ref / PS)
        self.origin_ps = get_sim_time("ps")
        self.now_ps = self.origin_ps
        self.release_ps = None
        self.record = Record()
        self.hooks = []
        self.port = []
        self.port_active = None

        # Clock state
        self.ref_next = self.origin_ps + self.period_ps
        self.ref_level = 0
        self.ref_stopped = False
        self.div_stopped = False
        self.div_level = 1
        self.div_fall = None
        self.div_rise = None
        self.p_read = None
        self.modulus = None
        self.amp_decision = 0
        self.monitor = PhaseMonitor(1 / f_ref, monitor_gain, monitor_offset_s)
        self.phase_decision = 0
        self.powered_down = True
        self.wake_ps = None
        self.states = states
        self.applied = {}
        self.changes = []
        self.entries = {}

        dut.rst_n.value = 0
        dut.REFCLK.value = 0
        dut.CLKDIV.value = 1
        dut.AMP_HI.value = 0
        dut.PHS.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0

    # Time

    def seconds(self, ps=None):
        """Plant time, from the start of the run."""
        return ((self.now_ps if ps is None else ps) - self.origin_ps) * PS

    def since_release(self):
        return (self.now_ps - self.release_ps) * PS if self.release_ps is not None else None

    async def run(self, seconds, until=None):
        """Run for a time, or until the predicate holds at a falling edge of REFCLK. Returns whether it held."""
        end = self.now_ps + round(seconds / PS)
        while self.now_ps < end:
            candidates = [end]
            if not self.ref_stopped:
                candidates.append(self.ref_next)
            if not self.div_stopped:
                candidates += [when for when in (self.div_fall, self.div_rise, self.p_read) if when is not None]
            when = min(candidates)
            if when > self.now_ps:
                await Timer(when - self.now_ps, "ps")
                self.now_ps = when
            if self._events() and until is not None and until():
                return True
        return False

    async def reset(self, cycles=8):
        """Hold rst_n low for some cycles with the clocks running, then release it."""
        self.dut.rst_n.value = 0
        await self.run(cycles * self.period_ps * PS)
        self.dut.rst_n.value = 1
        self.mark_release()
        await self.run(self.period_ps * PS)

    def mark_release(self):
        """Start a new record, timed from now."""
        self.release_ps = self.now_ps
        self.record = Record()

    @property
    def locked(self):
        """LOCK at the last falling edge of REFCLK."""
        return bool(self.record.lock) and self.record.lock[-1] == 1

    # Clocks

    def stop_reference(self):
        self.ref_stopped = True

    def start_reference(self):
        self.ref_stopped = False
        self.ref_next = self.now_ps + self.period_ps // 2

    def awake(self):
        """Whether the analog top is powered and its oscillator has had WAKE_S to come up."""
        return not self.powered_down and self.wake_ps is not None and self.now_ps >= self.wake_ps

    def _power(self, pd):
        """Follow PD as sampled at a falling edge of REFCLK."""
        if pd and not self.powered_down:
            self.powered_down = True
            self.wake_ps = None
            self.div_fall = self.div_rise = self.p_read = None
            self.dut.CLKDIV.value = 0
            self.div_level = 0
        elif not pd and self.powered_down:
            self.powered_down = False
            self.wake_ps = self.now_ps + round(WAKE_S / PS)

    def stop_divider(self):
        self.div_stopped = True
        self.div_fall = self.div_rise = self.p_read = None
        self.dut.CLKDIV.value = 1
        self.div_level = 1

    def start_divider(self):
        self.div_stopped = False
        self._ask_divider(self.modulus or 24)

    def _ask_divider(self, modulus):
        when = self.plant.next_divider_edge(modulus)
        self.modulus = modulus
        if when is None:
            self.div_fall = None
            return
        self.div_fall = max(self.origin_ps + round(when / PS), self.now_ps + 1)

    def _events(self):
        """Apply every event due now. Returns True when a falling edge of REFCLK was among them."""
        reference_fell = False
        now = self.now_ps
        t = self.seconds()

        # Divider
        if not self.div_stopped:
            if self.div_fall is not None and self.div_fall <= now:
                self.dut.CLKDIV.value = 0
                self.div_level = 0
                self.plant.divider_edge(t)
                self.div_fall = None
                self.div_rise = None
                self.p_read = now + P_READ_PS
            elif self.div_rise is not None and self.div_rise <= now:
                self.dut.CLKDIV.value = 1
                self.div_level = 1
                self.div_rise = None
            if self.p_read is not None and self.p_read <= now:
                self.p_read = None
                p = int(self.dut.P.value)
                self._ask_divider(16 + p)
                if self.div_fall is not None:
                    low_cycles = 8 + p % 8
                    self.div_rise = now - P_READ_PS + round(low_cycles / self.plant.frequency() / PS)

        # Reference
        if not self.ref_stopped and self.ref_next <= now:
            self.ref_next = now + self.period_ps // 2
            if self.ref_level == 0:
                self.dut.REFCLK.value = 1
                self.ref_level = 1
                awake = self.awake()
                self.amp_decision = int(self.plant.amp_hi()) if awake else 0
                self.phase_decision = self.monitor.decide(*self.plant.detector_times(t)) if awake else 0
            else:
                self.dut.REFCLK.value = 0
                self.ref_level = 0
                self.plant.reference_edge(t)
                self._falling_edge(t)
                reference_fell = True
        return reference_fell

    def _falling_edge(self, t):
        dut = self.dut
        plant = self.plant

        # Comparator decisions taken at the rising edge
        dut.AMP_HI.value = self.amp_decision
        dut.PHS.value = self.phase_decision

        # First entry into each sequencer state, read at every falling edge of REFCLK. A gate-level netlist
        # has no sequencer state to read, so its runs leave states off.
        state_code = int(dut.sequencer.state.value) if self.states else None
        state = STATES.get(state_code, "unknown")
        if self.states and state not in self.entries and self.since_release() is not None:
            self.entries[state] = self.since_release()

        # Copy changed controls to the plant
        values = {name: int(getattr(dut, name).value) for name in CONTROLS}
        changed_now = values != self.applied
        if changed_now:
            changed = {name: value for name, value in values.items() if self.applied.get(name) != value}
            self.applied = values
            self.changes.append((self.since_release(), state_code, values))
            if "B" in changed:
                plant.set_band(values["B"])
            if "D" in changed:
                plant.set_code(values["D"])
            if "ICP" in changed:
                plant.set_icp(values["ICP"])
            if "FORCE" in changed:
                plant.set_force(bool(values["FORCE"]))
            if "OFS" in changed:
                plant.set_offset(bool(values["OFS"]))

        # Follow power-down
        self._power(int(dut.PD.value))

        # Ask again for the divider edge, because VTUNE moved. While FORCE holds VTUNE and no control
        # changed, the last answer stands, which saves most of the plant's work during calibration.
        if not self.div_stopped and self.awake():
            if self.div_fall is not None and self.modulus is not None:
                if not (values["FORCE"] and not changed_now):
                    self._ask_divider(self.modulus)
            elif self.div_fall is None and self.p_read is None and plant.oscillating():
                self._ask_divider(self.modulus or 24)
                if self.div_fall is not None and self.div_level == 0:
                    self.div_rise = self.now_ps + 1

        # Record from reset release on
        if self.release_ps is not None:
            self._sample(self.record)

        for hook in self.hooks:
            hook(self)

        self._port()

    def _sample(self, record):
        dut = self.dut
        plant = self.plant
        record.time.append(self.since_release())
        record.frequency.append(plant.frequency() if plant.oscillating() else 0.0)
        record.cycles.append(plant.cycles())
        record.vtune.append(plant.vtune)
        record.swing.append(plant.swing())
        record.lock.append(int(dut.LOCK.value))
        up, down = plant.detector_times()
        record.lead.append(up - down)

    # Register port

    def _port(self):
        dut = self.dut
        if self.port_active is not None:
            kind, address, value, result = self.port_active
            if kind == "write":
                dut.reg_write.value = 0
            else:
                result.append(int(dut.reg_read_data.value))
            result.append("done")
            self.port_active = None
        if self.port:
            self.port_active = self.port.pop(0)
            kind, address, value, result = self.port_active
            dut.reg_address.value = address
            if kind == "write":
                dut.reg_write_data.value = value
                dut.reg_write.value = 1

    async def _access(self, kind, address, value=0):
        result = []
        self.port.append((kind, address, value, result))
        while "done" not in result:
            await self.run(self.period_ps * PS, until=lambda: "done" in result)
        return result[0] if kind == "read" else None

    async def write(self, address, value):
        await self._access("write", address, value)

    async def read(self, address):
        return await self._access("read", address)

    async def write_word(self, address, value, size):
        """Write a multi-byte register, lowest byte first, so that the top byte commits the word."""
        for index in range(size):
            await self.write(address + index, (value >> (8 * index)) & 0xFF)

    async def read_word(self, address, size):
        value = 0
        for index in range(size):
            value |= await self.read(address + index) << (8 * index)
        return value
