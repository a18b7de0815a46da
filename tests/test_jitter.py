"""Jitter estimate and pump noise tests"""

import importlib.util
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from snorel import jitter, loop
from snorel.corner import Corner
from snorel.filter import Filter
from snorel.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("pump_noise", ROOT / "bench" / "pump_noise.py")
pump_noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump_noise)

F0 = 2.4e9
FREQUENCY = [float(value) for value in np.geomspace(100.0, 1e9, 36)]


def flat_noise(level=1e-22, codes=4):
    """Pump noise with every source flat at level (A^2/Hz)."""
    spectrum = [level] * len(FREQUENCY)
    fits = {name: [level if name.endswith("white") else 0.0] * codes for name in jitter.PumpNoise.FITS}
    return jitter.PumpNoise(frequency_hz=list(FREQUENCY), up=[spectrum] * codes, down=[spectrum] * codes,
                            offset=[spectrum] * codes, idle=[[0.0] * len(FREQUENCY)] * codes, **fits)


def stand_in(f):
    return 2 * 10 ** (-115 / 10) * (1e6 / np.asarray(f)) ** 2


def corner_with(cases, up=None, down=None):
    corner = Corner.from_json(cases / "corner_tt.json")
    if up is not None:
        data = asdict(corner)
        data["pump"]["up_a"], data["pump"]["down_a"] = list(up), list(down)
        corner = Corner.from_dict(data)
    return corner


# Integration

def test_white_noise_over_band():
    print("white phase noise of 1e-12 rad^2/Hz over 10 kHz to 100 MHz")
    expected = math.sqrt(1e-12 * (100e6 - 10e3)) / (2 * math.pi * F0)
    assert jitter.band_jitter(lambda f: np.full(np.shape(f), 1e-12), 10e3, 100e6, F0) == pytest.approx(expected, 1e-9)
    grid = np.linspace(10e3, 100e6, 7)
    assert jitter.integrated_jitter(grid, np.full(7, 1e-12), F0) == pytest.approx(expected, 1e-9)


def test_falling_noise_over_band():
    print("phase noise falling 20 dB a decade, integrated in closed form")
    level = 2e-11
    expected = math.sqrt(level * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F0)
    value = jitter.band_jitter(lambda f: level * (1e6 / f) ** 2, 10e3, 100e6, F0)
    assert value == pytest.approx(expected, rel=1e-3)


def test_quarter_density_halves_jitter(cases):
    print("oscillator density 6 dB lower gives half the jitter")
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    options = dict(mash=False)
    full = jitter.estimate(corner, band, stand_in, flat_noise(), **options)
    quarter = jitter.estimate(corner, band, lambda f: stand_in(f) / 4, flat_noise(), **options)
    assert quarter.oscillator_s == pytest.approx(full.oscillator_s / 2, rel=1e-9)
    assert quarter.pump_s == pytest.approx(full.pump_s, rel=1e-12)
    assert 0 < full.oscillator_s < jitter.band_jitter(stand_in, 10e3, 100e6, full.f0)


def test_figures_in_picoseconds(cases):
    print("figures are the estimate's parts in ps")
    corner = corner_with(cases)
    result = jitter.estimate(corner, jitter.output_band(corner), stand_in, flat_noise(), mash=False)
    values = jitter.figures(result)
    assert values["jitter_ps"] == pytest.approx(result.total_s * 1e12)
    assert values["jitter_r3_ps"] == pytest.approx(result.r3_s * 1e12)
    assert values["jitter_r1_ps"] == pytest.approx(result.r1_s * 1e12)
    with pytest.raises(ValueError):
        jitter.figures(result._asdict())


def test_oscillator_sources_integrated_alone(cases):
    print("oscillator by source: a source three times another gives sqrt(3) the jitter, parts add in power")
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    sources = {"pair": lambda f: stand_in(f) / 4, "vvb": lambda f: 3 * stand_in(f) / 4}
    result = jitter.estimate(corner, band, stand_in, flat_noise(), mash=False, oscillator_sources=sources)
    parts = dict(result.oscillator_parts)
    assert list(parts) == ["pair", "vvb"]
    assert parts["vvb"] == pytest.approx(math.sqrt(3) * parts["pair"], rel=1e-9)
    assert math.hypot(parts["pair"], parts["vvb"]) == pytest.approx(result.oscillator_s, rel=1e-9)
    values = jitter.figures(result)
    assert values["jitter_osc_vvb_ps"] == pytest.approx(parts["vvb"] * 1e12)
    assert values["jitter_osc_pair_ps"] < values["jitter_osc_vvb_ps"]
    assert "jitter_osc_pair_ps" not in jitter.figures(jitter.estimate(corner, band, stand_in, flat_noise(),
                                                                      mash=False))


def test_bad_oscillator_sources_raise(cases):
    print("oscillator by source: a garbled name or a source that is not a function fails")
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    for sources in ({"Pair Noise": stand_in}, {"pair": 1e-12}, [stand_in], {"vvb": lambda f: np.full(np.shape(f), -1.0)}):
        with pytest.raises(ValueError):
            jitter.estimate(corner, band, stand_in, flat_noise(), mash=False, oscillator_sources=sources)


# Loop transfers

def known_loop(zeta=0.707, natural_hz=0.5e6, icp=100e-6, kvco=100e6, n=24):
    """Type-II loop of known natural frequency and damping, its extra poles far above the band."""
    omega = 2 * math.pi * natural_hz
    c1 = icp * kvco / (n * omega ** 2)
    r1 = 2 * zeta * omega * n / (icp * kvco)
    values = Filter(r1, c1, c1 / 1000, 1e3, 100e-15)
    model = loop.SampledLoop(values, icp, kvco, n, 100e6)
    return jitter.LoopTransfers(model, values)


def test_known_loop_transfers():
    print("type-II loop, zeta 0.707, fn 0.5 MHz: low-pass and high-pass at fn, below and above")
    transfers = known_loop()
    zeta = 0.707
    f = np.array([25e3, 0.5e6, 20e6])
    x = f / 0.5e6
    denominator = (1 - x ** 2) ** 2 + 4 * zeta ** 2 * x ** 2
    high = x ** 4 / denominator
    low = (1 + 4 * zeta ** 2 * x ** 2) / denominator
    direct, _ = transfers.disturbance_gains(f)
    assert direct == pytest.approx(high, rel=0.05)
    assert transfers.reference_gain(f)[:2] == pytest.approx(low[:2], rel=0.05)
    assert transfers.reference_gain(f)[2] < 0.01


def test_oscillator_passes_near_reference():
    print("oscillator noise just below 100 MHz passes, though the sampled loop gain is periodic")
    transfers = known_loop()
    direct, folded = transfers.disturbance_gains(np.array([99.9e6, 100.1e6]))
    assert direct == pytest.approx([1.0, 1.0], abs=0.02)
    assert np.all(folded < 1e-3)


def test_open_loop_matches_folded_continuous():
    print("sampled loop gain equals the continuous one folded over the reference harmonics")
    transfers = known_loop()
    f = np.array([0.2e6, 3e6])
    model = transfers.model
    folded = 0
    for multiple in range(-3000, 3001):
        image = f - multiple * model.f_ref
        folded = folded + model.icp * transfers.phase_per_current(image, transfers.pump_node)[:, 0] \
            * np.exp(-2j * np.pi * image * model.divider_delay)
    assert np.abs(folded) == pytest.approx(np.abs(model.open_response(f)), rel=1e-6)


# Charges and MASH

def test_charge_tone_gives_known_jitter():
    print("a charge tone at 200 kHz gives |H| q / sqrt 2 of jitter")
    transfers = known_loop()
    period = transfers.model.period
    cycles = 4 * jitter.SEGMENT
    tone = 200e3 * 4 * jitter.SEGMENT * period
    charge = 1e-15
    charges = charge * np.cos(2 * np.pi * round(tone) / cycles * np.arange(cycles))
    frequency = round(tone) / (cycles * period)
    response = abs(transfers.phase_per_current(frequency, transfers.pump_node)[0, 0])
    expected = period * response * charge / period / math.sqrt(2)
    assert jitter.charge_jitter(transfers, charges, 10e3, 100e6) == pytest.approx(expected, rel=0.02)


def test_time_loop_follows_closed_loop():
    print("the time-domain loop takes the closed loop's share of a 10 ps edge tone at 300 kHz")
    transfers = known_loop()
    model = transfers.model
    cycles = 40_000
    frequency = 300e3
    k = np.arange(cycles)
    errors = 10e-12 * np.sin(2 * np.pi * frequency * k * model.period)
    run = jitter.mash_run(model, errors, model.icp, model.icp, 10e-6, 200e-12, 10_000)
    phase = 2 * np.pi * frequency * k[10_000:] * model.period
    amplitude = 2 * abs(np.mean(run.charges * np.exp(-1j * phase)))
    expected = model.icp * 10e-12 / abs(1 + model.open_response(frequency))
    assert amplitude == pytest.approx(expected, rel=0.01)
    assert np.all(run.leads > 0)


def test_equal_currents_give_no_folding(cases):
    print("equal up and down currents with the offset on: no folding")
    corner = corner_with(cases, [150e-6] * 4, [150e-6] * 4)
    band = jitter.output_band(corner)
    result = jitter.estimate(corner, band, stand_in, flat_noise())
    assert result.folding_s == 0.0
    assert result.mash_s == pytest.approx(result.quantization_s, rel=1e-12)
    assert 0.02e-12 < result.quantization_s < 2e-12


@pytest.mark.parametrize("offset", [False, True])
def test_swapped_currents_fold_alike(cases, offset):
    print(f"5% mismatch in both orders, offset {offset}: folding of the same size")
    high, low = [157.5e-6] * 4, [142.5e-6] * 4
    first = corner_with(cases, high, low)
    second = corner_with(cases, low, high)
    band = jitter.output_band(first)
    up_first = jitter.estimate(first, band, stand_in, flat_noise(), offset=offset)
    down_first = jitter.estimate(second, band, stand_in, flat_noise(), offset=offset)
    print(f"  folding {up_first.folding_s * 1e12:.4f} and {down_first.folding_s * 1e12:.4f} ps")
    assert up_first.folding_s > 0 and down_first.folding_s > 0
    assert up_first.folding_s == pytest.approx(down_first.folding_s, rel=0.25)
    if not offset:
        assert up_first.folding_s > 0.5 * up_first.quantization_s


def test_offset_keeps_folding_down(cases):
    print("the offset current keeps 5% mismatch from folding")
    corner = corner_with(cases, [157.5e-6] * 4, [142.5e-6] * 4)
    band = jitter.output_band(corner)
    with_offset = jitter.estimate(corner, band, stand_in, flat_noise())
    without = jitter.estimate(corner, band, stand_in, flat_noise(), offset=False)
    assert with_offset.folding_s < 0.5 * without.folding_s


# Pump noise gating

def test_gated_flat_noise_scales_by_duty():
    print("flat noise gated 1 ns in 10 ns: a tenth")
    frequency = np.array(FREQUENCY)
    density = np.full(frequency.size, 1e-22)
    value = jitter.switched_density(frequency, density, [1e-9], 10e-9, np.array([1e4, 1e6]))
    assert value == pytest.approx([1e-23, 1e-23], rel=1e-6)


def test_gated_slow_noise_scales_by_duty_squared():
    print("slow noise gated 1 ns in 10 ns: a hundredth")
    frequency = np.array(FREQUENCY)
    density = 1e-20 * (100.0 / frequency) ** 4
    value = jitter.switched_density(frequency, density, [1e-9], 10e-9, np.array([1e3]))
    assert value[0] == pytest.approx(1e-4 * 1e-20 * 0.1 ** 4, rel=1e-3)


def test_static_lead_both_sides():
    print("static lead with more up current, then more down current")
    assert jitter.static_lead(100e-6, 100e-6, 100e-6 * 1e-9, 200e-12) == pytest.approx(1e-9)
    assert jitter.static_lead(110e-6, 100e-6, 0.0, 200e-12) == pytest.approx(-(110 / 100 * 200e-12 - 200e-12))
    assert jitter.static_lead(100e-6, 110e-6, 0.0, 200e-12) == pytest.approx(110 / 100 * 200e-12 - 200e-12)


# Bad inputs

def test_nan_density_raises(cases):
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    with pytest.raises(ValueError, match="finite"):
        jitter.estimate(corner, band, lambda f: np.full(np.shape(f), np.nan), flat_noise(), mash=False)
    with pytest.raises(ValueError):
        jitter.integrated_jitter([1e4, 1e5], [1e-12, float("nan")], F0)


def test_missing_pump_noise_raises(cases):
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    noise = flat_noise()
    noise.up = [None] * 4
    with pytest.raises(ValueError, match="no up spectrum"):
        jitter.estimate(corner, band, stand_in, noise, mash=False)
    short = flat_noise()
    short.down = [[1e-22] * 3] * 4
    with pytest.raises(ValueError, match="points"):
        jitter.estimate(corner, band, stand_in, short, mash=False)
    with pytest.raises(ValueError):
        jitter.estimate(corner, band, stand_in, None, mash=False)
    with pytest.raises(ValueError, match="unknown keys"):
        jitter.PumpNoise.from_dict(asdict(flat_noise()) | {"stray": 1})


def test_band_order_and_spread_raise(cases):
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    with pytest.raises(ValueError, match="below f_high"):
        jitter.estimate(corner, band, stand_in, flat_noise(), f_low=100e6, f_high=10e3, mash=False)
    with pytest.raises(ValueError, match="below f_high"):
        jitter.band_jitter(stand_in, 1e6, 1e6, F0)
    with pytest.raises(ValueError, match="spread"):
        jitter.estimate(corner, band, stand_in, flat_noise(), spread=True)


# Pump noise bench

def test_fit_white_and_flicker():
    print("fit of white 1e-22 A^2/Hz with a 100 kHz corner")
    frequency = np.array(FREQUENCY)
    white, flicker = pump_noise.fit(frequency, 1e-22 * (1 + 1e5 / frequency))
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-17, rel=1e-6)
    white, flicker = pump_noise.fit(frequency, np.full(frequency.size, 3e-23))
    assert white == pytest.approx(3e-23, rel=1e-6) and flicker == pytest.approx(0.0, abs=1e-30)


def test_read_spectrum_rejects_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {f:.8e}  {1e-11:.8e} \n" for f in (1e2, 1e3, 1e4, 1e5)))
    frequency, density = pump_noise.read_spectrum(good)
    assert density == pytest.approx([1e-22] * 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text() + " 1e6 nan?\n")
    with pytest.raises(SimulationError, match="unparsed"):
        pump_noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 1e2 1e-11\n")
    with pytest.raises(SimulationError, match="points"):
        pump_noise.read_spectrum(short)
    with pytest.raises(SimulationError, match="cannot read"):
        pump_noise.read_spectrum(tmp_path / "absent.txt")


def test_sense_reads_resistor_noise(tmp_path):
    print("1 kOhm on the held node at 27 C reads 4kT/R")
    deck = "\n".join(["Resistor noise through the sense source", "Rload out 0 1k"]
                     + pump_noise.sense_lines("out", 0.5) + [".end"]) + "\n"
    session = pump_noise.mb.Session(deck, tmp_path, "sense")
    try:
        frequency, density = pump_noise.run_noise(session, tmp_path, "sense", (2, 1e3, 1e6))
    finally:
        session.close()
    assert density == pytest.approx(np.full(frequency.size, 4 * 1.380649e-23 * 300.15 / 1e3), rel=0.01)


def test_failed_noise_run_raises(tmp_path):
    deck = "\n".join(["Missing cell", "X1 out 0 absent_cell"] + pump_noise.sense_lines("out", 0.5) + [".end"]) + "\n"
    with pytest.raises(SimulationError):
        session = pump_noise.mb.Session(deck, tmp_path, "broken")
        try:
            pump_noise.run_noise(session, tmp_path, "broken", (2, 1e3, 1e6))
        finally:
            session.close()


def test_aborted_noise_run_raises(tmp_path):
    deck = "\n".join(["Operating point that cannot be found", "Rload out 0 1k", "Ifloat float 0 1m",
                      "Cfloat float 0 1p"] + pump_noise.sense_lines("out", 0.5) + [".end"]) + "\n"
    session = pump_noise.mb.Session(deck, tmp_path, "aborted")
    try:
        with pytest.raises(SimulationError):
            pump_noise.run_noise(session, tmp_path, "aborted", (2, 1e3, 1e6))
    finally:
        session.close()


def test_no_pump_currents_raise(cases):
    print("a corner record without pump currents")
    corner = corner_with(cases)
    band = jitter.output_band(corner)
    corner.pump.up_a = []
    with pytest.raises(ValueError, match="up_a"):
        jitter.estimate(corner, band, stand_in, flat_noise(), mash=False)
    corner = corner_with(cases)
    corner.pump.down_a = [float("nan")] * 4
    with pytest.raises(ValueError, match="down_a"):
        jitter.estimate(corner, band, stand_in, flat_noise(), mash=False)
