"""Phase monitor emulation, and the plant's pulse widths, offset share and frozen oscillator"""

import math
from pathlib import Path

import pytest

from snorel import plant
from snorel.corner import Corner
from snorel.phase_monitor import PhaseMonitor, expected_ones

RECORD = Path(__file__).resolve().parent / "cases" / "corner_tt.json"
PERIOD = 10e-9
WINDOW = 512


@pytest.fixture(scope="module")
def corner():
    return Corner.from_json(RECORD)


def count_ones(monitor, widths, cycles=WINDOW, settle=16):
    """Ones over a window of decisions for a repeating list of (UP, DN) widths, after some settling cycles."""
    up = down = 0.0
    monitor.decide(up, down)
    ones = 0
    for index in range(settle + cycles):
        width_up, width_down = widths[index % len(widths)]
        up += width_up
        down += width_down
        decision = monitor.decide(up, down)
        if index >= settle:
            ones += decision
    return ones


# Converter

@pytest.mark.parametrize("lead, ones", [(1.25e-9, 320), (-2e-9, 153.6), (0.0, 256), (2.5e-9, 384)])
def test_ones_follow_the_mean_lead_in_both_signs(lead, ones):
    # UP less DN of the lead, on top of a 225 ps reset pulse that both carry
    widths = [(max(lead, 0) + 225e-12, max(-lead, 0) + 225e-12)]
    counted = count_ones(PhaseMonitor(PERIOD), widths)
    assert abs(counted - ones) <= 1
    assert counted == pytest.approx(expected_ones(WINDOW, lead, PERIOD), abs=1)


def test_the_mean_counts_not_each_cycle():
    # 0.5 and 2.0 ns in turn count as their mean of 1.25 ns
    counted = count_ones(PhaseMonitor(PERIOD), [(0.5e-9, 0.0), (2.0e-9, 0.0)])
    assert abs(counted - 320) <= 1


@pytest.mark.parametrize("lead, ones", [(6e-9, WINDOW), (-6e-9, 0), (9e-9, WINDOW)])
def test_the_count_saturates_beyond_half_a_period(lead, ones):
    widths = [(max(lead, 0), max(-lead, 0))]
    assert count_ones(PhaseMonitor(PERIOD), widths) == ones
    assert expected_ones(WINDOW, lead, PERIOD) == ones


def test_gain_and_offset_errors_move_the_count():
    widths = [(1.25e-9, 0.0)]
    assert abs(count_ones(PhaseMonitor(PERIOD, gain=1.05), widths) - 323.2) <= 1
    assert abs(count_ones(PhaseMonitor(PERIOD, gain=0.95), widths) - 316.8) <= 1
    assert abs(count_ones(PhaseMonitor(PERIOD, offset_s=100e-12), widths) - 325.12) <= 1
    assert abs(count_ones(PhaseMonitor(PERIOD, offset_s=-100e-12), widths) - 314.88) <= 1


def test_a_steady_frequency_error_walks_the_count():
    # 100 ppm moves the lead 0.512 ns over a 512-cycle window, 26.2 counts from one window to the next
    step = 100e-6 * PERIOD
    monitor = PhaseMonitor(PERIOD)
    up = down = 0.0
    monitor.decide(up, down)
    lead = -1.5e-9
    windows = []
    for _ in range(3):
        ones = 0
        for _ in range(WINDOW):
            lead += step
            up += max(lead, 0)
            down += max(-lead, 0)
            ones += monitor.decide(up, down)
        windows.append(ones)
    changes = [later - earlier for earlier, later in zip(windows, windows[1:])]
    assert all(abs(change - 26.2) <= 2 for change in changes), windows


def test_first_call_only_sets_the_start():
    monitor = PhaseMonitor(PERIOD)
    assert monitor.decide(5e-6, 1e-6) == 1
    assert monitor.state == pytest.approx(0.5)
    assert monitor.decide(5e-6 + 4e-9, 1e-6) == 1
    assert monitor.state == pytest.approx(0.5 + 0.4 - 0.5)


@pytest.mark.parametrize("arguments", [
    dict(period_s=0.0), dict(period_s=-1e-8), dict(period_s=float("nan")), dict(gain=2.0), dict(gain=True),
    dict(offset_s=6e-9), dict(rail=0.5), dict(gain="1"),
])
def test_bad_settings_fail(arguments):
    with pytest.raises(ValueError):
        PhaseMonitor(**({"period_s": PERIOD} | arguments))


def test_bad_times_fail():
    monitor = PhaseMonitor(PERIOD)
    monitor.decide(2e-9, 1e-9)
    with pytest.raises(ValueError, match="never fall"):
        monitor.decide(1e-9, 1e-9)
    with pytest.raises(ValueError, match="finite"):
        monitor.decide(float("nan"), 1e-9)
    with pytest.raises(ValueError, match="finite"):
        monitor.decide(None, 1e-9)


@pytest.mark.parametrize("arguments", [(0, 1e-9, PERIOD), (True, 1e-9, PERIOD), (512, 1e-9, 0.0),
                                       (512, math.inf, PERIOD)])
def test_expected_ones_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        expected_ones(*arguments)


# Plant's pulse widths

@pytest.mark.parametrize("first, second, up, down", [("reference", "divider", 1.225e-9, 0.225e-9),
                                                      ("divider", "reference", 0.225e-9, 1.225e-9)])
def test_detector_times_in_both_orders(corner, first, second, up, down):
    loop_plant = plant.Plant(corner)
    getattr(loop_plant, f"{first}_edge")(10e-9)
    assert loop_plant.detector_times(10.5e-9) == pytest.approx((0.5e-9, 0.0) if first == "reference" else (0.0, 0.5e-9))
    getattr(loop_plant, f"{second}_edge")(11e-9)
    assert loop_plant.detector_times(20e-9) == pytest.approx((up, down), abs=1e-15)
    loop_plant.advance(30e-9)
    assert loop_plant.detector_times() == pytest.approx((up, down), abs=1e-15)


def test_detector_times_before_the_last_event_fail(corner):
    loop_plant = plant.Plant(corner)
    loop_plant.reference_edge(10e-9)
    with pytest.raises(ValueError, match="before the last event"):
        loop_plant.detector_times(5e-9)


def test_monitor_reads_the_locked_plants_lead(corner):
    # Integer mode with the offset current on: the lead is the static one that lock_offset gives
    icp_code = 1
    loop_plant = plant.Plant(corner, band=8, code=corner.band(8).trip_code)
    loop_plant.set_icp(icp_code)
    loop_plant.set_offset(True)
    lead = plant.lock_offset(corner, icp_code, offset=True)
    loop_plant.set_frequency_shift(24 * corner.f_ref - loop_plant.frequency())
    first = PERIOD
    loop_plant.set_phase(24 - loop_plant.frequency() * (first + lead - corner.divider_delay_s))

    # Take the edges and the decisions half a period after each reference edge in time order
    monitor = PhaseMonitor(PERIOD)
    reference, decision_at = first, first + PERIOD / 2
    ones = decisions = 0
    while reference < 700 * PERIOD:
        edge = loop_plant.next_divider_edge(24)
        if decision_at < min(reference, edge):
            decision = monitor.decide(*loop_plant.detector_times(decision_at))
            if decision_at > 100 * PERIOD and decisions < WINDOW:
                ones += decision
                decisions += 1
            decision_at += PERIOD
        elif reference <= edge:
            loop_plant.reference_edge(reference)
            reference += PERIOD
        else:
            loop_plant.divider_edge(edge)
    assert decisions == WINDOW
    assert lead == pytest.approx(corner.pump.offset_a / corner.pump.up_a[icp_code] * PERIOD, rel=0.05)
    assert abs(ones - expected_ones(WINDOW, lead, PERIOD)) <= 2


# Plant's offset share and frozen oscillator

def test_offset_share_follows_the_pump_code(corner):
    values = corner.filter
    for code in (0, 3):
        loop_plant = plant.Plant(corner, offset_share=0.125)
        loop_plant.set_icp(code)
        loop_plant.set_offset(True)
        before = values.c1 * loop_plant.state.nodes[0] + values.c2 * loop_plant.pump_node + values.c3 * loop_plant.vtune
        loop_plant.advance(50e-9)
        after = values.c1 * loop_plant.state.nodes[0] + values.c2 * loop_plant.pump_node + values.c3 * loop_plant.vtune
        assert after - before == pytest.approx(-0.125 * corner.pump.up_a[code] * 50e-9, rel=1e-9)


def test_without_a_share_the_record_offset_sinks(corner):
    loop_plant = plant.Plant(corner)
    loop_plant.set_icp(3)
    loop_plant.set_offset(True)
    values = corner.filter
    before = values.c1 * loop_plant.state.nodes[0] + values.c2 * loop_plant.pump_node + values.c3 * loop_plant.vtune
    loop_plant.advance(50e-9)
    after = values.c1 * loop_plant.state.nodes[0] + values.c2 * loop_plant.pump_node + values.c3 * loop_plant.vtune
    assert after - before == pytest.approx(-corner.pump.offset_a * 50e-9, rel=1e-9)


@pytest.mark.parametrize("share", [-0.1, 1.0, float("nan"), True])
def test_bad_offset_share_fails(corner, share):
    with pytest.raises(ValueError):
        plant.Plant(corner, offset_share=share)


def test_frozen_oscillator_ignores_vtune(corner):
    loop_plant = plant.Plant(corner, band=8, code=corner.band(8).trip_code)
    free = loop_plant.frequency()
    loop_plant.set_frozen(2.4e9)
    assert loop_plant.frequency() == 2.4e9
    assert loop_plant.frequency(corner.tune_low + 0.1) == 2.4e9

    # 24 cycles at 2.4 GHz take exactly 10 ns, whatever the pump does
    loop_plant.reference_edge(1e-9)
    edge = loop_plant.next_divider_edge(24)
    assert edge == pytest.approx(10e-9 + corner.divider_delay_s, abs=1e-15)
    loop_plant.set_frozen(None)
    assert loop_plant.frequency() == pytest.approx(free, rel=1e-3)


@pytest.mark.parametrize("value", [0.0, -1e9, float("nan"), "2.4e9"])
def test_bad_frozen_frequency_fails(corner, value):
    with pytest.raises(ValueError):
        plant.Plant(corner).set_frozen(value)
