"""Datasheet plots"""

import argparse
import importlib.util
import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from snorel import measure, waveform
from snorel.corner import Corner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import results  # noqa: E402

CORNERS = ("tt", "ss", "ff")
NOISE_CORNER = "ss"
PLOTS = ("tuning", "lock", "noise", "layout")
OUTPUTS = {
    "tuning": "doc/tuning_curves.png",
    "lock": "doc/lock_transient.png",
    "noise": "doc/phase_noise.png",
    "layout": "doc/cap_bank_layout.png",
}
JITTER_SOURCES = ("oscillator", "pump", "r1", "r3", "mash", "reference")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(ValueError):
    pass


def stamp(label):
    return {"Software": f"doc/plots.py, from {label}"}


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


# Run files

def bench_folder(run, bench, corner):
    return Path(run) / "snorel" / "spec" / bench / corner


def netlist_label(run, bench):
    """How the run simulated a bench's blocks, from the cells files of its runs."""
    try:
        extracted = results.extracted_cells(Path(run) / "snorel" / "spec" / bench)
    except results.ResultsError as error:
        raise PlotError(str(error)) from None
    return f"schematic with {', '.join(extracted)} extracted" if extracted else "schematic"


def printed_figures(path):
    """{name: [values]} of the 'name = number' lines that a bench printed into its log."""
    figures = {}
    for line in need(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def jitter_by_source(log, node_sources=()):
    """Jitter of each source and the total in ps, from one log of bench blocks, with the oscillator's bias
    nodes together as jitter_bias_nodes_ps when their names are given."""
    figures = printed_figures(log)
    nodes = [f"jitter_osc_{name}_ps" for name in node_sources]
    names = ["jitter_ps"] + [f"jitter_{name}_ps" for name in JITTER_SOURCES] + nodes
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{log} prints no {', '.join(missing)}")
    values = {name: figures[name][-1] for name in names}
    if nodes:
        values["jitter_bias_nodes_ps"] = float(np.sqrt(sum(values[name] ** 2 for name in nodes)))
    return values


# Plots

def tuning_curves(records, label, netlist, output):
    """Every band's tuning curve at each corner, from the corner records of bench blocks."""
    fig, axes = plt.subplots(1, len(records), figsize=(3.2 * len(records), 3.8), dpi=80, sharey=True, squeeze=False)
    for axis, path in zip(axes[0], records):
        corner = Corner.from_json(need(path))
        for band in corner.bands:
            axis.plot(band.tune_v, np.asarray(band.freq_hz) / 1e9, linewidth=1, color=plt.cm.viridis(band.band / 15))
        axis.axhspan(2.34, 2.46, color="0.9", zorder=0)
        axis.axvline(corner.vmid, color="0.5", linewidth=0.5, linestyle="--")
        axis.set_title(f"{corner.name}, {corner.temp:g} C, {corner.vdd:g} V", fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    title = (f"Oscillator bands 0 to 15, {netlist} (bench blocks, {label}). "
             "Grey: 2.34 to 2.46 GHz, dashed: VCAL")
    fig.suptitle(textwrap.fill(title, width=int(45 * len(records))), fontsize=9)
    fig.tight_layout()
    fig.savefig(output, metadata=stamp(label))
    plt.close(fig)


def lock_transient(raw, vdd, label, netlist, output):
    """Phase error and VTUNE after the phase step, with the model's response and the judged window."""
    data = waveform.read_raw(need(raw))
    step = json.loads(need(Path(raw).with_name("lock_step.json")).read_text())
    missing = [key for key in ("step_s", "cycles", "window_cycles", "level_s", "step_size_s", "model_errors_s")
               if key not in step]
    if missing:
        raise PlotError(f"{Path(raw).with_name('lock_step.json')} lacks {', '.join(missing)}")
    t = data["time"]
    ref = measure.crossings(t, data["v(refclk)"], vdd / 2, "fall")
    div = measure.crossings(t, data["v(clkdiv)"], vdd / 2, "fall")
    ref = ref[ref >= step["step_s"] - 0.5e-9][:step["cycles"]]
    if ref.size < step["cycles"]:
        raise PlotError(f"{raw} holds {ref.size} reference edges after the step, {step['cycles']} expected")
    errors = measure.phase_errors(ref, div)
    model = np.asarray(step["model_errors_s"])[:ref.size]
    since = (ref - ref[0]) * 1e6
    window = since[-step["window_cycles"]], since[-1]
    level, share = step["level_s"] * 1e12, 0.02 * abs(step["step_size_s"]) * 1e12

    # Average VTUNE over each reference cycle, which removes the ripple at twice the carrier
    tune = np.array([data["v(vtune)"][(t >= start) & (t < stop)].mean() for start, stop in zip(ref[:-1], ref[1:])])

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.2, 6.5), dpi=80, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2, 2]})
    top.plot(since, errors * 1e12, linewidth=1, label="transistors")
    top.plot(since[:model.size], model * 1e12, linewidth=1, linestyle="--", label="model")
    top.axhline(0, color="0.5", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    verdict = "settled" if step.get("settled") else "not settled"
    top.set_title(f"Phase step on the whole loop, {netlist}, tt, {verdict} in {step['cycles']} cycles\n"
                  f"bench lock, {label}", fontsize=9)
    top.legend(fontsize=8)

    # Show the approach to the settled level at a scale where 2 % of the step can be seen
    middle.plot(since, errors * 1e12 - level, linewidth=1)
    middle.axhspan(-share, share, color="tab:green", alpha=0.25, label=f"2 % of the step ({share:.1f} ps)")
    for sign in (-1, 1):
        middle.axhline(sign * 20, color="0.5", linewidth=0.8, linestyle=":", label="20 ps" if sign > 0 else None)
    middle.set_ylim(-30, 30)
    middle.set_ylabel("from level (ps)")
    middle.legend(fontsize=8, loc="upper right")

    bottom.plot(since[:-1], tune * 1e3, linewidth=1)
    bottom.set_ylabel("VTUNE, cycle mean (mV)")
    bottom.set_xlabel("time after the step (us)")
    for axis in (top, middle, bottom):
        axis.axvspan(*window, color="tab:orange", alpha=0.2, label="judged window" if axis is top else None)
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, metadata=stamp(label))
    plt.close(fig)


def phase_noise(record, corner, logs, label, netlist, output):
    """Free-running phase noise by source against offset, and the locked loop's jitter by source at each corner."""
    noise = json.loads(need(record).read_text())
    offsets = np.asarray(noise["offsets_hz"])
    sources = {name: np.asarray(values) for name, values in noise["sources"].items()}
    if not sources:
        raise PlotError(f"{record} holds no noise sources")
    total = np.sum(list(sources.values()), axis=0)
    nodes = noise["node_sources"]
    jitters = {corner: jitter_by_source(log, nodes) for corner, log in logs.items()}

    # Draw the bias nodes dashed, apart from the devices
    fig, (left, right) = plt.subplots(1, 2, figsize=(10.0, 4.4), dpi=80, gridspec_kw={"width_ratios": [3, 2]})
    for name, values in sorted(sources.items(), key=lambda item: -item[1][0]):
        left.semilogx(offsets, 10 * np.log10(values), linewidth=1, label=name,
                      linestyle="--" if name in nodes else "-")
    left.semilogx(offsets, 10 * np.log10(total), color="k", linewidth=1.5, label="total")
    left.set_xlabel("offset (Hz)")
    left.set_ylabel("L (dBc/Hz), estimate")
    left.set_title(f"Free-running oscillator at {corner}, band {noise['band']}, {noise['f0'] / 1e9:.2f} GHz\n"
                   f"ISF and .noise, {netlist}", fontsize=9)
    left.set_ylim(10 * np.log10(total.min()) - 40, 10 * np.log10(total.max()) + 5)
    left.grid(alpha=0.3, which="both")
    left.legend(fontsize=7, ncol=2)

    # Group the bars by source, one bar a corner
    names = list(JITTER_SOURCES[:1]) + ["bias nodes"] + list(JITTER_SOURCES[1:]) + ["total"]
    width = 0.8 / max(len(jitters), 1)
    for index, (corner, values) in enumerate(jitters.items()):
        heights = ([values[f"jitter_{JITTER_SOURCES[0]}_ps"], values["jitter_bias_nodes_ps"]]
                   + [values[f"jitter_{name}_ps"] for name in JITTER_SOURCES[1:]] + [values["jitter_ps"]])
        right.bar(np.arange(len(names)) + (index - (len(jitters) - 1) / 2) * width, heights, width, label=corner)
    right.set_xticks(np.arange(len(names)), names, rotation=45, fontsize=8)
    right.set_ylabel("rms jitter, 10 kHz to 100 MHz (ps)")
    right.set_title("Locked loop, MASH on, spread off\nmodel estimate", fontsize=9)
    right.grid(alpha=0.3, axis="y")
    right.legend(fontsize=7)
    fig.suptitle(f"Phase noise and jitter by source (bench blocks, {label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, metadata=stamp(label))
    plt.close(fig)


def layout_picture(gds, output):
    """The drawn bank, as the layout script pictures its GDS."""
    spec = importlib.util.spec_from_file_location("cap_bank", ROOT / "layout" / "cap_bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.save_png(need(gds), Path(output))


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="Regenerate the datasheet's plots from sign-off run folders")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff",
                        help="folder that holds snorel/spec of a sign-off run (build/signoff)")
    parser.add_argument("--label", required=True, help="the run, as the titles name it, e.g. 'CI run 2026-12-22'")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="corners of the tuning curves and jitter bars")
    parser.add_argument("--noise-corner", choices=CORNERS, default=NOISE_CORNER)
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the lock run, for its thresholds")
    parser.add_argument("--gds", default=ROOT / "build/layout/cap_bank.gds")
    parser.add_argument("--out", default=ROOT, help="folder under which doc/*.png are written")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    out = Path(arguments.out)
    (out / "doc").mkdir(parents=True, exist_ok=True)
    try:
        for name in arguments.only:
            output = out / OUTPUTS[name]
            print(f"plots: {name} from {run}", file=sys.stderr)
            if name == "tuning":
                records = [bench_folder(run, "blocks", corner) / "corner.json" for corner in arguments.corners]
                tuning_curves(records, arguments.label, netlist_label(run, "blocks"), output)
            elif name == "lock":
                lock_transient(bench_folder(run, "lock", "tt") / "lock.raw", arguments.vdd, arguments.label,
                               netlist_label(run, "lock"), output)
            elif name == "noise":
                logs = {corner: bench_folder(run, "blocks", corner) / "command.log" for corner in arguments.corners}
                phase_noise(bench_folder(run, "blocks", arguments.noise_corner) / "oscillator_noise.json",
                            arguments.noise_corner, logs,
                            arguments.label, netlist_label(run, "blocks"), output)
            else:
                layout_picture(arguments.gds, output)
            print(f"plots: wrote {output} ({output.stat().st_size // 1024} KiB)", file=sys.stderr)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
