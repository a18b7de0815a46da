"""Results table"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/snorel.toml", "signoff/cap_bank.toml", "signoff/outbuf_crossing.toml")
PENDING = "signoff/pending"
README = "README.md"
RESULTS = "doc/results.rst"
STARTUP = "doc/startup.rst"
DATASHEET = "doc/datasheet.rst"
VALUES = "doc/values.rst"
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# Source by the words in parentheses at the end of a row's description, first match wins
ABOUT_SOURCES = (
    ("model estimate", "model, estimate"),
    ("model", "model"),
    ("estimate", "transistors, estimate"),
    ("extracted", "transistors"),
    ("transistors", "transistors"),
    ("bench", "transistors"),
)

# Rows whose description names no source
ROW_SOURCES = {
    "agree": "model against the behavioural loop",
    "agree_typical": "model against transistors",
    "lock_corners": "behavioural oscillator and divider, transistor PFD, pump and filter",
    "lock_sign": "transistors against the model",
}
BENCH_SOURCES = {
    "lock": "transistors",
    "loop": "transistors",
    "divider": "transistors",
    "pump": "transistors",
    "logic": "RTL in Icarus around the model",
    "flow": "logic layout from the stock flow",
}

# Benches that no corner bears on: signoff files their figures under the typical corner
NO_CORNER_PLACES = {
    "logic": "none (RTL)",
    "flow": "the flow's slow and fast views",
}


# Sequencer states of the start-up record, in their order
PHASES = {
    "idle": "Idle, ENABLE clear",
    "bias": "Bias wait",
    "amp_first": "Amplitude calibration at band 8, FORCE on",
    "search": "Band search (waits until FORCE has been on 16 us, then four counts of 512 cycles)",
    "bracket": "Bracketing bands, 1024 cycles each",
    "amp_final": "Amplitude calibration in the chosen band",
    "settle": "FORCE off, MASH on, settle",
    "locked": "Locked state entered",
    "band_fail": "Band fail",
    "amp_fail": "Amplitude fail",
}
MILESTONES = (
    ("lock_us", "Frequency within 100 ppm (row ``lock_time``, at most 100 us)"),
    ("lock_flag_us", "LOCK asserted (four windows of 512 cycles in a row pass the lock test)"),
)

# Signed errors whose limit holds their size, so that their margin is taken from it
SIGNED_ERRORS = ("lock_typical", "lock_corners")

# A cell that a bench simulated from its layout, as the bench's cells file names it
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b")


class ResultsError(ValueError):
    pass


@dataclass
class Row:
    name: str
    config: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    source: str = ""
    values: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    pending: str | None = None


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: list
    drawn: list
    extracted: dict = field(default_factory=dict)


# Configurations

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"cannot read {path}: {error}") from error


def gather(path, root, seen=()):
    """The tables of a configuration and of every file that it includes, in order."""
    path = Path(path)
    if path.resolve() in seen:
        raise ResultsError(f"{path} includes itself")
    data = read_toml(path)
    tables = [data]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables = gather(root / name, root, seen + (path.resolve(),)) + tables
    return tables


def limit(spec, key, where):
    if key not in spec:
        return None
    value = spec[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where}: {key} is not a number")
    return float(value)


def load_config(path, root=ROOT):
    """Name, corners, rows and drawn cells of one configuration."""
    path = Path(root) / path
    tables = gather(path, Path(root))
    name = next((table["name"] for table in tables if "name" in table), path.stem)
    corners, specs, drawn = [], [], []
    for table in tables:
        corners += table.get("corner", [])
        specs += table.get("spec", [])
        drawn += [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
        if "layout" in table.get("library", {}):
            drawn += table["library"].get("cells", [])
    rows = []
    for spec in specs:
        where = f"{path.name}, row {spec.get('name', '?')}"
        if "name" not in spec or "figure" not in spec:
            raise ResultsError(f"{where}: a row needs a name and a figure")
        minimum, maximum = limit(spec, "min", where), limit(spec, "max", where)
        if minimum is None and maximum is None:
            raise ResultsError(f"{where}: no limit")
        rows.append(Row(name=spec["name"], config=name, figure=spec["figure"], minimum=minimum, maximum=maximum,
                        unit=spec.get("unit", ""), about=spec.get("about", ""), stretch=bool(spec.get("stretch"))))
    for row in rows:
        row.source = source_of(row, rows)
    return Config(name=name, path=path, corners=corners, rows=rows, drawn=sorted(set(drawn)))


def source_of(row, rows):
    """Model, transistors or RTL, from the row's description, else its name, else its bench."""
    about = row.about or next((other.about for other in rows if other.figure == row.figure and other.about), "")
    words = re.search(r"\(([^()]*)\)\s*$", about)
    source = None
    if words:
        source = next((name for key, name in ABOUT_SOURCES if key in words.group(1)), None)
    source = source or ROW_SOURCES.get(row.name) or BENCH_SOURCES.get(bench_of(row))
    if source is None:
        raise ResultsError(f"row {row.name}: no source in its description, its name or its bench")
    return source


def extracted_cells(folder):
    """Cells that the runs under a bench's folder simulated from their extraction, by their cells files; a
    folder with no cells file raises ResultsError."""
    files = sorted(Path(folder).glob("**/cells.spice"))
    if not files:
        raise ResultsError(f"no cells file under {folder}")
    cells = set()
    for path in files:
        for line in path.read_text().splitlines():
            match = EXTRACTED.match(line)
            if match:
                cells.add(match.group(1))
    return sorted(cells)


def netlist_source(row, extracted):
    """The row's source with its transistors named by the cells that its runs took from their layout."""
    if "transistors" not in row.source or extracted is None:
        return row.source
    return row.source.replace("transistors", f"schematic, {', '.join(extracted)} extracted" if extracted
                              else "schematic")


def bench_of(row):
    return row.figure.split(".")[0]


# Run files

def read_values(path):
    """[(row, where, value, netlist)] of a values file; a missing, empty or garbled file raises ResultsError."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no values file {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != COLUMNS:
        raise ResultsError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not any(text.strip() for text in fields):
            continue
        if len(fields) != len(COLUMNS):
            raise ResultsError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        name, where, text, _, netlist = (text.strip() for text in fields)
        if not name or not where:
            raise ResultsError(f"{path}, line {number}: no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}, line {number}: value {text!r} is not finite")
        values.append((name, where, value, netlist))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def read_status(path):
    """{row: status} from the Status column of the run's own table, whose Row column holds each row's
    description, or its name where it has none."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no run table {path}")
    header, status = None, {}
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            if "Row" not in header or "Status" not in header:
                raise ResultsError(f"{path}: no Row and Status columns")
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(header):
            raise ResultsError(f"{path}: a line has {len(cells)} cells, not {len(header)}")
        label = cells[header.index("Row")]
        if label in status:
            raise ResultsError(f"{path}: row {label!r} is there twice")
        status[label] = cells[header.index("Status")]
    if not status:
        raise ResultsError(f"{path} holds no rows")
    return status


def read_pending(path):
    """[(key, reason)] of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no pending list {path}")
    pending = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        pending.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not (fnmatch.fnmatchcase(config, parts[0]) or fnmatch.fnmatchcase(config, parts[0] + "-*")):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# Figures of a row

def corner_of(where):
    """The corner of a values file's place, without its sample or its conditions."""
    return re.split(r"[^A-Za-z0-9_]", where, maxsplit=1)[0]


def margins(row):
    """Distance of each value to the row's nearer limit, positive inside; a signed error counts by its size."""
    found = []
    for _, value, _ in row.values:
        if row.name in SIGNED_ERRORS:
            value = abs(value)
        sides = []
        if row.minimum is not None:
            sides.append(value - row.minimum)
        if row.maximum is not None:
            sides.append(row.maximum - value)
        found.append(min(sides))
    return found


@dataclass
class Summary:
    least: float | None
    typical: tuple | None
    greatest: float | None
    margin: float | None
    worst_where: str | None
    places: str
    netlists: str


def place_key(row, where):
    """Run order of a place: the configuration's corner order, the nominal run first, then by name."""
    corner = corner_of(where)
    order = row.corners.index(corner) if corner in row.corners else len(row.corners)
    return order, where != corner, [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", where)]


def summarise(row):
    """Least, typical, greatest and the least margin of a row over its corners and samples."""
    if not row.values:
        return Summary(None, None, None, None, None, "", "")
    values = [value for _, value, _ in row.values]
    found = margins(row)
    margin = min(found)
    worst = sorted({where for (where, _, _), value in zip(row.values, found) if value == margin},
                   key=lambda where: place_key(row, where))
    typical = [value for where, value, _ in row.values if where == TYPICAL]
    return Summary(least=min(values), typical=(min(typical), max(typical)) if typical else None,
                   greatest=max(values),
                   margin=margin, worst_where=", ".join(worst), places=places(row),
                   netlists=", ".join(sorted({netlist for _, _, netlist in row.values})))


def places(row):
    """Corners in the configuration's order, with the count of runs where samples add to them."""
    runs = {}
    for where in sorted({where for where, _, _ in row.values}, key=lambda where: place_key(row, where)):
        runs.setdefault(corner_of(where), []).append(where)
    return ", ".join(corner if len(wheres) == 1 else f"{corner} ({len(wheres)} runs)"
                     for corner, wheres in runs.items())


def attach(configs, run, pending):
    """Put each configuration's run values, status and pending reason on its rows."""
    statuses = {}
    for config in configs:
        folder = Path(run) / config.name / "spec"
        values = read_values(folder / "values.csv")
        status = read_status(folder / "table.md")
        known = {row.name: row for row in config.rows}
        corners = {corner.get("name") for corner in config.corners}
        for name, where, value, netlist in values:
            if name not in known:
                raise ResultsError(f"{folder / 'values.csv'}: row {name} is not in {config.path.name}")
            if corner_of(where) not in corners:
                raise ResultsError(f"{folder / 'values.csv'}: row {name} at {where}, which is no corner of "
                                   f"{config.path.name}")
            known[name].values.append((where, value, netlist))
        for row in config.rows:
            if row.values and "transistors" in row.source and bench_of(row) not in config.extracted:
                config.extracted[bench_of(row)] = extracted_cells(folder / bench_of(row))
            row.corners = [corner.get("name") for corner in config.corners]
            row.pending = pending_reason(pending, config.name, row.name)
            if not row.values and row.pending is None:
                raise ResultsError(f"row {row.name} of {config.name} has no value and is not pending")
            label = row.about or row.name
            if row.values and label not in status:
                raise ResultsError(f"row {row.name} of {config.name} is not in the run's table")
            statuses[(config.name, row.name)] = status.get(label, "")
    return statuses


# Text

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        return f"{value:.3g}"
    return text


def typical_text(summary):
    if summary.typical is None:
        return ""
    low, high = summary.typical
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == row.maximum:
            return f"exactly {number(row.minimum)}{unit}"
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}{unit}"
    return f"at most {number(row.maximum)}{unit}"


def status_text(row, status):
    text = status or "not measured"
    if row.stretch and "stretch" not in text:
        text = f"{text} (stretch)"
    if row.pending is not None:
        text = f"{text}, pending: {row.pending}"
    return text


def margin_text(row, summary):
    if summary.margin is None:
        return ""
    unit = f" {row.unit}" if row.unit else ""
    where = f" at {summary.worst_where}" if summary.worst_where else ""
    return f"{'+' if summary.margin > 0 else ''}{number(summary.margin)}{unit}{where}"


def table_lines(configs, statuses):
    """Cells of every row: name, about, limit, least, typical, greatest, margin, corners, source, bench, status."""
    lines = []
    for config in configs:
        for row in config.rows:
            summary = summarise(row)
            place = NO_CORNER_PLACES.get(bench_of(row))
            if place and summary.margin is not None:
                summary = replace(summary, typical=None, worst_where="", places=place)
            extracted = config.extracted.get(bench_of(row))
            lines.append([row.name, row.about, limit_text(row), number(summary.least), typical_text(summary),
                          number(summary.greatest), margin_text(row, summary), summary.places,
                          netlist_source(row, extracted),
                          f"{bench_of(row)} ({config.name})", status_text(row, statuses[(config.name, row.name)])])
    return lines


def read_startup(path):
    """Figures of the start-up case that bench blocks ran at one corner."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no start-up record {path}")
    try:
        record = json.loads(path.read_text())
        figures = record["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"cannot read the start-up record {path}: {error}") from None
    if not record.get("passed"):
        raise ResultsError(f"{path}: the start-up case did not pass")
    for key in [name for name, _ in MILESTONES] + ["band", "code", "icp"]:
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ResultsError(f"{path}: {key} is missing or not a number")
    for key, value in figures.items():
        if key.startswith("enter_") and key.endswith("_us"):
            if key[len("enter_"):-len("_us")] not in PHASES:
                raise ResultsError(f"{path}: unknown sequencer state in {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ResultsError(f"{path}: {key} is not a number")
    return figures


def startup_table(folder, corners, run, date, label):
    """The start-up timing table, each phase from reset release at each corner, from the records of bench blocks
    in a configuration's run folder."""
    records = {corner: read_startup(Path(folder) / "spec" / "blocks" / corner / "logic" / "cases" / "startup.json")
               for corner in corners}
    entered = {}
    for figures in records.values():
        for key, value in figures.items():
            if key.startswith("enter_") and key.endswith("_us"):
                name = key[len("enter_"):-len("_us")]
                entered[name] = min(entered.get(name, value), value)
    phases = [name for name in sorted(entered, key=entered.get) if name != "locked"]
    text = [f".. Generated by doc/results.py from the sign-off run in {run} of {date}; do not edit.", "",
            f"Generated by ``doc/results.py`` (``make results``) from the start-up case of bench ``blocks`` at "
            f"each corner in the sign-off run in ``{run}`` of {date} ({label}). Times are from reset release, in us.",
            "", ".. list-table::", "   :header-rows: 1", "", "   * - Phase (entered at)"]
    text += [f"     - {corner}" for corner in corners]

    def cell(figures, key):
        value = figures.get(key)
        return f"{value:.2f}" if value is not None else "not entered"

    for name in phases:
        text.append(f"   * - {PHASES[name]}")
        text += [f"     - {cell(records[corner], f'enter_{name}_us')}" for corner in corners]
    for key, title in MILESTONES:
        text.append(f"   * - {title}")
        text += [f"     - {cell(records[corner], key)}" for corner in corners]
    text.append("   * - Band, tail code and pump code chosen")
    text += [f"     - {int(records[corner]['band'])}, {int(records[corner]['code'])}, {int(records[corner]['icp'])}"
             for corner in corners]
    return "\n".join(text) + "\n"


def stamp(run, date, label):
    return (f"Generated by `doc/results.py` (`make results`) from the sign-off run in `{run}` of {date} ({label}). "
            "Edit the script or rerun it, never the table.")


def readme_block(configs, statuses, run, date, label):
    header = ["Row", "Limit", "Least", "Typical (tt)", "Greatest", "Margin", "Corners", "Source", "Status"]
    text = [BEGIN, "", stamp(run, date, label) + " Least and greatest are over every corner and mismatch sample "
            "of the row. The margin is the distance of the worst value to the nearer limit, negative when the "
            "row is missed, and a frequency error counts by its size.", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in table_lines(configs, statuses):
        name, _, limit_cell, least, typical, greatest, margin, corners, source, _, status = cells
        text.append("| " + " | ".join(cell.replace("|", "/") for cell in
                                      [f"`{name}`", limit_cell, least, typical, greatest, margin, corners, source,
                                       status]) + " |")
    text += ["", END]
    return "\n".join(text)


def rst_table(configs, statuses, run, date, label):
    header = ["Row", "Figure", "Limit", "Least", "Typical (tt)", "Greatest", "Margin", "Corners", "Source",
              "Bench", "Status"]
    text = [f".. Generated by doc/results.py from the sign-off run in {run} of {date}; do not edit.", "",
            stamp(run, date, label).replace("`", "``"),
            "",
            "Each row is judged at the corners shown, and where it has mismatch samples, in every sample. Least and "
            "greatest are over every corner and sample of the row, typical is the nominal run at tt (a range where the "
            "row has a value for each band or case), and the margin "
            "is the distance of the worst value to the nearer limit (negative when missed), with the place of that "
            "value. A frequency error (rows " + ", ".join(f"``{name}``" for name in SIGNED_ERRORS) + ") counts by "
            "its size, because its limit holds either sign. The source is taken from the words in parentheses that end the row's description in the "
            "sign-off configuration, else from a short list in the script by row and then by bench. Transistor "
            "rows name the cells that the row's bench simulated from their extracted layout, as the cells file "
            "of each run of the bench records them, and every other block is simulated from its schematic. The "
            "status is the run's own, and a row on the pending list keeps its figure and says why it is still "
            "open.",
            "",
            ".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate([header] + table_lines(configs, statuses)):
        for column, cell in enumerate(cells):
            if index and column == 0:
                cell = f"``{cell}``"
            text.append(f"   {'* -' if column == 0 else '  -'} {cell}".rstrip())
    return "\n".join(text) + "\n"


def replace_block(readme, block):
    """README text with the part between the markers replaced."""
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise ResultsError(f"the README needs one {BEGIN} line before one {END} line")
    start = readme.index(BEGIN)
    stop = readme.index(END) + len(END)
    return readme[:start] + block + readme[stop:]


# Figures in prose

# |SOURCE/PLACE/NAME[SELECT]:FORMAT| in the datasheet, <!-- value SOURCE/PLACE/NAME... -->text<!-- /value --> in
# the README, where SOURCE is "row" (PLACE a row, NAME least, greatest, typical_low, typical_high or margin) or a
# bench (PLACE its run folder, NAME a figure it printed)
REFERENCE = r"([a-z][a-z0-9_]*)/([A-Za-z0-9_.]+)/([A-Za-z0-9_]+)(?:\[(min|max|\d+)\])?(?::([-+ #0-9,._a-zA-Z%]+))?"
DATASHEET_VALUE = re.compile(r"\|(" + REFERENCE + r")\|")
README_VALUE = re.compile(r"<!-- value (\S+) -->(.*?)<!-- /value -->")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOGS = ("command.log", "run.log")
ROW_FIELDS = ("least", "greatest", "typical_low", "typical_high", "margin")


def parse_reference(reference):
    """(source, place, name, select, format) of a prose reference."""
    match = re.fullmatch(REFERENCE, reference)
    if not match:
        raise ResultsError(f"cannot read the figure reference {reference!r}")
    return match.groups()


def printed_figures(folder):
    """Every `name = number` line that a bench's run printed, by name in printed order."""
    logs = [Path(folder) / name for name in LOGS if (Path(folder) / name).is_file()]
    if not logs:
        raise ResultsError(f"no run log ({' or '.join(LOGS)}) in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise ResultsError(f"{log}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{log}: {line.strip()!r} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def pick(values, select, where):
    if select == "min":
        return min(values)
    if select == "max":
        return max(values)
    if select is not None:
        if int(select) >= len(values):
            raise ResultsError(f"{where}: printed {len(values)} values, so there is no value {select}")
        return values[int(select)]
    if len(set(values)) > 1:
        raise ResultsError(f"{where}: printed {len(values)} different values, so the reference needs [min], [max] "
                           "or an index")
    return values[0]


def reference_value(reference, run, config, rows):
    """The number that a prose reference names, from the run's row values or a bench's printed figures."""
    source, place, name, select, _ = parse_reference(reference)
    if source == "row":
        if place not in rows:
            raise ResultsError(f"{reference}: {place} is no row of {config.path.name}")
        if name not in ROW_FIELDS or select is not None:
            raise ResultsError(f"{reference}: a row gives {', '.join(ROW_FIELDS)}, with no selection")
        summary = summarise(rows[place])
        if summary.least is None:
            raise ResultsError(f"{reference}: row {place} has no value in the run")
        if name.startswith("typical"):
            if summary.typical is None:
                raise ResultsError(f"{reference}: row {place} has no value at {TYPICAL}")
            return summary.typical[0 if name == "typical_low" else 1]
        return getattr(summary, name)
    folder = Path(run) / config.name / "spec" / source / place
    figures = printed_figures(folder)
    if name not in figures:
        raise ResultsError(f"{reference}: bench {source} did not print {name} in {folder}")
    return pick(figures[name], select, reference)


def value_text(reference, value):
    style = parse_reference(reference)[4]
    if style is None:
        return number(value)
    try:
        return format(value, style)
    except ValueError:
        raise ResultsError(f"{reference}: {style!r} is no number format") from None


def prose_values(references, run, config):
    rows = {row.name: row for row in config.rows}
    return {reference: value_text(reference, reference_value(reference, run, config, rows))
            for reference in references}


def values_file(values, run, date, label):
    text = [f".. Generated by doc/results.py from the sign-off run in {run} of {date} ({label}); do not edit.", ""]
    text += [f".. |{reference}| replace:: {value}" for reference, value in sorted(values.items())]
    return "\n".join(text) + "\n"


def fill_readme(readme, values):
    return README_VALUE.sub(lambda match: f"<!-- value {match.group(1)} -->{values[match.group(1)]}<!-- /value -->",
                            readme)


def check_date(text):
    try:
        return datetime.date.fromisoformat(text).isoformat()
    except ValueError:
        raise ResultsError(f"date {text!r} is not YYYY-MM-DD") from None


def generate(run, date, label, root=ROOT, configs=CONFIGS, readme=README, results=RESULTS, startup=STARTUP,
             datasheet=DATASHEET, values=VALUES):
    """Write the README's results table and prose figures and the datasheet's generated files from one sign-off
    run."""
    root = Path(root)
    date = check_date(date)
    if not label.strip():
        raise ResultsError("the run needs a label")
    loaded = [load_config(path, root) for path in configs]
    statuses = attach(loaded, run, read_pending(root / PENDING))
    shown = Path(run).resolve()
    shown = shown.relative_to(root.resolve()) if shown.is_relative_to(root.resolve()) else shown
    startup_text = startup_table(Path(run) / loaded[0].name, [corner["name"] for corner in loaded[0].corners],
                                 shown, date, label)
    readme_path = root / readme
    datasheet_path = root / datasheet
    if not datasheet_path.is_file():
        raise ResultsError(f"no datasheet {datasheet_path}")
    text = replace_block(readme_path.read_text(), readme_block(loaded, statuses, shown, date, label))
    sheet = [match.group(1) for match in DATASHEET_VALUE.finditer(datasheet_path.read_text())]
    prose = prose_values(set(sheet) | {match[0] for match in README_VALUE.findall(text)}, run, loaded[0])
    text = fill_readme(text, prose)
    (root / results).write_text(rst_table(loaded, statuses, shown, date, label))
    (root / startup).write_text(startup_text)
    (root / values).write_text(values_file({reference: prose[reference] for reference in sheet}, shown, date, label))
    readme_path.write_text(text)
    return loaded, statuses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of the README and datasheet from a sign-off run")
    parser.add_argument("run", help="folder that holds NAME/spec/values.csv of each configuration (build/signoff)")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--label", required=True, help="what the run was, for example 'clean-clone CI run'")
    arguments = parser.parse_args(argv)
    try:
        configs, statuses = generate(arguments.run, arguments.date, arguments.label)
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for config in configs:
        for row in config.rows:
            summary = summarise(row)
            print(f"results: {config.name} {row.name}: {number(summary.least)} to {number(summary.greatest)}, "
                  f"margin {number(summary.margin)}, {statuses[(config.name, row.name)] or 'not measured'}"
                  + (", pending" if row.pending is not None else ""), file=sys.stderr)
    print(f"results: wrote {README}, {RESULTS}, {STARTUP} and {VALUES}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
