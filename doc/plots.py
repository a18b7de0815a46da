"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snorel import measure, waveform

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
STAMP = {"Software": "doc/plots.py, from the runs named in each title"}


def figures(log):
    """Figures a deck printed as name = number."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    if not found:
        raise ValueError(f"{log} holds no figures")
    return found


def tuning_curves(log, vdd, output):
    values = figures(log)
    tunes = np.array([0.4, vdd / 2, vdd - 0.4])
    fig, axis = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band in range(16):
        names = [f"f_b{band:02d}_{point}_ghz" for point in ("lo", "mid", "hi")]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"{log} lacks {', '.join(missing)}")
        axis.plot(tunes, [values[name] for name in names], marker="o", markersize=3, linewidth=1,
                  color=plt.cm.viridis(band / 15))
    axis.axhspan(2.34, 2.46, color="0.9", zorder=0)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands, schematic, tt (bench vco)", fontsize=10)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, metadata=STAMP)
    plt.close(fig)


def lock_transient(raw, vdd, output):
    data = waveform.read_raw(raw)
    t = data["time"]
    ref = measure.crossings(t, data["v(refclk)"], vdd / 2, "fall")
    div = measure.crossings(t, data["v(clkdiv)"], vdd / 2, "fall")
    ref = ref[ref < t[-1] - 5e-9]
    errors = measure.phase_errors(ref, div)

    # average VTUNE over each reference cycle, which removes the ripple at twice the carrier
    tune = np.array([data["v(vtune)"][(t >= start) & (t < stop)].mean() for start, stop in zip(ref[:-1], ref[1:])])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=90, sharex=True)
    top.plot(ref * 1e6, errors * 1e12, linewidth=1)
    top.axhline(0, color="0.5", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title("Whole loop on transistors, schematic, tt (bench lock)", fontsize=10)
    bottom.plot(ref[:-1] * 1e6, tune * 1e3, linewidth=1)
    bottom.set_ylabel("VTUNE, cycle mean (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, metadata=STAMP)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco-log", default=ROOT / "build/signoff/snorel.sim.vco/spec/vco/tt/run.log")
    parser.add_argument("--lock-raw", default=ROOT / "build/signoff/snorel.sim.lock/spec/lock/tt/lock.raw")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()

    print("plots: tuning curves", file=sys.stderr)
    tuning_curves(arguments.vco_log, arguments.vdd, ROOT / "doc/tuning_curves.png")
    print("plots: lock transient", file=sys.stderr)
    lock_transient(arguments.lock_raw, arguments.vdd, ROOT / "doc/lock_transient.png")


if __name__ == "__main__":
    main()
