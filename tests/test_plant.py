"""Time-domain plant tests"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm

from snorel import agree, icp, loop, mash, plant
from snorel.corner import Corner, Pump

RECORD = Path(__file__).resolve().parent / "cases" / "corner_tt.json"
MODULUS = 24


@pytest.fixture(scope="module")
def corner():
    return Corner.from_json(RECORD)


def with_pump(corner, up, down, offset=10e-6, reset=None):
    pump = Pump(up_a=[up] * 4, down_a=[down] * 4, offset_a=offset)
    reset = corner.pfd_reset_s if reset is None else reset
    return dataclasses.replace(corner, pump=pump, pfd_reset_s=reset)


def total_charge(corner, nodes):
    values = loop.loop_filter(corner)
    return values.c1 * nodes[0] + values.pump_node * nodes[1] + values.tune_node * nodes[2]


def filter_at(corner, start, current, time):
    """Node voltages by the matrix exponential of the filter with a constant current."""
    a, b, _, _ = loop.loop_filter(corner).state_space()
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b[:, 0] * current
    return (expm(augmented * time) @ np.append(start, 1.0))[:3]


# Usage

def test_usage_example(corner):
    loop_plant = plant.Plant(corner)
    loop_plant.set_band(8)
    loop_plant.set_code(corner.band(8).trip_code)
    loop_plant.set_icp(0)

    # Take REFCLK edges on their grid and CLKDIV edges where the plant puts them, earliest first
    period = 1 / corner.f_ref
    reference = period
    times, frequencies = [], []
    while reference < 3e-6:
        edge = loop_plant.next_divider_edge(MODULUS)
        if reference <= edge:
            loop_plant.reference_edge(reference)
            times.append(reference)
            frequencies.append(loop_plant.frequency())
            reference += period
        else:
            loop_plant.divider_edge(edge)

    # Band 8 starts 557 ppm above 2.4 GHz at VMID and pulls in
    assert frequencies[0] / (MODULUS * corner.f_ref) - 1 == pytest.approx(557e-6, abs=2e-6)
    assert agree.settle_time(frequencies, times, MODULUS * corner.f_ref) < 2e-6


# Filter and pump

def test_constant_up_current_gives_the_analytic_ramp(corner):
    small = with_pump(corner, 1e-6, 1e-6)
    loop_plant = plant.Plant(small)
    loop_plant.reference_edge(0.0)
    values = small.filter
    c2 = values.c2 + small.loads.pump_f
    c3 = values.c3 + small.loads.vtune_f
    total = values.c1 + c2 + c3
    rate = 1e-6 / total

    # Just after the edge the current charges C2 and the pump node's load alone
    loop_plant.advance(1e-12)
    assert loop_plant.pump_node - 0.9 == pytest.approx(1e-6 * 1e-12 / c2, rel=1e-4)

    # Long after, every node ramps at I / Ctot with fixed drops across R1 and R3
    loop_plant.advance(3e-6)
    lead = rate * (values.r1 * values.c1**2 + values.r3 * c3**2) / total
    assert loop_plant.pump_node == pytest.approx(0.9 + rate * 3e-6 + lead, abs=1e-12)
    assert loop_plant.vtune == pytest.approx(0.9 + rate * 3e-6 + lead - rate * values.r3 * c3, abs=1e-12)


def test_filter_nodes_match_the_matrix_exponential(corner):
    small = with_pump(corner, 10e-6, 10e-6)
    loop_plant = plant.Plant(small)
    loop_plant.reference_edge(0.0)
    start = loop_plant.state.nodes.copy()
    for time in (0.3e-9, 7e-9, 40e-9, 200e-9):
        loop_plant.advance(time)
        expected = filter_at(small, start, 10e-6, time)
        assert np.allclose(loop_plant.state.nodes, expected, rtol=0, atol=1e-12)


def test_force_holds_every_node(corner):
    loop_plant = plant.Plant(corner, code=corner.band(0).trip_code, band=0)
    loop_plant.set_force(True)
    loop_plant.set_offset(True)
    loop_plant.reference_edge(1e-9)
    loop_plant.advance(1e-6)
    assert np.all(loop_plant.state.nodes == corner.vmid)
    assert loop_plant.state.phase == pytest.approx(loop.frequency(corner, 0, corner.vmid) * 1e-6, rel=1e-12)

    # Release goes on from VMID with the pump running again
    loop_plant.set_force(False)
    loop_plant.advance(1.1e-6)
    assert loop_plant.vtune > corner.vmid


def test_force_takes_every_node_to_vmid(corner):
    loop_plant = plant.Plant(corner, vtune=1.2)
    loop_plant.set_force(True, t=5e-9)
    assert loop_plant.time == 5e-9
    assert np.all(loop_plant.state.nodes == corner.vmid)


@pytest.mark.parametrize("lead, sign", [(1e-9, 1), (-1e-9, -1)])
def test_known_lead_gives_its_charge(corner, lead, sign):
    # UP runs from the first edge to the reset after the second, DN from the second; currents unequal
    test_corner = with_pump(corner, 100e-6, 80e-6)
    loop_plant = plant.Plant(test_corner)
    before = total_charge(test_corner, loop_plant.state.nodes)
    first, second = (loop_plant.reference_edge, loop_plant.divider_edge)[::sign]
    first(10e-9)
    second(10e-9 + abs(lead))
    loop_plant.advance(100e-9)

    reset = test_corner.pfd_reset_s
    early, late = (100e-6, -80e-6)[::sign]
    expected = early * (abs(lead) + reset) + late * reset
    assert total_charge(test_corner, loop_plant.state.nodes) - before == pytest.approx(expected, rel=1e-9)
    assert not loop_plant.up and not loop_plant.down


def test_edge_within_the_reset_is_lost(corner):
    test_corner = with_pump(corner, 100e-6, 80e-6)
    loop_plant = plant.Plant(test_corner)
    loop_plant.reference_edge(10e-9)
    loop_plant.divider_edge(11e-9)
    loop_plant.reference_edge(11.1e-9)
    loop_plant.advance(100e-9)
    expected = 100e-6 * (1e-9 + test_corner.pfd_reset_s) - 80e-6 * test_corner.pfd_reset_s
    assert total_charge(test_corner, loop_plant.state.nodes) - total_charge(test_corner, [0.9] * 3) == \
        pytest.approx(expected, rel=1e-9)


def test_offset_sinks_its_current(corner):
    loop_plant = plant.Plant(corner)
    loop_plant.set_offset(True)
    loop_plant.advance(50e-9)
    change = total_charge(corner, loop_plant.state.nodes) - total_charge(corner, [0.9] * 3)
    assert change == pytest.approx(-corner.pump.offset_a * 50e-9, rel=1e-9)


def test_pump_stops_at_the_end_of_its_reach(corner):
    loop_plant = plant.Plant(corner, code=corner.band(8).trip_code, band=8)
    loop_plant.reference_edge(0.0)
    loop_plant.advance(5e-6)
    assert loop_plant.pump_node == corner.tune_high
    assert corner.tune_high - 1e-6 < loop_plant.vtune <= corner.tune_high
    assert loop_plant.frequency() == pytest.approx(loop.frequency(corner, 8, loop_plant.vtune), rel=1e-12)

    # A lone DN pulse lets go of the end
    loop_plant.divider_edge(5.0e-6 + 1e-9)
    loop_plant.advance(5.1e-6)
    loop_plant.divider_edge(5.1e-6)
    loop_plant.advance(5.2e-6)
    assert loop_plant.pump_node < corner.tune_high - 1e-3


# Oscillator and divider

def test_divider_edges_at_a_fixed_frequency(corner):
    loop_plant = plant.Plant(corner, band=3, code=corner.band(3).trip_code)
    loop_plant.set_force(True)
    loop_plant.set_phase(0.0)
    frequency = loop.frequency(corner, 3, corner.vmid)
    moduli = [24, 23, 25, 20, 27] * 200
    edges = []
    for modulus in moduli:
        edges.append(loop_plant.next_divider_edge(modulus))
        loop_plant.divider_edge(edges[-1])
    expected = np.cumsum(moduli) / frequency + corner.divider_delay_s
    assert np.max(np.abs(np.array(edges) - expected)) < 1e-15


def test_phase_follows_a_moving_vtune(corner):
    # A 10 ns UP pulse, then free decay: compare the phase with a fine quadrature of f(VTUNE(t))
    loop_plant = plant.Plant(corner, band=8, code=corner.band(8).trip_code)
    loop_plant.reference_edge(0.0)
    loop_plant.divider_edge(10e-9)
    loop_plant.advance(40e-9)

    start = np.full(3, corner.vmid)
    pulse = corner.pfd_reset_s
    up, down = corner.pump.up_a[0], corner.pump.down_a[0]
    after_up = filter_at(corner, start, up, 10e-9)
    after_both = filter_at(corner, after_up, up - down, pulse)
    tuning = loop.Tuning(corner.band(8))

    def frequency(time):
        if time < 10e-9:
            nodes = filter_at(corner, start, up, time)
        elif time < 10e-9 + pulse:
            nodes = filter_at(corner, after_up, up - down, time - 10e-9)
        else:
            nodes = filter_at(corner, after_both, 0.0, time - 10e-9 - pulse)
        return tuning.frequency(nodes[2])

    phase = sum(quad(frequency, low, high, epsabs=1e-9, epsrel=1e-15)[0]
                for low, high in ((0, 10e-9), (10e-9, 10e-9 + pulse), (10e-9 + pulse, 40e-9)))
    error = (loop_plant.state.phase - phase) / tuning.frequency(corner.vmid)
    assert abs(error) < 1e-15


def test_swing_through_the_points(corner):
    loop_plant = plant.Plant(corner, band=0)
    record = corner.band(0)
    assert loop_plant.swing() == 0.0
    assert not loop_plant.oscillating()
    loop_plant.set_code(39)
    assert loop_plant.swing() == pytest.approx(record.swing_v[0] * 39 / record.swing_codes[0], rel=1e-12)
    loop_plant.set_code(2 * record.swing_codes[-1])
    assert loop_plant.swing() == pytest.approx(2 * record.swing_v[-1], rel=1e-12)


def test_amp_hi_at_the_trip_code(corner):
    record = corner.band(0)
    loop_plant = plant.Plant(corner, band=0, code=record.trip_code)
    assert loop_plant.amp_hi()
    loop_plant.set_code(record.trip_code - 1)
    assert not loop_plant.amp_hi()


def test_oscillation_starts_at_a_tenth_of_the_trip_swing(corner):
    loop_plant = plant.Plant(corner, band=0, code=7)
    assert not loop_plant.oscillating()
    assert loop_plant.next_divider_edge(MODULUS) is None
    loop_plant.set_code(10)
    assert loop_plant.oscillating()


def test_temperature_scales_swing_and_moves_frequency(corner):
    loop_plant = plant.Plant(corner, drift_hz_per_kelvin=-100e3, swing_per_kelvin=-2e-3, band=0, code=98)
    swing, frequency = loop_plant.swing(), loop_plant.frequency()
    loop_plant.set_temperature_shift(50.0)
    assert loop_plant.swing() == pytest.approx(0.9 * swing, rel=1e-12)
    assert loop_plant.frequency() - frequency == pytest.approx(-5e6, abs=1e-3)
    loop_plant.set_frequency_shift(1e6)
    assert loop_plant.frequency() - frequency == pytest.approx(-4e6, abs=1e-3)
    assert loop_plant.frequency(1.0) == pytest.approx(loop.frequency(corner, 0, 1.0) - 4e6, abs=1e-3)


def test_skipped_edge_restarts_the_count(corner):
    loop_plant = plant.Plant(corner, band=3, code=corner.band(3).trip_code)
    loop_plant.set_force(True)
    frequency = loop.frequency(corner, 3, corner.vmid)
    loop_plant.next_divider_edge(MODULUS)
    loop_plant.advance(50e-9)
    edge = loop_plant.next_divider_edge(MODULUS)
    assert loop_plant.restarts == 1
    assert edge == pytest.approx(50e-9 + MODULUS / frequency + corner.divider_delay_s, abs=1e-15)


def test_late_question_gets_the_edge_already_passed(corner):
    loop_plant = plant.Plant(corner, band=3, code=corner.band(3).trip_code)
    edge = loop_plant.next_divider_edge(MODULUS)
    loop_plant.reference_edge(edge - 0.1e-9)
    assert loop_plant.next_divider_edge(MODULUS) == pytest.approx(edge, abs=1e-17)
    assert loop_plant.restarts == 0


@pytest.mark.parametrize("method, value", [
    ("set_band", 16), ("set_band", -1), ("set_band", 2.0), ("set_code", 256), ("set_code", -1),
    ("set_icp", 4), ("set_force", "yes"), ("set_offset", 2), ("set_temperature_shift", float("nan")),
    ("set_frequency_shift", "1e6"),
])
def test_bad_controls_fail(corner, method, value):
    with pytest.raises(ValueError):
        getattr(plant.Plant(corner), method)(value)


def test_band_missing_from_the_record_fails(corner):
    partial = dataclasses.replace(corner, bands=corner.bands[:4])
    with pytest.raises(ValueError, match="not in the corner record"):
        plant.Plant(partial).set_band(7)


def test_time_never_runs_back(corner):
    loop_plant = plant.Plant(corner)
    loop_plant.advance(10e-9)
    with pytest.raises(ValueError, match="before the last event"):
        loop_plant.reference_edge(9e-9)


# Runs from lock

def test_lock_offset_by_hand(corner):
    up, down, reset = 100.0e-6, 99.6e-6, 225e-12
    assert plant.lock_offset(corner, 0) == pytest.approx(-(up * reset / down - reset), rel=1e-12)
    sink = 13.2e-6 * 10e-9
    assert plant.lock_offset(corner, 0, offset=True) == pytest.approx((sink + down * reset) / up - reset,
                                                                      rel=1e-12)


def test_loop_started_in_lock_stays_there(corner):
    errors, vtunes = plant.step_response(corner, 8, None, 0.0, 300, icp_code=0)
    assert np.max(np.abs(errors - plant.lock_offset(corner, 0))) < 0.05e-12
    assert np.max(np.abs(vtunes - vtunes[0])) < 10e-6


def test_step_response_matches_the_sampled_model(corner):
    errors, _ = plant.step_response(corner, 8, None, 200e-12, 300, icp_code=0)
    tuning = loop.Tuning(corner.band(8))
    vtune = tuning.voltage(MODULUS * corner.f_ref)
    model = loop.SampledLoop(loop.loop_filter(corner), icp.pump_current(corner, 0), tuning.gain(vtune),
                             MODULUS, corner.f_ref, corner.divider_delay_s)
    assert agree.step_error_pct(errors, 200e-12 * model.step_errors(300)) < 0.5


def test_vtune_move_reverses_with_the_step(corner):
    rising = plant.vtune_move(corner, 8, None, 200e-12, icp_code=0)
    falling = plant.vtune_move(corner, 8, None, -200e-12, icp_code=0)
    assert rising > 5e-3 and falling < -5e-3
    assert -falling / rising == pytest.approx(1.0, abs=0.02)


def test_vtune_move_is_the_sum_of_its_charges(corner):
    # Each edge's charge lands near its edge, and VTUNE sums the filter's responses to them
    errors, _ = plant.step_response(corner, 8, None, 200e-12, 11, icp_code=0)
    move = plant.vtune_move(corner, 8, None, 200e-12, icp_code=0)
    a, b, _, _ = loop.loop_filter(corner).state_space()
    up, down, reset = corner.pump.up_a[0], corner.pump.down_a[0], corner.pfd_reset_s
    period = 1 / corner.f_ref
    expected = 0.0
    for k, error in enumerate(errors[:10]):
        charge = up * error + (up - down) * reset
        expected += (expm(a * ((10 - k) * period - error / 2)) @ b[:, 0] * charge)[2]
    assert move == pytest.approx(expected, rel=0.01)


def test_explicit_vtune_sets_the_gain(corner):
    errors, vtunes = plant.step_response(corner, 8, 1.0, 200e-12, 300, icp_code=0)
    assert vtunes[0] == pytest.approx(1.0, abs=1e-6)
    model = loop.SampledLoop(loop.loop_filter(corner), icp.pump_current(corner, 0), loop.kvco(corner, 8, 1.0),
                             MODULUS, corner.f_ref, corner.divider_delay_s)
    assert agree.step_error_pct(errors, 200e-12 * model.step_errors(300)) < 0.5


def test_step_larger_than_the_window_fails(corner):
    with pytest.raises(ValueError):
        plant.step_response(corner, 8, None, 5e-9, 10, icp_code=0)


def test_fast_spread_run_gives_its_triangle(corner):
    # Four times the step sweeps the same depth four times as fast, to keep the test short. The loop
    # overshoots after each turn, which at this rate adds about 13 % to the fitted depth.
    depth, step = mash.DEPTH, 4 * mash.STEP
    times, values = plant.spread_run(corner, periods=2.0, settle_s=3e-6, icp_code=0, depth=depth, step=step)
    measured_depth, measured_rate = agree.spread_fit(values, times)
    assert measured_rate == pytest.approx(mash.spread_rate(depth, step), rel=0.005)
    assert measured_depth == pytest.approx(1.13 * mash.spread_ppm(0.999, depth, step), rel=0.03)


def test_nearest_band_holds_the_top_of_the_sweep(corner):
    assert plant.nearest_band(corner, 2.3999e9) == 8
