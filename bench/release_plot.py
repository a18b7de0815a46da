"""Power-down release plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from snorel.waveform import read_raw  # noqa: E402

DAC = "i(@m.xv.xdac.xmd.msky130_fd_pr__nfet_01v8[id])"
OUTPUT = "i(@m.xlout.msky130_fd_pr__nfet_01v8[id])"


def swing(time, node, supply, window):
    """(window ends, peak of supply less node in each window), the tank's single-ended swing."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    if time.shape != node.shape or time.size < 2:
        raise ValueError("time and node must be two vectors of the same length")
    if window <= 0:
        raise ValueError(f"window {window} s")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time must not run backwards")
    edges = np.arange(time[0], time[-1], window)[1:]
    ends, peaks = [], []
    start = time[0]
    for stop in edges:
        inside = (time >= start) & (time <= stop)
        if inside.any():
            ends.append(stop)
            peaks.append(supply - node[inside].min())
        start = stop
    return np.array(ends), np.array(peaks)


def first_reach(time, values, level):
    """First time at which values reaches level."""
    values = np.asarray(values, dtype=float)
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        raise ValueError(f"never reaches {level:g}")
    return float(np.asarray(time)[above[0]])


def last_outside(time, values, final, fraction):
    """Last time at which values lies more than fraction of final away from final, or the first time."""
    values = np.asarray(values, dtype=float)
    if final == 0:
        raise ValueError("a final value of zero has no relative band")
    outside = np.nonzero(np.abs(values - final) > fraction * abs(final))[0]
    return float(np.asarray(time)[outside[-1] if outside.size else 0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", type=Path)
    parser.add_argument("--release", type=float, default=0.5e-6)
    parser.add_argument("--out", type=Path, default=Path("doc/powerdown_release.png"))
    args = parser.parse_args()

    # Read the run
    print(f"release plot: reading {args.raw}", flush=True)
    data = read_raw(args.raw)
    missing = [name for name in ("time", "v(tp)", "v(vcal)", DAC, OUTPUT) if name not in data]
    if missing:
        raise SystemExit(f"{args.raw} lacks {', '.join(missing)}")
    time = data["time"]
    supply = float(data["v(tp)"][0])

    # Find the swing and the settling times
    ends, peaks = swing(time, data["v(tp)"], supply, 20e-9)
    final = peaks[-25:].mean()
    swing_us = (first_reach(ends, peaks, 0.9 * final) - args.release) * 1e6
    vcal = data["v(vcal)"]
    vcal_us = (last_outside(time, vcal, vcal[-1], 0.01) - args.release) * 1e6
    print(f"release plot: swing {final:.4f} V, 90 % at {swing_us:.2f} us, VCAL {vcal[-1]:.4f} V within 1 % "
          f"from {vcal_us:.2f} us", flush=True)

    # Plot the three panels
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time * 1e6, vcal)
    axes[0].set_ylabel("VCAL (V)")
    axes[1].plot(time * 1e6, data[DAC] * 1e6, label="tail DAC reference")
    axes[1].plot(time * 1e6, data[OUTPUT] * 20e6, label="output buffer bias x 20")
    axes[1].set_ylabel("current (uA)")
    axes[1].legend(loc="lower right")
    axes[2].plot(ends * 1e6, peaks)
    axes[2].axhline(0.9 * final, linestyle=":")
    axes[2].set_ylabel("swing (V)")
    axes[2].set_xlabel("time (us), PD falls at 0.5 us")
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"release plot: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
