"""Corner record tests"""

import json

import pytest

from snorel.corner import Corner, Loads, RecordError, configured_corners


@pytest.fixture
def record(cases):
    return json.loads((cases / "corner_tt.json").read_text())


def test_round_trip(cases, tmp_path):
    corner = Corner.from_json(cases / "corner_tt.json").complete()
    path = tmp_path / "again.json"
    corner.to_json(path)
    again = Corner.from_json(path)
    assert again == corner
    assert again.band(15).trip_code == 131
    assert again.band(0).freq_hz[2] == 2.62e9


def test_subset_of_bands(record):
    record["bands"] = [record["bands"][7], record["bands"][8]]
    corner = Corner.from_dict(record)
    assert corner.band(8).band == 8
    with pytest.raises(RecordError, match="band 3 is not"):
        corner.band(3)
    with pytest.raises(RecordError, match="all 16 expected"):
        corner.complete()


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("pump"), "missing key"),
    (lambda r: r["filter"].pop("c1"), "filter"),
    (lambda r: r.update(extra=1), "unknown keys"),
    (lambda r: r.update(vmid=1.5), "window"),
    (lambda r: r.update(vdd="1.8"), "vdd must be a finite number"),
    (lambda r: r.update(trip_v=float("nan")), "trip_v"),
    (lambda r: r["pump"].update(up_a=[1e-4] * 3), "up_a"),
    (lambda r: r["pump"].update(down_a=[1e-4, 1e-4, -1e-4, 1e-4]), "down_a"),
    (lambda r: r.update(bands=[]), "non-empty"),
    (lambda r: r.update(bands=r["bands"][::-1]), "rise strictly"),
    (lambda r: r["bands"][3].update(band=4), "band 4 is doubled"),
    (lambda r: r["bands"][3].update(tune_v=[0.4, 0.9, 0.65, 1.15, 1.4]), "tune_v must rise"),
    (lambda r: r["bands"][3].update(freq_hz=r["bands"][3]["freq_hz"][:4]), "freq_hz"),
    (lambda r: r["bands"][3].update(trip_code=256), "trip_code"),
    (lambda r: r["bands"][3].update(trip_code=True), "trip_code"),
    (lambda r: r["bands"][3].update(swing_v=[0.4, 0.5]), "swing_v"),
    (lambda r: r.update(drift_hz=[]), "drift_hz"),
    (lambda r: r.update(drift_hz=12e6), "drift_hz"),
    (lambda r: r.update(drift_hz=[1e6, "cold"]), "drift_hz"),
])
def test_bad_records_fail(record, change, message):
    change(record)
    with pytest.raises(RecordError, match=message):
        Corner.from_dict(record)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"name": "tt"}'])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "corner.json"
    path.write_text(text)
    with pytest.raises(RecordError):
        Corner.from_json(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        Corner.from_json(tmp_path / "absent.json")


# Records checked against the sign-off configurations

def written(tmp_path, record, name="corner.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


def refusal(path, **options):
    with pytest.raises(RecordError) as caught:
        Corner.from_json(path, **options)
    message = str(caught.value)
    print(f"refused: {message}")
    assert str(path) in message
    return message


def test_good_record_passes_as_its_own_corner(cases):
    print("the made-up record passes as tt, asked or not")
    assert Corner.from_json(cases / "corner_tt.json").name == "tt"
    assert Corner.from_json(cases / "corner_tt.json", "tt").loads == Loads(pump_f=0.2e-12, vtune_f=0.7e-12)


def test_crossing_record_passes(tmp_path, record):
    print("a record of a crossing passes with that crossing's supply and temperature")
    record.update(name="ss_cold", vdd=1.71, temp=-40.0)
    assert Corner.from_json(written(tmp_path, record), "ss_cold").temp == -40.0


def test_band_missing_is_refused(tmp_path, record):
    del record["bands"][7]
    assert "bands" in refusal(written(tmp_path, record)) and "band 7 is missing" in refusal(written(tmp_path, record))


def test_band_doubled_is_refused(tmp_path, record):
    record["bands"].insert(9, dict(record["bands"][8]))
    assert "bands: band 8 is doubled" in refusal(written(tmp_path, record))


def test_unknown_corner_name_is_refused(tmp_path, record):
    record["name"] = "typical"
    assert "name: 'typical' is none of the configured corners" in refusal(written(tmp_path, record))


def test_corner_other_than_asked_is_refused(tmp_path, record):
    assert "name: the record is of corner 'tt', 'ss' was asked for" in refusal(written(tmp_path, record), name="ss")


def test_renamed_corner_is_refused_by_its_settings(tmp_path, record):
    record["name"] = "ss"
    message = refusal(written(tmp_path, record))
    assert "vdd: 1.8 V in the record, corner ss has 1.71 V in signoff/snorel.limits.toml" in message


@pytest.mark.parametrize("key, value, message", [
    ("vdd", 18.0, "vdd: 18 V in the record, corner tt has 1.8 V"),
    ("vdd", 1.71, "vdd: 1.71 V in the record"),
    ("temp", 125.0, "temp: 125 C in the record, corner tt has 27 C"),
    ("f_ref", 50e6, "f_ref: 5e+07 Hz in the record, 1e+08 Hz expected"),
    ("f_ref", 100.001e6, "f_ref"),
])
def test_setting_of_another_corner_is_refused(tmp_path, record, key, value, message):
    record[key] = value
    assert message in refusal(written(tmp_path, record))


@pytest.mark.parametrize("loads", [None, "absent"])
def test_record_without_loads_is_refused(tmp_path, record, loads):
    if loads is None:
        record["loads"] = None
    else:
        del record["loads"]
    assert "loads: the record holds no loads" in refusal(written(tmp_path, record))


def test_partial_record_is_read_in_memory_only(tmp_path, record):
    print("a record of two bands still builds from a dict, but no file of it is read")
    record["bands"] = record["bands"][7:9]
    assert len(Corner.from_dict(record).bands) == 2
    assert "16 expected" in refusal(written(tmp_path, record))


# Configured corners

def configuration(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_corners_come_from_the_configurations(tmp_path, record):
    print("a corner that only a given configuration holds is accepted, and tt is then unknown")
    warm = configuration(tmp_path, "warm.toml", '[[corner]]\nname = "warm"\nprocess = "tt"\nvdd = 1.8\ntemp = 85\n')
    record.update(name="warm", temp=85.0)
    path = written(tmp_path, record)
    assert Corner.from_json(path, configurations=[warm]).name == "warm"
    record["name"] = "tt"
    assert "none of the configured corners warm" in refusal(written(tmp_path, record, "tt.json"), configurations=[warm])


def test_project_configurations_hold_the_corners_and_crossings():
    corners = configured_corners()
    assert {name: (setting.vdd, setting.temp) for name, setting in corners.items()} == {
        "tt": (1.8, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0),
        "ss_cold": (1.71, -40.0), "ff_hot": (1.71, 125.0),
        "ss_passives_low": (1.71, -40.0), "ff_passives_high": (1.71, 125.0)}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nvdd = 1.9\ntemp = 27\n', "corner tt is 1.8 V, 27 C"),
    ('name = "none"\n', "has no [[corner]] table"),
    ('[[corner]]\nvdd = 1.8\ntemp = 27\n', "has no name"),
    ('[[corner]]\nname = "x"\nvdd = "high"\ntemp = 27\n', "corner x: vdd"),
    ('[[corner]\n', "cannot read"),
])
def test_bad_configurations_fail(tmp_path, text, message):
    from snorel.corner import CONFIGURATIONS
    path = configuration(tmp_path, "bad.toml", text)
    with pytest.raises(RecordError, match=message.replace("[", "\\[")):
        configured_corners([CONFIGURATIONS[0], path])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read the corners"):
        configured_corners([tmp_path / "absent.toml"])
