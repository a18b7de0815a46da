"""Datasheet plot input tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


# Check the known answer

def test_jitter_by_source_reads_the_printed_figures(cases):
    values = plots.jitter_by_source(cases / "blocks_jitter.log")
    assert values["jitter_ps"] == 1.441
    assert values["jitter_pump_ps"] == 1.38
    assert values["jitter_r3_ps"] == 0.26
    assert values["jitter_oscillator_ps"] == 0.2


def test_progress_lines_are_not_figures(cases):
    figures = plots.printed_figures(cases / "blocks_jitter.log")
    assert figures["jitter_ps"] == [1.441]
    assert "blocks" not in figures


# Check bad input

def test_missing_source_fails(cases):
    with pytest.raises(plots.PlotError, match="jitter_r3_ps"):
        plots.jitter_by_source(cases / "blocks_jitter_no_r3.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no "):
        plots.jitter_by_source(tmp_path / "command.log")


def test_command_fails_on_a_missing_record(tmp_path):
    assert plots.main([str(tmp_path), "--label", "test", "--only", "tuning", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "doc" / "tuning_curves.png").exists()


def write_values(run, lines):
    folder = run / "snorel" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_netlist_label_follows_the_run(tmp_path):
    write_values(tmp_path, ["range_low,tt,2.18,GHz,schematic", "logic_bench,tt,0.0,,configured"])
    assert plots.netlist_label(tmp_path, "blocks") == "schematic"
    assert plots.netlist_label(tmp_path, "logic") == "schematic with extracted bank"


def test_netlist_label_without_the_bench_fails(tmp_path):
    write_values(tmp_path, ["logic_bench,tt,0.0,,configured"])
    with pytest.raises(plots.PlotError, match="bench blocks"):
        plots.netlist_label(tmp_path, "blocks")
