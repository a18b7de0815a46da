"""Supply ripple spur tests"""

import math
from pathlib import Path

import pytest
from scipy.special import jv

from snorel import spur, track
from snorel.corner import Corner

RECORD = Path(__file__).resolve().parents[1] / "tests" / "cases" / "corner_tt.json"


def test_known_answer_free_running():
    # 20 MHz/V and 10 mV at 1 MHz give beta 0.2, so each sideband is at 20 log10(0.1)
    assert spur.ripple_dbc(20e6, 0.01, 1e6) == pytest.approx(-20.0, abs=1e-9)
    assert spur.ripple_dbc(20e6, 0.01, 10e6) == pytest.approx(-40.0, abs=1e-9)


def test_a_factor_of_two_moves_the_level_by_six_db():
    base = spur.ripple_dbc(20e6, 0.01, 1e6)
    assert spur.ripple_dbc(40e6, 0.01, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.ripple_dbc(20e6, 0.02, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.ripple_dbc(20e6, 0.01, 2e6) - base == pytest.approx(-6.0206, abs=1e-3)
    assert spur.ripple_dbc(20e6, 0.01, 1e6, 0.5) - base == pytest.approx(-6.0206, abs=1e-3)


def test_the_sign_of_the_pushing_does_not_matter():
    assert spur.ripple_dbc(-20e6, 0.01, 1e6) == spur.ripple_dbc(20e6, 0.01, 1e6)


def test_small_angle_level_matches_the_first_bessel_line():
    beta = 10e6 * 0.01 / 1e6
    assert spur.ripple_dbc(10e6, 0.01, 1e6) == pytest.approx(20 * math.log10(jv(1, beta)), abs=0.02)


@pytest.mark.parametrize("arguments", [
    (None, 0.01, 1e6), ("twenty", 0.01, 1e6), (math.nan, 0.01, 1e6), (0.0, 0.01, 1e6),
    (20e6, -0.01, 1e6), (20e6, 0.0, 1e6), (20e6, 0.01, 0.0), (20e6, 0.01, math.inf), (True, 0.01, 1e6),
])
def test_missing_or_garbled_inputs_fail(arguments):
    with pytest.raises(ValueError):
        spur.ripple_dbc(*arguments)


def test_a_negative_or_garbled_error_gain_fails():
    for gain in (-0.5, None, math.nan):
        with pytest.raises(ValueError):
            spur.ripple_dbc(20e6, 0.01, 1e6, gain)


def test_the_loop_takes_out_slow_ripple_and_passes_fast_ripple():
    corner = Corner.from_json(RECORD)
    assert spur.error_gain(corner, 8, corner.vmid, 1e3) < 1e-3
    assert spur.error_gain(corner, 8, corner.vmid, 30e6) == pytest.approx(1, abs=0.05)
    assert spur.error_gain(corner, 8, corner.vmid, 10e4) < spur.error_gain(corner, 8, corner.vmid, 1e6)


def test_error_gain_is_that_of_the_tracking_spur_at_vmid():
    corner = Corner.from_json(RECORD)
    for frequency in (0.3e6, 1e6, 10e6):
        assert spur.error_gain(corner, 8, corner.vmid, frequency) == pytest.approx(
            abs(track.error_gain(corner, 8)(frequency)), rel=1e-9)


def test_supply_spur_scales_the_free_level_by_the_error_gain():
    corner = Corner.from_json(RECORD)
    level, gain = spur.supply_spur(corner, 8, corner.vmid, 20e6, 0.01, 1e6)
    assert gain == pytest.approx(spur.error_gain(corner, 8, corner.vmid, 1e6), rel=1e-12)
    assert level == pytest.approx(-20.0 + 20 * math.log10(gain), abs=1e-9)


def test_a_band_missing_from_the_record_fails():
    corner = Corner.from_json(RECORD)
    missing = next(band for band in range(16) if band not in [entry.band for entry in corner.bands]) \
        if len(corner.bands) < 16 else 16
    with pytest.raises((ValueError, KeyError)):
        spur.supply_spur(corner, missing, corner.vmid, 20e6, 0.01, 1e6)
