"""Results table tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

CONFIGS = ("signoff/demo.toml",)
DATE = "2026-12-22"
LABEL = "typed-in test run"


@pytest.fixture
def project(tmp_path, cases):
    """A copy of the typed-in project with the forward values file as its run."""
    source = cases / "results"
    for name in ("signoff", "README.md"):
        target = tmp_path / name
        if (source / name).is_dir():
            shutil.copytree(source / name, target)
        else:
            shutil.copy(source / name, target)
    shutil.copytree(source / "doc", tmp_path / "doc")
    log(tmp_path, "lock", "tt", source / "logs" / "lock.log", "command.log")
    log(tmp_path, "blocks", "ss", source / "logs" / "blocks.log", "command.log")
    use(tmp_path, source / "values" / "forward.csv")
    for corner in ("tt", "ss", "ff"):
        startup(tmp_path, corner, source / "startup" / f"{corner}.json")
        for bench in ("blocks", "loop"):
            cells(tmp_path, bench, corner, source / "cells" / "extracted.spice")
    cells(tmp_path, "pump", "ss", source / "cells" / "schematic.spice")
    return tmp_path


def cells(root, bench, place, netlist):
    folder = root / "build" / "signoff" / "demo" / "spec" / bench / place
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / "cells.spice")


def log(root, bench, place, source, name):
    folder = root / "build" / "signoff" / "demo" / "spec" / bench / place
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / name)


def startup(root, corner, record):
    folder = root / "build" / "signoff" / "demo" / "spec" / "blocks" / corner / "logic" / "cases"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(record, folder / "startup.json")


def use(root, values, table=None):
    folder = root / "build" / "signoff" / "demo" / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(values, folder / "values.csv")
    table = table or Path(values).with_name("table.md")
    shutil.copy(table, folder / "table.md")


def generate(root):
    return results.generate(root / "build" / "signoff", DATE, LABEL, root=root, configs=CONFIGS)


def rows_of(root):
    configs, statuses = generate(root)
    return {row.name: row for row in configs[0].rows}, statuses


# Check the known answers

def test_least_typical_greatest_and_margin_of_a_max_row(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["range_low"])
    assert (summary.least, summary.typical, summary.greatest) == (2.062, (2.18, 2.18), 2.305)
    assert summary.margin == pytest.approx(0.035, abs=1e-12)
    assert summary.worst_where == "ff"


def test_margin_of_a_min_row_is_to_its_least_value(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["range_high"])
    assert summary.margin == pytest.approx(0.081, abs=1e-12)
    assert summary.worst_where == "ss"


def test_margin_of_a_two_sided_row_is_to_the_nearer_limit(project):
    rows, _ = rows_of(project)
    swing = results.summarise(rows["swing"])
    assert swing.margin == pytest.approx(0.01, abs=1e-12)
    assert swing.worst_where == "ff"
    bandwidth = results.summarise(rows["bandwidth"])
    assert bandwidth.margin == pytest.approx(0.1, abs=1e-12)
    assert bandwidth.worst_where == "tt"


def test_missed_row_has_a_negative_margin(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["jitter"])
    assert summary.margin == pytest.approx(-0.2, abs=1e-12)
    stretch = results.summarise(rows["ref_spur_stretch"])
    assert stretch.margin == pytest.approx(-3.0, abs=1e-12)
    assert stretch.worst_where == "ss sample 2"


def test_frequency_error_counts_by_its_size(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["lock_corners"])
    assert summary.margin == pytest.approx(78.6, abs=1e-9)
    assert summary.worst_where == "ff"
    assert (summary.least, summary.greatest) == (-21.4, -12.3)


def test_equal_limits_give_zero_margin_at_every_tied_place(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["lock_count"])
    assert summary.margin == 0
    assert summary.worst_where == "tt, ss, ff"


def test_values_in_both_orders_give_the_same_figures(project, cases):
    forward, _ = rows_of(project)
    use(project, cases / "results" / "values" / "reversed.csv")
    backward, _ = rows_of(project)
    for name in forward:
        one, other = results.summarise(forward[name]), results.summarise(backward[name])
        assert (one.least, one.typical, one.greatest, one.margin, one.worst_where) == \
               (other.least, other.typical, other.greatest, other.margin, other.worst_where), name


def test_samples_count_as_runs_of_their_corner(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["ref_spur"])
    assert summary.places == "ss (3 runs)"
    assert (summary.least, summary.greatest) == (-83.5, -42.0)
    assert summary.typical is None


def test_typical_is_the_range_of_the_values_at_tt(project):
    rows, _ = rows_of(project)
    summary = results.summarise(rows["bandwidth"])
    assert summary.typical == (0.8, 0.95)
    assert results.typical_text(summary) == "0.8 to 0.95"


def test_sources_come_from_the_description_then_the_row_then_the_bench(project):
    rows, _ = rows_of(project)
    assert rows["bandwidth"].source == "model"
    assert rows["jitter"].source == "model, estimate"
    assert rows["range_low"].source == "transistors"
    assert rows["ref_spur_stretch"].source == "transistors"
    assert rows["lock_count"].source == "transistors"
    assert rows["logic_bench"].source == "RTL in Icarus around the model"
    assert rows["slack_setup"].source == "logic layout from the stock flow"


def test_transistor_sources_name_the_cells_extracted_in_the_run(project):
    configs, statuses = generate(project)
    assert configs[0].extracted == {"blocks": ["cap_bank"], "loop": ["cap_bank"], "pump": []}
    rows = {row.name: row for row in configs[0].rows}
    assert results.netlist_source(rows["range_low"], ["cap_bank"]) == "schematic, cap_bank extracted"
    assert results.netlist_source(rows["ref_spur"], []) == "schematic"
    assert results.netlist_source(rows["bandwidth"], ["cap_bank"]) == "model"
    assert results.netlist_source(rows["range_low"], None) == "transistors"
    text = (project / "doc" / "results.rst").read_text()
    spur = text.index("* - ``ref_spur``")
    assert "     - schematic\n" in text[spur:text.index("* - ``ref_spur_stretch``")]


def test_pending_rows_keep_their_figure_and_reason(project):
    rows, statuses = rows_of(project)
    assert rows["jitter"].pending == "the noise estimate is over the limit at ss"
    assert statuses[("demo", "jitter")] == "unmet"
    assert rows["slack_setup"].pending == "the flow run is not built yet"
    assert rows["slack_setup"].values == []
    assert rows["range_low"].pending is None


def test_readme_block_is_replaced_and_says_it_is_generated(project):
    generate(project)
    readme = (project / "README.md").read_text()
    assert "old table" not in readme
    assert readme.startswith("# Demo\n\nText before.\n\n" + results.BEGIN)
    assert readme.endswith(results.END + "\n\nText after, with a swing of <!-- value row/swing/typical_low -->0.49"
                           "<!-- /value --> V and a lock error of <!-- value lock/tt/lock_error_ppm:+.1f -->+1.7"
                           "<!-- /value --> ppm.\n")
    assert "Generated by `doc/results.py`" in readme
    assert f"`build/signoff` of {DATE} ({LABEL})" in readme
    line = next(text for text in readme.splitlines() if text.startswith("| `range_low`"))
    assert line == ("| `range_low` | at most 2.34 GHz | 2.062 | 2.18 | 2.305 | +0.035 GHz at ff | tt, ss, ff "
                    "| schematic, cap_bank extracted | met |")
    line = next(text for text in readme.splitlines() if text.startswith("| `jitter`"))
    assert "-0.2 ps at ss" in line
    assert "unmet, pending: the noise estimate is over the limit at ss" in line


def test_results_file_lists_every_row(project):
    generate(project)
    text = (project / "doc" / "results.rst").read_text()
    assert text.startswith(".. Generated by doc/results.py")
    for name in ("range_low", "range_high", "swing", "bandwidth", "jitter", "ref_spur", "ref_spur_stretch",
                 "logic_bench", "slack_setup", "lock_count"):
        assert f"* - ``{name}``" in text
    assert "not measured, pending: the flow run is not built yet" in text


def test_generation_is_repeatable(project):
    generate(project)
    first = (project / "README.md").read_text(), (project / "doc" / "results.rst").read_text()
    generate(project)
    assert ((project / "README.md").read_text(), (project / "doc" / "results.rst").read_text()) == first


def test_datasheet_values_come_from_rows_and_printed_figures(project):
    generate(project)
    text = (project / "doc" / "values.rst").read_text()
    assert text.startswith(".. Generated by doc/results.py")
    lines = set(text.splitlines())
    for line in (".. |row/swing/least| replace:: 0.46", ".. |row/swing/greatest| replace:: 0.53",
                 ".. |row/bandwidth/typical_high| replace:: 0.95", ".. |lock/tt/settle_2pct_us:.2f| replace:: 1.26",
                 ".. |lock/tt/phase_error_ps| replace:: 0.3125", ".. |blocks/ss/kvco_mhz_v[min]| replace:: 97.25"):
        assert line in lines
    assert "lock_error_ppm" not in text


def test_figure_selection_by_index_and_greatest(project):
    figures = results.printed_figures(project / "build" / "signoff" / "demo" / "spec" / "blocks" / "ss")
    assert figures["kvco_mhz_v"] == [112.5, 97.25, 104.0]
    assert results.pick(figures["kvco_mhz_v"], "max", "here") == 112.5
    assert results.pick(figures["kvco_mhz_v"], "2", "here") == 104.0
    with pytest.raises(results.ResultsError, match="no value 3"):
        results.pick(figures["kvco_mhz_v"], "3", "here")


def datasheet_with(project, reference):
    path = project / "doc" / "datasheet.rst"
    path.write_text(path.read_text() + f"\nAlso |{reference}|.\n")


@pytest.mark.parametrize("reference, message", [
    ("blocks/ss/kvco_mhz_v", "different values"),
    ("lock/tt/lock_count", "did not print lock_count"),
    ("lock/ss/phase_error_ps", "no run log"),
    ("row/no_such_row/least", "no row"),
    ("row/swing/median", "a row gives"),
    ("row/slack_setup/least", "has no value"),
    ("lock/tt/phase_error_ps:.2q", "no number format"),
])
def test_bad_reference_fails(project, reference, message):
    datasheet_with(project, reference)
    with pytest.raises(results.ResultsError, match=message):
        generate(project)


def test_garbled_figure_line_fails(project, cases):
    log(project, "lock", "tt", cases / "results" / "logs" / "garbled.log", "run.log")
    with pytest.raises(results.ResultsError, match="is not a number"):
        generate(project)


def test_missing_datasheet_fails(project):
    (project / "doc" / "datasheet.rst").unlink()
    with pytest.raises(results.ResultsError, match="no datasheet"):
        generate(project)


def test_number_format():
    assert [results.number(value) for value in (0.0, 2.0623, -83.12, 4510.2, 16760439.0, 0.00931)] == \
           ["0", "2.062", "-83.12", "4510", "16,760,439", "0.00931"]


def test_startup_table_gives_each_phase_at_each_corner(project):
    generate(project)
    text = (project / "doc" / "startup.rst").read_text()
    assert text.startswith(".. Generated by doc/results.py")
    lines = text.splitlines()
    search = lines.index("   * - Band search (waits until FORCE has been on 16 us, then four counts of 512 cycles)")
    assert lines[search + 1:search + 4] == ["     - 4.41", "     - 5.00", "     - 4.04"]
    lock = lines.index("   * - Frequency within 100 ppm (row ``lock_time``, at most 100 us)")
    assert lines[lock + 1:lock + 4] == ["     - 67.12", "     - 65.54", "     - 66.44"]
    chosen = lines.index("   * - Band, tail code and pump code chosen")
    assert lines[chosen + 1:chosen + 4] == ["     - 7, 123, 1", "     - 3, 151, 1", "     - 12, 94, 1"]
    phases = [line for line in lines if line.startswith("   * - ")]
    assert phases[1:4] == ["   * - Bias wait", "   * - Amplitude calibration at band 8, FORCE on",
                           "   * - Band search (waits until FORCE has been on 16 us, then four counts of 512 cycles)"]


# Check bad input

def test_missing_startup_record_fails(project):
    (project / "build" / "signoff" / "demo" / "spec" / "blocks" / "ss" / "logic" / "cases" / "startup.json").unlink()
    with pytest.raises(results.ResultsError, match="no start-up record"):
        generate(project)


def test_startup_record_without_a_lock_time_fails(project, cases):
    startup(project, "ff", cases / "results" / "startup" / "no_lock_time.json")
    with pytest.raises(results.ResultsError, match="lock_us"):
        generate(project)

@pytest.mark.parametrize("name", ["garbled.csv", "short_line.csv", "header_only.csv", "wrong_header.csv",
                                  "no_value.csv", "unknown_row.csv"])
def test_bad_values_file_fails(project, cases, name):
    use(project, cases / "results" / "values" / name, cases / "results" / "values" / "table.md")
    with pytest.raises(results.ResultsError):
        generate(project)


def test_missing_values_file_fails(project):
    (project / "build" / "signoff" / "demo" / "spec" / "values.csv").unlink()
    with pytest.raises(results.ResultsError, match="no values file"):
        generate(project)


def test_missing_run_table_fails(project):
    (project / "build" / "signoff" / "demo" / "spec" / "table.md").unlink()
    with pytest.raises(results.ResultsError, match="no run table"):
        generate(project)


def test_row_missing_from_the_run_table_fails(project, tmp_path):
    table = tmp_path / "table.md"
    lines = (project / "build" / "signoff" / "demo" / "spec" / "table.md").read_text().splitlines()
    table.write_text("\n".join(line for line in lines if not line.startswith("| tank swing")) + "\n")
    shutil.copy(table, project / "build" / "signoff" / "demo" / "spec" / "table.md")
    with pytest.raises(results.ResultsError, match="swing"):
        generate(project)


def test_corner_outside_the_configuration_fails(project, tmp_path, cases):
    values = tmp_path / "values.csv"
    values.write_text((cases / "results" / "values" / "forward.csv").read_text().replace("swing,ff", "swing,fs"))
    use(project, values, cases / "results" / "values" / "table.md")
    with pytest.raises(results.ResultsError, match="fs"):
        generate(project)


def test_bench_without_a_cells_file_fails(project):
    (project / "build" / "signoff" / "demo" / "spec" / "pump" / "ss" / "cells.spice").unlink()
    with pytest.raises(results.ResultsError, match="no cells file"):
        generate(project)


def test_readme_without_markers_fails(project):
    (project / "README.md").write_text("# Demo\n\nNo table here.\n")
    with pytest.raises(results.ResultsError, match="README"):
        generate(project)
    assert not (project / "doc" / "results.rst").exists()


def test_bad_date_fails(project):
    with pytest.raises(results.ResultsError, match="date"):
        results.generate(project / "build" / "signoff", "22/12/2026", LABEL, root=project, configs=CONFIGS)


def test_command_fails_without_a_run(tmp_path, capsys):
    assert results.main([str(tmp_path / "nothing"), "--date", DATE, "--label", LABEL]) == 1
    assert "no values file" in capsys.readouterr().err


# Check the project's own documents

def test_project_readme_has_one_results_block():
    readme = (ROOT / "README.md").read_text()
    assert results.replace_block(readme, "generated") != readme


def test_datasheet_includes_the_generated_files():
    datasheet = (ROOT / "doc" / "datasheet.rst").read_text()
    for name in (results.RESULTS, results.STARTUP, results.VALUES):
        assert f".. include:: {Path(name).name}" in datasheet
        assert (ROOT / name).is_file()


def test_project_configurations_give_every_row_a_source():
    for path in results.CONFIGS:
        for row in results.load_config(path).rows:
            assert row.source, row.name
