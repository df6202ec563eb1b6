#!/usr/bin/env python3
import argparse
import csv
import os
import sys
import traceback
from pathlib import Path

# Keep the source tree clean: every file goes to the run's folder.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).absolute().parent))
import char  # noqa: E402
import char_measure as measure  # noqa: E402

CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
TABLE = "trim_curve.csv"
COLUMNS = ("corner", "code", "vdd", "temp", "period_us")


def measure_curve(bench):
    vdd, temp = char.NOMINAL_VDD, char.NOMINAL_TEMP
    # char's window for its end codes, so codes 0 and 63 repeat char's runs exactly
    points = [(code, vdd, temp, char.first_window_us(code, bench.target_us)) for code in CODES]
    return dict(zip(CODES, bench.periods_at(points)))


def write_table(path, corner, periods):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for code, period in sorted(periods.items()):
            writer.writerow([corner, code, char.NOMINAL_VDD, char.NOMINAL_TEMP, f"{period:.6f}"])


def say(text):
    # signoff reads 'name = value' on either stream, so no message may look like a figure
    sys.stderr.write("trim_curve: " + text.replace("=", ":") + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Transistor periods at the curve's codes, 1.8 V and 27 C.")
    parser.add_argument("--macro", default=char.MACRO_CELL, help="cell name of the macro")
    parser.add_argument("--target-khz", type=float, default=char.TARGET_KHZ, help="frequency that the trim aims at")
    options = parser.parse_args(arguments)
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not corner:
            raise char.CharError("environment lacks SIGNOFF_CORNER")
        bench = char.Bench(os.environ, options.macro, options.target_khz)
        periods = measure_curve(bench)
        write_table(bench.folder / TABLE, corner, periods)
    except (char.CharError, measure.MeasureError) as error:
        say(f"failed: {error}")
        return 1
    except Exception as error:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        (folder / "trim_curve_traceback.txt").write_text(traceback.format_exc())
        say(f"failed: {type(error).__name__} {error}; traceback in {folder / 'trim_curve_traceback.txt'}")
        return 1
    for code, period in sorted(periods.items()):
        print(f"period_code{code}_us = {period:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
