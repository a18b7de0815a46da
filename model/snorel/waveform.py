"""ngspice raw files"""

import re
from pathlib import Path

import numpy as np

HEADER_LINE = re.compile(r"([A-Za-z][A-Za-z. ]*):(.*)")
VARIABLE_LINE = re.compile(r"\s+(\d+)\s+(\S+)\s+\S+.*")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def read_raw(path, plot=None):
    """Vectors of one plot of an ngspice raw file (binary or ASCII), keyed by lower-case name.

    A file that holds several plots needs plot, given as an index or a plot name.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data:
        raise ValueError(f"{path}: raw file is empty")
    if not data.startswith(b"Title:"):
        raise ValueError(f"{path}: unknown format, an ngspice raw file begins with 'Title:'")

    # Read every plot
    plots = []
    position = 0
    while position < len(data):
        if not data.startswith(b"Title:", position):
            raise ValueError(f"{path}: garbled, byte {position} after plot {len(plots) - 1} does not begin a plot")
        name, names, table, position = _read_plot(path, data, position, len(plots))
        plots.append((name, names, table))
        position = _skip_blank(data, position)

    name, names, table = _choose(path, plots, plot)
    vectors = {}
    for column, vector in enumerate(names):
        key = vector.lower()
        if key in vectors:
            raise ValueError(f"{path}: garbled, plot '{name}' lists vector {key} twice")
        values = table[:, column].copy()
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise ValueError(f"{path}: vector {key} of plot '{name}' is not finite at point {bad[0]}")
        vectors[key] = values
    return vectors


def _choose(path, plots, plot):
    listing = ", ".join(f"{index}: {name}" for index, (name, _, _) in enumerate(plots))
    if plot is None:
        if len(plots) > 1:
            raise ValueError(f"{path} holds {len(plots)} plots ({listing}); choose one with plot=")
        return plots[0]
    if isinstance(plot, (int, np.integer)) and not isinstance(plot, bool):
        if not 0 <= plot < len(plots):
            raise ValueError(f"{path}: no plot {plot}, the file holds {listing}")
        return plots[plot]
    if isinstance(plot, str):
        found = [entry for entry in plots if entry[0].lower() == plot.strip().lower()]
        if not found:
            raise ValueError(f"{path}: no plot is named '{plot}', the file holds {listing}")
        if len(found) > 1:
            raise ValueError(f"{path}: {len(found)} plots are named '{plot}', choose one by index ({listing})")
        return found[0]
    raise ValueError(f"{path}: plot must be an index or a plot name, got {plot!r}")


def _read_plot(path, data, position, number):
    where = f"{path}: plot {number}"

    # Read the header up to the variable list
    header = {}
    while True:
        line, position = _line(path, data, position, number)
        match = HEADER_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{where} is garbled, header line {line[:60]!r} is not 'Key: value'")
        key = match.group(1).strip().lower()
        if key == "variables":
            break
        header[key] = match.group(2).strip()
    for key in REQUIRED:
        if key not in header:
            raise ValueError(f"{where} is garbled, its header has no '{key.title()}' line")

    # Check flags and sizes
    flags = set(header["flags"].lower().split())
    if not flags <= KNOWN_FLAGS or not flags & {"real", "complex"}:
        raise ValueError(f"{where} has an unknown format, flags '{header['flags']}'")
    is_complex = "complex" in flags
    count = _count(where, header, "no. variables")
    points = _count(where, header, "no. points")

    # Read the variable list
    names = []
    for index in range(count):
        line, position = _line(path, data, position, number)
        if line.strip() in ("Binary:", "Values:"):
            raise ValueError(f"{where} lists {index} vectors, but its header says {count}")
        match = VARIABLE_LINE.fullmatch(line)
        if not match or int(match.group(1)) != index:
            raise ValueError(f"{where} is garbled, variable line {line[:60]!r} should list vector {index}")
        names.append(match.group(2))
    marker, position = _line(path, data, position, number)
    if VARIABLE_LINE.fullmatch(marker):
        raise ValueError(f"{where} lists more vectors than the {count} its header says")

    # Read the values
    if marker.strip() == "Binary:":
        table, position = _binary(where, data, position, count, points, is_complex)
    elif marker.strip() == "Values:":
        table, position = _ascii(where, data, position, count, points, is_complex)
    else:
        raise ValueError(f"{where} has an unknown format, {marker[:60]!r} in place of 'Binary:' or 'Values:'")
    return header["plotname"], names, table, position


def _binary(where, data, position, count, points, is_complex):
    dtype = np.dtype("<c16" if is_complex else "<f8")
    size = count * points * dtype.itemsize
    left = len(data) - position
    if left < size:
        raise ValueError(f"{where} is truncated, it holds {left} of its {size} data bytes")
    table = np.frombuffer(data, dtype=dtype, count=count * points, offset=position)
    return table.reshape(points, count), position + size


def _ascii(where, data, position, count, points, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError as error:
        raise ValueError(f"{where} is garbled, its values are not ASCII text") from error
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise ValueError(f"{where} is truncated, it holds {len(tokens)} of its {expected} value fields")
    if len(tokens) > expected:
        raise ValueError(f"{where} is garbled, it holds {len(tokens)} value fields where its header gives {expected}")

    # Check the point numbers
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    numbers = [str(index) for index in range(points)]
    wrong = np.flatnonzero(rows[:, 0] != np.array(numbers, dtype=object))
    if wrong.size:
        raise ValueError(f"{where} is garbled, point {wrong[0]} is numbered {rows[wrong[0], 0]!r}")

    # Convert the numbers
    fields = rows[:, 1:].ravel()
    try:
        if is_complex:
            pairs = np.array([field.split(",") for field in fields], dtype=float)
            values = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            values = np.array(fields, dtype=float)
    except ValueError as error:
        raise ValueError(f"{where} is garbled, a value field is not a {'complex ' if is_complex else ''}number") from error
    return values.reshape(points, count), end


def _line(path, data, position, number):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError(f"{path}: plot {number} is truncated inside its header")
    try:
        line = data[position:end].decode("utf-8").rstrip("\r")
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: plot {number} is garbled, its header holds bytes that are not text") from error
    return line, end + 1


def _count(where, header, key):
    text = header[key]
    if not text.isdigit():
        raise ValueError(f"{where} is garbled, '{key.title()}: {text}' is not a count")
    if int(text) < 1:
        raise ValueError(f"{where} has no {'points' if key == 'no. points' else 'vectors'}")
    return int(text)


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b" ", b"\t", b"\r", b"\n"):
        position += 1
    return position
