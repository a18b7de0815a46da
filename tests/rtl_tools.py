"""Tools and checks that the RTL tests share: a tool found on PATH, and a Yosys synthesis read for latches and warnings."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the RTL cannot be checked")
    return path


def cell_library():
    """The kit's typical standard-cell Liberty file, which gives read_slang the clock gate cell, as in the flow."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's clock gate cell cannot be read")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def synthesise(sources, top, folder):
    """Synthesise top with Yosys (read_slang); fail on an error, a latch or a warning; give the cell count."""
    names = " ".join(str(path) for path in sources)
    script = f"read_liberty -lib {cell_library()}; read_slang {names}; synth -top {top}; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]

    counts = re.findall(r"^\s+(\d+)\s+cells\s*$", log, re.MULTILINE)
    assert counts, "yosys printed no cell count"
    assert not re.search(r"\$_?DLATCH|\$dlatch", log, re.IGNORECASE), "synthesis inferred a latch"
    warnings = [line for line in log.splitlines() if re.match(r"(Warning|.*\bwarning:)", line)]
    assert not warnings, "\n".join(warnings)
    return int(counts[-1])
