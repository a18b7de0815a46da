"""MASH 1-1-1 modulator reference"""

import math
import numbers

WIDTH = 24
MODULUS = 1 << WIDTH
STEP_WIDTH = 16

# P word in each mode
CODE_OFFSET = 7
INTEGER_CODE = 8
RESET_CODE = 8
RESET_P = 0

# Spread words for 4,460 ppm at 31.5 kHz with CLKDIV at 100 MHz
DEPTH = 1_794_897
STEP = 1_131

# A fraction word taken on the rising edge of cycle k reaches the P launched in cycle k + LATENCY.
LATENCY = 4


class Modulator:
    """Register model of snorel_modulator. Each call to clock() is one CLKDIV cycle."""

    def __init__(self):
        self.reset()

    def reset(self):
        # Triangle
        self.run = 0
        self.rising = 0
        self.held_step = 0
        self.floor_room = 0
        self.top_room = 0
        self.fraction = 0

        # Accumulators and carries
        self.acc1 = self.acc2 = self.acc3 = 0
        self.carry1 = self.carry1_z1 = self.carry1_z2 = 0
        self.carry2 = self.carry2_z1 = self.carry2_z2 = 0
        self.carry3 = self.carry3_z1 = self.carry3_z2 = 0

        # Output words
        self.code = RESET_CODE
        self.p = RESET_P

    def y(self):
        """Noise-cancelling network, a function of the carry registers alone."""
        return (self.carry1_z2
                + self.carry2_z1 - self.carry2_z2
                + self.carry3 - 2 * self.carry3_z1 + self.carry3_z2)

    def clock(self, fraction, fractional=True, spread=False, depth=0, step=0):
        """Apply one rising edge and one falling edge, and return the P word launched.

        The fraction, depth and step are words (ints), as the RTL's inputs see them.
        """
        # Decide the triangle move. The RTL registers this decision a cycle early, with the same result.
        can_fall = self.floor_room >= 0
        can_rise = self.top_room >= 0
        go_down = not can_rise if self.rising else can_fall
        if go_down and can_fall:
            delta = -self.held_step
        elif not go_down and can_rise:
            delta = self.held_step
        else:
            delta = 0

        # Sweep the fraction down from the top and back
        if self.run:
            triangle = (int(not go_down), self.held_step, self.floor_room + delta, self.top_room - delta,
                        (self.fraction + delta) % MODULUS)
        else:
            triangle = (0, step, depth - step, -step, fraction)

        # Accumulate, or clear in integer mode
        if fractional:
            sum1 = self.acc1 + self.fraction
            sum2 = self.acc2 + self.acc1
            sum3 = self.acc3 + self.acc2
            accumulators = (sum1 % MODULUS, sum2 % MODULUS, sum3 % MODULUS)
            carries = (sum1 >> WIDTH, self.carry1, self.carry1_z1,
                       sum2 >> WIDTH, self.carry2, self.carry2_z1,
                       sum3 >> WIDTH, self.carry3, self.carry3_z1)
            code = CODE_OFFSET + self.y()
        else:
            accumulators = (0, 0, 0)
            carries = (0,) * 9
            code = INTEGER_CODE

        # Rising edge
        self.run = int(bool(fractional and spread))
        self.rising, self.held_step, self.floor_room, self.top_room, self.fraction = triangle
        self.acc1, self.acc2, self.acc3 = accumulators
        (self.carry1, self.carry1_z1, self.carry1_z2,
         self.carry2, self.carry2_z1, self.carry2_z2,
         self.carry3, self.carry3_z1, self.carry3_z2) = carries
        self.code = code

        # Falling edge
        self.p = self.code
        return self.p


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} is outside {low}..{high}")
    return int(value)


def fraction_word(fraction):
    """24-bit word of a fraction given as a float in [0, 1) or as the word itself.

    A float is rounded to the nearest word, halves upwards: floor(fraction * 2**24 + 0.5).
    """
    if isinstance(fraction, bool):
        raise TypeError(f"fraction must be a number, not {fraction!r}")
    if isinstance(fraction, numbers.Integral):
        return _integer(fraction, "fraction word", 0, MODULUS - 1)
    if not isinstance(fraction, numbers.Real):
        raise TypeError(f"fraction must be a float in [0, 1) or a 24-bit word, not {fraction!r}")
    value = float(fraction)
    if not math.isfinite(value) or not 0.0 <= value < 1.0:
        raise ValueError(f"fraction {fraction!r} is outside [0, 1)")
    word = math.floor(value * MODULUS + 0.5)
    if word >= MODULUS:
        raise ValueError(f"fraction {fraction!r} rounds to 2**24, beyond the 24-bit word")
    return word


def sequence(fraction, cycles, spread=False, depth=DEPTH, step=STEP, fractional=True):
    """P word of each CLKDIV cycle after reset, with the inputs held from reset.

    Element k is the word launched on the falling edge of cycle k, where cycle 0 begins with the
    first rising edge after reset is released.
    """
    word = fraction_word(fraction)
    cycles = _integer(cycles, "cycles", 0, 1 << 40)
    depth = _integer(depth, "depth", 0, MODULUS - 1)
    step = _integer(step, "step", 0, (1 << STEP_WIDTH) - 1)
    if not isinstance(spread, bool) or not isinstance(fractional, bool):
        raise TypeError(f"spread and fractional must be bool, not {spread!r} and {fractional!r}")
    if spread and fractional and depth > word:
        raise ValueError(f"depth {depth} exceeds the fraction word {word}, so the sweep would wrap")

    modulator = Modulator()
    return [modulator.clock(word, fractional, spread, depth, step) for _ in range(cycles)]


def mean_error(values, fraction):
    """Mean modulus 16 + P of a sequence, less the intended 16 + 7 + fraction."""
    if len(values) == 0:
        raise ValueError("empty sequence")
    target = 16 + CODE_OFFSET + fraction_word(fraction) / MODULUS
    return 16 + sum(values) / len(values) - target


def _sweep_steps(depth, step):
    depth = _integer(depth, "depth", 0, MODULUS - 1)
    step = _integer(step, "step", 0, (1 << STEP_WIDTH) - 1)
    if step == 0 or depth < step:
        raise ValueError(f"depth {depth} and step {step} give no sweep")
    return depth // step


def spread_rate(depth=DEPTH, step=STEP, clock_hz=100e6):
    """Triangle frequency in Hz. One period is 2 * floor(depth / step) cycles."""
    return clock_hz / (2 * _sweep_steps(depth, step))


def spread_ppm(fraction, depth=DEPTH, step=STEP):
    """Downspread in ppm of N = 23 + fraction, from the top of the sweep to its bottom."""
    top = 23 + fraction_word(fraction) / MODULUS
    return _sweep_steps(depth, step) * step / MODULUS / top * 1e6
