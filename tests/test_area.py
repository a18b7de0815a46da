"""Area estimate tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("area", ROOT / "doc" / "area.py")
area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area)


def plates_of(cases, leaves=("leaf", "other")):
    return area.leaf_plates(area.read_subckts([cases / "area_netlist.spice"]), "top", leaves)


# Check the known answer

def test_leaf_plates_count_each_placement_and_nested_units(cases):
    plates = plates_of(cases)
    assert plates["leaf"] == (3, pytest.approx(116.0))
    assert plates["other"] == (2, 0.0)


def test_groups_multiply_plates_by_their_spread(cases):
    rows = area.estimate(plates_of(cases), groups=(("leaves", ("leaf",), 2.0), ("others", ("other",), 1.1)))
    assert rows[0] == ("leaves", pytest.approx(348.0), pytest.approx(696.0))
    assert rows[1] == ("others", 0.0, 0.0)


def test_project_netlists_give_the_filter_plates():
    config = area.tomllib.loads((ROOT / "signoff" / "snorel.toml").read_text())
    plates = area.leaf_plates(area.read_subckts(sorted((ROOT / "spice").glob("*.spice"))), area.TOP,
                              config["library"]["cells"])
    assert plates["loop_filter"] == (1, pytest.approx(4 * 143.6 ** 2 + 74.1 ** 2 + 31.5 ** 2))


# Check bad input

def test_missing_top_fails(cases):
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.leaf_plates(area.read_subckts([cases / "area_netlist.spice"]), "nothing", ("leaf",))


def test_capacitor_without_a_length_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt cell A VSS\nXC A VSS sky130_fd_pr__cap_mim_m3_1 w=4\n.ends cell\n"
                       ".subckt top A VSS\nX1 A VSS cell\n.ends top\n")
    with pytest.raises(area.AreaError, match="w and l"):
        area.leaf_plates(area.read_subckts([netlist]), "top", ("cell",))


def test_unplaced_group_cell_fails(cases):
    with pytest.raises(area.AreaError, match="not placed"):
        area.estimate(plates_of(cases), groups=(("leaves", ("leaf", "other"), 2.0), ("missing", ("nowhere",), 2.0)))


def test_placed_cell_in_no_group_fails(cases):
    with pytest.raises(area.AreaError, match="other are in no group"):
        area.estimate(plates_of(cases), groups=(("leaves", ("leaf",), 2.0),))


def test_project_groups_hold_every_placed_cell():
    config = area.tomllib.loads((ROOT / "signoff" / "snorel.toml").read_text())
    plates = area.leaf_plates(area.read_subckts(sorted((ROOT / "spice").glob("*.spice"))), area.TOP,
                              config["library"]["cells"])
    assert [title for title, _, _ in area.estimate(plates)] == [title for title, _, _ in area.GROUPS]


def test_unclosed_subcircuit_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt top A VSS\nXC A VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n")
    with pytest.raises(area.AreaError, match="no .ends"):
        area.read_subckts([netlist])
