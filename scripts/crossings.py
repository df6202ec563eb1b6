#!/usr/bin/env python3
"""Runs each block's short bench at the crossings of benches/crossings_all.toml through signoff sim."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CONFIG = "benches/crossings_all.toml"
OUT = Path("build/crossings")

TEMPERATURE_CROSSINGS = ["sf_nominal", "sf_cold", "sf_cold_1v98", "sf_hot", "sf_hot_1v62",
                         "fs_nominal", "fs_cold", "fs_cold_1v98", "fs_hot", "fs_hot_1v62", "ff_hot_1v62"]
PASSIVE_CROSSINGS = ["ss_rc_low", "ff_rc_high", "ss_rc_low_cold", "ff_rc_high_hot"]
EVERY_CROSSING = PASSIVE_CROSSINGS + TEMPERATURE_CROSSINGS

# RUN PLAN
# startup takes a 3 ms transient of two whole circuits, so it runs only where the currents are
# lowest (slow and cold) or the reference starts slowest (fast or skewed and hot).
PLAN = [
    ("iref_start", EVERY_CROSSING, ["settle_us", "ifinal"]),
    ("iref_loop", EVERY_CROSSING, ["pm_deg"]),
    ("osc", EVERY_CROSSING, ["freq_khz", "edge_ns", "total_nw"]),
    ("reach", ["ss_rc_low", "ff_rc_high"], ["freq_code0_khz", "freq_code63_khz", "reach_low_pct", "reach_high_pct"]),
    ("startup", ["ss_rc_low_cold", "sf_cold", "fs_cold", "sf_hot", "ff_rc_high_hot", "ff_hot_1v62"],
     ["time_ms", "period_ratio"]),
    ("char", ["sf_nominal", "fs_nominal"], ["freq_khz", "trim_code", "supply_pct_per_v", "temp_dev_pct"]),
]

# char runs its own simulations in parallel, so its corners go one at a time.
SERIAL = {"char"}

# A row with "at" adds its point to the corner: "char sf_nominal temp=27 vdd=1.8: ..."
FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


class CrossingError(Exception):
    pass


# PARSING
def read_fields(fields):
    values = {}
    for field in fields.split(", "):
        pair = PAIR.match(field.strip())
        if not pair:
            return None
        values[pair[1]] = (float(pair[2]), None if pair[3] is None else float(pair[3]))
    return values


def parse_figures(text, bench, corners, names):
    """Figures of bench at each corner from signoff sim's output, and the corners that gave none.

    Returns ({corner: {name: value}}, {corner: reason}). A corner that printed anything but a
    single number for each name goes to the second, with signoff's words where it printed some.
    """
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] != bench:
            continue
        corner = match[2]
        if corner not in corners:
            raise CrossingError(f"{bench}: figures for corner '{corner}', which was not asked for")
        if corner in printed:
            raise CrossingError(f"{bench} {corner}: figures printed twice")
        printed[corner] = match[4]
    figures, failures = {}, {}
    for corner in corners:
        if corner not in printed:
            failures[corner] = "no output"
            continue
        values = read_fields(printed[corner])
        if values is None:
            failures[corner] = printed[corner]
            continue
        missing = [name for name in names if name not in values]
        several = [name for name in names if name in values and values[name][1] is not None]
        if missing:
            failures[corner] = "no figure " + ", ".join(missing)
        elif several:
            failures[corner] = "several values of " + ", ".join(several)
        else:
            figures[corner] = {name: values[name][0] for name in names}
    return figures, failures


def row_verdicts(text):
    """signoff's own lines on the rows, as printed."""
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


# RUNS
def run_bench(bench, corners, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(OUT / bench)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / f"{bench}.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def main(arguments):
    os.environ.setdefault("CHAR_JOBS", "2")
    jobs = os.environ.get("CROSSING_JOBS", "2")
    if not jobs.isdigit() or int(jobs) < 1:
        raise CrossingError(f"CROSSING_JOBS must be a positive count, not '{jobs}'")
    chosen = arguments or [bench for bench, _, _ in PLAN]
    unknown = sorted(set(chosen) - {bench for bench, _, _ in PLAN})
    if unknown:
        raise CrossingError("no such bench in the plan: " + ", ".join(unknown))

    rows, verdicts, failures = [], [], []
    for bench, corners, names in PLAN:
        if bench not in chosen:
            continue
        status, text = run_bench(bench, corners, 1 if bench in SERIAL else int(jobs))
        figures, failed = parse_figures(text, bench, corners, names)
        found = [(bench, corner, name, value) for corner, values in figures.items() for name, value in values.items()]
        with open(ROOT / OUT / f"{bench}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["bench", "corner", "figure", "value"])
            writer.writerows(found)
        rows += found
        failures += [f"{bench} {corner}: {reason}" for corner, reason in failed.items()]
        judged = row_verdicts(text)
        # signoff sim exits with 1 on a missed row as well
        if status != 0 and not failed and not any(", missed" in line for line in judged):
            failures.append(f"{bench}: signoff sim exited with {status}, see {OUT / bench}.log")
        verdicts += judged

    for bench, corner, name, value in rows:
        print(f"{bench:11s} {corner:15s} {name:16s} {value:.6g}")
    print("\n".join(verdicts))
    if failures:
        print("no figure:\n" + "\n".join(failures))
        return 2
    return 1 if any(", missed" in line for line in verdicts) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
