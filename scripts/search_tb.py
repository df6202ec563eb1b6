import argparse
import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from char import ratio
from icarus_bench import FIGURES, BenchError, compile_bench, parse_figures, simulate

SOURCES = ["model/ft_trim_fit.sv", "model/ft_osc_model.sv", "rtl/ft_trim_search.sv", "tb/ft_trim_search_tb.sv"]
TOP = "ft_trim_search_tb"
CURVE = Path("doc/data/trim_curve.csv")
CURVE_COLUMNS = ["corner", "code", "vdd", "temp", "period_us"]

# The curve holds the 8 kHz macro's periods. foyertimer_32k runs on them times 30.5176 / 125
# until char has run on the variant's own extraction.
CURVE_PERIOD_US = 125.0
CURVE_VDD = 1.8
CURVE_TEMP = 27.0
SETTLE_US = 1000.0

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
    target_khz: float = 8.0
    settle_us: float = SETTLE_US
    point: float = None       # the code at which the target lies at 1.8 V and 27 C, with no offset
    held_code: int = None     # the model's code before the first search, in place of the reset code
    step: tuple = None        # (time constant in us, share) in place of the model's own step response
    stopped: bool = False

    @property
    def target_us(self):
        return 1e3 / self.target_khz

    def label(self):
        offset = self.mismatch if isinstance(self.mismatch, str) else f"{self.mismatch:+.1f} %"
        if self.point is not None:
            offset = f"point at code {self.point:g}"
        text = (f"{self.target_khz:g} kHz, {self.corner} {offset}, {self.vdd:.2f} V, {self.temp:g} C, "
                f"{self.ref_mhz:g} MHz, PERIODS {self.periods}, tracking from +-{self.track_steps}")
        if self.settle_us != SETTLE_US:
            text += f", settle {self.settle_us:g} us"
        if self.held_code is not None:
            text += f", from code {self.held_code}"
        if self.step is not None:
            text += f", step response {self.step[0]:g} us, share {self.step[1]:+g}"
        return text + (", stopped oscillator" if self.stopped else "")


# MATRIX
# Mismatch offsets of +-1.8 % are three sigma of the 0.6 % period mismatch. Each corner sees every
# reference clock, both far offsets and two supply and temperature extremes, at either target.
KHZ_32 = 32.768
VARIANT = {"periods": 16, "target_khz": KHZ_32}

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
    Run("tt", 1.8, 1.8, 27, 4, 3, periods=16),
    Run("ss_cold", -1.8, 1.62, 70, 13, 2, periods=16),

    # 32.768 KHZ
    Run("tt", 0.0, 1.8, 27, 4, 3, **VARIANT),
    Run("tt", -1.8, 1.8, 27, 32, 2, **VARIANT),
    Run("tt", 1.8, 1.62, 0, 1, 4, **VARIANT),
    Run("tt", "code63", 1.8, 27, 13, 3, **VARIANT),
    Run("ss_cold", 0.0, 1.8, 27, 4, 2, **VARIANT),
    Run("ss_cold", 1.8, 1.8, 27, 13, 3, **VARIANT),
    Run("ss_cold", -1.8, 1.98, 70, 32, 4, **VARIANT),
    Run("ss_cold", "code0", 1.8, 27, 1, 3, **VARIANT),
    Run("ff_hot", 0.0, 1.8, 27, 4, 3, **VARIANT),
    Run("ff_hot", -1.8, 1.8, 27, 1, 5, **VARIANT),
    Run("ff_hot", 1.8, 1.62, 70, 13, 2, **VARIANT),
    Run("ff_hot", "code63", 1.98, 0, 32, 3, **VARIANT),

    # FROM CODE 0
    # A part that sat at code 0 and is searched from there, with its target at code 29.5 or 32.7.
    # The model's step response overshoots as the transistors do, and the design review's lag of
    # 180 us behind the step is run as well.
    Run("tt", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, **VARIANT),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, step=(180.0, 1.0), **VARIANT),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=32.7, held_code=0, **VARIANT),
    Run("ss_cold", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, step=(180.0, 1.0), **VARIANT),
    Run("ff_hot", 0.0, 1.8, 27, 4, 3, point=32.7, held_code=0, **VARIANT),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, step=(180.0, 1.0)),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=32.7, held_code=0),
]

QUICK = [
    Run("tt", 1.8, 1.8, 27, 4, 3),
    Run("ff_hot", "code63", 1.62, 70, 1, 2, **VARIANT),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=32.7, held_code=0, **VARIANT),
    Run("tt", 0.0, 1.8, 27, 4, 3, point=29.5, held_code=0, step=(180.0, 1.0), **VARIANT),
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


def fit_pair(curve, run):
    """The two listed codes that the model is characterised at: those around run.point, or else
    those whose periods, scaled to the target, straddle it."""
    periods = corner_periods(curve, run.corner)
    codes = sorted(periods)
    pairs = list(zip(codes, codes[1:]))
    if run.point is not None:
        found = [(low, high) for low, high in pairs if low <= run.point <= high]
        if run.mismatch != 0.0 or not found:
            raise BenchError(f"a point at code {run.point} needs no offset and listed codes around it")
        return found[0]
    variant = run.target_us / CURVE_PERIOD_US
    for low, high in pairs:
        if periods[low] * variant >= run.target_us > periods[high] * variant:
            return low, high
    raise BenchError(f"the periods at {run.corner} do not straddle {CURVE_PERIOD_US:g} us")


def period_scale(curve, run):
    """The factor on every listed period: the target's against 8 kHz, times a mismatch offset, a far
    offset that puts the target out of reach, or the factor that puts the target at run.point."""
    periods = corner_periods(curve, run.corner)
    if run.point is not None:
        low, high = fit_pair(curve, run)
        k = (periods[low] - periods[high]) / (1 / ratio(low) - 1 / ratio(high))
        t0 = periods[low] - k / ratio(low)
        return run.target_us / (t0 + k / ratio(run.point))
    if run.mismatch == "code0":
        return (1.0 - FAR_MARGIN) * run.target_us / periods[min(periods)]
    if run.mismatch == "code63":
        return (1.0 + FAR_MARGIN) * run.target_us / periods[max(periods)]
    return run.target_us / CURVE_PERIOD_US * (1.0 + run.mismatch / 100.0)


def characterisation(curve, run):
    """The model's plusargs: the periods at the fit pair's codes, scaled."""
    periods = corner_periods(curve, run.corner)
    low, high = fit_pair(curve, run)
    scale = period_scale(curve, run)
    return {"code_low": low, "period_low_us": periods[low] * scale,
            "code_high": high, "period_high_us": periods[high] * scale}


def settle_cycles(run):
    """The settle input, as the bench works it out from the clock it really runs."""
    period_ns = 2 * int(500e3 / run.ref_mhz + 0.5) / 1e3
    return math.ceil(run.settle_us * 1e3 / period_ns)


def plusargs(curve, run, seed):
    values = characterisation(curve, run)
    values |= {"target_us": run.target_us, "vdd": run.vdd, "temp": run.temp, "ref_mhz": run.ref_mhz,
               "track_steps": run.track_steps, "settle_us": run.settle_us, "seed": seed,
               "reach": run.mismatch if isinstance(run.mismatch, str) else "inside"}
    if run.held_code is not None:
        values["held_code"] = run.held_code
    if run.step is not None:
        values |= {"step_tau_us": float(run.step[0]), "step_share": float(run.step[1])}
    arguments = [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"
                 for name, value in values.items()]
    return arguments + (["+stopped"] if run.stopped else [])


# BENCH OUTPUT
HEADER = re.compile(r"ref_clk ([0-9.]+) MHz \(period [0-9.]+ ns\), PERIODS (\d+), settle (\d+), target (\d+),")
MODEL = re.compile(r"model: target ([0-9.]+) us, step time constant ([0-9.]+) us, share (-?[0-9.]+);")
SUMMARY = re.compile(r"searches (\d+) full, (\d+) tracking; ties (\d+);")
WORST = re.compile(r"measurements (\d+); worst count ([0-9.]+) % off its settled value beyond a count; "
                   r"worst result ([0-9.]+) % off the target$")


def only_match(text, pattern, what):
    found = [match for line in text.splitlines() if (match := pattern.match(line))]
    if len(found) != 1:
        raise BenchError(f"bench output lacks its {what}")
    return found[0]


def read_run(text, run):
    figures = parse_figures(text)
    header = only_match(text, HEADER, "settings")
    model = only_match(text, MODEL, "model settings")
    summary = only_match(text, SUMMARY, "search summary")
    worst = only_match(text, WORST, "worst counts")
    ref_mhz, periods, settle = float(header[1]), int(header[2]), int(header[3])
    if abs(ref_mhz / run.ref_mhz - 1.0) > 1e-4 or (periods, settle) != (run.periods, settle_cycles(run)):
        raise BenchError(f"bench ran at {ref_mhz} MHz, PERIODS {periods}, settle {settle}, not as asked")
    if abs(float(model[1]) / run.target_us - 1.0) > 1e-5:
        raise BenchError(f"the model's target is {model[1]} us, not {run.target_us:.4f} us")
    if run.step is not None and (abs(float(model[2]) - run.step[0]) > 0.05 or abs(float(model[3]) - run.step[1]) > 0.005):
        raise BenchError(f"the model's step response is {model[2]} us and {model[3]}, not as asked")
    figures |= {"full": int(summary[1]), "tracking": int(summary[2]), "ties": int(summary[3]),
                "ref_mhz": ref_mhz, "target": int(header[4]), "measurements": int(worst[1]),
                "count_pct": float(worst[2]), "result_pct": float(worst[3])}
    figures["misses"] = [line for line in text.splitlines() if line.startswith("miss at")]
    return figures


# RUNNER
def run(root, out_dir, matrix=MATRIX, jobs=1, timeout_s=TIMEOUT_S):
    root, out_dir = Path(root), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    curve = read_curve(root / CURVE)

    programs = {}
    for periods in sorted({entry.periods for entry in matrix}):
        name = f"{TOP}_p{periods}"
        programs[periods] = compile_bench(root, SOURCES, TOP, out_dir.resolve() / f"{name}.vvp",
                                          out_dir / f"{name}_compile.log", timeout_s, {"PERIODS": periods})

    def one(index):
        entry = matrix[index]
        text = simulate(programs[entry.periods], root, out_dir / f"run_{index:02d}.log", timeout_s,
                        plusargs(curve, entry, 1000 + index))
        return read_run(text, entry)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(matrix))))


def report(matrix, results):
    for index, (entry, result) in enumerate(zip(matrix, results)):
        print(f"run {index:02d} {entry.label()}: target {result['target']}, {result['full']} full and "
              f"{result['tracking']} tracking searches, failures {result['failures']}, checks {result['checks']}, "
              f"ties {result['ties']}, unknown outputs {result['unknown_outputs']}, worst count "
              f"{result['count_pct']:.4f} % off, worst result {result['result_pct']:.3f} % off")
        for line in result["misses"]:
            print(f"  {line}")
    searches = sum(result["full"] + result["tracking"] for result in results)
    print(f"{len(results)} runs, {searches} searches, {sum(result['ties'] for result in results)} ties")
    for name in FIGURES:
        print(f"{name} = {sum(result[name] for result in results)}")
    for khz in sorted({entry.target_khz for entry in matrix}):
        chosen = [result for entry, result in zip(matrix, results) if entry.target_khz == khz]
        name = "8k" if khz == 8.0 else "32k"
        print(f"count_error_{name}_pct = {max(result['count_pct'] for result in chosen):.4g}")
        print(f"result_error_{name}_pct = {max(result['result_pct'] for result in chosen):.4g}")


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
