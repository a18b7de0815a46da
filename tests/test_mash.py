"""MASH modulator against its reference"""

import random
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from rtl_tools import synthesise, tool

from snorel import mash

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / name for name in ("snorel_triangle.sv", "snorel_mash.sv", "snorel_modulator.sv")]
BENCH = ROOT / "tests" / "mash_tb.sv"
CYCLES = 100_000


@dataclass(frozen=True)
class Case:
    name: str
    fraction: float | int
    fractional: bool = True
    spread: bool = False
    depth: int = mash.DEPTH
    step: int = mash.STEP
    start: int = 0
    cycles: int = CYCLES


CASES = [
    Case("fraction 0.892", 0.892),
    Case("fraction 0.9455", 0.9455),
    Case("fraction 0.999", 0.999),
    Case("spread from 0.999", 0.999, spread=True),
    Case("integer mode", 0.999, fractional=False, spread=True),
    Case("spread after 1000 integer cycles", 0.9455, spread=True, start=1000),
    Case("largest step", 0.95, spread=True, depth=100_000, step=65_535, cycles=20_000),
    Case("step above depth", 0.95, spread=True, depth=1_000, step=5_000, cycles=20_000),
    Case("smallest word", 1, cycles=20_000),
    Case("largest word", mash.MODULUS - 1, cycles=20_000),
]


def reference(case):
    """P words from the Python model, with integer mode before the start cycle."""
    if case.start == 0:
        return mash.sequence(case.fraction, case.cycles, case.spread, case.depth, case.step, case.fractional)
    word = mash.fraction_word(case.fraction)
    modulator = mash.Modulator()
    values = []
    for cycle in range(case.cycles):
        running = cycle >= case.start
        values.append(modulator.clock(word, case.fractional and running, case.spread and running,
                                      case.depth, case.step))
    return values


def first_difference(rtl, model):
    """Index of the first unequal element, the shorter length if one list ends early, or None."""
    for index, (left, right) in enumerate(zip(rtl, model)):
        if left != right:
            return index
    if len(rtl) != len(model):
        return min(len(rtl), len(model))
    return None


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    """Compile the design and bench once with Icarus."""
    folder = tmp_path_factory.mktemp("mash")
    image = folder / "mash_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(BENCH)]
    command += [str(path) for path in DESIGN]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder, image


def run_rtl(case, simulation):
    """P words from the RTL in Icarus, one a cycle, after checking the word held in reset."""
    folder, image = simulation
    output = folder / (re.sub(r"\W+", "_", case.name) + ".txt")
    arguments = {
        "cycles": case.cycles,
        "fraction": mash.fraction_word(case.fraction),
        "depth": case.depth,
        "step": case.step,
        "fractional": int(case.fractional),
        "spread": int(case.spread),
        "start": case.start,
        "out": output,
    }
    command = [tool("vvp"), "-n", str(image)] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"{case.name}: vvp failed:\n{result.stdout}{result.stderr}")

    lines = output.read_text().splitlines()
    if not lines or lines[0] != f"reset {mash.RESET_P:x}":
        pytest.fail(f"{case.name}: P in reset reads {lines[:1]}, expected {mash.RESET_P}")
    if lines[-1] != f"done {case.cycles}":
        pytest.fail(f"{case.name}: the bench stopped early, last line {lines[-1:]}")

    values = []
    for cycle, line in enumerate(lines[1:-1]):
        if not re.fullmatch(r"[0-9a-f]", line):
            pytest.fail(f"{case.name}: cycle {cycle}: RTL P = {line!r} is not a known 4-bit word")
        values.append(int(line, 16))
    return values


# RTL against the reference

@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_rtl_matches_reference(case, simulation):
    started = time.process_time()
    model = reference(case)
    model_seconds = time.process_time() - started

    started = time.perf_counter()
    rtl = run_rtl(case, simulation)
    rtl_seconds = time.perf_counter() - started

    index = first_difference(rtl, model)
    if index is not None:
        left = rtl[index] if index < len(rtl) else "missing"
        right = model[index] if index < len(model) else "missing"
        pytest.fail(f"{case.name}: first difference at cycle {index}: RTL P = {left}, reference P = {right}")
    print(f"{case.name}: {case.cycles} cycles identical (reference {model_seconds:.2f} s, RTL {rtl_seconds:.2f} s)")


def test_first_difference_finds_each_kind():
    assert first_difference([7, 8, 9], [7, 8, 9]) is None
    assert first_difference([7, 8, 9], [7, 9, 8]) == 1
    assert first_difference([9, 8, 7], [7, 8, 9]) == 0
    assert first_difference([7, 8], [7, 8, 9]) == 2
    assert first_difference([7, 8, 9], [7, 8]) == 2


# Synthesis

def test_design_synthesises_without_latches(tmp_path):
    for path in DESIGN:
        assert not re.search(r"\binitial\b", path.read_text()), f"{path.name} holds an initial block"

    cells = synthesise(DESIGN, "snorel_modulator", tmp_path)
    print(f"snorel_modulator: {cells} cells")


# Reference known answers

def test_fraction_word_rounding():
    assert mash.fraction_word(0.892) == 14_965_277
    assert mash.fraction_word(0.9455) == 15_862_858
    assert mash.fraction_word(0.999) == 16_760_439
    assert mash.fraction_word(0.5) == 1 << 23
    assert mash.fraction_word(2.5 / mash.MODULUS) == 3
    assert mash.fraction_word(3.5 / mash.MODULUS) == 4
    assert mash.fraction_word(1_234_567) == 1_234_567


@pytest.mark.parametrize("fraction", [0.892, 0.9455, 0.999, 0.1, 1])
def test_mean_equals_fraction(fraction):
    values = mash.sequence(fraction, CYCLES)
    error = mash.mean_error(values, fraction)
    assert abs(error) < 8 / CYCLES, f"mean of 16 + P is off by {error:.3g}"
    assert abs(mash.mean_error(values, mash.fraction_word(fraction) + 2000)) > 8 / CYCLES


@pytest.mark.parametrize("fraction", [0.892, 0.9455, 0.999])
def test_spectrum_is_third_order(fraction):
    count = 1 << 17
    y = np.array(mash.sequence(fraction, count + 16)[16:], dtype=float) - mash.CODE_OFFSET
    power = np.abs(np.fft.rfft((y - y.mean()) * np.hanning(count))) ** 2
    half = count // 2

    # Compare the lowest 1 % of the band with its top 10 %
    low = power[3:half // 100 + 1].mean()
    top = power[half * 9 // 10:].mean()
    ratio_db = 10 * np.log10(low / top)

    # Measure the slope over one decade, 60 dB for third order
    slope_db = 10 * np.log10(power[half // 10:half // 5].mean() / power[half // 100:half // 50].mean())

    print(f"fraction {fraction}: low band {ratio_db:.1f} dB below the top, slope {slope_db:.1f} dB a decade")
    assert ratio_db < -105
    assert 55 < slope_db < 65


def test_output_covers_exactly_minus_3_to_plus_4():
    seen = set()
    for case in CASES:
        if case.fractional:
            values = reference(case)
            assert 4 <= min(values) and max(values) <= 11, case.name
            seen.update(values)
    assert seen == set(range(4, 12))


def test_integer_mode_gives_8():
    assert set(mash.sequence(0.892, 5000, fractional=False)) == {8}
    assert set(mash.sequence(0.892, 5000, spread=True, fractional=False)) == {8}


def test_fill_and_latency():
    assert mash.sequence(0.892, 5) == [7, 7, 7, 7, 7]

    # Perturb one input word and find the first P that moves
    generator = random.Random(6)
    delays = []
    for _ in range(20):
        words = [generator.randrange(mash.MODULUS) for _ in range(300)]
        changed = list(words)
        changed[200] = (changed[200] + generator.randrange(1, mash.MODULUS)) % mash.MODULUS
        first, second = mash.Modulator(), mash.Modulator()
        left = [first.clock(word) for word in words]
        right = [second.clock(word) for word in changed]
        delays.append(first_difference(left, right) - 200)
    assert min(delays) == mash.LATENCY


def test_triangle_sweep():
    word = mash.fraction_word(0.999)
    steps = mash.DEPTH // mash.STEP
    modulator = mash.Modulator()
    fractions = []
    for _ in range(4 * 2 * steps + 10):
        modulator.clock(word, spread=True, depth=mash.DEPTH, step=mash.STEP)
        fractions.append(modulator.fraction)

    assert fractions[0] == word
    assert max(fractions) == word
    assert min(fractions) == word - steps * mash.STEP
    assert fractions[1] - fractions[0] == -mash.STEP
    assert all(abs(later - earlier) == mash.STEP for earlier, later in zip(fractions, fractions[1:]))

    # Measure the period between visits to the bottom
    bottoms = [index for index, value in enumerate(fractions) if value == min(fractions)]
    assert bottoms[0] == steps
    assert set(np.diff(bottoms)) == {2 * steps}

    rate = mash.spread_rate()
    ppm = mash.spread_ppm(0.999)
    print(f"depth {mash.DEPTH}, step {mash.STEP}: {rate:.1f} Hz, {ppm:.1f} ppm at 100 MHz")
    assert rate == pytest.approx(100e6 / 3174)
    assert ppm == pytest.approx(1587 * 1131 / 2**24 / (23 + word / 2**24) * 1e6)
    assert 4400 < ppm < 4500 and 31_000 < rate < 32_000


@pytest.mark.parametrize("arguments, error, message", [
    ((1 << 24, 10), ValueError, "outside"),
    ((-1, 10), ValueError, "outside"),
    ((1.0, 10), ValueError, "outside"),
    ((-0.1, 10), ValueError, "outside"),
    ((1 - 2**-26, 10), ValueError, "rounds to"),
    ((float("nan"), 10), ValueError, "outside"),
    (("0.892", 10), TypeError, "fraction"),
    ((None, 10), TypeError, "fraction"),
    ((True, 10), TypeError, "fraction"),
    ((0.892, -1), ValueError, "cycles"),
    ((0.892, 10.0), TypeError, "cycles"),
    ((0.892, 10, "yes"), TypeError, "bool"),
    ((0.892, 10, True, 1 << 24), ValueError, "depth"),
    ((0.892, 10, True, mash.DEPTH, 1 << 16), ValueError, "step"),
    ((0.05, 10, True), ValueError, "wrap"),
])
def test_bad_input_fails(arguments, error, message):
    with pytest.raises(error, match=message):
        mash.sequence(*arguments)


def test_mean_error_and_spread_reject_bad_input():
    with pytest.raises(ValueError, match="empty"):
        mash.mean_error([], 0.892)
    with pytest.raises(ValueError, match="no sweep"):
        mash.spread_rate(depth=1000, step=5000)
    with pytest.raises(ValueError, match="no sweep"):
        mash.spread_ppm(0.999, step=0)
