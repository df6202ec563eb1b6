import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from icarus_bench import FIGURES, BenchError, compile_bench, parse_figures, simulate

SOURCES = ["model/ft_trim_fit.sv", "model/ft_osc_model.sv", "rtl/ft_trim_search.sv", "tb/ft_trim_search_tb.sv"]
TOP = "ft_trim_search_tb"
CURVE = Path("doc/data/trim_curve.csv")
CURVE_COLUMNS = ["corner", "code", "vdd", "temp", "period_us"]

TARGET_PERIOD_US = 125.0
CURVE_VDD = 1.8
CURVE_TEMP = 27.0

# A far offset leaves the nearest end code 10 % away from the target period, which the model's fit
# error (under 2 % at the listed codes) and the supply and temperature slopes cannot close.
FAR_MARGIN = 0.10

# One run at 32 MHz takes about 7 s; this only guards against a hung simulator.
TIMEOUT_S = 300


@dataclass(frozen=True)
class Run:
    corner: str
    mismatch: object          # period offset in %, or "code0" / "code63" for a target out of reach
    vdd: float
    temp: float
    ref_mhz: float
    track_steps: int
    periods: int = 4
    settle: int = 8
    stopped: bool = False

    def label(self):
        offset = self.mismatch if isinstance(self.mismatch, str) else f"{self.mismatch:+.1f} %"
        text = (f"{self.corner} {offset}, {self.vdd:.2f} V, {self.temp:g} C, {self.ref_mhz:g} MHz, "
                f"tracking from +-{self.track_steps}")
        if (self.periods, self.settle) != (4, 8):
            text += f", PERIODS {self.periods}, SETTLE {self.settle}"
        return text + (", stopped oscillator" if self.stopped else "")


# MATRIX
# Mismatch offsets of +-1.8 % are three sigma of the 0.6 % period mismatch. Each corner sees every
# reference clock, both far offsets and two supply and temperature extremes.
MATRIX = [
    Run("tt", 0.0, 1.8, 27, 4, 3),
    Run("tt", 0.0, 1.8, 27, 32, 2),
    Run("tt", -1.8, 1.8, 27, 1, 4),
    Run("tt", -1.8, 1.8, 27, 13, 3),
    Run("tt", 1.8, 1.8, 27, 1, 2),
    Run("tt", 1.8, 1.8, 27, 13, 5),
    Run("tt", "code0", 1.8, 27, 4, 3),
    Run("tt", "code63", 1.8, 27, 1, 3),
    Run("tt", 0.0, 1.62, 0, 4, 4),
    Run("tt", 0.0, 1.98, 70, 13, 3),

    Run("ss_cold", 0.0, 1.8, 27, 1, 3),
    Run("ss_cold", 0.0, 1.8, 27, 32, 4),
    Run("ss_cold", -1.8, 1.8, 27, 4, 2),
    Run("ss_cold", -1.8, 1.8, 27, 13, 5),
    Run("ss_cold", 1.8, 1.8, 27, 4, 3),
    Run("ss_cold", 1.8, 1.8, 27, 13, 2),
    Run("ss_cold", "code0", 1.8, 27, 1, 4),
    Run("ss_cold", "code63", 1.8, 27, 13, 3),
    Run("ss_cold", 1.8, 1.98, 70, 1, 3),
    Run("ss_cold", -1.8, 1.62, 0, 4, 4),

    Run("ff_hot", 0.0, 1.8, 27, 13, 3),
    Run("ff_hot", 0.0, 1.8, 27, 32, 5),
    Run("ff_hot", -1.8, 1.8, 27, 1, 3),
    Run("ff_hot", -1.8, 1.8, 27, 4, 2),
    Run("ff_hot", 1.8, 1.8, 27, 1, 4),
    Run("ff_hot", 1.8, 1.8, 27, 13, 3),
    Run("ff_hot", "code0", 1.8, 27, 13, 2),
    Run("ff_hot", "code63", 1.8, 27, 4, 3),
    Run("ff_hot", -1.8, 1.62, 70, 4, 3),
    Run("ff_hot", 1.8, 1.98, 0, 1, 2),

    Run("tt", 0.0, 1.8, 27, 1, 3, stopped=True),
    Run("tt", 1.8, 1.8, 27, 4, 3, periods=16, settle=4),
    Run("ss_cold", -1.8, 1.62, 70, 13, 2, periods=16, settle=4),
]

QUICK = [
    Run("tt", 1.8, 1.8, 27, 4, 3),
    Run("ff_hot", "code63", 1.62, 70, 1, 2),
]


# CHARACTERISATION
# The curve holds transistor periods at 1.8 V and 27 C alone, so the supply and temperature slopes
# stay the model's own.
def read_curve(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != CURVE_COLUMNS:
        raise BenchError(f"{path}: header is not {','.join(CURVE_COLUMNS)}")

    curve = {}
    for row in rows[1:]:
        try:
            if len(row) != len(CURVE_COLUMNS):
                raise ValueError
            corner, code, vdd, temp, period = row[0], int(row[1]), float(row[2]), float(row[3]), float(row[4])
        except ValueError:
            raise BenchError(f"{path}: garbled row {','.join(row)!r}") from None
        if not 0 <= code <= 63 or not period > 0 or (vdd, temp) != (CURVE_VDD, CURVE_TEMP):
            raise BenchError(f"{path}: row {','.join(row)!r} is not a period at 1.8 V and 27 C")
        if code in curve.setdefault(corner, {}):
            raise BenchError(f"{path}: code {code} listed twice at {corner}")
        curve[corner][code] = period
    return curve


def corner_periods(curve, corner):
    periods = curve.get(corner)
    if not periods or len(periods) < 2:
        raise BenchError(f"no transistor periods for corner {corner}")
    return periods


def period_scale(curve, corner, mismatch):
    """The factor on every period: a mismatch offset, or a far offset that puts the target out of reach."""
    periods = corner_periods(curve, corner)
    if mismatch == "code0":
        return (1.0 - FAR_MARGIN) * TARGET_PERIOD_US / periods[min(periods)]
    if mismatch == "code63":
        return (1.0 + FAR_MARGIN) * TARGET_PERIOD_US / periods[max(periods)]
    return 1.0 + mismatch / 100.0


def characterisation(curve, corner, scale):
    """The model's plusargs: the two listed codes whose periods straddle 125 us, times the scale."""
    periods = corner_periods(curve, corner)
    codes = sorted(periods)
    for low, high in zip(codes, codes[1:]):
        if periods[low] >= TARGET_PERIOD_US > periods[high]:
            return {"code_low": low, "period_low_us": periods[low] * scale,
                    "code_high": high, "period_high_us": periods[high] * scale}
    raise BenchError(f"the periods at {corner} do not straddle {TARGET_PERIOD_US} us")


def plusargs(curve, run, seed):
    values = characterisation(curve, run.corner, period_scale(curve, run.corner, run.mismatch))
    values |= {"vdd": run.vdd, "temp": run.temp, "ref_mhz": run.ref_mhz, "track_steps": run.track_steps,
               "seed": seed, "reach": run.mismatch if isinstance(run.mismatch, str) else "inside"}
    arguments = [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"
                 for name, value in values.items()]
    return arguments + (["+stopped"] if run.stopped else [])


# BENCH OUTPUT
HEADER = re.compile(r"ref_clk ([0-9.]+) MHz \(period [0-9.]+ ns\), PERIODS (\d+), SETTLE (\d+), target (\d+),")
SUMMARY = re.compile(r"searches (\d+) full, (\d+) tracking; ties (\d+);")


def read_run(text, run):
    figures = parse_figures(text)
    headers = [match for line in text.splitlines() if (match := HEADER.match(line))]
    summaries = [match for line in text.splitlines() if (match := SUMMARY.match(line))]
    if len(headers) != 1 or len(summaries) != 1:
        raise BenchError("bench output lacks its settings or its search summary")
    ref_mhz, periods, settle = float(headers[0][1]), int(headers[0][2]), int(headers[0][3])
    if abs(ref_mhz / run.ref_mhz - 1.0) > 1e-4 or (periods, settle) != (run.periods, run.settle):
        raise BenchError(f"bench ran at {ref_mhz} MHz, PERIODS {periods}, SETTLE {settle}, not as asked")
    figures |= {"full": int(summaries[0][1]), "tracking": int(summaries[0][2]), "ties": int(summaries[0][3]),
                "ref_mhz": ref_mhz, "target": int(headers[0][4])}
    figures["misses"] = [line for line in text.splitlines() if line.startswith("miss at")]
    return figures


# RUNNER
def run(root, out_dir, matrix=MATRIX, jobs=1, timeout_s=TIMEOUT_S):
    root, out_dir = Path(root), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    curve = read_curve(root / CURVE)

    programs = {}
    for periods, settle in sorted({(entry.periods, entry.settle) for entry in matrix}):
        name = f"{TOP}_p{periods}_s{settle}"
        programs[periods, settle] = compile_bench(root, SOURCES, TOP, out_dir.resolve() / f"{name}.vvp",
                                                  out_dir / f"{name}_compile.log", timeout_s,
                                                  {"PERIODS": periods, "SETTLE": settle})

    def one(index):
        entry = matrix[index]
        text = simulate(programs[entry.periods, entry.settle], root, out_dir / f"run_{index:02d}.log", timeout_s,
                        plusargs(curve, entry, 1000 + index))
        return read_run(text, entry)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(matrix))))


def report(matrix, results):
    for index, (entry, result) in enumerate(zip(matrix, results)):
        print(f"run {index:02d} {entry.label()}: target {result['target']}, {result['full']} full and "
              f"{result['tracking']} tracking searches, failures {result['failures']}, checks {result['checks']}, "
              f"ties {result['ties']}, unknown outputs {result['unknown_outputs']}")
        for line in result["misses"]:
            print(f"  {line}")
    searches = sum(result["full"] + result["tracking"] for result in results)
    print(f"{len(results)} runs, {searches} searches, {sum(result['ties'] for result in results)} ties")
    for name in FIGURES:
        print(f"{name} = {sum(result[name] for result in results)}")


def main():
    parser = argparse.ArgumentParser(description="Trim search bench in Icarus over its matrix of runs.")
    parser.add_argument("--quick", action="store_true", help="the short matrix of the tests")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args()

    out_dir = os.environ.get("SIGNOFF_DIR")
    if not out_dir:
        raise BenchError("SIGNOFF_DIR is not set")
    matrix = QUICK if options.quick else MATRIX
    report(matrix, run(Path.cwd(), out_dir, matrix, options.jobs))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"search_tb: {error}", file=sys.stderr)
        sys.exit(1)
