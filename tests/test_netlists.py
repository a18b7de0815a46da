"""Every netlist and bench deck writes its inline comments with one marker, '$'."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "bench").glob("*.spice"))
OTHER_MARKER = re.compile(r"\s;")


def inline_semicolons(text):
    """Numbers of the element lines that carry an inline ';' comment."""
    return [number for number, line in enumerate(text.splitlines(), 1)
            if not line.lstrip().startswith("*") and OTHER_MARKER.search(line)]


def test_netlists_found():
    assert len(NETLISTS) > 20


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_one_inline_marker(path):
    assert inline_semicolons(path.read_text()) == []


def test_marker_check_sees_a_semicolon():
    text = "* title; with a semicolon\nR1 a b 1k $ fine\nR2 a b 1k ; other marker\n"
    assert inline_semicolons(text) == [3]
