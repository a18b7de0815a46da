"""Pump current choice tests"""

import copy
import math

import pytest

from snorel import icp
from snorel.corner import Band, Corner, LoopFilter, Pump

VMID = 0.9
F_REF = 100e6

# Pump codes a factor sqrt(2) apart, so that a band with half the gain wants exactly two codes more
ROOT_TWO = [100e-6, 100e-6 * math.sqrt(2), 200e-6, 200e-6 * math.sqrt(2)]


def linear_band(number, centre, gain):
    tune = [0.4, 0.9, 1.4]
    return Band(band=number, tune_v=tune, freq_hz=[centre + gain * (v - VMID) for v in tune],
                swing_codes=[100], swing_v=[0.5], trip_code=100, cal_swing_v=0.5)


def corner_of(bands, name="test"):
    return Corner(name=name, vdd=1.8, temp=27.0, vmid=VMID, tune_low=0.4, tune_high=1.4, trip_v=0.494,
                  pfd_reset_s=225e-12, divider_delay_s=0.6e-9,
                  pump=Pump(up_a=list(ROOT_TWO), down_a=list(ROOT_TWO), offset_a=10e-6),
                  filter=LoopFilter(r1=6.56e3, c1=165.4e-12, c2=11.0e-12, r3=13.6e3, c3=2.0e-12),
                  bands=bands).check()


# Code for a count

@pytest.mark.parametrize("count, code", [
    (1200, 0), (1045, 0), (1044, 1), (1024, 1), (1023, 2), (1003, 2), (1002, 3), (0, 3),
])
def test_code_at_each_side_of_each_limit(count, code):
    assert icp.code_for_count(count, (1045, 1024, 1003)) == code


@pytest.mark.parametrize("limits", [
    (1024, 1045, 1003), (1045, 1045, 1003), (1045, 1024, -1), (1045, 1024), (1045.0, 1024, 1003),
    (True, 1024, 1003), "abc", None,
])
def test_bad_limits_fail(limits):
    with pytest.raises(ValueError):
        icp.code_for_count(1000, limits)


@pytest.mark.parametrize("count", [-1, 1000.5, True, "1000"])
def test_bad_count_fails(count):
    with pytest.raises(ValueError):
        icp.code_for_count(count, (1045, 1024, 1003))


# Band count

def test_band_count_is_the_floor_of_1024_cycles():
    # 2.4 GHz at VMID divides by 24 to exactly f_ref, so 1024 counts; a hair less gives 1023
    corner = corner_of([linear_band(0, 2.4e9, 100e6), linear_band(1, 2.4e9 - 1.0, 100e6),
                        linear_band(2, 2.4e9 * 1100 / 1024, 100e6)])
    assert icp.band_count(corner, 0) == 1024
    assert icp.band_count(corner, 1) == 1023
    assert icp.band_count(corner, 2) == 1100
    assert icp.count_resolution(corner) == pytest.approx(2.34375e6, rel=1e-12)


def test_band_choice_follows_the_count():
    corner = corner_of([linear_band(0, 2.45e9, 100e6), linear_band(1, 2.40e9, 100e6), linear_band(2, 2.35e9, 100e6)])
    limits = (1040, 1010, 990)
    assert [icp.code_for_band(corner, band, limits) for band in range(3)] == [0, 1, 2]


def test_pump_current_is_the_mean_of_up_and_down(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    assert icp.pump_current(corner, 2) == pytest.approx(0.5 * (197.1e-6 + 196.5e-6), rel=1e-12)
    with pytest.raises(ValueError):
        icp.pump_current(corner, 4)


# RTL package

def test_limits_in_decimal(cases):
    assert icp.rtl_limits(cases / "model_icp_good.sv") == (1045, 1024, 1003)


def test_limits_as_based_literals_in_any_order(cases):
    assert icp.rtl_limits(cases / "model_icp_based.sv") == (1100, 1000, 900)


@pytest.mark.parametrize("name, message", [
    ("model_icp_missing.sv", "no declaration of ICP_LIMIT_2"),
    ("model_icp_garbled.sv", "garbled declaration of ICP_LIMIT_2"),
    ("model_icp_untyped.sv", "garbled declaration of ICP_LIMIT_2"),
    ("model_icp_twice.sv", "ICP_LIMIT_1 is declared twice"),
    ("model_icp_rising.sv", "must fall strictly"),
    ("model_icp_word.sv", "not an integer literal"),
    ("model_icp_wide.sv", "does not fit in 4 bits"),
    ("model_icp_absent.sv", "cannot read"),
])
def test_bad_package_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        icp.rtl_limits(cases / name)


def test_the_project_package_holds_limits():
    first, second, third = icp.rtl_limits()
    assert first > second > third > 0


# Sizing the limits

def graded_corner(name="graded"):
    """Two bands at full gain, one at 1/sqrt(2) and one at half, far apart in count."""
    return corner_of([linear_band(0, 2.60e9, 144e6), linear_band(1, 2.55e9, 144e6 * 2.55 / 2.60),
                      linear_band(2, 2.40e9, 144e6 * 2.40 / 2.60 / math.sqrt(2)),
                      linear_band(3, 2.25e9, 144e6 * 2.25 / 2.60 / 2)], name)


def test_sized_limits_give_each_band_its_code():
    corner = graded_corner()
    counts = [icp.band_count(corner, band) for band in range(4)]
    first, second, third = icp.size_limits(corner)

    # Each limit sits in the middle of its gap, and the last one below every count
    assert first == counts[2] + math.ceil((counts[1] - counts[2]) / 2)
    assert second == counts[3] + math.ceil((counts[2] - counts[3]) / 2)
    assert 0 <= third < counts[3] - 1
    assert [icp.code_for_band(corner, band, (first, second, third)) for band in range(4)] == [0, 0, 1, 2]


def test_sized_limits_do_not_depend_on_the_order_of_the_records(cases):
    made_up = Corner.from_json(cases / "corner_tt.json")
    other = graded_corner("other")
    assert icp.size_limits(made_up, other) == icp.size_limits(other, made_up)


def test_made_up_record_keeps_code_zero_in_every_band(cases):
    # At tt the lowest code puts every band nearest the middle of 0.7 to 1.4 MHz
    corner = Corner.from_json(cases / "corner_tt.json")
    before = copy.deepcopy(corner)
    limits = icp.size_limits(corner)
    assert limits[0] < min(icp.band_count(corner, band.band) for band in corner.bands) - 1
    assert all(icp.code_for_band(corner, band.band, limits) == 0 for band in corner.bands)
    assert corner == before


def test_sizing_with_the_extremes_moves_the_low_bands_up_a_code(cases):
    corner = Corner.from_json(cases / "corner_tt.json")
    limits = icp.size_limits(corner, extremes=True, drift_hz=18.6e6)
    codes = [icp.code_for_band(corner, band.band, limits) for band in corner.bands]
    assert codes[0] == 0 and codes[-1] == 1
    assert codes == sorted(codes)


def test_sizing_without_records_fails():
    with pytest.raises(ValueError):
        icp.size_limits()
    with pytest.raises(ValueError):
        icp.size_limits(graded_corner(), low_hz=1.4e6, high_hz=0.7e6)


# Records for the sizing

def records(cases, tmp_path, changes=None):
    """The made-up record written as tt, ss and ff, each with its corner's supply and temperature."""
    import json

    paths = []
    for name, vdd, temp in (("tt", 1.8, 27.0), ("ss", 1.71, 125.0), ("ff", 1.89, -40.0)):
        record = json.loads((cases / "corner_tt.json").read_text())
        record.update(name=name, vdd=vdd, temp=temp)
        if changes and name in changes:
            changes[name](record)
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(record))
        paths.append(path)
    return paths


def test_sizing_reads_a_record_of_each_corner(cases, tmp_path):
    corners = icp.read_records(records(cases, tmp_path), ["tt", "ss", "ff"])
    assert [(corner.name, corner.vdd) for corner in corners] == [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)]


@pytest.mark.parametrize("changes, names, message", [
    ({"ff": lambda r: r.update(f_ref=50e6)}, None, "ff.json: f_ref"),
    ({"ss": lambda r: r.update(vdd=18.0)}, None, "ss.json: vdd: 18 V"),
    ({"ss": lambda r: r["bands"].pop(3)}, None, "ss.json: bands: 15 bands"),
    ({"ff": lambda r: r.update(name="ss", vdd=1.71, temp=125.0)}, None, "ff.json: name: corner ss is also the record"),
    (None, ["tt", "ff", "ss"], "ss.json: name: the record is of corner 'ss', 'ff' was asked for"),
    (None, ["tt", "ss"], "3 corner records but 2 corner names"),
])
def test_sizing_refuses_a_bad_set_of_records(cases, tmp_path, changes, names, message):
    from snorel.corner import RecordError

    with pytest.raises(RecordError, match=message):
        icp.read_records(records(cases, tmp_path, changes), names)


def test_sizing_command_stops_on_a_bad_record(cases, tmp_path, capsys):
    paths = records(cases, tmp_path, {"tt": lambda r: r.update(temp=125.0)})
    assert icp.main([str(path) for path in paths] + ["--corners", "tt", "ss", "ff"]) == 1
    assert "tt.json: temp: 125 C in the record, corner tt has 27 C" in capsys.readouterr().err
