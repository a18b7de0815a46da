"""Corner record tests"""

import json

import pytest

from snorel.corner import Corner, RecordError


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
    (lambda r: r["bands"][3].update(band=4), "rise strictly"),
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
