"""CI time table"""

import re
import sys
from pathlib import Path

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
LINE = re.compile(rf"^(cpu_total_s|cpu_s|cpu_minutes|wall_s|Total elapsed time \(seconds\))\s*=\s*{NUMBER}\s*$")


def printed(log):
    """The CPU and elapsed seconds that a run's log prints, the last of each name."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    cpu = values.get("cpu_total_s", values.get("cpu_s"))
    if cpu is None and "cpu_minutes" in values:
        cpu = 60.0 * values["cpu_minutes"]
    return cpu, values.get("Total elapsed time (seconds)")


def run_time(folder):
    """(CPU seconds or None, wall seconds, source) of one bench run's folder."""
    for name in ("command.log", "run.log"):
        log = folder / name
        started = folder / (name + ".cmd")
        if log.is_file() and started.is_file():
            wall = log.stat().st_mtime - started.stat().st_mtime
            cpu, elapsed = printed(log)
            if cpu is not None:
                return cpu, wall, "printed"
            if elapsed is not None:
                return elapsed, wall, "deck elapsed"
            return None, wall, "not printed"
    return None, None, "no log"


def bench_rows(spec):
    """One row a bench under a spec folder: runs, CPU, longest run, and the CPU's sources."""
    rows = []
    if not spec.is_dir():
        return rows
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        times = [run_time(run) for run in sorted(path for path in bench.iterdir() if path.is_dir())]
        cpus = [cpu for cpu, _, _ in times if cpu is not None]
        walls = [wall for _, wall, _ in times if wall is not None]
        sources = sorted({source for _, _, source in times})
        missing = len(times) - len(cpus)
        rows.append((bench.name, len(times), sum(cpus), max(walls, default=0.0), ", ".join(sources), missing))
    return rows


def phases(path):
    """(name, wall, CPU) of each timed step that .ci/run wrote."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3:
            raise SystemExit(f"times: {path}:{number} is not 'name, wall, CPU': {line!r}")
        rows.append((fields[0], float(fields[1]), float(fields[2])))
    return rows


def table(phase_file, signoff):
    lines = ["ci: time table, wall and CPU seconds",
             "", f"{'step':40s} {'wall_s':>8s} {'cpu_s':>8s}"]
    for name, wall, cpu in phases(phase_file):
        lines.append(f"{name:40s} {wall:8.0f} {cpu:8.0f}")
    total_wall = sum(wall for _, wall, _ in phases(phase_file))
    total_cpu = sum(cpu for _, _, cpu in phases(phase_file))
    lines.append(f"{'whole run':40s} {total_wall:8.0f} {total_cpu:8.0f}  "
                 f"({total_wall / 60:.1f} min, {total_cpu / 60:.1f} CPU-min)")
    for config in sorted(path for path in signoff.iterdir() if path.is_dir()):
        groups = [("spec", config / "spec")]
        faults = config / "faults"
        if faults.is_dir():
            groups += [(f"fault {fault.name}", fault / "run" / "spec")
                       for fault in sorted(path for path in faults.iterdir() if path.is_dir())]
        for label, spec in groups:
            rows = bench_rows(spec)
            if not rows:
                continue
            lines += ["", f"{config.name}, {label}",
                      f"  {'bench':16s} {'runs':>4s} {'cpu_s':>8s} {'longest_s':>9s}  source of the CPU"]
            for bench, runs, cpu, wall, sources, missing in rows:
                note = f"{sources}; {missing} of {runs} runs without a figure" if missing else sources
                lines.append(f"  {bench:16s} {runs:4d} {cpu:8.0f} {wall:9.0f}  {note}")
    lines += ["", "Wall time of a run runs from its command line's file to its log's last write. A deck's CPU is "
              "ngspice's elapsed time, which bounds it from above for a one-thread run."]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: times.py PHASES.tsv SIGNOFF_FOLDER")
    print(table(Path(sys.argv[1]), Path(sys.argv[2])))
