#!/usr/bin/env python3
# Reads the trim curve CSV written by `make trim_curve` (transistor periods at 1.8 V, 27 C) and one
# char.json per corner for the model's second fit, draws period against code with the model's
# T0 + K/r over it, and prints the model error at each code and the range within 2 %.
import argparse
import bisect
import csv
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from char_record import SheetError, corner_paths, positive, ratio, read_char  # noqa: E402

COLUMNS = ["corner", "code", "vdd", "temp", "period_us"]
CURVE_VDD, CURVE_TEMP = 1.8, 27.0
ERROR_LIMIT_PCT = 2.0


def read_curve(path):
    """Periods by corner and code; lines starting with '#' are comments."""
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error}") from error
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise SheetError(f"{path} does not start with the header {','.join(COLUMNS)}")
    curve = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise SheetError(f"{path} row {number}: {len(row)} fields, {len(COLUMNS)} expected")
        corner = row[0]
        try:
            code, vdd, temp, period = int(row[1]), float(row[2]), float(row[3]), float(row[4])
        except ValueError as error:
            raise SheetError(f"{path} row {number}: {error}") from error
        if not 0 <= code <= 63:
            raise SheetError(f"{path} row {number}: code {code} out of range")
        if (vdd, temp) != (CURVE_VDD, CURVE_TEMP):
            raise SheetError(f"{path} row {number}: taken at {vdd} V, {temp} C, not {CURVE_VDD} V, {CURVE_TEMP} C")
        if code in curve.setdefault(corner, {}):
            raise SheetError(f"{path}: code {code} twice at {corner}")
        curve[corner][code] = positive(period, f"{path} row {number} period")
    if not curve:
        raise SheetError(f"{path}: no periods")
    for corner, periods in curve.items():
        if len(periods) < 2:
            raise SheetError(f"{path}: {corner} has {len(periods)} code, at least 2 needed")
    return curve


def model_period_us(t0_us, k_us, code):
    return t0_us + k_us / ratio(code)


def model_errors_pct(periods, t0_us, k_us):
    """Model period against the transistor period at each code, in percent of the transistor period."""
    return {code: 100.0 * (model_period_us(t0_us, k_us, code) / period - 1.0) for code, period in periods.items()}


def interpolated(errors, code):
    codes = sorted(errors)
    if len(codes) < 2:
        raise SheetError(f"{len(codes)} measured code, at least 2 needed")
    if not codes[0] <= code <= codes[-1]:
        raise SheetError(f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
    index = max(1, bisect.bisect_left(codes, code))
    low, high = codes[index - 1], codes[index]
    share = (code - low) / (high - low)
    return errors[low] + share * (errors[high] - errors[low])


def code_range(errors, centre, limit_pct=ERROR_LIMIT_PCT):
    """Codes around centre over which the error, linearly interpolated between measured codes,
    stays within limit_pct in magnitude."""
    if abs(interpolated(errors, centre)) > limit_pct:
        raise SheetError(f"the model misses {limit_pct} % at its own code {centre}")
    codes = sorted(errors)
    low = high = centre
    while low > codes[0] and abs(interpolated(errors, low - 1)) <= limit_pct:
        low -= 1
    while high < codes[-1] and abs(interpolated(errors, high + 1)) <= limit_pct:
        high += 1
    return low, high


def report(curve, records):
    lines = []
    for corner, periods in curve.items():
        record = records[corner]
        errors = model_errors_pct(periods, record["t0_us"], record["k_us"])
        low, high = code_range(errors, record["code"])
        lines.append(f"{corner}: chosen code {record['code']}, T0 {record['t0_us']:.4f} us, K {record['k_us']:.4f} us")
        lines.append("  code  transistor_us  model_us  error_pct")
        for code in sorted(periods):
            model = model_period_us(record["t0_us"], record["k_us"], code)
            lines.append(f"  {code:4d}  {periods[code]:13.4f}  {model:8.4f}  {errors[code]:+9.3f}")
        lines.append(f"  |error| <= {ERROR_LIMIT_PCT:g} % from code {low} to code {high}, interpolated between measured codes")
    return lines


def draw(curve, records, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                            gridspec_kw={"height_ratios": [2.3, 1]})
    every_code = list(range(64))
    largest_pct = 1.25 * ERROR_LIMIT_PCT
    for corner, periods in curve.items():
        record = records[corner]
        codes = sorted(periods)
        line, = top.plot(codes, [periods[code] for code in codes], "o", label=f"{corner}, transistors")
        colour = line.get_color()
        top.plot(every_code, [model_period_us(record["t0_us"], record["k_us"], code) for code in every_code],
                 color=colour, linewidth=1, label=f"{corner}, model T0 + K/r")
        top.plot([record["code"]], [125.0], marker="x", color=colour, markersize=8, linestyle="none")
        errors = model_errors_pct(periods, record["t0_us"], record["k_us"])
        bottom.plot(codes, [errors[code] for code in codes], "o-", color=colour, linewidth=1, markersize=4)
        largest_pct = max(largest_pct, 1.1 * max(abs(error) for error in errors.values()))
    top.axhline(125.0, color="grey", linewidth=0.8, linestyle=":")
    top.set_ylabel("Period (us)")
    top.set_title("1.8 V, 27 C, process and passives of each corner: extracted macro (dots), "
                  "model (lines), chosen code (x)")
    top.title.set_fontsize(10)
    top.legend(fontsize=7, ncol=3)
    top.grid(True, linewidth=0.3)
    for level in (-ERROR_LIMIT_PCT, ERROR_LIMIT_PCT):
        bottom.axhline(level, color="grey", linewidth=0.8, linestyle=":")
    bottom.set_ylabel("Model error (%)")
    bottom.set_xlabel("Trim code")
    bottom.set_xlim(-1, 64)
    bottom.set_ylim(-largest_pct, largest_pct)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim curve against the model's second fit")
    parser.add_argument("--out", help="PNG to write; without it the table is printed alone")
    parser.add_argument("curve", help="trim curve CSV")
    parser.add_argument("records", nargs="+", help="CORNER=path of that corner's char.json")
    arguments = parser.parse_args(argv)
    try:
        curve = read_curve(arguments.curve)
        paths = corner_paths(arguments.records)
        if set(paths) != set(curve):
            raise SheetError(f"the curve has corners {sorted(curve)}, the fits {sorted(paths)}")
        records = {corner: read_char(paths[corner]) for corner in curve}
        lines = report(curve, records)
    except SheetError as error:
        print(f"plot_trim_curve: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if arguments.out:
        draw(curve, records, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
