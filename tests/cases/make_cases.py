#!/usr/bin/env python3
"""Raw-file cases for the read_raw tests

Generates sine_ramp_binary.raw, sine_ramp_ascii.raw, ramp_rc_binary.raw and ramp_rc_ascii.raw
by running signals.spice in ngspice, and truncated.raw and garbled.raw from the binary one.
The tests call make() into a scratch folder, so no waveform file is committed. By hand:
.venv/bin/python tests/cases/make_cases.py FOLDER
"""

import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parents[1] / "model"))

from snorel import ngspice  # noqa: E402

GOOD = ["sine_ramp_binary.raw", "sine_ramp_ascii.raw", "ramp_rc_binary.raw", "ramp_rc_ascii.raw"]


def make(target):
    """Write the six raw cases into target."""
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)

    # Run the deck in a scratch folder
    with tempfile.TemporaryDirectory() as folder:
        ngspice.progress("running signals.spice")
        _, seconds = ngspice.run((CASES / "signals.spice").read_text(), folder, "signals")
        ngspice.progress(f"ngspice took {seconds:.2f} s of CPU")
        for name in GOOD:
            shutil.copyfile(Path(folder) / name, target / name)
            ngspice.progress(f"wrote {name}, {(target / name).stat().st_size} bytes")

    good = (target / "sine_ramp_binary.raw").read_bytes()
    data_start = good.index(b"Binary:\n") + len(b"Binary:\n")

    # Cut the binary file inside its data, off a value boundary
    cut = data_start + (len(good) - data_start) // 2 - 3
    (target / "truncated.raw").write_bytes(good[:cut])
    ngspice.progress(f"wrote truncated.raw, {cut} of {len(good)} bytes")

    # Overwrite the header from its Flags line to its variable list with seeded noise
    first = good.index(b"Flags:")
    last = good.index(b"Variables:\n") + len(b"Variables:\n")
    noise = np.random.default_rng(7).integers(0, 256, last - first, dtype=np.uint8).tobytes()
    (target / "garbled.raw").write_bytes(good[:first] + noise + good[last:])
    ngspice.progress(f"wrote garbled.raw, bytes {first} to {last} replaced")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    make(sys.argv[1])
