"""Datasheet plots"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snorel import measure, waveform
from snorel.corner import Corner

ROOT = Path(__file__).resolve().parents[1]
STAMP = {"Software": "doc/plots.py, from the runs named in each title"}


def tuning_curves(records, output):
    """Every band's tuning curve at each corner, from the corner records of bench blocks."""
    fig, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.8), dpi=80, sharey=True, squeeze=False)
    for axis, path in zip(axes[0], records):
        corner = Corner.from_json(path)
        for band in corner.bands:
            axis.plot(band.tune_v, np.asarray(band.freq_hz) / 1e9, linewidth=1, color=plt.cm.viridis(band.band / 15))
        axis.axhspan(2.34, 2.46, color="0.9", zorder=0)
        axis.axvline(corner.vmid, color="0.5", linewidth=0.5, linestyle="--")
        axis.set_title(f"{corner.name}, {corner.temp:g} C, {corner.vdd:g} V", fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    fig.suptitle("Oscillator bands 0 to 15, schematic (bench blocks); dashed: VCAL", fontsize=10)
    fig.tight_layout()
    fig.savefig(output, metadata=STAMP)
    plt.close(fig)


def lock_transient(raw, vdd, output):
    """Phase error and VTUNE after the phase step, with the model's response from the bench's step record."""
    data = waveform.read_raw(raw)
    step = json.loads(Path(raw).with_name("lock_step.json").read_text())
    t = data["time"]
    ref = measure.crossings(t, data["v(refclk)"], vdd / 2, "fall")
    div = measure.crossings(t, data["v(clkdiv)"], vdd / 2, "fall")
    ref = ref[(ref >= step["step_s"] - 0.5e-9) & (ref < t[-1] - 5e-9)]
    errors = measure.phase_errors(ref, div)
    model = np.asarray(step["model_errors_s"])[:ref.size]
    since = (ref - ref[0]) * 1e6

    # average VTUNE over each reference cycle, which removes the ripple at twice the carrier
    tune = np.array([data["v(vtune)"][(t >= start) & (t < stop)].mean() for start, stop in zip(ref[:-1], ref[1:])])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=80, sharex=True)
    top.plot(since, errors * 1e12, linewidth=1, label="transistors")
    top.plot(since[:model.size], model * 1e12, linewidth=1, linestyle="--", label="model")
    top.axhline(0, color="0.5", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title("Phase step on the whole loop, schematic, tt (bench lock)", fontsize=10)
    top.legend(fontsize=8)
    bottom.plot(since[:-1], tune * 1e3, linewidth=1)
    bottom.set_ylabel("VTUNE, cycle mean (mV)")
    bottom.set_xlabel("time after the step (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, metadata=STAMP)
    plt.close(fig)


def phase_noise(record, output):
    """Free-running phase noise by source against offset, from the oscillator noise record of bench blocks."""
    noise = json.loads(Path(record).read_text())
    offsets = np.asarray(noise["offsets_hz"])
    sources = {name: np.asarray(values) for name, values in noise["sources"].items()}
    total = np.sum(list(sources.values()), axis=0)
    fig, axis = plt.subplots(figsize=(5.5, 4.0), dpi=80)
    for name, values in sorted(sources.items(), key=lambda item: -item[1][0]):
        axis.semilogx(offsets, 10 * np.log10(values), linewidth=1, label=name)
    axis.semilogx(offsets, 10 * np.log10(total), color="k", linewidth=1.5, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz), estimate")
    axis.set_title(f"Free-running oscillator, band {noise['band']}, {noise['f0'] / 1e9:.2f} GHz\n"
                   "estimate from the ISF and .noise (bench blocks)", fontsize=9)
    axis.set_ylim(10 * np.log10(total.min()) - 40, 10 * np.log10(total.max()) + 5)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(output, metadata=STAMP)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", nargs="+", default=[ROOT / f"build/signoff/snorel/spec/blocks/{corner}/corner.json"
                                                          for corner in ("tt", "ss", "ff")])
    parser.add_argument("--lock-raw", default=ROOT / "build/signoff/snorel/spec/lock/tt/lock.raw")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--noise", default=ROOT / "build/signoff/snorel/spec/blocks/ss/oscillator_noise.json")
    arguments = parser.parse_args()

    print("plots: tuning curves", file=sys.stderr)
    tuning_curves(arguments.records, ROOT / "doc/tuning_curves.png")
    print("plots: lock transient", file=sys.stderr)
    lock_transient(arguments.lock_raw, arguments.vdd, ROOT / "doc/lock_transient.png")
    print("plots: phase noise", file=sys.stderr)
    phase_noise(arguments.noise, ROOT / "doc/phase_noise.png")


if __name__ == "__main__":
    main()
