"""Crossing summary"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CROSSINGS = {
    "ss_cold": "ss, -40 C, 1.71 V, res and cap high",
    "ff_hot": "ff, 125 C, 1.71 V, res and cap low",
    "ss_passives_low": "ss, -40 C, 1.71 V, res and cap low",
    "ff_passives_high": "ff, 125 C, 1.71 V, res and cap high",
}

BENCHES = ["blocks", "vco_dac", "detector", "bias", "divider", "pfd", "charge_pump",
           "filter", "outbuf", "force", "settle", "bank"]

# Benches whose rows signoff judges at the crossing; the others are held to their own expectations
ROW_BENCHES = {"blocks", "divider", "bank"}

# Figures printed in the table for each bench
SHOWN = {
    "blocks": ["fmin_ghz", "fmax_ghz", "overlap_steps", "swing_v", "bw_mhz", "pm_deg", "jitter_ps", "lock_us",
               "stress_v"],
    "divider": ["errors"],
    "bank": ["lsb_ff", "dnl_lsb", "q"],
}


@dataclass
class Expect:
    """One expectation of a bench without rows: every value of the matching figures lies in [low, high]."""
    pattern: str
    low: float
    high: float
    reason: str


# Differences of two printed figures, for sign checks: name -> (minuend, subtrahend)
DERIVED = {
    "pfd": {
        "lead_up_minus_dn_ps": ("up_ps_lead1000", "dn_ps_lead1000"),
        "lag_dn_minus_up_ps": ("dn_ps_lag1000", "up_ps_lag1000"),
    },
}

EXPECT = {
    "vco_dac": [
        Expect(r"dac_dnl_min_lsb", -1.0, math.inf, "monotonic DAC"),
        Expect(r"dac_full_ma", 4.6, math.inf, "full scale above the 4.6 mA trip of the lowest band at ss"),
    ],
    "detector": [
        Expect(r"trip_2g[246]_v", 0.40, 0.80,
               "a trip inside the search range; the reference is fitted on the tank, so row swing judges the trip"),
    ],
    "bias": [
        Expect(r"idac_ua", 1.0, math.inf, "bias started"),
        Expect(r"icp_ua", 1.0, math.inf, "bias started"),
        Expect(r"vcal_fraction", 0.4, 0.6, "calibration voltage near mid-window"),
    ],
    "pfd": [
        Expect(r"reset_ps", 150.0, 300.0, "reset delay of the plan"),
        Expect(r"lead_up_minus_dn_ps", 500.0, math.inf, "UP widens with a leading reference"),
        Expect(r"lag_dn_minus_up_ps", 500.0, math.inf, "DN widens with a lagging reference"),
    ],
    "charge_pump": [
        Expect(r"mismatch_pct_code\d_.*", -2.0, 2.0, "up/down mismatch of the plan over the window"),
    ],
    "filter": [
        Expect(r"force_settle_us", 0.0, 18.0, "filter at VCAL before the first band count"),
    ],
    "outbuf": [
        Expect(r"ckoutb?_low_v_2g4", -math.inf, 0.171, "output reaches the low rail (10 % of 1.71 V)"),
        Expect(r"ckoutb?_high_v_2g4", 1.539, math.inf, "output reaches the high rail (90 % of 1.71 V)"),
        Expect(r"ckoutb?_duty_pct_2g4", 45.0, 55.0, "duty cycle for both edges of the half-rate link"),
    ],
    "force": [
        Expect(r"vtune_dev_mv", -16.0, 16.0, "VTUNE held within one count (2.3 MHz at 140 MHz/V)"),
    ],
    "settle": [
        Expect(r"freq_error_ppm", -100.0, 100.0, "lock to 100 ppm"),
    ],
}

FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
TIME = re.compile(r"^cpu_s (?P<user>\d+(\.\d+)?) (?P<system>\d+(\.\d+)?)$")
STATUS = re.compile(r"^status (?P<code>\d+)$")


@dataclass
class Run:
    bench: str
    crossing: str
    cpu_s: float = math.nan
    status: int = -1
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def read_time(path):
    """CPU seconds and exit status of one run, from its .time file."""
    if not path.is_file():
        raise ValueError(f"{path} is missing, so the run did not finish")
    cpu = status = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        if match := TIME.match(line):
            cpu = float(match["user"]) + float(match["system"])
        elif match := STATUS.match(line):
            status = int(match["code"])
        else:
            raise ValueError(f"{path}: unreadable line {line!r}")
    if cpu is None or status is None:
        raise ValueError(f"{path} lacks its CPU time or its status")
    return cpu, status


def read_figures(folder):
    """Figures printed as name = number in the logs of one run's folder, each name with all its values."""
    logs = sorted(folder.glob("*.log")) if folder.is_dir() else []
    if not logs:
        raise ValueError(f"{folder} holds no log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match["value"])
            except ValueError:
                raise ValueError(f"{log}: figure {match['name']} is not a number: {match['value']!r}") from None
            figures.setdefault(match["name"], []).append(value)
    if not figures:
        raise ValueError(f"{folder} holds no figures")
    return figures


def read_rows(path):
    """Rows that signoff sim judged, from its printed lines: (row, verdict and worst value)."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        if match := ROW.match(line.strip()):
            rows.append((match["name"], match["status"].strip(), match["text"].strip()))
    return rows


def row_passed(status):
    """Whether signoff's verdict on a row is a pass; anything but a met row fails, except a stretch row,
    which gates nothing."""
    word = status.strip().lower()
    return word.startswith("met") or "(stretch)" in word


def derive(bench, figures):
    """Add the differences that the sign checks of a bench read."""
    for name, (first, second) in DERIVED.get(bench, {}).items():
        if first in figures and second in figures:
            figures[name] = [a - b for a, b in zip(figures[first], figures[second])]
    return figures


def judge(bench, figures):
    """Failures of a bench's own expectations; a figure that is absent or not finite fails."""
    failures = []
    for expect in EXPECT.get(bench, []):
        pattern = re.compile(expect.pattern + "$")
        values = [(name, value) for name, listed in figures.items() if pattern.match(name) for value in listed]
        if not values:
            failures.append(f"no figure {expect.pattern}")
            continue
        for name, value in values:
            if not math.isfinite(value) or not expect.low <= value <= expect.high:
                failures.append(f"{name} = {value:g} outside {expect.low:g} to {expect.high:g} ({expect.reason})")
    return failures


def read_run(folder, bench, crossing):
    """One run's CPU time, figures and verdict."""
    run = Run(bench, crossing)
    stem = folder / f"{bench}.{crossing}"
    try:
        run.cpu_s, run.status = read_time(stem.with_name(stem.name + ".time"))
    except ValueError as error:
        run.failures.append(str(error))
        return run
    try:
        run.figures = derive(bench, read_figures(stem / "spec" / bench / crossing))
    except ValueError as error:
        run.failures.append(str(error))
    if bench in ROW_BENCHES:
        try:
            run.rows = read_rows(stem.with_name(stem.name + ".log"))
            if not run.rows:
                run.failures.append("no row was judged")
            for name, status, text in run.rows:
                if not row_passed(status):
                    run.failures.append(f"row {name}, {status}: {text}")
        except ValueError as error:
            run.failures.append(str(error))
    elif bench in EXPECT:
        if run.figures:
            run.failures.extend(judge(bench, run.figures))
    else:
        run.failures.append(f"bench {bench} has neither rows nor expectations")
    if run.status != 0:
        run.failures.append(f"signoff sim ended with status {run.status}")
    return run


def span(values):
    """Least to greatest of a figure's values, as text."""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def shown(run):
    """Short text of the figures that the table gives for a run."""
    parts = []
    if run.bench in SHOWN:
        for name in SHOWN[run.bench]:
            if name in run.figures:
                parts.append(f"{name} {span(run.figures[name])}")
        return ", ".join(parts)
    for expect in EXPECT.get(run.bench, []):
        pattern = re.compile(expect.pattern + "$")
        values = [value for name, listed in run.figures.items() if pattern.match(name) for value in listed]
        if values:
            parts.append(f"{expect.pattern.replace(chr(92) + 'd', 'N')} {span(values)}")
    return ", ".join(parts)


def table(runs):
    """The summary as a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing", "     - Verdict",
             "     - CPU s", "     - Figures", "     - Failures"]
    for run in runs:
        cpu = "not run" if math.isnan(run.cpu_s) else f"{run.cpu_s:.0f}"
        lines += [f"   * - {run.bench}", f"     - {run.crossing}", f"     - {'pass' if run.passed else 'FAIL'}",
                  f"     - {cpu}", f"     - {shown(run) or '-'}", f"     - {'; '.join(run.failures) or '-'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS))
    args = parser.parse_args(argv)

    runs = []
    for bench in args.benches:
        for crossing in args.crossings:
            run = read_run(args.folder, bench, crossing)
            print(f"crossings: {bench} at {crossing}: {'pass' if run.passed else 'FAIL'}", flush=True)
            runs.append(run)
    args.out.write_text(table(runs))
    total = sum(run.cpu_s for run in runs if not math.isnan(run.cpu_s))
    failed = sum(not run.passed for run in runs)
    print(f"crossings: {len(runs)} runs, {failed} failed, {total / 60:.1f} CPU minutes; summary in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
