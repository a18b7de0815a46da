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


def write_cells(run, bench, text):
    folder = run / "snorel" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_netlist_label_names_the_extracted_cells(tmp_path):
    write_cells(tmp_path, "blocks", "* The cells of bench blocks\n* cap_bank, extracted by Magic\n* vco_core\n")
    write_cells(tmp_path, "divider", "* The cells of bench divider\n* bias\n* cml_buf\n")
    assert plots.netlist_label(tmp_path, "blocks") == "schematic with cap_bank extracted"
    assert plots.netlist_label(tmp_path, "divider") == "schematic"


def test_netlist_label_without_a_cells_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no cells file"):
        plots.netlist_label(tmp_path, "blocks")


def test_bias_nodes_add_in_power(cases):
    values = plots.jitter_by_source(cases / "blocks_jitter_nodes.log", ["vvb", "tail_ref"])
    assert values["jitter_bias_nodes_ps"] == pytest.approx(0.5)
    assert values["jitter_osc_vvb_ps"] == 0.4
    assert "jitter_osc_pair_ps" not in values


def test_missing_bias_node_fails(cases):
    with pytest.raises(plots.PlotError, match="jitter_osc_gate_mid_ps"):
        plots.jitter_by_source(cases / "blocks_jitter_nodes.log", ["vvb", "gate_mid"])
