"""Datasheet plot input tests"""

import importlib.util
import json
from pathlib import Path

import numpy as np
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


# Lock plot

def clock(t, falls, low):
    """Clock that falls at each time in falls and rises low seconds later, with 50 ps edges."""
    corners_t, corners_v = [0.0], [1.8]
    for fall in falls:
        corners_t += [fall - 25e-12, fall + 25e-12, fall + low - 25e-12, fall + low + 25e-12]
        corners_v += [1.8, 0.0, 0.0, 1.8]
    corners_t.append(t[-1])
    corners_v.append(1.8)
    return np.interp(t, corners_t, corners_v)


def lock_run(folder, cycles=60, **changes):
    """A lock run folder: lock.raw of a step decaying to 3 ps, and its lock_step.json."""
    folder.mkdir(parents=True)
    t = np.arange(0, (cycles + 2) * 10e-9, 20e-12)
    ref = 5e-9 + 10e-9 * np.arange(cycles + 1)
    errors = 3e-12 + 197e-12 * np.exp(-np.arange(cycles + 1) / 8.0)
    names = ["time", "v(refclk)", "v(clkdiv)", "v(vtune)"]
    columns = [t, clock(t, ref, 5e-9), clock(t, ref + errors, 4e-9), 0.9 + 0.01 * np.sin(t * 4.8e9)]
    header = ["Title: lock plot test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {t.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    (folder / "lock.raw").write_bytes(("\n".join(header) + "\n").encode() + np.column_stack(columns).astype("<f8").tobytes())
    step = {"step_s": 5e-9, "cycles": cycles, "window_cycles": 20, "level_s": 3e-12, "step_size_s": 197e-12,
            "settled": True, "model_errors_s": list(errors[:cycles] * 1.05)}
    step.update(changes)
    (folder / "lock_step.json").write_text(json.dumps({key: value for key, value in step.items() if value is not None}))
    return folder / "lock.raw"


def test_lock_plot_is_drawn_from_its_run(tmp_path):
    raw = lock_run(tmp_path / "run")
    output = tmp_path / "lock.png"
    plots.lock_transient(raw, 1.8, "test run", "schematic", output)
    assert output.stat().st_size > 10_000


def test_lock_plot_needs_the_judged_window(tmp_path):
    raw = lock_run(tmp_path / "run", window_cycles=None)
    with pytest.raises(plots.PlotError, match="window_cycles"):
        plots.lock_transient(raw, 1.8, "test run", "schematic", tmp_path / "lock.png")


def test_lock_plot_of_a_short_run_fails(tmp_path):
    raw = lock_run(tmp_path / "run", cycles=60)
    step = json.loads((tmp_path / "run" / "lock_step.json").read_text())
    step["cycles"] = 80
    (tmp_path / "run" / "lock_step.json").write_text(json.dumps(step))
    with pytest.raises(plots.PlotError, match="80 expected"):
        plots.lock_transient(raw, 1.8, "test run", "schematic", tmp_path / "lock.png")
