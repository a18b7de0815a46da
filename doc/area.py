"""Block area estimate"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MIM = "sky130_fd_pr__cap_mim_m3_1"
TOP = "snorel"

# Undrawn blocks are mostly MIM plate; the filter's plates are packed, the others carry their devices and wiring
FILTER_SPREAD = 1.1
BLOCK_SPREAD = 2.0

# Footprint assumed for the 3 nH differential coil with its guard ring, which stays a pi model
COIL_UM2 = 250.0 * 250.0

GROUPS = (
    ("Loop filter", ("loop_filter",), FILTER_SPREAD),
    ("Oscillator core, varactor and tail DAC", ("vco_core", "varactor", "tail_dac"), BLOCK_SPREAD),
    ("Bias, detector, comparator, divider, phase detector, phase monitor, pump and output path",
     ("bias", "peak_det", "comparator", "cml_buf", "cml_div23", "cml2cmos", "tspc_div23", "pfd", "charge_pump",
      "phase_monitor", "outbuf"), BLOCK_SPREAD),
)

# Drawn, so given by its layout rather than estimated
DRAWN = ("cap_bank",)


class AreaError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(paths):
    """{name: [instance lines]} of every subcircuit in the files."""
    subckts, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                if current in subckts:
                    raise AreaError(f"{path}: subcircuit {current} is defined twice")
                subckts[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{path}: .ends outside a subcircuit")
                current = None
            elif current is not None and keyword[0] == "x":
                subckts[current].append(words)
        if current is not None:
            raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return subckts


def instance(words):
    """(model, {parameter: value}) of an instance line."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise AreaError(f"instance {words[0]} names no subcircuit")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return names[-1], parameters


def plate_um2(parameters, name):
    try:
        width, length = float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise AreaError(f"MIM capacitor {name} needs numeric w and l") from None
    if width <= 0 or length <= 0:
        raise AreaError(f"MIM capacitor {name} has a non-positive side")
    multiple = float(parameters.get("m", parameters.get("mult", 1)))
    return width * length * multiple


def leaf_plates(subckts, top, leaves):
    """{leaf cell: (instances under top, MIM plate area of one instance in um2)}."""
    if top not in subckts:
        raise AreaError(f"no subcircuit {top}")

    def own(name, stack=()):
        if name in stack:
            raise AreaError(f"subcircuit {name} instantiates itself")
        total = 0.0
        for words in subckts[name]:
            model, parameters = instance(words)
            if model == MIM:
                total += plate_um2(parameters, words[0])
            elif model in subckts:
                total += own(model, stack + (name,))
        return total

    counts = {}

    def walk(name, stack):
        if name in stack:
            raise AreaError(f"subcircuit {name} instantiates itself")
        for words in subckts[name]:
            model, _ = instance(words)
            if model in leaves:
                counts[model] = counts.get(model, 0) + 1
            elif model in subckts:
                walk(model, stack + (name,))

    walk(top, ())
    missing = [leaf for leaf in leaves if leaf in subckts and leaf not in counts]
    if missing:
        raise AreaError(f"leaf cells {', '.join(missing)} are not placed under {top}")
    return {leaf: (count, own(leaf)) for leaf, count in counts.items()}


def estimate(plates, groups=GROUPS, drawn=DRAWN):
    """[(group, plate area, estimate)] in um2, each group's plates times its spread."""
    grouped = {cell for _, cells, _ in groups for cell in cells} | set(drawn)
    left = sorted(cell for cell in plates if cell not in grouped)
    if left:
        raise AreaError(f"placed cells {', '.join(left)} are in no group")
    rows = []
    for title, cells, spread in groups:
        unknown = [cell for cell in cells if cell not in plates]
        if unknown:
            raise AreaError(f"group {title!r} names cells that are not placed: {', '.join(unknown)}")
        area = sum(plates[cell][0] * plates[cell][1] for cell in cells)
        rows.append((title, area, area * spread))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="MIM plate area by block and the area estimate of undrawn blocks")
    parser.add_argument("--config", default=ROOT / "signoff/snorel.toml")
    parser.add_argument("--spice", default=ROOT / "spice")
    arguments = parser.parse_args(argv)
    try:
        config = tomllib.loads(Path(arguments.config).read_text())
        leaves = config["library"]["cells"]
        plates = leaf_plates(read_subckts(sorted(Path(arguments.spice).glob("*.spice"))), TOP, leaves)
        rows = estimate(plates)
    except (AreaError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("cell           instances  plates um2 each")
    for cell, (count, area) in sorted(plates.items()):
        print(f"{cell:14s} {count:9d}  {area:10.1f}")
    print()
    for title, area, total in rows:
        print(f"{title}: plates {area:,.0f} um2, estimate {total:,.0f} um2")
    print(f"Coil, assumed: {COIL_UM2:,.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
